# AKIMS

AKIMS (Analog Kit of Interleaved Matched Structures) is a Python library that draws matched switched-capacitor primitives on SKY130 and composes them into blocks that are signed off in DRC, LVS and extraction. You describe a cell once in Python, and AKIMS writes its SPICE subcircuit and its GDS layout from that one description, so the two views agree by construction. The first block under construction is the active 2-C pipelined switched-capacitor DAC with redundant signed-digit driving from the Ghent paper ("A Pipelined D/A converter with an improved driving scheme for DMT-signals", sections 2 and 3).

Only three kit devices are accepted: `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8` and `sky130_fd_pr__cap_mim_m3_1`.

## Quick start

On a fresh machine, from a clone of this repository:

```
make          # installs missing Python packages and builds every view into build/
make test     # builds, runs pytest, the guard-ring rule and the implant rule, runs signoff on signoff/dac.toml, prints the ota, clock and bias bench figures and signoff/pending
```

`bash .ci/run` does what CI does. It installs what it uses, names any missing tool, and calls `make test`.

## Requirements

| tool | use |
|---|---|
| Python 3.11 or later, with the `klayout` module | layout writer (`klayout.db`); `make` installs the module when it is missing |
| pytest | the tests; `make test` installs it when it is missing |
| ngspice 45 | capacitor values, switch resistance, mirror currents and OTA figures in the tests, gm/Id tables and the sizing checks |
| Magic 8.3 and netgen | extraction and LVS, called by `signoff` |
| KLayout | the kit's DRC deck, called by `signoff` |
| `signoff` | the project's sign-off tool |
| the sky130A kit under `PDK_ROOT` | models and rule decks (`PDK_ROOT` defaults to `/opt/pdk`) |

`signoff` decides whether a block is signed off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which is the case while the DAC is being built. The project writes no checks of its own for what `signoff` checks.

The sizing script uses the standard library only. numpy, which the behavioural model will need, is not installed yet, because no module imports it so far.

## Cells

| cell | description | ports |
|---|---|---|
| `cap_array` | the stage's C1 and C2 for both halves, one 7.1 um x 7.1 um unit each (105.1 fF), placed `C1P C2N` over `C2P C1N` inside a closed ring of 12 dummies | TOPP, TOPN (top plates of C1P with C2P, and of C1N with C2N), C1P, C2P, C1N, C2N (bottom plates), VSS |
| `cap_array_hold` | the hold's CS (two units per half), CA and CB (one unit per half each), placed `CSP CAP CBN CSN` over `CSN CBP CAN CSP` inside a closed ring of 16 dummies | CSP_TOP, CSP_BOTTOM and likewise for CSN, CAP, CAN, CBP and CBN, VSS |
| `tgate` | transmission gate, an nfet of 2 um and a pfet of 4 um (two fingers) at L 0.15 um in parallel from A to B, on while EN is high, with its own inverter for the pfet gate | A, B, EN, VDD, VSS |
| `mirror` | 1:1:2 nfet mirror at L 1 um, two units of two 1 um fingers each for IN and OUT1 and four such units for OUT2, in the row `D O2 IN O1 O2 O2 O1 IN O2 D` | IN (the diode), OUT1, OUT2, VSS |
| `diff_pair` | PMOS pair at L 0.5 um, two units of two 2 um fingers per side, placed `A B` over `B A` on a common source, with its n-well on VDD | INP, INN, DP (drain of the INP side), DN, S, VDD, VSS |
| `ota_fc` | the stage's fully differential folded-cascode OTA with its switched-capacitor CMFB (see below) | see the OTA port table |
| `ota_hold` | the hold's OTA, the same circuit sized for 1 pF per output | see the OTA port table |
| `switch` | transmission gate without a driver, an nfet of 2 um and a pfet of 4 um (two fingers) from A to B, on while EN is high and ENB low; with no pfet it is an nfet alone with ports A, B, EN, VSS | A, B, EN, ENB, VDD, VSS |
| `inv`, `nand2`, `nor2` | logic gates at L 0.15 um (inverter 1 um and 2 um, NAND nfets 2 um in series and pfets 2 um, NOR nfets 1 um and pfets 4 um in series) | A, (B,) Y, VDD, VSS |
| `sw_top`, `sw_in`, `sw_refp`, `sw_refn`, `sw_refm`, `sw_fb`, `sw_reset` | the stage's switches, sized copies of `switch` (see the stage section) | as `switch` |
| `inv_code`, `nor2_code`, `nand2_code`, `inv_select`, `inv_clock`, `inv_feedback` | the stage's gates, sized copies of `inv`, `nor2` and `nand2` | as the gate |
| `dac_clock` | the non-overlapping clock generator, drawn from its own gates placed as instances (see below) | see the clock port table |
| `dac_hold` | the Nicollini hold that closes the pipeline, drawn from `cap_array_hold`, `ota_hold`, twelve switches and two inverters placed as instances (see below) | see the hold port table |
| `dac_stage` | the differential 2-C stage, drawn from `cap_array`, `ota_fc`, fifteen switches and thirteen gates placed as instances (see below) | see the stage port table |
| `dac_bias` | the bias distribution, nine cascoded PMOS sources of 10 uA mirrored from 10 uA into IIN (see below) | see the bias port table |

