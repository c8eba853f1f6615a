# AKIMS

AKIMS (Analog Kit of Interleaved Matched Structures) is a Python library that draws matched switched-capacitor primitives on SKY130 and composes them into blocks that are signed off in DRC, LVS and extraction. You describe a cell once in Python, and AKIMS writes its SPICE subcircuit and its GDS layout from that one description, so the two views agree by construction. The first block under construction is the active 2-C pipelined switched-capacitor DAC with redundant signed-digit driving from the Ghent paper ("A Pipelined D/A converter with an improved driving scheme for DMT-signals", sections 2 and 3).

Only three kit devices are accepted: `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8` and `sky130_fd_pr__cap_mim_m3_1`.

## Quick start

On a fresh machine, from a clone of this repository:

```
make          # installs missing Python packages and builds every view into build/
make test     # builds, runs pytest, runs signoff on signoff/dac.toml, prints signoff/pending
```

`bash .ci/run` does what CI does. It installs what it uses, names any missing tool, and calls `make test`.

## Requirements

| tool | use |
|---|---|
| Python 3.10 or later, with the `klayout` module | layout writer (`klayout.db`); `make` installs the module when it is missing |
| pytest | the tests; `make test` installs it when it is missing |
| ngspice 45 | capacitor values in the tests |
| Magic 8.3 and netgen | extraction and LVS, called by `signoff` |
| KLayout | the kit's DRC deck, called by `signoff` |
| `signoff` | the project's sign-off tool |
| the sky130A kit under `PDK_ROOT` | models and rule decks (`PDK_ROOT` defaults to `/opt/pdk`) |

`signoff` decides whether a block is signed off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which is the case while the DAC is being built. The project writes no checks of its own for what `signoff` checks.

numpy and scipy, which the sizing script and the behavioural model will need, are not installed yet, because no module imports them so far.

## Cells

| cell | description | ports |
|---|---|---|
| `cap_array` | the stage's C1 and C2 for both halves, one 7.1 um x 7.1 um unit each (105.1 fF), placed `C1P C2N` over `C2P C1N` inside a closed ring of 12 dummies | TOPP, TOPN (top plates of C1P with C2P, and of C1N with C2N), C1P, C2P, C1N, C2N (bottom plates), VSS |
| `cap_array_hold` | the hold's CS (two units per half), CA and CB (one unit per half each), placed `CSP CAP CBN CSN` over `CSN CBP CAN CSP` inside a closed ring of 16 dummies | CSP_TOP, CSP_BOTTOM and likewise for CSN, CAP, CAN, CBP and CBN, VSS |

The top plate (`capm`, reached through `via3` from `met4`) is always the summing-node side, and the bottom plate is `met3`. Dummies have both plates tied to VSS, and a p-tap guard ring around each array is tied to VSS. Top-plate straps and their ports are on `met4`, bottom-plate straps and their ports on `met2`, and VSS is labelled on the guard ring's `met1`.

In `signoff run signoff/dac.toml` on this version, both arrays pass DRC, LVS and extraction, with areas of 1,650 um² (`cap_array`) and 2,598 um² (`cap_array_hold`).

## Describing an array

A pattern is a grid of labels, top row first, with `D` for a dummy site. You also give the groups of labels whose units must match (a group is one label, or several whose units count together, such as C1P with C1N) and the ratio of their unit counts. The tiler refuses a pattern whose groups do not share one centroid (within a limit you can set, in site pitches, default zero), whose dummy ring is not closed, or whose counts differ from the ratio, and the error names the offending rows.

```python
from akims import tiler
from akims.primitives.cap_array import array

pattern = tiler.parse("""
D D   D   D
D C1P C2N D
D C2P C1N D
D D   D   D
""", {"C1": ("C1P", "C1N"), "C2": ("C2P", "C2N")}, {"C1": 1, "C2": 1})
nets = {"C1P": ("TOPP", "C1P"), "C2P": ("TOPP", "C2P"), "C1N": ("TOPN", "C1N"), "C2N": ("TOPN", "C2N")}
cell = array("my_array", pattern, nets, ["TOPP", "TOPN", "C1P", "C2P", "C1N", "C2N", "VSS"])
```

Each label maps to its top-plate and bottom-plate nets. The tiler routes one strap per net and plate through a channel between the two core rows, so labels that share a net (C1P and C2P share TOPP) share a strap. The router serves cores of one or two rows.

Note that the straps are packed so that the two labels of a matched pair see mirror-image wiring. In the extraction of the same run, the wiring capacitance from TOPP to C1P equals that to C2P (4.85 fF each, beside the 105.1 fF of the unit), and likewise for the N half and for CA against CB in the hold array.

## Planted faults

Each fault of the specification is a `[[fault]]` entry in `signoff/dac.toml`, added with the part that it tests. `signoff` applies its patch to a copy of the project, rebuilds, and requires the named check to fail. The faults that are not built yet stay in `signoff/pending`.

| fault | patch | must fail |
|---|---|---|
| sampling-capacitor plates shorted | `tests/faults/plates_shorted.patch`: a met4 bar and a via3 join the top-plate and bottom-plate tabs of C1P, in the layout only | `lvs:cap_array` |

## Repository

| path | contents |
|---|---|
| `akims/circuit.py` | cells, devices, instances and the netlister |
| `akims/tech.py` | SKY130 layers, grid and the rules drawn to, named as in the kit's rule decks |
| `akims/layout/` | MIM unit, guard ring, via arrays and the GDS writer |
| `akims/tiler.py` | patterns, their checks, placement and strap routing |
| `akims/primitives/cap_array.py` | the two capacitor arrays |
| `akims/measure.py` | ngspice runs for the tests |
| `signoff/` | `dac.toml`, the locked `dac.limits.toml`, and `pending` |
| `tests/` | pytest; `tests/cases/` holds inputs that the project writes, `tests/faults/` the planted patches |
| `doc/` | design review table |
