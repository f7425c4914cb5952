# ----------------------------------------------------------------------
# flow.py   controller through the stock OpenROAD flow
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "dacite_ctrl"
PLATFORM = "sky130hd"
THREADS = 2
DERATE = (0.95, 1.05)
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib",
}
FLOW_FOLDERS = ("results", "logs", "objects", "reports")


class FlowError(RuntimeError):
    """A flow step that failed, or a report that is missing or unreadable."""


# ----------------------------------------------------------------------
# Report readers
# ----------------------------------------------------------------------

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)\.")
UNROUTED = re.compile(r"^unrouted (\S+)$")
NET_SUMMARY = re.compile(r"^nets (\d+) unrouted (\d+)$")


def path_slacks(text):
    """Worst slack of the max (setup, recovery) and min (hold, removal)
    paths of one report_checks listing."""
    worst = {}
    paths = re.split(r"^Startpoint: ", text, flags=re.M)[1:]
    if not paths:
        raise FlowError("the timing report holds no path")
    for path in paths:
        kinds = [m[1] for line in path.splitlines() if (m := PATH_TYPE.match(line))]
        slacks = [m for line in path.splitlines() if (m := SLACK.match(line))]
        if len(kinds) != 1 or len(slacks) != 1:
            raise FlowError("a timing path without exactly one path type and one slack")
        value, verdict = float(slacks[0][1]), slacks[0][2]
        if (verdict == "VIOLATED") != (value < 0):
            raise FlowError(f"slack {value} is marked {verdict}")
        kind = kinds[0]
        worst[kind] = min(worst.get(kind, value), value)
    for kind in ("max", "min"):
        if kind not in worst:
            raise FlowError(f"the timing report has no {kind} path")
    return worst


def worst_slacks(reports):
    """Worst setup and hold slack over the corners' reports."""
    if not reports:
        raise FlowError("no timing report to read")
    slacks = [path_slacks(text) for text in reports.values()]
    return min(s["max"] for s in slacks), min(s["min"] for s in slacks)


def drc_violations(report, log):
    """Violations in the detailed router's final DRC report, checked
    against the last count in its log."""
    count = 0
    bbox = True
    for line in report.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type: "):
            if not bbox:
                raise FlowError("a routing violation has no bbox")
            count, bbox = count + 1, False
        elif line[0].isspace() and count:
            bbox = bbox or line.strip().startswith("bbox = ")
        else:
            raise FlowError(f"cannot read the DRC report line {line!r}")
    if not bbox:
        raise FlowError("a routing violation has no bbox")

    counts = ROUTE_COUNT.findall(log)
    if not counts:
        raise FlowError("the routing log gives no violation count")
    if int(counts[-1]) != count:
        raise FlowError(f"the DRC report lists {count} violations, the routing log {counts[-1]}")
    return count


def unrouted_nets(text):
    """Signal nets with two or more pins and no wire."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or not (summary := NET_SUMMARY.match(lines[-1])):
        raise FlowError("the net report has no summary line")
    checked, unrouted = int(summary[1]), int(summary[2])
    names = []
    for line in lines[:-1]:
        if not (match := UNROUTED.match(line)):
            raise FlowError(f"cannot read the net report line {line!r}")
        names.append(match[1])
    if checked == 0:
        raise FlowError("the net report checked no net")
    if len(names) != unrouted:
        raise FlowError(f"the net report lists {len(names)} unrouted nets and counts {unrouted}")
    return unrouted


# ----------------------------------------------------------------------
# Sessions after the flow
# ----------------------------------------------------------------------
# Each corner is timed in a session of its own with one Liberty file, so
# no clock latency mixes the two corners.

TIMING_TCL = """\
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)
set_timing_derate -early {early}
set_timing_derate -late {late}
report_parasitic_annotation -report_unannotated
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4 > $::env(FLOW_REPORT)
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $::env(FLOW_REPORT)
"""

NETS_TCL = """\
read_db $::env(FLOW_ODB)
set out [open $::env(FLOW_REPORT) w]
set checked 0
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} { continue }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} { continue }
  incr checked
  if {[$net getWire] eq "NULL"} {
    puts $out "unrouted [$net getName]"
    incr unrouted
  }
}
puts $out "nets $checked unrouted $unrouted"
close $out
"""


def openroad(work, name, script, env):
    """One openroad session on a script written into the work folder."""
    tcl = work / f"{name}.tcl"
    tcl.write_text(script)
    log = work / f"{name}.log"
    with open(log, "w") as out:
        code = subprocess.run(["openroad", "-no_init", "-exit", "-threads", "1", str(tcl)],
                              cwd=work, env={**os.environ, **env}, stdout=out,
                              stderr=subprocess.STDOUT).returncode
    if code:
        raise FlowError(f"openroad {name} ended with code {code}, see {log}")
    return log


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such file")
    return path.read_text()


# ----------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------

def run_flow(work, flow_home):
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    for name in ("config.mk", f"{DESIGN}.sdc"):
        shutil.copy(ROOT / "flow" / name, work / name)

    # The flow runs its own make, clear of any outer make's job server
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env.setdefault("PDK_ROOT", "/opt/pdk")
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={work / 'config.mk'}",
               f"FLOW_HOME={flow_home}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}",
               f"DACITE_ROOT={ROOT}", f"DACITE_WORK={work}", "finish"]
    log = work / "flow.log"
    with open(log, "w") as out:
        code = subprocess.run(command, env=env, stdout=out, stderr=subprocess.STDOUT).returncode
    if code:
        tail = "".join(read(log).splitlines(keepends=True)[-20:])
        raise FlowError(f"the flow ended with code {code}, see {log}\n{tail}")


def figures(work):
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    liberty = pdk / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for path in (odb, spef, *(liberty / name for name in LIBERTY.values())):
        if not path.is_file():
            raise FlowError(f"{path}: no such file")

    timing = {}
    for corner, name in LIBERTY.items():
        report = work / f"timing_{corner}.rpt"
        report.unlink(missing_ok=True)
        openroad(work, f"timing_{corner}",
                 TIMING_TCL.format(early=DERATE[0], late=DERATE[1]),
                 {"FLOW_LIBERTY": str(liberty / name), "FLOW_ODB": str(odb),
                  "FLOW_SDC": str(work / f"{DESIGN}.sdc"), "FLOW_SPEF": str(spef),
                  "FLOW_REPORT": str(report)})
        timing[corner] = read(report)
    setup, hold = worst_slacks(timing)

    nets = work / "nets.rpt"
    nets.unlink(missing_ok=True)
    openroad(work, "nets", NETS_TCL, {"FLOW_ODB": str(odb), "FLOW_REPORT": str(nets)})
    violations = (drc_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
                  + unrouted_nets(read(nets)))
    return setup, hold, violations


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        run_flow(work, flow_home)
        setup, hold, violations = figures(work)
    except (FlowError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
