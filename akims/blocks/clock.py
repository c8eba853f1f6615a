# Non-overlapping clock generator

from akims.blocks import clock_layout
from akims.circuit import Cell
from akims.primitives.gates import inv, nor2

PORTS = ["CLK", "P1", "P2", "P1D", "P2D", "VDD", "VSS"]

# Gate cells: maker, nfet width, pfet width, length, all in um
GATES = {
    "clk_inv": (inv, 1.0, 2.0, 0.15),
    "clk_nor": (nor2, 1.0, 4.0, 0.15),
    "clk_delay": (inv, 0.42, 0.84, 0.45),
    "clk_stage": (inv, 2.0, 4.0, 0.15),
    "clk_driver": (inv, 16.0, 32.0, 0.15),
}

DELAY_STAGES = 4            # inverters in each delay line, an even count
DELAY_TAP = 2               # the delayed phase's tap on the line, an even count


def gate(role):
    maker, n_width, p_width, length = GATES[role]
    return maker(role, n_width=n_width, p_width=p_width, length=length)


def chain(prefix, source, roles, output):
    """Return inverter instances from source through roles to output, as (name, role, input, output)."""
    found, net = [], source
    for index, role in enumerate(roles, start=1):
        out = output if index == len(roles) else f"{prefix}{index}"
        found.append((f"I{prefix}{index}", role, net, out))
        net = out
    return found


def instances():
    """Return every gate of the generator as (name, role, inputs, output), phase 1 first."""
    found = [("ICLK", "clk_inv", ("CLK",), "CLKB")]
    for phase, enable, other in (("1", "CLKB", "2"), ("2", "CLK", "1")):
        # Start a phase only once the other phase's delayed copy has fallen
        found.append((f"NOR{phase}", "clk_nor", (enable, f"F{other}"), f"N{phase}"))
        found += [(name, role, (source,), out) for name, role, source, out in
                  chain(f"B{phase}_", f"N{phase}", ["clk_stage", "clk_stage"], f"G{phase}")]

        # Drive the early phase, and delay it for the feedback and the delayed phase
        found += [(f"DRV{phase}", "clk_driver", (f"G{phase}B",), f"P{phase}")]
        found.insert(len(found) - 1, (f"IG{phase}", "clk_stage", (f"G{phase}",), f"G{phase}B"))
        found += [(name, role, (source,), out) for name, role, source, out in
                  chain(f"D{phase}_", f"G{phase}", ["clk_delay"] * DELAY_STAGES, f"F{phase}")]
        # Tap the delayed phase halfway down the line, so it lags by half the feedback's delay
        found += [(name, role, (source,), out) for name, role, source, out in
                  chain(f"E{phase}_", f"D{phase}_{DELAY_TAP}", ["clk_stage"], f"H{phase}")]
        found += [(f"DRVD{phase}", "clk_driver", (f"H{phase}",), f"P{phase}D")]
    return found


def dac_clock(name="dac_clock"):
    """Build the two-phase generator: a NOR latch on CLK, delay lines and drivers for P1, P2, P1D and P2D."""
    cell = Cell(name, PORTS, role="clock")
    cells, found = {}, []
    for instance, role, inputs, output in instances():
        part = cells.setdefault(role, gate(role))
        nets = dict(zip(("A", "B"), inputs))
        nets.update({"Y": output, "VDD": "VDD", "VSS": "VSS"})
        found.append((instance, part, nets))
    places = clock_layout.place(found, clock_layout.track_count(found) + 1)
    for instance, part, nets in found:
        cell.add_instance(instance, part, nets, origin=places[instance][0])
    clock_layout.route(cell)
    return cell
