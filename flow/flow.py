#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_SOURCES = ["config.mk", "cal_fsm.sdc", "post_cts.tcl", "padding.tcl", "sta.tcl"]
RTL = ROOT / "rtl" / "cal_fsm.sv"
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
ORFS_FOLDERS = ["src", "logs", "objects", "reports", "results"]
NUM_CORES = "2"
STA_MINUTES = 5


class FlowError(Exception):
    pass


# REPORT PARSERS
DRC_LINES = [
    re.compile(r"violation type: \S.*"),
    re.compile(r"\s+srcs:.*"),
    re.compile(r"\s+bbox = \(.+\) - \(.+\) on Layer \S+"),
]


def count_drc_report(text):
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        kind = next((index for index, pattern in enumerate(DRC_LINES) if pattern.fullmatch(line)), None)
        if kind is None:
            raise FlowError(f"DRC report line {number} not understood: {line!r}")
        if kind == 0:
            count += 1
        elif count == 0:
            raise FlowError(f"DRC report line {number} comes before any violation type: {line!r}")
    return count


ANTENNA_LINES = [
    re.compile(r"Net:\s+\S+"),
    re.compile(r"\s+Pin:\s+\S+ \(\S+\)"),
    re.compile(r"\s+Layer:\s+\S+"),
    re.compile(r"\s+(Partial|Cumulative) area ratio: +[-\d.]+"),
    re.compile(r"\s+Required ratio: +[-\d.]+ \([^()]+\)( \(VIOLATED\))?\s*"),
]


def count_antenna_report(text):
    nets = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        kind = next((index for index, pattern in enumerate(ANTENNA_LINES) if pattern.fullmatch(line)), None)
        if kind is None:
            raise FlowError(f"antenna report line {number} not understood: {line!r}")
        if kind == 0:
            nets.append([line.split()[1], False])
        elif not nets:
            raise FlowError(f"antenna report line {number} comes before any net: {line!r}")
        elif line.rstrip().endswith("(VIOLATED)"):
            nets[-1][1] = True
    # A net listed without a violated ratio means the format has changed
    for name, violated in nets:
        if not violated:
            raise FlowError(f"antenna report lists net {name} without a violated ratio")
    return len(nets)


STA_SLACK = re.compile(r"flow-sta: slack (max|min) (-?\d+(?:\.\d+)?) (\S+) \((.+)\)")
STA_COUNT = re.compile(r"flow-sta: (\w+) = (\d+)")
STA_COUNTS = ["max_slew_violations", "max_capacitance_violations", "unrouted_nets", "routed", "placement_legal"]


def parse_sta_log(text):
    slacks = {"max": [], "min": []}
    counts = {}
    for line in text.splitlines():
        if not line.startswith("flow-sta:"):
            continue
        if match := STA_SLACK.fullmatch(line.rstrip()):
            slacks[match[1]].append(float(match[2]))
        elif match := STA_COUNT.fullmatch(line.rstrip()):
            if match[1] not in STA_COUNTS:
                raise FlowError(f"timing log has an unknown figure: {line!r}")
            if match[1] in counts:
                raise FlowError(f"timing log gives {match[1]} twice")
            counts[match[1]] = int(match[2])
        else:
            raise FlowError(f"timing log line not understood: {line!r}")
    if not slacks["max"] or not slacks["min"]:
        raise FlowError("timing log has no constrained setup or hold path")
    missing = [name for name in STA_COUNTS if name not in counts]
    if missing:
        raise FlowError(f"timing log lacks {', '.join(missing)}")
    if not counts["routed"] and not counts["unrouted_nets"]:
        raise FlowError("design_is_routed finds unrouted nets that the net count missed")
    return {"setup_ns": min(slacks["max"]), "hold_ns": min(slacks["min"]), **counts}


def count_violations(drc, antenna, corners):
    electrical = sum(corner["max_slew_violations"] + corner["max_capacitance_violations"] for corner in corners)
    unrouted = max(corner["unrouted_nets"] for corner in corners)
    illegal = 0 if all(corner["placement_legal"] for corner in corners) else 1
    return drc + antenna + electrical + unrouted + illegal


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


