#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from logic import reset_test  # noqa: E402
from search_table import BenchError  # noqa: E402

DESIGN = "rx_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
CELL_MODELS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

# clk156 leaves the block as a clock, so its port has no data check
CLOCK_PORTS = {"clk156"}


class FlowError(RuntimeError):
    pass


# report parsing

SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type:\s*(\S+)\s*$")


def worst_slack(text, path_type, name="report"):
    # the least slack over every path of an OpenSTA report_checks report, all of one path type
    blocks = re.split(r"(?m)^(?=Startpoint:)", text)[1:]
    if not blocks:
        raise FlowError(f"{name}: no timing path")
    slacks = []
    for block in blocks:
        types = [match[1] for line in block.splitlines() if (match := PATH_TYPE.match(line))]
        if types != [path_type]:
            raise FlowError(f"{name}: a path of type {types or 'none'} where only {path_type} paths belong")
        found = [match for line in block.splitlines() if (match := SLACK.match(line))]
        if len(found) != 1:
            raise FlowError(f"{name}: a path with {len(found)} slack lines")
        number, verdict = found[0][1], found[0][2]
        try:
            value = float(number)
        except ValueError:
            raise FlowError(f"{name}: slack {number!r} is not a number") from None
        if number.startswith("-") != (verdict == "VIOLATED"):
            raise FlowError(f"{name}: slack {number} is marked {verdict}")
        # a violation that rounds to zero stays negative by the report's last digit
        if verdict == "VIOLATED" and value == 0:
            value = -10.0 ** -len(number.partition(".")[2])
        slacks.append(value)
    return min(slacks)


VIOLATION = re.compile(r"^\s*violation type:", re.MULTILINE)
VIOLATION_COUNT = re.compile(r"Number of violations = (\d+)\.")


def route_violations(drc_text, log_text):
    # the detailed router's last count must agree with the markers in its final report
    counts = VIOLATION_COUNT.findall(log_text)
    if not counts:
        raise FlowError("the detailed router's log states no violation count")
    listed = len(VIOLATION.findall(drc_text))
    if listed != int(counts[-1]):
        raise FlowError(f"the detailed router's report lists {listed} violations, its log ends with {counts[-1]}")
    return listed


LIBERTY = re.compile(r"^read_liberty -corner (\S+) (\S+)\s*$", re.MULTILINE)


def liberty_corners(log_text):
    corners = {}
    for corner, path in LIBERTY.findall(log_text):
        corners.setdefault(corner, []).append(path)
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise FlowError(f"the flow read no Liberty for the {' and '.join(missing)} corner")
    return corners


DERATE = re.compile(r"^set_timing_derate\s+((?:-\w+\s+)*)(\S+)(\s+.*)?$")


def derate_pct(sdc_text, name="constraints"):
    # the least derate, in %, over early and late delays of cells and of nets; one that is missing counts as 0
    least = {(side, kind): None for side in ("early", "late") for kind in ("cell", "net")}
    for line in sdc_text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        match = DERATE.match(line.strip())
        if not match:
            raise FlowError(f"{name}: unreadable derate {line!r}")
        options = match[1].split()
        try:
            value = float(match[2])
        except ValueError:
            raise FlowError(f"{name}: derate {match[2]!r} is not a number") from None
        sides = [side for side in ("early", "late") if f"-{side}" in options]
        if len(sides) != 1:
            raise FlowError(f"{name}: a derate that is neither early nor late, or both: {line!r}")
        side = sides[0]
        if "-cell_check" in options:
            continue
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in options] or ["cell", "net"]
        percent = (1.0 - value) * 100.0 if side == "early" else (value - 1.0) * 100.0
        for kind in kinds:
            current = least[(side, kind)]
            least[(side, kind)] = percent if current is None else min(current, percent)
    return min(0.0 if percent is None else percent for percent in least.values())


CHECK_HEADER = re.compile(r"^Warning: There (?:is|are) \d+ (.+)\.\s*$")


def unchecked(check_setup_text):
    # every name that check_setup lists, under its warning
    listed = []
    heading = None
    for line in check_setup_text.splitlines():
        if match := CHECK_HEADER.match(line):
            heading = match[1]
        elif line.startswith(" ") and line.strip():
            if heading is None:
                raise FlowError(f"check_setup: a name without its warning: {line.strip()!r}")
            listed.append((heading, line.strip()))
        elif line.strip():
            raise FlowError(f"check_setup: unreadable line {line!r}")
    return listed


