# ----------------------------------------------------------------------
# convert.py   post script of the convert bench
# ----------------------------------------------------------------------

import sys

from .conversion import count_figures, load
from .waves import run_post

if __name__ == "__main__":
    mode = sys.argv[1] if len(sys.argv) > 1 else "ff"
    sys.exit(run_post(load, lambda record: count_figures(record, mode)))
