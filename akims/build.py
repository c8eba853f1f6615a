# Build every view

import argparse
import functools
import pathlib
import sys

from akims.blocks.ota import ota_fc, ota_hold
from akims.blocks import bias, clock, hold, stage
from akims.circuit import netlist
from akims.layout.writer import write_gds
from akims.primitives.cap_array import cap_array, cap_array_hold
from akims.primitives.gates import inv, nand2, nor2
from akims.primitives.mos_cells import diff_pair, mirror, switch, tgate

CELLS = {
    "cap_array": cap_array,
    "cap_array_hold": cap_array_hold,
    "tgate": tgate,
    "switch": switch,
    "inv": inv,
    "nand2": nand2,
    "nor2": nor2,
    "mirror": mirror,
    "diff_pair": diff_pair,
    "ota_fc": ota_fc,
    "ota_hold": ota_hold,
    "dac_stage": stage.dac_stage,
    "dac_hold": hold.dac_hold,
    "dac_clock": clock.dac_clock,
    "dac_bias": bias.dac_bias,
}

# Switches and gates of the stage, at the sizes it uses
CELLS.update({name: functools.partial(stage.subcell, name) for name in [*stage.SWITCHES, *stage.GATES]})

# Gates of the clock generator
CELLS.update({name: functools.partial(clock.gate, name) for name in clock.GATES})


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the SPICE and GDS views of AKIMS cells.")
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        parser.error(f"unknown cells {unknown}; known: {sorted(CELLS)}")
    out = pathlib.Path(args.out)
    (out / "spice").mkdir(parents=True, exist_ok=True)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    for name in args.cells or sorted(CELLS):
        cell = CELLS[name]()
        spice = out / "spice" / f"{name}.spice"
        gds = out / "gds" / f"{name}.gds"
        spice.write_text(netlist(cell))
        write_gds(cell, gds)
        print(f"built {name}: {spice} and {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
