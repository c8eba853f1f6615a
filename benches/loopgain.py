# Stage loop gain

import argparse
import math
import os
import pathlib
import re
import sys
import tomllib
from dataclasses import dataclass

# Reach akims when run as a script from the project root
ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from akims import measure  # noqa: E402

TOP = "dac_stage"
PORTS = ["INP", "INN", "OUTP", "OUTN", "UP", "DN", "PS", "PSD", "PRD",
         "VREFP", "VREFN", "VCM", "VCMI", "IBIAS", "VDD", "VSS"]
SUMMING = ("TOPP", "TOPN")
CMC = "CMC"
BIAS_LEVEL = "IBIAS"
DESIGN = ROOT / "akims" / "blocks" / "designs" / "ota_fc.toml"
FIGURES = ["loop_db", "unity_mhz", "phase_margin_deg"]

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
KIT_DEVICES = (NFET, PFET, MIM)

VREFP, VREFN, VCM, VIN = 1.3, 0.5, 0.9, 0.9
IBIAS = "10u"
LARGE_L = "1e15"
SERVO_GAIN = 100
SERVO_CLAMP = 0.2
CMC_START = 0.71
OUTPUT_TOLERANCE = 0.05
FAILURES = re.compile(r"simulation\(s\) aborted|operating point failed|DC solution failed|no convergence",
                      re.IGNORECASE)

# Nodes of each element letter ahead of its value or model; X takes all but its last bare word
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "e": 4, "g": 4, "m": 4}
GLOBAL_NETS = {"0", "gnd"}
INLINE_COMMENT = re.compile(r"\s[$;].*$")


class LoopGainError(ValueError):
    pass


@dataclass
class Element:
    name: str
    nodes: list
    rest: list

    @property
    def letter(self):
        return self.name[0].lower()

    @property
    def model(self):
        return self.rest[0].lower() if self.letter == "x" else ""

    def line(self):
        return " ".join([self.name, *self.nodes, *self.rest])


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list
    line: int


# Reading

