import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from pwm import figures
from pwm.spice import KIT_CELLS, ROOT

KIT = KIT_CELLS.parent.parent
LIBERTY = KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
SUPPLY = 1.8                     # V, the Liberty's own
KIT_MODELS = [KIT / "verilog" / "primitives.v", KIT / "verilog" / "sky130_fd_sc_hd.v"]
BENCH = ROOT / "benches" / "logic_power"
NETLIST = ROOT / "build" / "routed" / "tapline_ctrl.v"
PARASITICS = ROOT / "build" / "routed" / "tapline_ctrl.spef"
DELTA_NS = 0.8                   # line insertion delay at lock
CYCLES = 256
TIMEOUT = 300                    # s, for each tool
NOTE = ("note: logic_ma is an estimate, from OpenSTA report_power at tt (1.8 V, 25 C) on the routed "
        "netlist with its parasitics and propagated clocks, with the activity of a gate-level Icarus "
        "run of the routed netlist over {cycles} cycles")
GROUP = re.compile(r"^(Sequential|Combinational|Clock|Macro|Pad|Total)((?:\s+\S+){4})\s+\S+%\s*$")


class PowerError(RuntimeError):
    pass


# REPORT

def parse_report(text):
    """Total power terms in W and the annotation counts of an OpenSTA activity and power report."""
    gaps = re.search(r"^Parasitics missing on (\d+) loaded drivers of \d+ unannotated\.\s*$", text, re.M)
    if not gaps:
        raise PowerError("no parasitic annotation in the report")
    annotated = re.search(r"^Annotated (\d+) pin activities\.", text, re.M)
    unannotated = re.search(r"^unannotated\s+(\d+)\s*$", text, re.M)
    if not annotated or not unannotated:
        raise PowerError("no activity annotation in the report")
    if not re.search(r"^\s*Power\s+Power\s+Power\s+Power \(Watts\)\s*$", text, re.M):
        raise PowerError("the power report has no header in watts")
    groups = {}
    for line in text.splitlines():
        match = GROUP.match(line.strip())
        if match:
            try:
                groups[match.group(1)] = [float(word) for word in match.group(2).split()]
            except ValueError as error:
                raise PowerError(f"unreadable power line: {line.strip()}") from error
    if "Total" not in groups:
        raise PowerError("the power report has no Total line")
    if not all(math.isfinite(value) for values in groups.values() for value in values):
        raise PowerError("a power in the report is not a number")
    internal, switching, leakage, total = groups["Total"]
    if min(internal, switching, leakage) < 0 or abs(internal + switching + leakage - total) > 1e-3 * total + 1e-12:
        raise PowerError(f"the Total line does not add up: {groups['Total']}")
    parts = [sum(values[column] for name, values in groups.items() if name != "Total") for column in range(4)]
    if any(abs(part - whole) > 1e-3 * whole + 1e-12 for part, whole in zip(parts, groups["Total"])):
        raise PowerError("the groups do not add up to the Total line")
    return {"internal_w": internal, "switching_w": switching, "leakage_w": leakage, "total_w": total,
            "annotated": int(annotated.group(1)), "unannotated": int(unannotated.group(1)),
            "parasitic_gaps": int(gaps.group(1))}


# TOOLS

def run(command, folder, log, environment=None):
    try:
        done = subprocess.run([str(word) for word in command], cwd=folder, capture_output=True, text=True,
                              timeout=TIMEOUT, env=environment)
    except subprocess.TimeoutExpired as error:
        raise PowerError(f"{command[0]} ran past {TIMEOUT} s") from error
    except OSError as error:
        raise PowerError(f"{command[0]}: {error}") from error
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise PowerError(f"{command[0]} failed (exit {done.returncode}), see {folder / log}")
    return done.stdout


def activity(netlist, folder, period_ns):
    """VCD of the reference and high frames from a gate-level run with the kit's cell models."""
    vcd = folder / "activity.vcd"
    vcd.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", "activity.vvp",
         BENCH / "tapline_ctrl_tb.sv", netlist, *KIT_MODELS], folder, "iverilog.log")
    output = run(["vvp", "-n", "activity.vvp", f"+vcd={vcd.name}", f"+period_ns={period_ns!r}",
                  f"+delta_ns={DELTA_NS!r}"], folder, "activity.log")
    if f"dumped {CYCLES} cycles" not in output or not vcd.is_file() or vcd.stat().st_size == 0:
        raise PowerError(f"the gate-level run dumped no {CYCLES} cycles, see {folder / 'activity.log'}")
    return vcd


def estimate(netlist=NETLIST, folder=Path("logic_power"), period=figures.PERIOD, parasitics=PARASITICS):
    """Estimated active supply current of the routed logic, in mA, with the terms of the power report."""
    netlist, folder, parasitics = Path(netlist).resolve(), Path(folder).resolve(), Path(parasitics).resolve()
    if not netlist.is_file():
        raise PowerError(f"no netlist {netlist}: make it with make rtl")
    if not parasitics.is_file():
        raise PowerError(f"no parasitics {parasitics}: make them with make rtl")
    if not 0.5 * figures.PERIOD <= period <= 2 * figures.PERIOD:
        raise PowerError(f"a clock period of {period:g} s is not this design's")
    folder.mkdir(parents=True, exist_ok=True)
    period_ns = period * 1e9
    vcd = activity(netlist, folder, period_ns)
    environment = {"LOGIC_LIBERTY": str(LIBERTY), "LOGIC_NETLIST": str(netlist), "LOGIC_SPEF": str(parasitics),
                   "LOGIC_VCD": str(vcd), "LOGIC_PERIOD_NS": repr(period_ns), "LOGIC_DELTA_NS": repr(DELTA_NS)}
    report = run(["sta", "-no_splash", "-exit", BENCH / "power.tcl"], folder, "sta.log",
                 os.environ | environment)
    terms = parse_report(report)
    if terms["parasitic_gaps"] != 0:
        raise PowerError(f"{terms['parasitic_gaps']} loaded drivers have no parasitics, see {folder / 'sta.log'}")
    if terms["annotated"] == 0 or terms["unannotated"] != 0:
        raise PowerError(f"the VCD annotates {terms['annotated']} pins and leaves {terms['unannotated']}, "
                         f"see {folder / 'sta.log'}")
    return {"logic_ma": terms["total_w"] / SUPPLY * 1e3,
            "logic_internal_ma": terms["internal_w"] / SUPPLY * 1e3,
            "logic_switching_ma": terms["switching_w"] / SUPPLY * 1e3,
            "logic_leakage_ma": terms["leakage_w"] / SUPPLY * 1e3}


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m pwm.logic_power",
                                     description="Estimated active current of the routed logic at tt")
    parser.add_argument("netlist", nargs="?", default=NETLIST)
    parser.add_argument("parasitics", nargs="?", default=PARASITICS)
    parser.add_argument("--folder", default=ROOT / "build" / "logic_power")
    parser.add_argument("--period-ns", type=float, default=figures.PERIOD * 1e9)
    args = parser.parse_args(argv[1:])
    try:
        result = estimate(args.netlist, args.folder, args.period_ns * 1e-9, args.parasitics)
    except PowerError as error:
        print(f"logic_power: {error}", file=sys.stderr)
        return 1
    print(NOTE.format(cycles=CYCLES))
    figures.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
