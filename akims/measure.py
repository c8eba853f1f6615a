# ngspice measurements

import math
import os
import pathlib
import re
import subprocess

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"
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

    # Read the kit's models in the HSPICE-compatible mode that they are written for
    # Runs that share a folder must never see a half-written file, so it is replaced whole.
    init = folder / ".spiceinit"
    if not init.is_file() or init.read_text() != SPICEINIT:
        partial = folder / f".spiceinit.{name}"
        partial.write_text(SPICEINIT)
        os.replace(partial, init)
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


SUPPLY = 1.8
MIDRAIL = 0.9
TEMPERATURE = 27
TGATE_PORTS = ["A", "B", "EN", "VDD", "VSS"]
MIRROR_PORTS = ["IN", "OUT1", "OUT2", "VSS"]

# Stimuli of the switch and mirror testbenches
PROBE = 1e-3
LOAD = 1e-12
STEP = 0.01
STEP_AT = 1e-9
EDGE = 1e-12
STOP = 40e-9
REFERENCE = 10e-6


def subckt_ports(netlist, cell):
    """Return the ports of cell as its .subckt line in netlist lists them."""
    lines = []
    for line in netlist.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [word.upper() for word in words[2:] if "=" not in word]
    raise MeasureError(f"netlist {netlist} has no subcircuit {cell}")


def testbench(netlist, cell, ports, nodes, title):
    """Return the opening lines of a deck that places cell from netlist with its ports on nodes."""
    netlist = pathlib.Path(netlist).resolve()
    if not netlist.is_file():
        raise MeasureError(f"netlist {netlist} is missing")
    found = subckt_ports(netlist, cell)
    if found != ports:
        raise MeasureError(f"subcircuit {cell} in {netlist} has ports {found}, and the testbench expects {ports}")
    return [f"* {title}",
            f'.lib "{model_library()}" tt',
            f'.include "{netlist}"',
            f".temp {TEMPERATURE}",
            f"XDUT {' '.join(nodes)} {cell}",
            f"VDD vdd 0 {SUPPLY}"]


def on_resistance(netlist, folder, cell="tgate"):
    """Return the on-resistance in ohm of a switch with EN high, both sides near 0.9 V."""
    lines = testbench(netlist, cell, TGATE_PORTS, ["a", "b", "vdd", "vdd", "0"], f"on-resistance of {cell}")
    lines += [f"VA a 0 {MIDRAIL}",
              f"VB b 0 {MIDRAIL}",
              ".control",
              "set num_threads=1"]

    # Step A from 1 mV below to 1 mV above B
    # ngspice counts i(va) positive from node a into the source, so the current into the switch is
    # -i(va). The difference across both signs of the probe keeps the figure free of its polarity.
    lines += [f"dc va {MIDRAIL - PROBE:g} {MIDRAIL + PROBE:g} {2 * PROBE:g}",
              "let r_on = (v(a)[1] - v(a)[0]) / (i(va)[0] - i(va)[1])",
              "print r_on",
              ".endc", ".end", ""]
    resistance = read_figures(run_ngspice("\n".join(lines), folder, f"{cell}_on_resistance"), ["r_on"])["r_on"]
    if not resistance > 0:
        raise MeasureError(f"{cell} reads {resistance} ohm on, which no conducting switch gives")
    return resistance


def charge_time_constant(netlist, folder, cell="tgate"):
    """Return the time in s that a switch with EN high takes to charge 1 pF on B to 63.2 % of a 10 mV step on A."""
    level = MIDRAIL + STEP * (1 - math.exp(-1))
    lines = testbench(netlist, cell, TGATE_PORTS, ["a", "b", "vdd", "vdd", "0"], f"charging time constant of {cell}")
    lines += [f"VA a 0 pwl(0 {MIDRAIL} {STEP_AT:g} {MIDRAIL} {STEP_AT + EDGE:g} {MIDRAIL + STEP})",
              f"CLOAD b 0 {LOAD:g}",
              f".ic v(b)={MIDRAIL}",
              ".control",
              "set num_threads=1"]

    # Time the rising crossing from the middle of the edge
    # Keep the step at 10 mV, because a larger step moves the switch's gate drive as B charges and
    # the time constant no longer gives the on-resistance.
    lines += [f"tran 10p {STOP:g} 0 10p",
              f"meas tran t_cross when v(b)={level:.6f} rise=1",
              f"let tau = t_cross - {STEP_AT + EDGE / 2:g}",
              "print tau",
              ".endc", ".end", ""]
    tau = read_figures(run_ngspice("\n".join(lines), folder, f"{cell}_time_constant"), ["tau"])["tau"]
    if not tau > 0:
        raise MeasureError(f"{cell} reads a time constant of {tau} s")
    return tau


def mirror_currents(netlist, folder, cell="mirror"):
    """Return the currents in A sunk at OUT1 and OUT2, both at 0.9 V, with 10 uA into IN."""
    lines = testbench(netlist, cell, MIRROR_PORTS, ["in", "out1", "out2", "0"], f"output currents of {cell}")
    lines += [f"IIN vdd in {REFERENCE:g}",
              f"VOUT1 out1 0 {MIDRAIL}",
              f"VOUT2 out2 0 {MIDRAIL}",
              ".control",
              "set num_threads=1",
              "op",
              "let i_out1 = -i(vout1)",
              "let i_out2 = -i(vout2)",
              "print i_out1 i_out2",
              ".endc", ".end", ""]
    figures = read_figures(run_ngspice("\n".join(lines), folder, f"{cell}_currents"), ["i_out1", "i_out2"])
    return {"OUT1": figures["i_out1"], "OUT2": figures["i_out2"]}
