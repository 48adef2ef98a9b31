import math
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pwm import figures

ROOT = Path(__file__).resolve().parent.parent
VVP = ROOT / "build" / "rtl" / "tapline_model.vvp"
TAPS = 32
TIMEOUT = 60           # s, start-up allowance of one run
TIMEOUT_FRAME = 1.0    # s per frame, against about 15 ms of CPU


class ModelError(RuntimeError):
    pass


@dataclass
class Parameters:
    """Fitted delays of the model in seconds, each from the clock edge or the edge before it."""
    tap: list
    ref: float
    fb: float
    t8: float
    t24: float
    mux: list
    set_offset: float
    reset_offset: float

    def __post_init__(self):
        self.values()

    def values(self):
        """The 70 delays in the order of the parameter file."""
        if len(self.tap) != TAPS or len(self.mux) != TAPS:
            raise ModelError(f"{len(self.tap)} tap and {len(self.mux)} mux delays, {TAPS} of each expected")
        values = [*self.tap, self.ref, self.fb, self.t8, self.t24, *self.mux,
                  self.set_offset, self.reset_offset]
        values = [float(value) for value in values]
        if not all(math.isfinite(value) and value >= 0 for value in values):
            raise ModelError("a delay is negative or not a number")
        return values

    @classmethod
    def read(cls, path):
        """The parameters from a file that write() made."""
        try:
            values = [float(line) for line in Path(path).read_text().split("\n") if line.strip()]
        except ValueError:
            raise ModelError(f"{path}: a line is not one number") from None
        if len(values) != 2 * TAPS + 6:
            raise ModelError(f"{path}: {len(values)} delays, {2 * TAPS + 6} expected")
        ns = [value * 1e-9 for value in values]
        return cls(tap=ns[:TAPS], ref=ns[TAPS], fb=ns[TAPS + 1], t8=ns[TAPS + 2], t24=ns[TAPS + 3],
                   mux=ns[TAPS + 4:2 * TAPS + 4], set_offset=ns[-2], reset_offset=ns[-1])

    def write(self, path):
        """The parameter file of tapline_model, one delay in ns a line."""
        Path(path).write_text("".join(f"{value * 1e9:.17g}\n" for value in self.values()))


def read_edges(path):
    """Rise and fall times in seconds of an edges file of tapline_model_frames."""
    rises, falls = [], []
    last = -math.inf
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2 or fields[0] not in ("rise", "fall", "unknown"):
            raise ModelError(f"{path}:{number}: garbled edge '{line}'")
        if fields[0] == "unknown":
            raise ModelError(f"{path}:{number}: pwm is unknown at {fields[1]} ns")
        try:
            time = float(fields[1]) * 1e-9
        except ValueError:
            raise ModelError(f"{path}:{number}: garbled edge '{line}'") from None
        if not time > last:
            raise ModelError(f"{path}:{number}: edge out of order '{line}'")
        (rises if fields[0] == "rise" else falls).append(time)
        last = time
    return np.array(rises), np.array(falls)


def run(parameters, codes, folder, vvp=VVP):
    """Start and width in seconds of the pwm pulse of each code, one frame a code."""
    vvp = Path(vvp)
    if not vvp.is_file():
        raise ModelError(f"{vvp} is missing, build it from rtl/tapline_model_frames.sv")
    codes = list(codes)
    if not codes or not all(float(code).is_integer() and 0 <= code < 4096 for code in codes):
        raise ModelError(f"codes must be at least one and 12-bit, not {codes}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params, codes_path, edges = folder / "params.txt", folder / "codes.txt", folder / "edges.txt"
    parameters.write(params)
    codes_path.write_text("".join(f"{int(code)}\n" for code in codes))
    edges.unlink(missing_ok=True)

    command = ["vvp", "-n", str(vvp), f"+params={params}", f"+codes={codes_path}", f"+edges={edges}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=folder,
                                timeout=TIMEOUT + TIMEOUT_FRAME * len(codes))
    except (OSError, subprocess.TimeoutExpired) as failure:
        raise ModelError(f"vvp did not run: {failure}") from failure
    output = result.stdout + result.stderr
    if result.returncode != 0 or "error" in output.lower() or "fatal" in output.lower():
        raise ModelError(f"vvp exit code {result.returncode}:\n{output.strip()}")
    if not edges.is_file():
        raise ModelError(f"vvp wrote no {edges}:\n{output.strip()}")

    pulses = figures.pulse_widths(*read_edges(edges))
    if len(pulses) != len(codes):
        raise ModelError(f"{len(pulses)} whole pulses for {len(codes)} codes:\n{output.strip()}")
    return pulses


def width_errors(parameters, codes, folder, vvp=VVP):
    """W(c) - W(c_ref) - (c - c_ref) LSB in LSB for each code, against code 2064's width."""
    codes = [figures.CODE_REF, *codes]
    widths = np.array([width for _, width in run(parameters, codes, folder, vvp)])
    steps = np.array(codes[1:]) - codes[0]
    return (widths[1:] - widths[0] - steps * figures.LSB) / figures.LSB