The top plate (`capm`, reached through `via3` from `met4`) is always the summing-node side, and the bottom plate is `met3`. Dummies have both plates tied to VSS, and a p-tap guard ring around each array is tied to VSS. Top-plate straps and their ports are on `met4`, bottom-plate straps and their ports on `met2`, and VSS is labelled on the guard ring's `met1`.

Every MOS cell sits in a closed p-tap ring tied to VSS, and its PMOS devices sit in an n-well inside a closed n-tap ring tied to VDD. A port is labelled on its `met1` spine where it has one, otherwise on its `met2` track, and VDD and VSS on their rings. The OTAs label their signal ports on their `met3` spines.

In `signoff run signoff/dac.toml` on this version (2026-12-21), every drawn cell passes DRC, LVS and extraction. The areas are 1,650 um² (`cap_array`), 2,598 um² (`cap_array_hold`), 204 um² (`tgate`), 136 um² (`switch`), 121 um² (`inv`), 173 um² (`nand2`), 183 um² (`nor2`), 207 um² (`mirror`), 261 um² (`diff_pair`), 4,230 um² (`ota_fc`), 14,317 um² (`ota_hold`), 19,006 um² (`dac_stage`), 27,350 um² (`dac_hold`) and 5,491 um² (`dac_clock`). `signoff` judges the stage's and the hold's rows on their extracted netlists.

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

## Describing MOS rows

A MOS pattern has one line per row of units, top row first, and every row must begin and end with a dummy `D`. A unit is one device of one or more fingers, drawn with its source column first. Give units an even number of fingers, so that neighbouring units meet on a shared source diffusion. Groups, ratio and the centroid limit work as for the arrays, and the error names the offending row. Note that an interdigitated pair (`D A B A B D`) is half a pitch off the common centroid, so it needs `centroid_limit=0.5`, while `D A B B A D` passes at zero.

```python
from akims import tiler
from akims.layout.mos import PFET
from akims.placement import mos_rows
from akims.placement.mos_rows import MosUnit

pattern = tiler.parse_mos("D A B D\nD B A D", {"P": ("A",), "N": ("B",)}, {"P": 1, "N": 1})
units = {
    "A": MosUnit("MA", PFET, 2.0, 0.5, 2, {"d": "DP", "g": "INP", "s": "S", "b": "VDD"}),
    "B": MosUnit("MB", PFET, 2.0, 0.5, 2, {"d": "DN", "g": "INN", "s": "S", "b": "VDD"}),
}
rows = mos_rows.rows_from_pattern(pattern, units)
```

`MosUnit` takes the width of one finger, the length and the finger count, all in um. Each unit becomes one device named after its label's stem (`MA1`, `MA2`), written to SPICE as `w` (all fingers together), `l` and `nf`, which is the form that LVS matches with no property error. A dummy takes the size of the unit beside it and has its drain, gate and source on the net of the diffusion that it shares, so both views carry it and LVS drops it.

`mos_rows.plan_rows` (in `akims.placement.mos_rows`) stacks the rows, bottom row first, and gives every row a `met2` track below it for each source and drain net and one above it for each gate net. A net with more than one track gets a `met1` spine beside the rows, and the spines alternate between the left and the right side in name order, so INP and INN, or DP and DN, are wired alike. The order of the signal tracks alternates from row to row for the same reason. `mos_rows.draw_rows` then draws the devices, their columns and gate stubs, the tracks, the spines, the implants and the rings.

