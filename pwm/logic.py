import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from pwm import figures, taps

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "logic"
RTL = ROOT / "rtl"
TIMEOUT = 300      # s, each compile or run, against about 6 s of CPU for both runs
REF_DELAY = 0.8e-9


class LogicError(RuntimeError):
    pass


@dataclass
class Simulation:
    top: str
    sources: list      # bench file, then the rtl/ files it needs
    figure: str
    marker: str        # start of each line that describes one counted event


SIMULATIONS = [
    Simulation("tapline_logic_bench", ["tapline_logic_bench.sv", "tapline_model.sv", "tapline_ctrl.sv"],
               "failures", "FAIL "),
    Simulation("tapline_reset_bench", ["tapline_reset_bench.sv", "tapline_ctrl.sv"],
               "reset_unknown_outputs", "UNKNOWN "),
]


def nominal_parameters(ref=REF_DELAY):
    """A locked line with equal taps one LSB apart from ref, and the nominal mux and combiner."""
    delays = {f"tap{i}": ref + i * figures.LSB for i in range(32)}
    delays.update(ref=ref, fb=ref + figures.PERIOD, t8=ref + 8 * figures.LSB, t24=ref + 24 * figures.LSB)
    return taps.model_parameters(delays)


def count(text, name, marker):
    """The count printed as `name = N`, which must equal the number of lines that start with marker."""
    lines = text.splitlines()
    found = [line for line in lines if line.startswith(f"{name} =")]
    if len(found) != 1:
        raise LogicError(f"{len(found)} lines of {name}, one expected")
    match = re.fullmatch(rf"{name} = (\d+)", found[0])
    if not match:
        raise LogicError(f"garbled count '{found[0]}'")
    value = int(match.group(1))
    described = sum(line.startswith(marker) for line in lines)
    if described != value:
        raise LogicError(f"{name} is {value} but {described} lines start with '{marker.strip()}'")
    return value


def execute(command, folder, log):
    """Runs one command in folder, its output to log, and fails on a crash or a time-out."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} ran past {TIMEOUT} s, see {log}") from None
    except OSError as failure:
        raise LogicError(f"{command[0]} did not run: {failure}") from failure
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0 or re.search(r"^(FATAL|ERROR)", text, re.M):
        raise LogicError(f"{command[0]} failed with exit code {result.returncode}, see {log}")
    return result.stdout


def simulate(simulation, folder, arguments=(), benches=BENCHES, rtl=RTL):
    """Builds one testbench from its sources into folder, runs it, and returns its count and output."""
    folder.mkdir(parents=True, exist_ok=True)
    sources = [benches / simulation.sources[0]] + [rtl / name for name in simulation.sources[1:]]
    vvp = folder / f"{simulation.top}.vvp"
    vvp.unlink(missing_ok=True)
    execute(["iverilog", "-g2012", "-s", simulation.top, "-o", str(vvp), *map(str, sources)],
            folder, folder / f"{simulation.top}.build.log")
    text = execute(["vvp", "-n", str(vvp), *arguments], folder, folder / f"{simulation.top}.log")
    return count(text, simulation.figure, simulation.marker), text


def run(folder, rtl=RTL):
    """Failures of the logic testbench and unknown outputs of the reset test, with their logs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = folder / "params.txt"
    nominal_parameters().write(params)
    bench, reset = SIMULATIONS
    failures, bench_text = simulate(bench, folder, [f"+params={params}"], rtl=rtl)
    unknown, reset_text = simulate(reset, folder, rtl=rtl)
    described = [line for line in (bench_text + reset_text).splitlines()
                 if line.startswith((bench.marker, reset.marker))]
    return {bench.figure: failures, reset.figure: unknown}, described


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        result, described = run(folder)
    except (LogicError, OSError) as failure:
        print(f"logic: {failure}", file=sys.stderr)
        return 1
    for line in described:
        print(line, file=sys.stderr)
    figures.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
