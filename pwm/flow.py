import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

from pwm import figures

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
REPORT_SCRIPT = ROOT / "flow" / "report.tcl"
ACTIVITY_BENCH = ROOT / "flow" / "activity_tb.sv"

FLOW_TIMEOUT = 3600  # s; the whole flow takes about 2 min on one core
TOOL_TIMEOUT = 600  # s
VDD = 1.8
CORNERS = ("slow", "fast")
ACTIVITY_FRAMES = 64  # frames of activity_tb.sv after its wake
SLACK_LIMIT = 1000.0  # ns; OpenSTA reports a huge slack where no path is constrained
SETTINGS = ("SDC_FILE", "SLOW_LIB_FILES", "FAST_LIB_FILES", "TYPICAL_LIB_FILES", "CELL_MODELS",
            "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR")


class FlowError(Exception):
    pass


# PARSING

def parse_settings(text, names=SETTINGS):
    """Variables printed by the flow's print-NAME targets, each as 'NAME: value'."""
    found = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            if name in found:
                raise FlowError(f"flow variable {name} printed twice")
            found[name] = value.strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise FlowError(f"flow variables missing or empty: {', '.join(missing)}")
    return found


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is {text}")
    return value


def parse_report(text):
    """Slacks, annotation and power from the 'flow_report' lines of flow/report.tcl."""
    lines = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "flow_report":
            continue
        if len(words) < 3:
            raise FlowError(f"short report line: {line!r}")
        split = 3 if words[1] in ("setup_slack", "hold_slack") else 2
        key = " ".join(words[1:split])
        if key in lines:
            raise FlowError(f"report line {key!r} appears twice")
        lines[key] = words[split:]
    expected = ["constraints_clean", "unannotated_pins", "power"]
    expected += [f"{kind} {corner}" for kind in ("setup_slack", "hold_slack") for corner in CORNERS]
    missing = [key for key in expected if key not in lines]
    if missing:
        raise FlowError(f"report lacks: {', '.join(missing)}")

    if lines["constraints_clean"] != ["1"]:
        raise FlowError("check_setup found unconstrained or badly constrained paths")
    if lines["unannotated_pins"] != ["0"]:
        raise FlowError(f"{' '.join(lines['unannotated_pins'])} pins have no activity from the VCD")

    result = {}
    for kind in ("setup_slack", "hold_slack"):
        for corner in CORNERS:
            values = lines[f"{kind} {corner}"]
            if len(values) != 1:
                raise FlowError(f"{kind} at {corner}: expected one value, got {values}")
            slack = _number(values[0], f"{kind} at {corner}")
            if abs(slack) >= SLACK_LIMIT:
                raise FlowError(f"{kind} at {corner} is {slack:g} ns: no constrained path")
            result[f"{kind}_{corner}_ns"] = slack

    power = lines["power"]
    if len(power) != 4:
        raise FlowError(f"power line needs internal, switching, leakage and total, got {power}")
    internal, switching, leakage, total = (_number(value, "power") for value in power)
    if total <= 0 or min(internal, switching, leakage) < 0:
        raise FlowError(f"power terms out of range: {power}")
    if abs(internal + switching + leakage - total) > 1e-3 * total:
        raise FlowError(f"power terms do not add up to the total: {power}")
    result["power_w"] = total
    return result


def worst_slacks(report):
    """Worst setup and worst hold slack over the corners, in ns, sign kept."""
    setup = min(report[f"setup_slack_{corner}_ns"] for corner in CORNERS)
    hold = min(report[f"hold_slack_{corner}_ns"] for corner in CORNERS)
    return setup, hold


def count_route_violations(drc_text):
    """Markers in a detailed-route DRC report, one 'violation type:' block each."""
    count = len(re.findall(r"(?m)^violation type:", drc_text))
    if count == 0 and drc_text.strip():
        raise FlowError("the DRC report is not empty but lists no violation")
    return count


def route_violations(drc_text, metrics_text):
    """Violations left by the detailed router, from its report, checked against its metrics."""
    reported = count_route_violations(drc_text)
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    counted = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(counted, int) or isinstance(counted, bool):
        raise FlowError("route metrics have no integer detailedroute__route__drc_errors")
    if counted != reported:
        raise FlowError(f"the router counted {counted} violations and its report lists {reported}")
    return reported