For a block with many rows, `mos_bands.plan_bands` (in `akims.placement.mos_bands`) places rows side by side in bands, can leave a hole in the top bands for a block that you place there (the OTAs put their CMFB capacitors in it), packs tracks and spines that do not meet into shared heights and columns, and runs spines on `met1` beside the bands or on `met3` over them. `mos_bands.draw_bands` adds the devices in their netlist order. The primitives keep `mos_rows`.

## Placing instances

A block that is built from other cells places them as instances and wires them above, in `met3` and `met4`, because the cells keep their own wiring in `met1` and `met2`. `akims.placement.instances` gives the pieces: `Placed` maps a cell's boxes and labels into the block, mirrored about the vertical axis where asked (`Cell.add_instance(..., mirror=True)`), and `Wiring` draws wires and vias and refuses any shape that comes nearer than the layer's spacing to another net, or to the same net without joining it. Before you route, call `Wiring.block` for every placed instance, so that its own `met2` to `met4` and the plates of its MIM units (kept 1.34 um from unrelated `met3`) count as obstacles, and `Wiring.keep_apart` for groups of nets that must stay further apart on every layer, such as summing nodes and clock lines. `pack_tracks` shares horizontal tracks between nets whose spans leave a pitch between them. The refusal names both nets and both boxes, so a floorplan that cannot be wired fails at build time rather than in DRC.

## OTAs

`ota_fc` and `ota_hold` are fully differential folded cascodes with a PMOS input pair (its well on VDD), NMOS folding sinks, PMOS current sources, a wide-swing cascode bias from the 10 uA IBIAS input, and a switched-capacitor CMFB on the sinks. The CMFB has one averaging MIM capacitor from each output to CMC, which is the gate of both sinks, and one refresh capacitor per side. While P1 is high, each refresh capacitor is charged between VCM and the sinks' bias level, the gate of the IBIAS diode. While P2 is high, it is placed beside the averaging capacitor, so CMC settles at that level plus the output common-mode error. The tail takes its gate from the VBP diode on VDD, so a ripple on VDD moves neither CMC nor the output common mode. The CMFB switches are sized from the switch on-resistance tables at the levels they pass, a charge-return nfet on CMC takes back the charge that the control switch leaves there, and one inverter for each phase drives the pfet gates. P1 and P2 must not overlap.

| port | direction | description |
|---|---|---|
| INP, INN | in | inputs, at VCMI (0.24 V) |
| OUTP, OUTN | out | outputs, 0.5 V to 1.3 V each; OUTP rises with INP |
| CMC | inout | CMFB control node, the gate of the NMOS sinks; a port so that a testbench can reach it |
| VCM | in | output common-mode level, 0.9 V |
| IBIAS | in | 10 uA into the pin; the NMOS bias diode sits on it, and its level is the one that the refresh capacitors store |
| P1, P2 | in | CMFB phases: P1 refreshes the refresh capacitors, P2 shares them with the averaging ones |
| VDD, VSS | supply | 1.8 V and ground |

The sizes come from `akims/sizing/ota.py`, which writes `akims/blocks/designs/ota_fc.toml` and `ota_hold.toml` (generated files, do not edit them) and checks each design in ngspice at every corner. The cell is built from that file by `akims/blocks/ota.py`. To size both again, run:

```
make tables    # gm/Id tables of nfet_01v8 and pfet_01v8 at the five corners and at ss, -40 C and ff, 85 C, into akims/sizing/tables/
make sizing    # sizes both OTAs, writes their designs and prints one row per corner
```

