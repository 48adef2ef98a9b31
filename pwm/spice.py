import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(RuntimeError):
    pass


def environment():
    """Corner, header and netlist that signoff hands a command testbench."""
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
    }


def kit_cells(names, already):
    """Subcircuits of the named kit cells that the netlist does not define already."""
    wanted = {name.lower() for name in names} - {
        match.lower() for match in re.findall(r"^\.subckt\s+(\S+)", already, re.M | re.I)}
    text = KIT_CELLS.read_text()
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends.*?$", text, re.M | re.S | re.I):
        name = match.group(1).lower()
        if name in wanted:
            found[name] = match.group(0)
    if set(found) != wanted:
        raise SimulationError(f"kit cells not found: {', '.join(sorted(wanted - set(found)))}")
    return "\n".join(found[name] for name in sorted(found)) + "\n"


def project_file(path):
    return (ROOT / path).read_text()


def run(name, deck, folder):
    """Runs one ngspice deck in folder and returns what it printed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"ngspice failed on {name}, see {folder / (name + '.log')}")
    checked_log(name, result.stdout + result.stderr)
    return result.stdout


def checked_log(name, text):
    """Fails on any error that ngspice or a code model printed."""
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.I) and "warning" not in line.lower():
            raise SimulationError(f"{name}: {line.strip()}")


def printed(text, names):
    """The `name = value` figures a deck printed, each of which must be there."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"deck printed no {', '.join(missing)}")
    return values