def activity_frames(text):
    """Frames seen by activity_tb.sv, which must cover the whole run."""
    found = re.findall(r"(?m)^activity_frames = (\d+)\s*$", text)
    if len(found) != 1:
        raise FlowError("the activity run printed no single frame count")
    frames = int(found[0])
    if frames < ACTIVITY_FRAMES:
        raise FlowError(f"the activity run saw {frames} frames, {ACTIVITY_FRAMES} expected")
    return frames


def block_size(metrics_text):
    """Standard cells (taps included, fill left out) and core area in um2 from the final metrics."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"final metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError("final metrics are not a JSON object")
    cells = metrics.get("finish__design__instance__count__stdcell")
    area = metrics.get("finish__design__core__area")
    if not isinstance(cells, int) or cells <= 0:
        raise FlowError("final metrics have no cell count")
    if not isinstance(area, (int, float)) or not area > 0:
        raise FlowError("final metrics have no core area")
    return cells, float(area)


def power_figures(power_w, vdd=VDD):
    """Total power in uW and the supply current it draws in uA."""
    return {"power_uw": power_w * 1e6, "current_ua": power_w / vdd * 1e6}


# RUNNING

def _run(command, log, cwd, environment, timeout):
    """Run a command in its own process group, its output kept in log; return that output."""
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=cwd, env=environment, stdout=output,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} ran past {timeout} s (log {log})") from None
    text = Path(log).read_text(errors="replace")
    if code != 0:
        raise FlowError(f"{command[0]} exited with {code} (log {log})")
    return text


def read_file(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def run(work):
    """Run the stock flow in work and return the figures of the routed block."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Start from an empty flow folder, because make would keep the stages of an earlier run
    shutil.rmtree(work / "orfs", ignore_errors=True)

    # Yosys's abc step hangs under a long TMPDIR, and the job server of a make above this
    # one must not reach the flow.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment.update(TMPDIR="/tmp", NUM_CORES="1")
    flow_home = environment.setdefault("FLOW_HOME", "/opt/orfs/flow")
    make = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work / 'orfs'}", "NUM_CORES=1"]

    # FLOW
    settings = parse_settings(_run(make + [f"print-{name}" for name in SETTINGS],
                                   work / "settings.log", work, environment, TOOL_TIMEOUT))
    _run(make + ["finish"], work / "flow.log", work, environment, FLOW_TIMEOUT)
    results = Path(settings["RESULTS_DIR"])
    for name in ("6_final.odb", "6_final.spef", "6_final.v"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {results / name}")

    # ACTIVITY
    vcd = work / "activity.vcd"
    _run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "activity_tb",
          "-o", str(work / "activity.vvp"), *settings["CELL_MODELS"].split(),
          str(results / "6_final.v"), str(ACTIVITY_BENCH)],
         work / "activity_build.log", work, environment, TOOL_TIMEOUT)
    activity_frames(_run(["vvp", "-n", str(work / "activity.vvp"), f"+vcd={vcd}"],
                         work / "activity.log", work, environment, TOOL_TIMEOUT))

    # TIMING AND POWER
    environment.update(FLOW_RESULTS=str(results), FLOW_SDC=settings["SDC_FILE"], FLOW_VCD=str(vcd),
                       SLOW_LIB_FILES=settings["SLOW_LIB_FILES"],
                       FAST_LIB_FILES=settings["FAST_LIB_FILES"],
                       TYPICAL_LIB_FILES=settings["TYPICAL_LIB_FILES"])
    report = parse_report(_run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                                str(REPORT_SCRIPT)],
                               work / "report.log", work, environment, TOOL_TIMEOUT))
    setup, hold = worst_slacks(report)

    # ROUTE AND SIZE
    violations = route_violations(read_file(Path(settings["REPORTS_DIR"]) / "5_route_drc.rpt"),
                                  read_file(Path(settings["LOG_DIR"]) / "5_2_route.json"))
    cells, core_area = block_size(read_file(Path(settings["LOG_DIR"]) / "6_report.json"))

    values = {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": violations}
    values.update(power_figures(report["power_w"]))
    values.update({name: value for name, value in report.items() if name.endswith("_ns")})
    values.update(cells=cells, core_area_um2=core_area)
    return values


def main(argv):
    if len(argv) > 2:
        print("usage: python3 -m pwm.flow [WORK_DIR]   (default $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    work = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not work:
        print("flow: no work folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        values = run(work)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    figures.print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
