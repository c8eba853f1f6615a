# ngspice measurements

import os
import pathlib
import re
import subprocess

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
ERRORS = re.compile(r"^\s*(error|fatal)|could not find|unknown subckt|no such", re.IGNORECASE)


class MeasureError(RuntimeError):
    pass


def model_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set, so the kit's models cannot be found")
    library = pathlib.Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise MeasureError(f"the kit's model library {library} is missing")
    return library


def run_ngspice(deck, folder, name):
    """Run one deck in batch mode in its own folder and return what it printed."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                env={**os.environ, "OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        raise MeasureError("ngspice is not installed") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode} on {path}")
    bad = [line for line in output.splitlines() if ERRORS.search(line)]
    if bad:
        raise MeasureError(f"ngspice reported on {path}: {bad[0].strip()}")
    return output


def read_figures(text, names):
    """Return the figures printed as 'name = number', failing on any that is missing or garbled."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"figure {match.group(1)} reads {match.group(2)!r}, not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"ngspice printed no figure for {missing}")
    return found


def capacitances(netlist, cell, ports, driven, folder, frequency=1e6):
    """Return the capacitance in fF at each driven port, driven alone with every other port at 0 V."""
    netlist = pathlib.Path(netlist).resolve()
    if not netlist.is_file():
        raise MeasureError(f"netlist {netlist} is missing")
    unknown = [port for port in driven if port not in ports]
    if unknown or not driven:
        raise MeasureError(f"ports {unknown or driven} are not ports of {cell} to drive")
    nodes = [f"n_{port.lower()}" if port in driven else "0" for port in ports]
    names = [f"c_{port.lower()}" for port in driven]
    lines = [f"* capacitance at the ports of {cell}",
             f'.lib "{model_library()}" tt',
             f'.include "{netlist}"',
             f"XDUT {' '.join(nodes)} {cell}"]
    lines += [f"V{port.lower()} n_{port.lower()} 0 dc 0 ac 0" for port in driven]
    lines += [".control", "set num_threads=1"]

    # Drive one port at a time and print its charging current as a capacitance
    for port in driven:
        for other in driven:
            lines.append(f"alter @v{other.lower()}[acmag] = {1 if other == port else 0}")
        lines.append(f"ac lin 1 {frequency:g} {frequency:g}")
        lines.append(f"let c_{port.lower()} = -imag(i(v{port.lower()})) / (2 * pi * {frequency:g}) * 1e15")
        lines.append(f"print c_{port.lower()}")
    lines += [".endc", ".end", ""]
    figures = read_figures(run_ngspice("\n".join(lines), folder, f"{cell}_capacitance"), names)
    return {port: figures[f"c_{port.lower()}"] for port in driven}