The sizing script refuses a design in which any transistor has less than 50 mV between VDS and VDSAT at any corner with the outputs at 0.5 V and 1.3 V, and it names the device and the corner. It sets VCMI from the corner or crossing that leaves the tail least room, which is ss at -40 °C and 1.62 V, and refuses a design whose tail or input pair has less than 50 mV there. It sizes the sinks at tt until they need CMC at the sinks' bias level, because the switched-capacitor CMFB settles with CMC less that level equal to the output common-mode error. It sizes the CMFB switches so that each path of two switches and the refresh capacitor has a time constant of at most a fifth of the 48 ns phase at every corner and crossing. `doc/ota.rst` gives the decisions, the sizes and the figures. The `ota` bench (`benches/ota.sp`) measures the open-loop gain of `ota_fc` with its CMFB capacitors in place, with the outputs at 0.9 V (`gain_db`) and at the swing ends (`gain_swing_db`), the unity-gain frequency into 0.35 pF per output (`gbw_mhz`), and the output common-mode error at DC (`cm_error_mv`). `signoff` judges the `ota_gain` row on the extracted `ota_fc`. The bench also prints the supply current (`supply_ua`) and the capacitance balance of the layout, `input_balance_ff` (INP less INN) and `output_balance_ff` (OUTP less OUTN), each from the current that 1 V at 1 MHz drives into the node. `benches/ota_hold.sp` prints the same figures for `ota_hold` with 1 pF per output, and no row uses them. `make test` prints both benches on the schematic and on the extracted netlists after `signoff run`.

The layout is drawn from the same description as the schematic. `akims/blocks/ota.py` cuts the rows of units into segments and places them side by side in bands with `akims.placement.mos_bands`, which adds the devices in their netlist order, and the schematic netlist does not depend on the floor plan. From the bottom, three PMOS bands in one n-well inside an n-tap ring hold the input pair's lower row (`MINP1 MINN1`) between the VBP diode, the VBNC source and the PMOS sources (with the VBPC diode at the right end), the pair's upper row (`MINN2 MINP2`) between the PMOS cascodes, and the tail between the halves of the CMFB switch pfets. Above them run the sinks, and then, on both sides of a hole in which the CMFB capacitors sit in their common-centroid array (`CCP CSN` over `CSP CCN`, with its own p-tap ring), the NMOS cascodes, the CMFB switch nfets and the NMOS bias devices. Every matched row has a one-finger dummy at each end, and the P half of every matched pair is on the left, mirrored by the N half on the right. Each band has met2 tracks below and above its devices, and tracks whose spans do not meet share a height. Every spine runs on met3 over the bands. TAIL runs on the axis with INN left of it and INP right, and the inputs run down to the bottom edge (labels at x = -0.8 um and 0.8 um, y = -2.71 um in `ota_fc`) for the stage's capacitors below the OTA. CMC, the outputs, the CMFB nets, the fold nodes, the PMOS sources and the bias nets run from the edges of the hole outward, with the P nets on the left, because INN's device drains into FOLDP. The clocks and VCM run over the outer ends of the bands on both sides, clear of the sinks. CMC's strap in the CMFB array runs beside a VSS shield strap instead of CSPT's, and the extracted coupling from CMC to P1, P2, P1B, P2B, CSPT and CSNT together fell from 12.5 fF to 1.65 fF in `ota_fc`. Tap bars run between neighbouring bands of one kind, tied to their ring in li1, because a tall block would otherwise leave diffusion more than 15 um from a tap (LU.2 and LU.3), and beside the hole they stop short of it, with their implant 0.125 um past the tap's end. A p-tap ring tied to VSS closes around the whole OTA, and the cell records the role `ota`, so the guard-ring rule checks it. `ota_fc` is 57.00 um x 74.21 um (4,230 um², from 9,111 um²) and `ota_hold` 167.90 um x 85.27 um (14,317 um², from 24,614 um²). The OTA report (section Layout) shows both layouts and lists where every port sits.

## The 2-C stage

`dac_stage` (`akims/blocks/stage.py`) places one `cap_array`, one `ota_fc`, fifteen switches and thirteen gates. C1 and C2 of each half sample the input and a reference while PS and PSD are high, and both bottom plates join the output of their half while PRD is high, so the stage gives V(i) = (V(i-1) + D Vref)/2. The top plates of the P half (TOPP) drive the OTA's INN, so the loop is negative. The CMFB refreshes on PSD and shares on PRD. The code gates select VREFP, VREFN or VCM for C2 from UP and DN, and UP and DN both high select VCM, so two references are never joined. Every complement (PSDB, PRDB and the select complements) is made inside the stage.