# RUNNING TOOLS
# A time-out ends the tool's whole process group, because make leaves
# openroad and yosys running when it is killed alone.
def run(command, log, env, minutes, cwd):
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, env=env, cwd=cwd,
                                   stdin=subprocess.DEVNULL, start_new_session=True)
        try:
            code = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            try:
                process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
            raise FlowError(f"{command[0]} timed out after {minutes} minutes, see {log}")
    if code != 0:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-20:])
        raise FlowError(f"{' '.join(command)} exited with {code}, see {log}:\n{tail}")


def tool(name, flow_home):
    installed = Path(flow_home).parent / "tools" / "install" / "OpenROAD" / "bin" / name
    found = str(installed) if installed.is_file() else shutil.which(name)
    if not found:
        raise FlowError(f"{name} not found under {installed.parent} or on PATH")
    return found


def prepare(work, libraries):
    for path in libraries.values():
        if not path.is_file():
            raise FlowError(f"missing Liberty {path}")
    for folder in ORFS_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    source = work / "src"
    source.mkdir(parents=True)
    for name in FLOW_SOURCES:
        shutil.copy2(ROOT / "flow" / name, source / name)
    shutil.copy2(RTL, source / RTL.name)
    return source


def run_flow(work, flow_home, pdk_root, minutes):
    library_folder = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    libraries = {corner: library_folder / name for corner, name in LIBERTY.items()}
    source = prepare(work, libraries)

    # Keep an outer make's flags and command-line variables out of the flow's make
    env = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env.update(FLOW_HOME=flow_home, TMPDIR="/tmp", NUM_CORES=NUM_CORES)
    if not shutil.which("make"):
        raise FlowError("make not found on PATH")
    makefile = Path(flow_home) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"missing {makefile}")
    run(["make", "-f", str(makefile), f"DESIGN_CONFIG={source / 'config.mk'}", f"WORK_HOME={work}",
         f"FLOW_HOME={flow_home}", f"NUM_CORES={NUM_CORES}", "finish"],
        work / "flow.log", env, minutes, work)

    results = work / "results" / "sky130hd" / "cal_fsm" / "base"
    reports = work / "reports" / "sky130hd" / "cal_fsm" / "base"
    for name in ["6_final.odb", "6_final.spef"]:
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {results / name}")
    drc = count_drc_report(read_report(reports / "5_route_drc.rpt"))
    antenna = count_antenna_report(read_report(reports / "drt_antennas.log"))

    openroad = tool("openroad", flow_home)
    figures = {}
    for corner, liberty in libraries.items():
        env_sta = dict(env, FLOW_RESULTS=str(results), FLOW_SDC=str(source / "cal_fsm.sdc"), FLOW_LIBERTY=str(liberty))
        log = work / f"sta_{corner}.log"
        run([openroad, "-no_init", "-threads", NUM_CORES, "-exit", str(source / "sta.tcl")], log, env_sta,
            STA_MINUTES, work)
        figures[corner] = parse_sta_log(log.read_text())
    return count_violations(drc, antenna, list(figures.values())), figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Place and route rtl/cal_fsm.sv with ORFS on sky130hd "
                                     "and print its violations and slack.")
    parser.add_argument("--work", type=Path, help="work folder (default: $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--minutes", type=float, default=20, help="time limit of the flow (default: 20)")
    args = parser.parse_args(argv)
    if args.minutes <= 0:
        parser.error("--minutes must be positive")

    work = args.work or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work = work.resolve()
    if work == ROOT / "flow" or ROOT / "flow" in work.parents:
        parser.error("the work folder must lie outside flow/")
    flow_home = os.environ.get("FLOW_HOME") or "/opt/orfs/flow"
    pdk_root = os.environ.get("PDK_ROOT")
    try:
        if not pdk_root:
            raise FlowError("PDK_ROOT is not set")
        work.mkdir(parents=True, exist_ok=True)
        start = time.monotonic()
        violations, figures = run_flow(work, flow_home, pdk_root, args.minutes)
    except (FlowError, OSError) as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1

    print(f"violations = {violations}")
    for corner in LIBERTY:
        print(f"setup_{corner}_ns = {figures[corner]['setup_ns']:.4f}")
        print(f"hold_{corner}_ns = {figures[corner]['hold_ns']:.4f}")
    print(f"flow: finished in {time.monotonic() - start:.0f} s, work folder {work}", file=sys.stderr)
    missed = violations > 0 or any(figures[corner][name] < 0 for corner in LIBERTY for name in ["setup_ns", "hold_ns"])
    if missed:
        print("flow: the layout misses its targets (violations or negative slack)", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