def icarus_cell_models(text):
    # Icarus 13 stops at the kit models' ifnone path conditions. The paths carry zero delays and Icarus ignores
    # specify paths anyway, so the bare keyword lines are dropped and each path stays unconditional.
    kept = [line for line in text.splitlines(keepends=True) if line.strip() != "ifnone"]
    if len(kept) == len(text.splitlines()):
        raise FlowError("the cell models hold no ifnone line, so they are not the models this bench expects")
    return "".join(kept)


# steps

def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def run_flow(work, log):
    command = [str(ROOT / "flow/run.sh"), str(work)]
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=ROOT)
    if result.returncode != 0:
        tail = "".join(read(log).splitlines(keepends=True)[-30:])
        raise FlowError(f"the flow failed (exit {result.returncode}), see {log}:\n{tail}")


def corner_timing(results, libraries, folder):
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, RX_CTRL_RESULTS=str(results), RX_CTRL_LIBERTY=" ".join(libraries),
                       RX_CTRL_SDC=str(ROOT / "flow/constraint.sdc"), RX_CTRL_REPORTS=str(folder))
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(ROOT / "flow/corner_sta.tcl")]
    result = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=folder)
    text = result.stdout + result.stderr
    (folder / "sta.log").write_text(text)
    if result.returncode != 0 or re.search(r"(?m)^(\[ERROR|Error)", text):
        raise FlowError(f"timing at {folder.name} failed (exit {result.returncode}), see {folder / 'sta.log'}")
    for heading, item in unchecked(read(folder / "check_setup.rpt")):
        if item not in CLOCK_PORTS:
            raise FlowError(f"timing at {folder.name}: {heading}: {item}")
    return {
        "setup": worst_slack(read(folder / "setup.rpt"), "max", f"{folder.name} setup"),
        "hold": worst_slack(read(folder / "hold.rpt"), "min", f"{folder.name} hold"),
        "derate": derate_pct(read(folder / "constraints.sdc"), f"{folder.name} constraints"),
    }


def netlist_reset(netlist, folder):
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set, so the kit's cell models can't be found")
    models = Path(os.environ["PDK_ROOT"]) / CELL_MODELS
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "sg13g2_stdcell.v"
    cells.write_text(icarus_cell_models(read(models / "sg13g2_stdcell.v")))
    sources = [models / "sg13g2_udp.v", cells, netlist]
    for source in sources:
        read(source)
    return reset_test(folder, sources)


def measure(folder, run=True):
    work = folder / "orfs"
    if run:
        if work.exists():
            shutil.rmtree(work)
        run_flow(work, folder / "flow.log")
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"

    figures = {"route_violations": route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))}
    libraries = liberty_corners(read(logs / "6_report.log"))
    derates = [derate_pct(read(results / "6_final.sdc"), "6_final.sdc")]
    for corner in CORNERS:
        timing = corner_timing(results, libraries[corner], folder / "sta" / corner)
        figures[f"setup_slack_{corner}_ns"] = timing["setup"]
        figures[f"hold_slack_{corner}_ns"] = timing["hold"]
        derates.append(timing["derate"])
    figures["derate_pct"] = min(derates)

    reset = netlist_reset(results / "1_2_yosys.v", folder / "netlist_reset")
    figures["netlist_reset_unknown_bits"] = reset["reset_unknown_bits"]
    figures["netlist_reset_bits_checked"] = reset["reset_bits_checked"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="rx_ctrl through the stock OpenROAD flow, timed at each corner")
    parser.add_argument("--folder", help="work folder (default $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--no-run", action="store_true", help="read the flow already in the work folder")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        figures = measure(folder, run=not args.no_run)
    except (FlowError, BenchError, OSError) as error:
        sys.exit(f"error: {error}")

    print(f"route_violations = {figures['route_violations']}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[f'hold_slack_{corner}_ns']:.4f}")
    print(f"derate_pct = {figures['derate_pct']:.2f}")
    print(f"netlist_reset_unknown_bits = {figures['netlist_reset_unknown_bits']}")
    print(f"netlist_reset_bits_checked = {figures['netlist_reset_bits_checked']}")


if __name__ == "__main__":
    main()