| port | direction | description |
|---|---|---|
| INP, INN | in | V(i-1), differential |
| OUTP, OUTN | out | V(i) |
| UP, DN | in | the code: UP alone for D = +1, DN alone for D = -1, neither for D = 0; held through the sampling phase |
| PS, PSD, PRD | in | early sampling phase, delayed sampling phase, delayed redistribution phase; an odd stage samples while CLK is high |
| VREFP, VREFN, VCM, VCMI | in | 1.3 V, 0.5 V, 0.9 V and 0.24 V |
| IBIAS | in | 10 uA into the pin |
| VDD, VSS | supply | |

The layout (`akims/blocks/stage_layout.py`) places every part as an instance: the array and the OTA on the vertical axis, the switches of the P half on the left and their mirror images on the right, and the gates with the reset switch in a row along the bottom, all inside a closed p-tap ring tied to VSS. The stage is wired above its cells in `met3` and `met4`. You can place stages side by side into a pipeline row with no wiring between them: the references, VDD and VSS run from edge to edge, each output leaves at the right edge on the track by which the next stage's input enters at its left edge, the clock and code pins enter at the bottom edge, and IBIAS leaves at the top. Each summing node runs up a corridor beside the array between two VSS shields and stays at least 1 um from every clock, code and select line, from the outputs and from the other half's plates. `doc/stage.rst` shows the layout and gives its area breakdown.

The switches are sized from tables of on-resistance against the voltage they pass, at the five corners and three crossings, which `make switches` writes into `akims/sizing/tables/switch/` (`doc/switches.rst`). Four benches run on the stage. `settle` (`benches/settle.sp` with `benches/settle_post.py`) loads the stage with a second `dac_stage` on the opposite phases and prints `error_lsb` and `supply_ua`. `startup` (`benches/startup.sp` with `benches/startup_post.py`) ramps VDD in 1 us and prints `settle_cycles` and the settled common-mode error at the end of both phases. `loopgain` (`benches/loopgain.py`) is a command that moves the input pair's gates off the summing nodes in a copy of the netlist and prints `loop_db`, `unity_mhz` and `phase_margin_deg`. `balance` (`benches/stage_balance.py`) is a command that brings out TOPP, TOPN and CMC in a copy of the netlist, holds the stage in the sampling phase with code zero, and prints the capacitance of TOPP, TOPN, OUTP, OUTN, INP and INN with `summing_balance_ff` (TOPP less TOPN), `output_balance_ff` (OUTP less OUTN), `input_balance_ff` (INP less INN) and `pipeline_balance_ff` (the sum of the last two), each from the current that 1 V at 1 MHz drives into the node. On the schematic the stage meets the `stage_settle`, `stage_current` and `cmfb_startup` rows and the two stretch rows at every corner. `signoff/dac_crossings.toml` adds the crossings as corners for runs outside CI, for example `signoff sim signoff/dac_crossings.toml settle --schematic`, and holds `startup_hold` (`benches/startup_hold.sp`), a start-up run of `ota_hold` in a flip-around network of the hold's capacitors. `signoff/dac_studies.toml` holds the studies that cost more CPU than CI can spare: `psrr_stage` (`benches/psrr_stage.sp` with `benches/psrr_stage_post.py`) prints the stage's supply rejection at 1 MHz at three output levels, and `psrr_stage_half` is the same bench at half the ripple. Run them with `signoff sim signoff/dac_studies.toml psrr_stage --schematic`. `doc/stage.rst` gives the circuit, the switch and gate tables, the phase timing, the supply rejection and the figures of every corner and crossing.

## The hold stage

`dac_hold` (`akims/blocks/hold.py`, layout in `akims/blocks/hold_layout.py`) closes the pipeline with Nicollini's sample-and-hold. It places one `cap_array_hold`, one `ota_hold`, twelve of the stage's switch cells and two inverters. CA stays between each summing node and its own output, CS (two units) samples the input against VCMI while PS and PSD are high, and CB sits between VCMI and the opposite output. While PT and PTD are high, CS and CB join the summing node, CS to its own output and CB to the opposite one, so the output copies the input and stays valid in both phases. The summing-node switches open on PT and CS's bottom-plate switch on PTD. The hold abuts the last stage of a pipeline row, its inputs on the tracks of the stage's outputs. Its bench, `hold` (`benches/hold.sp` with `benches/hold_post.py`), drives the hold from a `dac_stage` run as stage 8 on the even phases, loads each output with 1 pF and prints `error_lsb` (the largest difference between the output and the sampled input, at the end of the transfer and of the following sampling phase), `stage8_error_lsb` and `supply_ua`. It prints 99 when the sampled inputs miss a full-scale or zero level of its pattern. `doc/hold.rst` gives the circuit, the layout and the bench.

