#!/usr/bin/env python3
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGN = "config_matrix"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class ReportError(Exception):
    pass


# REPORT PARSING
def parse_timing(text):
    """Worst setup and hold slack over both corners, and the antenna count, from the timing report."""
    slack = {}
    antennas = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) == 3 and fields[0] in CHECKS and fields[1] in CORNERS:
            key = (fields[0], fields[1])
            if key in slack:
                raise ReportError(f"line {number}: {fields[0]} slack at {fields[1]} given twice")
            try:
                value = float(fields[2])
            except ValueError:
                raise ReportError(f"line {number}: slack {fields[2]!r} is not a number") from None
            if not math.isfinite(value):
                raise ReportError(f"line {number}: slack {fields[2]!r} is not finite")
            slack[key] = value
        elif len(fields) == 2 and fields[0] == "antennas" and antennas is None:
            if not re.fullmatch(r"[0-9]+", fields[1]):
                raise ReportError(f"line {number}: antenna count {fields[1]!r} is not a count")
            antennas = int(fields[1])
        else:
            raise ReportError(f"line {number}: unexpected line {line!r}")

    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in slack]
    if missing:
        raise ReportError("timing report lacks " + ", ".join(missing))
    if antennas is None:
        raise ReportError("timing report lacks the antenna count")
    setup = min(slack["setup", corner] for corner in CORNERS)
    hold = min(slack["hold", corner] for corner in CORNERS)
    return setup, hold, antennas


def count_drc(text):
    """Violations in the detailed router's DRC report, which is empty for a clean block."""
    violations = 0
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            violations += 1
        elif violations and re.match(r"(srcs:|bbox = |comment:)", stripped):
            continue
        else:
            raise ReportError(f"line {number}: unexpected line {line!r} in the DRC report")
    return violations


def read_report(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


# FLOW
def run(command, log, environment):
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=ROOT, env=environment, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise ReportError(f"{command[0]} exited with status {status}, see {log}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        raise ReportError("FLOW_HOME does not point at the flow scripts")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise ReportError(f"{tool} is not on PATH")

    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    orfs = work / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)
    orfs.mkdir(parents=True)
    results = orfs / "results" / PLATFORM / DESIGN / "base"
    reports = orfs / "reports" / PLATFORM / DESIGN / "base"
    platform = pathlib.Path(flow_home) / "platforms" / PLATFORM
    constraints = ROOT / "flow" / f"{DESIGN}.sdc"

    # The stock flow is not safe to run in parallel, so it must not join the
    # job server of a make that started the sign-off.
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"PROJECT_ROOT={ROOT}",
         f"WORK_HOME={orfs}", "NUM_CORES=2", "finish"], work / "flow.log", environment)

    environment.update(
        FLOW_RESULTS=str(results),
        FLOW_REPORT=str(work / "timing.rpt"),
        CONSTRAINTS=str(constraints),
        SLOW_LIB_FILES=str(platform / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib"),
        FAST_LIB_FILES=str(platform / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib"),
    )
    (work / "timing.rpt").unlink(missing_ok=True)
    run(["openroad", "-exit", "-no_init", "-threads", "1", "-no_splash", str(ROOT / "benches" / "flow_report.tcl")],
        work / "report.log", environment)

    setup, hold, antennas = parse_timing(read_report(work / "timing.rpt"))
    violations = count_drc(read_report(reports / "5_route_drc.rpt"))
    if not (results / "6_final.gds").is_file():
        raise ReportError("the flow wrote no GDS")

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations + antennas}")


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