def logical_lines(text, path):
    """Yield (line number, text) with continuations joined and comments dropped."""
    pending = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = INLINE_COMMENT.sub("", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if pending is None:
                raise LoopGainError(f"{path}:{number}: a continuation line follows no line")
            pending = (pending[0], pending[1] + " " + line[1:].strip())
            continue
        if pending is not None:
            yield pending
        pending = (number, line)
    if pending is not None:
        yield pending


def parse_element(words, path, number):
    name = words[0]
    letter = name[0].lower()
    if letter == "x":
        bare = []
        for word in words[1:]:
            if "=" in word:
                break
            bare.append(word)
        parameters = words[1 + len(bare):]
        if any("=" not in word for word in parameters):
            raise LoopGainError(f"{path}:{number}: instance {name} has a node after its parameters")
        if len(bare) < 2:
            raise LoopGainError(f"{path}:{number}: instance {name} names no nodes and subcircuit")
        return Element(name, bare[:-1], bare[-1:] + parameters)
    if letter not in NODE_COUNTS:
        raise LoopGainError(f"{path}:{number}: element {name} is of a kind that the bench does not read")
    count = NODE_COUNTS[letter]
    if len(words) < count + 2:
        raise LoopGainError(f"{path}:{number}: element {name} needs {count} nodes and a value")
    return Element(name, words[1:1 + count], words[1 + count:])


def read_netlist(path):
    """Return the subcircuits of a netlist by lower-case name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LoopGainError(f"netlist {path} is missing")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise LoopGainError(f"netlist {path} is not text") from None

    subcircuits, current = {}, None
    for number, line in logical_lines(text, path):
        line = re.sub(r"\s*=\s*", "=", line)
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise LoopGainError(f"{path}:{number}: subcircuit opens inside {current.name}")
            if len(words) < 2:
                raise LoopGainError(f"{path}:{number}: .subckt names no subcircuit")
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            if len(ports) != len(words) - 2:
                raise LoopGainError(f"{path}:{number}: subcircuit {words[1]} takes parameters, "
                                    "which the bench does not read")
            if words[1].lower() in subcircuits:
                raise LoopGainError(f"{path}:{number}: subcircuit {words[1]} is defined twice")
            current = Subcircuit(words[1], ports, [], number)
        elif keyword == ".ends":
            if current is None:
                raise LoopGainError(f"{path}:{number}: .ends closes no subcircuit")
            if len(words) > 1 and words[1].lower() != current.name.lower():
                raise LoopGainError(f"{path}:{number}: .ends {words[1]} closes subcircuit {current.name}")
            subcircuits[current.name.lower()] = current
            current = None
        elif keyword == ".end":
            break
        elif keyword.startswith("."):
            raise LoopGainError(f"{path}:{number}: {words[0]} is not a line that a netlist of cells holds")
        elif current is None:
            raise LoopGainError(f"{path}:{number}: element {words[0]} stands outside every subcircuit")
        else:
            current.elements.append(parse_element(words, path, number))
    if current is not None:
        raise LoopGainError(f"{path}:{current.line}: subcircuit {current.name} has no .ends")
    return subcircuits


# Flattening

def flatten(subcircuits, path, top=TOP):
    """Return the ports and the flat elements of top, with every subcircuit of the file expanded."""
    if top.lower() not in subcircuits:
        raise LoopGainError(f"netlist {path} has no subcircuit {top}")
    cell = subcircuits[top.lower()]
    elements = []

    def expand(subcircuit, prefix, nets, stack):
        for element in subcircuit.elements:
            mapped = [nets.get(node.lower(), node if node.lower() in GLOBAL_NETS else prefix + node)
                      for node in element.nodes]
            if element.letter == "x" and element.model in subcircuits:
                child = subcircuits[element.model]
                if child.name.lower() in stack:
                    raise LoopGainError(f"netlist {path}: subcircuit {child.name} contains itself")
                if len(element.rest) > 1:
                    raise LoopGainError(f"netlist {path}: instance {element.name} passes parameters to "
                                        f"{child.name}, which the bench does not read")
                if len(mapped) != len(child.ports):
                    raise LoopGainError(f"netlist {path}: instance {element.name} has {len(mapped)} nodes "
                                        f"and {child.name} has {len(child.ports)} ports")
                inner = {port.lower(): net for port, net in zip(child.ports, mapped)}
                expand(child, f"{prefix}{element.name}_", inner, stack | {child.name.lower()})
                continue
            if element.letter == "x" and element.model not in KIT_DEVICES:
                raise LoopGainError(f"netlist {path}: instance {element.name} is of {element.rest[0]}, "
                                    "which neither the file nor the kit's devices define")
            # Keep the element letter first, so that R1 inside XOTA becomes RXOTA_R1
            name = prefix + element.name if element.letter == "x" or not prefix else \
                element.name[0] + prefix + element.name
            elements.append(Element(name, mapped, list(element.rest)))

    expand(cell, "", {port.lower(): port for port in cell.ports}, {cell.name.lower()})
    return cell.ports, elements


def gate_index(element):
    if element.letter == "m" or (element.letter == "x" and element.model in (NFET, PFET)):
        return 1
    return None


def move_gates(elements, path):
    """Return the elements with every transistor gate on a summing net moved to the net's _G copy."""
    nets = {node.lower() for element in elements for node in element.nodes}
    for net in SUMMING:
        if f"{net}_G".lower() in nets:
            raise LoopGainError(f"netlist {path} already has a net {net}_G, so the loop cannot be broken there")
    edited, moved = [], {net: [] for net in SUMMING}
    for element in elements:
        index = gate_index(element)
        nodes = list(element.nodes)
        if index is not None:
            for net in SUMMING:
                if nodes[index].lower() == net.lower():
                    nodes[index] = f"{net}_G"
                    moved[net].append(element.name)
        edited.append(Element(element.name, nodes, list(element.rest)))
    for net, names in moved.items():
        if not names:
            raise LoopGainError(f"netlist {path}: no transistor gate is on {net}, so the loop cannot be broken there")
    return edited, moved


def flattened_lines(netlist):
    _, elements = flatten(read_netlist(netlist), netlist)
    return [element.line() for element in elements]


def edited_lines(netlist):
    _, elements = flatten(read_netlist(netlist), netlist)
    edited, _ = move_gates(elements, netlist)
    return [element.line() for element in edited]


# Testbench

def mim_size(element):
    size = {}
    for word in element.rest[1:]:
        key, _, value = word.partition("=")
        size[key.lower()] = value
    if "w" not in size or "l" not in size:
        raise LoopGainError(f"MIM capacitor {element.name} has no w and l")
    return size["w"], size["l"]


def load_unit(elements, path):
    """Return (w, l) of the array's unit, from the MIM capacitors whose top plate is on TOPP."""
    units = {mim_size(element) for element in elements
             if element.model == MIM and element.nodes[0].lower() == SUMMING[0].lower()}
    if not units:
        raise LoopGainError(f"netlist {path} has no MIM capacitor on {SUMMING[0]}, so the load unit is unknown")
    if len(units) > 1:
        raise LoopGainError(f"netlist {path} has MIM capacitors of sizes {sorted(units)} on {SUMMING[0]}, "
                            "so the load unit is ambiguous")
    return units.pop()


def input_level():
    try:
        return float(tomllib.loads(DESIGN.read_text())["vcmi"])
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        raise LoopGainError(f"cannot read vcmi from {DESIGN}: {error}") from None


def stage_nets(ports, elements, path):
    """Return the stage's nets in lower case, failing unless it has the ports and nets that the testbench drives."""
    if [port.lower() for port in ports] != [port.lower() for port in PORTS]:
        raise LoopGainError(f"subcircuit {TOP} in {path} has ports {ports}, and the bench expects {PORTS}")
    nets = {node.lower() for element in elements for node in element.nodes} | {port.lower() for port in PORTS}
    for net in (*SUMMING, CMC, BIAS_LEVEL):
        if net.lower() not in nets:
            raise LoopGainError(f"netlist {path} has no net {net}")
    return nets


def bench_lines(netlist, header, edited_path, vdd, corner="", vcmi=None):
    """Return the testbench ahead of its control block, and the names of the moved gates."""
    header = pathlib.Path(header).resolve()
    if not header.is_file():
        raise LoopGainError(f"header {header} is missing")
    vcmi = input_level() if vcmi is None else vcmi
    ports, elements = flatten(read_netlist(netlist), netlist)
    edited, moved = move_gates(elements, netlist)
    nets = stage_nets(ports, elements, netlist)
    width, length = load_unit(elements, netlist)
    edited_path = pathlib.Path(edited_path).resolve()

    # Sources, loads and servos
    title = f"loop gain of {TOP}" + (f" at {corner}" if corner else "")
    lines = [f"* loopgain: {title}, generated by benches/loopgain.py",
             f'.include "{header}"',
             f'.include "{edited_path}"',
             f"VSUPPLY VDD 0 {vdd}",
             "VGROUND VSS 0 0",
             f"IBIASIN VDD IBIAS {IBIAS}",
             f"VREFPIN VREFP 0 {VREFP}",
             f"VREFNIN VREFN 0 {VREFN}",
             f"VCMIN VCM 0 {VCM}",
             f"VCMIIN VCMI 0 {vcmi}",
             "VUPIN UP 0 0",
             "VDNIN DN 0 0",
             f"VINPIN INP 0 {VIN}",
             f"VINNIN INN 0 {VIN}",
             "VPSIN PS 0 0",
             "VPSDIN PSD 0 0",
             f"VPRDIN PRD 0 {vdd}",
             f"XNEXTP VSS OUTP {MIM} w={width} l={length}",
             f"XNEXTN VSS OUTN {MIM} w={width} l={length}",
             f"BSERVO cm_servo 0 V = v({BIAS_LEVEL}) + {SERVO_GAIN}*((v(OUTP) + v(OUTN))/2 - {VCM})",
             f"LSERVO cm_servo {CMC} {LARGE_L}"]

    # Hold the output difference at zero through the summing nets' DC paths
    # With both summing nets at VCMI, the stage's offset times the OTA's DC gain would set the
    # output difference, so a second servo moves the two DC levels apart by the difference that
    # cancels it, clamped as in the ota bench.
    lines += [f"BDIFF diff_servo 0 V = -{SERVO_GAIN}*(v(OUTP) - v(OUTN))",
              f"LDIFF diff_servo diff_level {LARGE_L}",
              "CDIFF diff_level 0 1",
              f"BDCP dc_topp 0 V = v(VCMI) - max(-{SERVO_CLAMP}, min({SERVO_CLAMP}, v(diff_level)))/2",
              f"BDCN dc_topn 0 V = v(VCMI) + max(-{SERVO_CLAMP}, min({SERVO_CLAMP}, v(diff_level)))/2"]

    # Break the loop at each summing net
    for net in SUMMING:
        side = net[-1]
        lines += [f"LDC{side} {net} dc_{net.lower()} {LARGE_L}",
                  f"VZ{side} {net}_G {net} dc 0 ac 0",
                  f"IZ{side} 0 {net} dc 0 ac 0"]

    # Start the outputs and CMC at their levels
    lines.append(f".nodeset v(OUTP)={VCM} v(OUTN)={VCM} v({CMC})={CMC_START}")

    # Refuse a stage that already uses a name of the testbench
    names = {element.name.lower() for element in elements}
    added = {line.split()[0].lower() for line in lines if line[0].isalpha()}
    own_nets = {"cm_servo", "diff_servo", "diff_level"} | {f"dc_{net.lower()}" for net in SUMMING}
    taken = sorted(names & added) + sorted(own_nets & nets)
    if taken:
        raise LoopGainError(f"netlist {netlist} already uses {taken}, which the testbench adds")

    # Write the edited stage, which the testbench places at the top level
    edited_path.parent.mkdir(parents=True, exist_ok=True)
    edited_path.write_text("\n".join([f"* generated by benches/loopgain.py from {netlist}; do not edit",
                                      f"* {TOP} flattened, with the gates on {' and '.join(SUMMING)} moved to "
                                      f"{' and '.join(net + '_G' for net in SUMMING)}",
                                      *(element.line() for element in edited), ""]))
    return lines, moved


def loop_control():
    """Combine the voltage and current injections as 1/(1+T) = 1/(1+Tv) + 1/(1+Ti), driven differentially."""
    p, n = (net.lower() for net in SUMMING)
    return [".control",
            "set num_threads=1",
            "op",
            "let outp_v = v(outp)",
            "let outn_v = v(outn)",
            "print outp_v outn_v v(cmc) v(topp) v(topn)",

            # Take each injection's difference between the two sides
            # A netlist that is not balanced leaves a common-mode part at the gates, which the
            # ratio of one side alone would count as loop error.
            "alter @vzp[acmag] = 1", "alter @vzn[acmag] = 1", "alter @vzn[acphase] = 180",
            "ac dec 20 1 10g",
            f"let tv = -(v({p}) - v({n}))/(v({p}_g) - v({n}_g))",
            "alter @vzp[acmag] = 0", "alter @vzn[acmag] = 0",
            "alter @izp[acmag] = 1", "alter @izn[acmag] = 1", "alter @izn[acphase] = 180",
            "ac dec 20 1 10g",
            "let forward = (i(vzn) - i(vzp))/2",
            "let ti = (1 - forward)/forward",
            "let tv = ac1.tv",

            # Combine them and wrap the phase margin into one turn
            "let loop = (tv*ti - 1)/(tv + ti + 2)",
            "let loop_mag_db = db(loop)",
            "let loop_deg = 180/pi*cph(loop)",
            "meas ac loop_db find loop_mag_db at=1e3",
            "meas ac loop_hz when loop_mag_db=0",
            "meas ac loop_phase_deg find loop_deg when loop_mag_db=0",
            "let unity_mhz = loop_hz/1e6",
            "let phase_margin_deg = 180 + loop_phase_deg - 360*ceil(loop_phase_deg/360)",
            f"print {' '.join(FIGURES)}",
            ".endc", ".end", ""]


def read_loop_figures(text):
    failed = [line.strip() for line in text.splitlines() if FAILURES.search(line)]
    if failed:
        raise LoopGainError(f"ngspice reported: {failed[0]}")
    levels = measure.read_figures(text, ["outp_v", "outn_v"])
    for name, level in levels.items():
        if not abs(level - VCM) <= OUTPUT_TOLERANCE:
            raise LoopGainError(f"the operating point puts {name[:-2].upper()} at {level:.3f} V, more than "
                                f"{OUTPUT_TOLERANCE * 1000:.0f} mV from VCM, so the loop is off its working point")
    figures = measure.read_figures(text, FIGURES)
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise LoopGainError(f"ngspice printed {', '.join(f'{name} = {figures[name]}' for name in bad)}, "
                            "not a number")
    return figures


def loop_gain(netlist, header, folder, vdd, corner=""):
    folder = pathlib.Path(folder)
    lines, moved = bench_lines(netlist, header, folder / f"{TOP}_loop.spice", vdd, corner)
    for net, names in moved.items():
        print(f"moved the gates of {', '.join(names)} from {net} to {net}_G", flush=True)
    text = measure.run_ngspice("\n".join(lines + loop_control()), folder, "loopgain")
    return read_loop_figures(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Loop gain of {TOP} with the loop broken at the OTA's gates.")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    try:
        for option in ("netlist", "header", "dir"):
            if not getattr(args, option):
                raise LoopGainError(f"no --{option} given and SIGNOFF_{option.upper()} is not set")
        vdd = os.environ.get("SIGNOFF_VDD")
        if not vdd:
            raise LoopGainError("SIGNOFF_VDD is not set")
        try:
            vdd = float(vdd)
        except ValueError:
            raise LoopGainError(f"SIGNOFF_VDD reads {vdd!r}, not a number") from None
        figures = loop_gain(args.netlist, args.header, args.dir, vdd, os.environ.get("SIGNOFF_CORNER", ""))
    except (LoopGainError, measure.MeasureError) as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