| port | direction | description |
|---|---|---|
| INP, INN | in | V(8), stage 8's output |
| OUTP, OUTN | out | the DAC output, valid in both phases, 1 pF per side |
| PS, PSD | in | early and delayed sampling phase (P1 and P1D, while CLK is high) |
| PT, PTD | in | early and delayed transfer phase (P2 and P2D) |
| VCMI, VCM | in | 0.24 V and 0.9 V |
| IBIAS | in | 10 uA into the pin |
| VDD, VSS | supply | |

## Clock generator

`dac_clock` (`akims/blocks/clock.py`, layout in `akims/blocks/clock_layout.py`) makes the pipeline's four clock lines from one 10 MHz input CLK, phase 1 while CLK is high. A NOR latch on CLK keeps the early phases from overlapping by the delay of a line of four 0.45 um inverters, and each delayed phase is tapped halfway down that line. Each line has its own driver (16 um and 32 um). Its bench `clock` (`benches/clock.sp` with `benches/clock_post.py`) loads each line with the pins that it drives in the pipeline and prints `nonoverlap_ns`, `delay_ns`, `edge_ns` and `supply_ua`. `doc/clock.rst` gives the loads and the figures.

| port | direction | description |
|---|---|---|
| CLK | in | 10 MHz, 50 % duty |
| P1, P2 | out | early phases: P1 while CLK is high, P2 while it is low, never overlapping |
| P1D, P2D | out | the delayed copies, each rising and falling after its early phase |
| VDD, VSS | supply | |

## Bias distribution

`dac_bias` (`akims/blocks/bias.py`) feeds the IBIAS pins of the eight stages and the hold. You sink 10 uA into IIN, where it meets an NMOS diode as it does at a stage's IBIAS pin, and each of OUT1 to OUT9 sources 10 uA from VDD into the pin that it feeds. The NMOS sinks copy IIN into a reference branch and into the VBPC diode, and every output is a PMOS source under a PMOS cascode, mirrored from the reference branch. The reference sink and the input diode have NMOS cascodes of their own, biased from VBPC, so the outputs hold their current while VDD ripples. The sinks and the PMOS sources are each placed as a cross of two rows with a one-finger dummy at each end, with the PMOS in an n-tap ring tied to VDD and the whole cell in a p-tap ring tied to VSS. The outputs are labelled on their `met2` tracks.

| port | direction | description |
|---|---|---|
| IIN | in | 10 uA into the pin, about 0.70 V at tt |
| OUT1 to OUT9 | out | 10 uA each out of the pin into a stage's or the hold's IBIAS pin (0.6 V to 0.8 V) |
| VDD, VSS | supply | 1.8 V and ground |

The `bias` bench (`benches/bias.sp`) loads each output with a copy of the stage's IBIAS diode and prints `mirror_error_pct` and `supply_sensitivity_pct_per_v`. No row of the specification is judged on it. `doc/clock.rst` gives the sizes, the layout and the figures of every corner and crossing.

## Guard-ring rule

`make check-rings` runs `python3 -m akims.checks.guard_ring` on every built cell. For every placement of a cell of role `ota` or `cap_array`, it requires a closed ring of tap, with no gap, whose hole holds every device of that placement and no device of any other cell. Devices in the region's own sub-cells count as its own. The CMFB array inside `ota_fc` is therefore part of the OTA region, and as a `cap_array` region in its own right it needs a ring that keeps out the OTA's transistors. The ring must be connected through `licon`, `li1`, `mcon` and the metal stack to a supply port labelled in the top cell. A ring drawn around a whole stage never counts for the array or the OTA inside it, because it also holds the switches and gates, so you must give every region its own ring.

A device is an instance of a leaf cell that the description does not name, which covers the MOS and MIM cells that the GDS writer draws. A device that shares any area with a ring's hole is held by that ring. The rule prints one line for each region, with the ring it found and the port it is tied to. It fails in these cases:

