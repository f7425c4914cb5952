# ----------------------------------------------------------------------
# blocks.py   block runs of a command bench through sign-off's netlist
# ----------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

from .model import ConversionError, ModelError
from .waves import RecordError

ROOT = Path(__file__).resolve().parent.parent

# ngspice settings of every run; one thread, as sign-off's own runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

# lines of a log that void a run
FAILURES = (
    re.compile(r"^\s*error", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"measure .* failed", re.I),
    re.compile(r"XSPICE time is behind vtime"),
    re.compile(r"output scheduled with impossible delay"),
)

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")


class RunError(RuntimeError):
    """A block run that could not be made, failed, or printed too little."""


def environment():
    """The header, netlist and run folder that sign-off gives a command bench."""
    names = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "folder": "SIGNOFF_DIR"}
    found = {}
    for key, name in names.items():
        value = os.environ.get(name)
        if not value:
            raise RunError(f"{name} is not set: run this bench through signoff")
        found[key] = Path(value)
    for key in ("header", "netlist"):
        if not found[key].is_file():
            raise RunError(f"{found[key]}: no such file")
    return found


def inline(text, depth=0):
    """The project's own includes written out, with $ROOT filled in
    everywhere, as d_cosim's library path in a model card needs."""
    if depth > 8:
        raise RunError("includes nest too deep")
    lines = []
    for line in text.replace("$ROOT", str(ROOT)).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith(str(ROOT)):
            path = Path(words[1].strip("'\""))
            if not path.is_file():
                raise RunError(f"{path}: no such include")
            lines.append(inline(path.read_text(), depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def set_parameters(text, values, path):
    """The deck with each named .param line given a new value; a name the
    deck does not set exactly once fails."""
    for name, number in values.items():
        pattern = re.compile(rf"^([ \t]*\.param[ \t]+{re.escape(name)}[ \t]*=[ \t]*)\S+[ \t]*$",
                             re.I | re.M)
        text, found = pattern.subn(lambda match: f"{match[1]}{number:.9g}", text)
        if found != 1:
            raise RunError(f"{path}: {found} lines '.param {name} = ...' where one is needed")
    return text


def compose(bench, header, netlist, values=None):
    """A deck: the bench's title, the corner's header and cells, then its
    body with any parameters set."""
    path = ROOT / "benches" / bench
    if not path.is_file():
        raise RunError(f"{path}: no such bench deck")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith(("*", ".")):
        raise RunError(f"{path}: the deck has no title line")
    body = set_parameters(inline("\n".join(lines[1:])), values or {}, path)
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def check_log(text, path):
    """Fail on a log line that voids the run."""
    for line in text.splitlines():
        for pattern in FAILURES:
            if pattern.search(line):
                raise RunError(f"{path}: {line.strip()}")


def figures(text):
    """Every 'name = number' line of a log; the last one of a name wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def run(name, bench, expect=(), env=None, values=None):
    """Run one bench deck in its own folder, with any .param values given;
    returns (folder, printed figures)."""
    env = env or environment()
    folder = env["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "run.sp"
    deck.write_text(compose(bench, env["header"], env["netlist"], values))
    log = folder / "run.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise RunError(f"{log}: ngspice exited with {result.returncode}")
    check_log(text, log)
    printed = figures(text)
    missing = [figure for figure in expect if figure not in printed]
    if missing:
        raise RunError(f"{log}: no figure {', '.join(missing)}")
    return folder, printed


def post(module, folder, expect=()):
    """Run a deck bench's post script on a block run's folder, as sign-off
    would with SIGNOFF_DIR; returns its printed figures."""
    log = folder / "post.log"
    with open(log, "w") as output:
        result = subprocess.run([sys.executable, "-m", module], cwd=ROOT, stdout=output,
                                stderr=subprocess.STDOUT, check=False,
                                env={**os.environ, "SIGNOFF_DIR": str(folder)})
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise RunError(f"{log}: {module} exited with {result.returncode}")
    printed = figures(text)
    missing = [figure for figure in expect if figure not in printed]
    if missing:
        raise RunError(f"{log}: no figure {', '.join(missing)}")
    return printed


def report(compute):
    """A command bench's end: print each figure, or the reason it failed."""
    try:
        found = compute()
    except (RunError, RecordError, ModelError, ConversionError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, number in found.items():
        print(f"{name} = {number:.6g}")
    return 0