- a region has no closed ring around its devices
- the only closed rings around it also hold devices of other cells, and the line then gives their count and the cells that place them
- each ring that keeps out other cells has no implant over it or is tied to no supply port
- a region has no devices
- a cell of the GDS places more or fewer devices or cells than its description, or places a cell that is neither described nor a device
- a GDS or a cell description is missing or unreadable

Extraction cannot see coupling from digital logic, so this rule is a geometry check.

## Implant rule

`make check-implants` runs `python3 -m akims.checks.implants` on every built cell, because the kit's KLayout deck has no rule for the enclosure of diffusion and tap by psdm and nsdm, and Magic reads psdm and nsdm only to type the diffusion and tap under them, so neither DRC run of `signoff` judges the drawn implants. It flattens the cell and requires psdm and nsdm to enclose every diffusion (psd.5a, nsd.5a) and every tap (psd.5b, nsd.5b) of their own implant by 0.125 um, except along an edge that butts diffusion or tap of the other implant. It also fails a cell with diffusion or tap under neither implant, a cell with no diffusion or tap at all, and a GDS that is missing, unreadable or without the named cell. Each failing rule prints one line with the count of short edges and the centres of the first three, in um in the cell's frame.

## Planted faults

Each fault of the specification is a `[[fault]]` entry in `signoff/dac.toml`, added with the part that it tests. `signoff` applies its patch to a copy of the project, rebuilds, and requires the named check to fail. The faults that are not built yet stay in `signoff/pending`.

| fault | patch | must fail |
|---|---|---|
| sampling-capacitor plates shorted | `tests/faults/plates_shorted.patch`: a met4 bar and a via3 join the top-plate and bottom-plate tabs of C1P, in the layout only | `lvs:cap_array` |
| guard ring removed | `tests/faults/guard_ring_removed.patch`: the p-tap ring of `cap_array` is left out | `make check-rings`, which prints "no closed tap ring around the devices" |
| cascode L cut to minimum | `tests/faults/cascode_l_min.patch`: the four cascodes of `ota_fc` at L = 0.15 um in its design, so in both views | `spec:ota_gain` |
| OTA guard ring removed | `tests/faults/guard_ring_removed_ota.patch`: the p-tap ring of both OTAs is left out, in the layout only | `make check-rings`, which prints "no closed tap ring around the devices" |

## Repository

| path | contents |
|---|---|
| `akims/circuit.py` | cells, devices, instances and the netlister |
| `akims/tech.py` | SKY130 layers, grid and the rules drawn to, named as in the kit's rule decks |
| `akims/layout/` | MIM unit, MOS device, tap rings, via arrays and the GDS writer, which picks the drawer by device kind |
| `akims/tiler.py` | MIM and MOS patterns and their checks |
| `akims/placement/` | the placers: MIM units and their straps (`straps.py`), MOS rows and their tracks (`mos_rows.py`), and MOS rows side by side in bands (`mos_bands.py`) |
| `akims/primitives/` | the capacitor arrays (`cap_array.py`), the transmission gate, driverless switch, mirror and differential pair (`mos_cells.py`), and the logic gates (`gates.py`) |
| `akims/blocks/` | the OTAs (`ota.py`) and their generated designs (`designs/`), the 2-C stage (`stage.py`), the hold (`hold.py`) and the bias distribution (`bias.py`) |
| `akims/sizing/` | gm/Id tables (`gmid.py`, generated tables in `tables/`), the OTA sizing script (`ota.py`) and the switch on-resistance tables (`switch.py`, generated tables in `tables/switch/`) |
| `akims/checks/guard_ring.py` | the closed guard-ring rule |
| `akims/checks/implants.py` | the implant enclosure rule |
| `akims/measure.py` | ngspice runs for the tests and the sizing script |
| `benches/` | `signoff` testbenches and their post scripts, and the `loopgain` and `balance` commands |
| `signoff/` | `dac.toml`, the locked `dac.limits.toml`, `pending`, and the configurations run outside CI (`dac_crossings.toml`, `dac_studies.toml`) |
| `tests/` | pytest; `tests/cases/` holds inputs that the project writes, `tests/faults/` the planted patches |
| `doc/` | design review table, the OTA report with its layout pictures, the stage report, the switch sizing guide, and `render_layout.py`, which draws the pictures |
