# Folded-cascode OTA sizing

import argparse
import concurrent.futures
import dataclasses
import math
import os
import pathlib
import re
import sys
from dataclasses import dataclass

from akims import measure, tech
from akims.blocks import ota as blocks
from akims.circuit import netlist
from akims.sizing import gmid
from akims.sizing import switch as tables_of_switches

SUPPLY = 1.8
VCM = 0.9
SWING = 0.4                 # each output from 0.5 V to 1.3 V
MARGIN_LIMIT = 0.05         # least VDS - VDSAT at the swing ends
TAIL_MARGIN = 0.1           # least VDS - VDSAT of the tail at the corner that sets VCMI
TAIL_DROP = 0.35            # tail VDS assumed while the pair is sized
SLEW_WINDOW_NS = 14.0
VCMI_STEP = 0.01
FINGER_UM = 4.0             # widest finger drawn
DIODE_FINGER_UM = 6.0       # widest finger of the cascode bias diodes
DESIGN_CORNER = "tt"
SLOW_CORNER = "ss_hot"

# The crossing where the tail has least room: ss at -40 C and 1.62 V, read from the ss_cold tables
CROSSING = {"name": "ss_cold_low", "process": "ss", "temp": -40, "supply": 1.62, "table": "ss_cold"}

# CMFB switches: the high time of PSD and PRD at 10 MHz, and the time constants of a path in it
PHASE_NS = 48.0
PATH_TIME_CONSTANTS = 5
REFRESH_PATH = ("common", "bias")
SHARE_PATH = ("output", "control")
SWITCH_FINGER_UM = 1.0
MOST_NFET_FINGERS = 8
MOST_PFET_FINGERS = 48
INVERTER_FANOUT = 8


class SizingError(ValueError):
    pass


@dataclass
class Target:
    """What an OTA must do, and the choices that size it."""
    name: str
    load_pf: float                  # per output
    feedback_pf: float              # feedback capacitance per side in the loop
    beta: float                     # feedback factor of the bench network
    slew_v: float                   # step on each output to slew within the window
    tail_ua: float
    leg_ua: float                   # current in each cascode leg
    bias_ua: dict                   # current of each bias branch
    lengths: dict                   # L in um of each role
    gm_id: dict                     # gm/Id of each role at tt
    fold_margin: float              # VDS - VDSAT of the sinks and sources at mid-swing, tt
    capacitors: dict                # MIM side in um of the CMFB capacitors
    inverter: dict                  # the inverters that drive the CMFB pfets
    gain_tt_db: float = 66.0
    gain_db: float = 62.0
    gain_swing_db: float = 60.0
    unity_mhz: float = 60.0
    phase_deg: float = 60.0


TARGETS = {
    "ota_fc": Target(
        name="ota_fc", load_pf=0.35, feedback_pf=0.212, beta=0.8, slew_v=0.4,
        tail_ua=52.0, leg_ua=16.0, bias_ua={"vbp": 5.0, "vbpc": 5.0, "vbnc": 5.0},
        lengths={"input": 0.25, "tail": 1.0, "sink": 2.0, "ncas": 1.0, "source": 1.0, "pcas": 1.0,
                 "ncas_bias": 4.0, "pcas_bias": 2.0},
        gm_id={"input": 14.0, "sink": 12.0, "ncas": 18.0, "source": 12.0, "pcas": 14.0},
        fold_margin=0.1,
        capacitors={"averaging": 4.0, "refresh": 4.0},
        inverter={"n_width": 0.42, "n_fingers": 1, "p_width": 0.84, "p_fingers": 1}),
    "ota_hold": Target(
        name="ota_hold", load_pf=1.0, feedback_pf=0.318, beta=0.58, slew_v=0.8,
        tail_ua=200.0, leg_ua=90.0, bias_ua={"vbp": 10.0, "vbpc": 10.0, "vbnc": 10.0},
        lengths={"input": 0.25, "tail": 1.0, "sink": 2.0, "ncas": 1.0, "source": 1.0, "pcas": 0.5,
                 "ncas_bias": 4.0, "pcas_bias": 2.0},
        gm_id={"input": 14.0, "sink": 12.0, "ncas": 18.0, "source": 12.0, "pcas": 14.0},
        fold_margin=0.1,
        capacitors={"averaging": 6.0, "refresh": 6.0},
        inverter={"n_width": 0.42, "n_fingers": 1, "p_width": 0.84, "p_fingers": 1}),
}


def corners():
    return [{"name": name, "process": process, "temp": temp, "supply": SUPPLY} for name, process, temp in gmid.corners()]


def crossings():
    """Return the crossings of the switch tables, with their supplies."""
    return [{"name": name, "process": process, "temp": temp, "supply": supply}
            for name, process, temp, supply in tables_of_switches.CROSSINGS]


# Table sizing

def vgs_at_density(table, length, vsb, vds, density):
    """Return the VGS at which a device carries density uA/um, by bisection on the table."""
    low, high = 0.3, 1.5
    if not table.point(length, vsb, vds, low)["id_w"] < density < table.point(length, vsb, vds, high)["id_w"]:
        raise SizingError(f"{density:.3g} uA/um at L {length} um is outside the {table.corner} table")
    for _ in range(40):
        middle = (low + high) / 2
        if table.point(length, vsb, vds, middle)["id_w"] < density:
            low = middle
        else:
            high = middle
    return table.point(length, vsb, vds, (low + high) / 2)


def fingers(width, widest=FINGER_UM, step=2):
    """Split a width into fingers of at most widest um on the 5 nm grid, in a multiple of step.

    An even count puts the source at both ends, so that the layout can share it with the
    neighbours and mirror the two halves of the OTA. The input pair takes a multiple of 4,
    because it is drawn as two units of an even count.
    """
    count = max(1, math.ceil(width / widest - 1e-9))
    count = math.ceil(count / step) * step
    finger = max(0.42, round(width / count / 0.005) * 0.005)
    return {"w": round(finger * count, 3), "nf": count}


def size(target, tables):
    """Return the design of an OTA sized from the tables at tt, with VCMI from every corner."""
    nfet, pfet = tables["nfet", DESIGN_CORNER], tables["pfet", DESIGN_CORNER]
    lengths, gm_id = target.lengths, target.gm_id
    sink_ua = target.leg_ua + target.tail_ua / 2
    devices, notes = {}, {}

    def device(name, width, length, widest=FINGER_UM, step=2):
        devices[name] = {**fingers(width, widest, step), "l": length}

    # Sinks and sources set the fold and source nodes
    sink = nfet.at_gm_id(lengths["sink"], 0.0, 0.2, gm_id["sink"])
    fold = sink["vdsat"] + target.fold_margin
    source = pfet.at_gm_id(lengths["source"], 0.0, 0.2, gm_id["source"])
    source_drop = source["vdsat"] + target.fold_margin
    for name in ("MSINKP", "MSINKN"):
        device(name, sink_ua / sink["id_w"], lengths["sink"])
    for name in ("MSRCP", "MSRCN"):
        device(name, target.leg_ua / source["id_w"], lengths["source"])

    # Cascodes and their bias levels
    ncas = nfet.at_gm_id(lengths["ncas"], fold, 0.5, gm_id["ncas"])
    pcas = pfet.at_gm_id(lengths["pcas"], source_drop, 0.5, gm_id["pcas"])
    vbnc = fold + ncas["vgs"]
    vbpc = SUPPLY - source_drop - pcas["vgs"]
    for name in ("MCASNP", "MCASNN"):
        device(name, target.leg_ua / ncas["id_w"], lengths["ncas"])
    for name in ("MCASPP", "MCASPN"):
        device(name, target.leg_ua / pcas["id_w"], lengths["pcas"])

    # Tail at the source density, so that it mirrors VBP at its own current
    tail_width = target.tail_ua / source["id_w"] * lengths["tail"] / lengths["source"]
    device("MTAIL", tail_width, lengths["tail"])
    tail_density = target.tail_ua / devices["MTAIL"]["w"]

    # Input pair, with its well on VDD
    pair = pfet.at_gm_id(lengths["input"], TAIL_DROP, 0.9, gm_id["input"])
    for name in ("MINP", "MINN"):
        device(name, target.tail_ua / 2 / pair["id_w"], lengths["input"], step=4)
    pair_density = target.tail_ua / 2 / devices["MINP"]["w"]

    # Bias branches at the densities of the devices that they mirror
    ibias = 10.0
    device("MBN", devices["MSINKP"]["w"] * ibias / sink_ua, lengths["sink"])
    device("MBPSINK", devices["MSINKP"]["w"] * target.bias_ua["vbp"] / sink_ua, lengths["sink"])
    device("MBP", devices["MSRCP"]["w"] * target.bias_ua["vbp"] / target.leg_ua, lengths["source"])
    device("MBPCSINK", devices["MSINKP"]["w"] * target.bias_ua["vbpc"] / sink_ua, lengths["sink"])
    device("MBNCSRC", devices["MSRCP"]["w"] * target.bias_ua["vbnc"] / target.leg_ua, lengths["source"])

    # Size the cascode bias diodes for the VGS that puts each cascode at its level
    # The tables stop at 0.9 V of VDS and at L 2 um, so longer diodes scale the 2 um density and
    # trim() corrects both in ngspice. The kit's pfet bin at L 2 um gives a negative saturation
    # velocity for some widths drawn in two or three fingers (4.43 um in two, 4.425 um in three),
    # which stops ngspice, so the diodes keep one finger.
    vsg_bpc = SUPPLY - vbpc
    diode = pfet.point(2.0, 0.0, min(vsg_bpc, 0.9), vsg_bpc)
    device("MBPC", target.bias_ua["vbpc"] / diode["id_w"] * lengths["pcas_bias"] / 2.0, lengths["pcas_bias"],
           DIODE_FINGER_UM, 1)
    diode = nfet.point(2.0, 0.0, min(vbnc, 0.9), vbnc)
    device("MBNC", target.bias_ua["vbnc"] / diode["id_w"] * lengths["ncas_bias"] / 2.0, lengths["ncas_bias"],
           DIODE_FINGER_UM, 1)

    # VCMI from the corner or crossing that leaves the tail least room
    limits = {}
    for corner in corners() + [CROSSING]:
        name = corner["name"]
        p_table = tables["pfet", corner.get("table", name)]
        tail = vgs_at_density(p_table, lengths["tail"], 0.0, TAIL_DROP, tail_density)
        room = corner["supply"] - tail["vdsat"] - TAIL_MARGIN
        pair_corner = vgs_at_density(p_table, lengths["input"], corner["supply"] - room, 0.9, pair_density)
        limits[name] = room - pair_corner["vgs"]
    binding = min(limits, key=limits.get)
    vcmi = math.floor(limits[binding] / VCMI_STEP + 1e-9) * VCMI_STEP
    notes.update({"fold_v": fold, "source_drop_v": source_drop, "vcmi_corner": binding, "vcmi_limits": limits})
    return {
        "name": target.name,
        "vcmi": round(vcmi, 3),
        "devices": devices,
        "capacitors": dict(target.capacitors),
        "switches": {role: dict(PLACEHOLDER_SWITCH) for role in blocks.SWITCH_ROLES},
        "inverters": dict(target.inverter),
        "notes": notes,
    }


def trim(design, target, scratch, passes=2):
    """Correct the cascode bias diodes and the sinks at tt, so that the fold and source nodes sit where the
    tables put them and the sinks need CMC at the level of the IBIAS diode."""
    tt = next(corner for corner in corners() if corner["name"] == DESIGN_CORNER)
    for number in range(passes):
        spice = pathlib.Path(scratch) / design["name"] / f"trim{number}.spice"
        spice.parent.mkdir(parents=True, exist_ok=True)
        spice.write_text(netlist(blocks.ota(design["name"], design)))
        point = operating_point(spice, design["name"], design, target, tt, spice.parent / f"trim{number}")
        for diode, node, goal in (("MBNC", "MSINKP", design["notes"]["fold_v"]),
                                  ("MBPC", "MSRCP", design["notes"]["source_drop_v"])):
            error = goal - abs(point[node]["vds"])
            gm_id = point[diode]["gm"] / abs(point[diode]["id"])
            size = design["devices"][diode]
            size.update(fingers(size["w"] * math.exp(-error * gm_id), DIODE_FINGER_UM, 1))
            print(f"  trim {number + 1}: {node} VDS {abs(point[node]['vds']):.3f} V for {goal:.3f} V, "
                  f"{diode} now {size['w']:g} um", flush=True)

        # Size the sinks so that they need CMC at the IBIAS diode's level
        # The switched-capacitor CMFB settles with CMC less that level equal to the output common-mode
        # error, so sinks that need CMC above it leave the outputs that far above VCM.
        offset = point["CMC"]["offset"]
        gm_id = point["MSINKP"]["gm"] / abs(point["MSINKP"]["id"])
        for name in ("MSINKP", "MSINKN"):
            size = design["devices"][name]
            size.update(fingers(size["w"] * math.exp(offset * gm_id)))
        print(f"  trim {number + 1}: CMC {offset * 1e3:+.2f} mV from the sink bias, MSINKP and MSINKN now "
              f"{design['devices']['MSINKP']['w']:g} um", flush=True)
    return design


def format_value(value):
    return str(value) if isinstance(value, int) else tech.format_um(value)


def inline(size):
    return "{ " + ", ".join(f"{key} = {format_value(size[key])}" for key in blocks.SWITCH_KEYS) + " }"


def write_design(design, path):
    lines = ["# generated by akims.sizing.ota (make sizing) from the gm/Id tables in akims/sizing/tables; do not edit",
             f"# {design['name']}: VCMI set at {design['notes']['vcmi_corner']}",
             "",
             f"vcmi = {design['vcmi']:.3f}",
             "",
             "[capacitors]"]
    lines += [f"{kind} = {side}" for kind, side in design["capacitors"].items()]
    lines += ["", "[switches]"]
    for role in blocks.SWITCH_ROLES:
        lines.append(f"{role} = {inline(design['switches'][role])}")
    lines += ["", "[inverters]"]
    lines += [f"{key} = {format_value(design['inverters'][key])}" for key in blocks.SWITCH_KEYS]
    lines += ["", "[devices]"]
    for name, device in design["devices"].items():
        lines.append(f"{name} = {{ w = {tech.format_um(device['w'])}, l = {tech.format_um(device['l'])}, "
                     f"nf = {device['nf']} }}")
    lines.append("")
    pathlib.Path(path).write_text("\n".join(lines))


# CMFB switches

LEVEL_BAND = 0.01           # V either side of a measured bias or CMC level, the start-up band
PLACEHOLDER_SWITCH = {"n_width": 1.0, "n_fingers": 1, "p_width": 1.0, "p_fingers": 1}


def refresh_farad(design):
    side = float(design["capacitors"]["refresh"])
    return tech.mim_capacitance_ff(side, side) * 1e-15


def path_limit(design):
    """Return the largest resistance of a CMFB path, whose time constant is a fifth of the phase."""
    return PHASE_NS * 1e-9 / PATH_TIME_CONSTANTS / refresh_farad(design)


def switch_candidates():
    """Return every switch of 1 um fingers with an nfet and up to the largest counts, least width first."""
    step = SWITCH_FINGER_UM
    sizes = [tables_of_switches.Size(n * step, step, p * step, step)
             for n in range(1, MOST_NFET_FINGERS + 1) for p in range(MOST_PFET_FINGERS + 1)]
    return sorted(sizes, key=lambda size: (size.width, size.p_width))


def role_ranges(levels):
    """Return the voltages that each switch role passes, from the bias and CMC levels read at one corner."""
    bias, cmc = levels["bias"], levels["cmc"]
    return {"output": (VCM - SWING, VCM + SWING), "common": (VCM, VCM),
            "bias": (bias - LEVEL_BAND, bias + LEVEL_BAND), "control": (cmc - LEVEL_BAND, cmc + LEVEL_BAND)}


def choose_path(roles, resistances, limit, sizes):
    """Return the pair of sizes whose summed resistance meets the limit everywhere, with the least width on
    the second role's side and then the least total width.

    The second role's switch opens onto a node that keeps its charge (CMC or the refresh capacitor's
    top plate), so its channel charge sets the common-mode error, while the first one's lands on a driven
    node. resistances maps each role to a list, one per size, of its worst resistance at each corner.
    Pairs of equal widths are split by the lower worst sum. None comes back when no pair meets it.
    """
    first, second = roles
    best = None
    for other_index, other in enumerate(sizes):
        if best and other.width > best[0][0] + 1e-9:
            break
        for index, size in enumerate(sizes):
            key = (other.width, size.width + other.width)
            if best and key[1] > best[0][1] + 1e-9:
                break
            worst = max(a + b for a, b in zip(resistances[first][index], resistances[second][other_index]))
            if worst <= limit and (best is None or key[1] < best[0][1] - 1e-9 or worst < best[3]):
                best = (key, size, other, worst)
    return None if best is None else {first: best[1], second: best[2], "worst": best[3]}


def size_switches(design, levels, tables):
    """Size the CMFB switches from the on-resistance tables at the levels they pass at every corner and crossing."""
    names = list(levels)
    missing = [name for name in names if name not in tables]
    if missing:
        raise SizingError(f"no switch table for {missing}")
    sizes = switch_candidates()
    resistances = {}
    for role in blocks.SWITCH_ROLES:
        resistances[role] = [[tables[name].worst(size, *role_ranges(levels[name])[role]) for name in names]
                             for size in sizes]
    limit = path_limit(design)
    chosen = {}
    for path in (REFRESH_PATH, SHARE_PATH):
        found = choose_path(path, resistances, limit, sizes)
        if found is None:
            raise SizingError(f"no {' and '.join(path)} switches of up to {MOST_NFET_FINGERS} nfet and "
                              f"{MOST_PFET_FINGERS} pfet fingers keep the path under {limit / 1e3:.0f} kOhm")
        chosen.update({role: found[role] for role in path})

    # Report each path's time constant at every corner and crossing
    farad = refresh_farad(design)
    report = {}
    for path in (REFRESH_PATH, SHARE_PATH):
        indices = [sizes.index(chosen[role]) for role in path]
        report[path] = {name: sum(resistances[role][index][column] for role, index in zip(path, indices)) * farad
                        for column, name in enumerate(names)}
    switches = {role: {"n_width": size.n_width, "n_fingers": round(size.n_width / size.n_finger),
                       "p_width": size.p_width, "p_fingers": max(1, round(size.p_width / size.p_finger))}
                for role, size in chosen.items()}
    return switches, report


def print_switches(design, levels, paths):
    print(f"  CMFB switches for a path time constant of {PHASE_NS / PATH_TIME_CONSTANTS:g} ns with "
          f"{refresh_farad(design) * 1e15:.1f} fF:", flush=True)
    for role in (*blocks.SWITCH_ROLES, "inverter"):
        size = design["switches"][role] if role != "inverter" else design["inverters"]
        print(f"    {role:8} nfet {size['n_width']:g} um ({size['n_fingers']} fingers), "
              f"pfet {size['p_width']:g} um ({size['p_fingers']} fingers)")
    names = list(levels)
    print("    " + f"{'':18}" + "".join(f"{name:>12}" for name in names))
    print("    " + f"{'bias level (V)':18}" + "".join(f"{levels[name]['bias']:12.3f}" for name in names))
    print("    " + f"{'CMC (V)':18}" + "".join(f"{levels[name]['cmc']:12.3f}" for name in names))
    for path, times in paths.items():
        label = f"{'+'.join(path)} (ns)"
        print("    " + f"{label:18}" + "".join(f"{times[name] * 1e9:12.2f}" for name in names), flush=True)


def size_inverters(switches, least):
    """Return the inverter that drives the gates on one complement phase at the fanout, at least the least size.

    The load is the widest of the two phases: the switch pfets on both halves and, on P2B, the
    charge-return nfets of half the control switch's width.
    """
    loads = {}
    for _, _, clock, role in blocks.SWITCHES.values():
        size = switches[role]
        loads[clock] = loads.get(clock, 0.0) + size["p_width"] + (size["n_width"] / 2 if role == "control" else 0.0)
    width = max(loads.values()) / INVERTER_FANOUT / 3
    if width <= least["n_width"]:
        return dict(least)
    n_fingers = math.ceil(width / SWITCH_FINGER_UM - 1e-9)
    return {"n_width": n_fingers * SWITCH_FINGER_UM, "n_fingers": n_fingers,
            "p_width": 2 * n_fingers * SWITCH_FINGER_UM, "p_fingers": 2 * n_fingers}


def level_deck(spice, cell, design, target, corner):
    """Operating point with the outputs at 0.9 V, printing the sinks' bias level and CMC."""
    lines = open_loop_deck(spice, cell, design, target, corner)
    lines = lines[:lines.index(".control")]
    return lines + [".control", "set num_threads=1", "op",
                    "let level_bias = v(ibias)", "let level_cmc = v(cmc)", "print level_bias level_cmc",
                    ".endc", ".end", ""]


def crossing_deck(spice, cell, design, target, corner):
    """Operating point at a crossing with the outputs at 0.9 V, printing the margins of the tail and the pair."""
    lines = open_loop_deck(spice, cell, design, target, corner)
    lines = lines[:lines.index(".control")]
    names = []
    lines += [".control", "set num_threads=1", "op"]
    for device in CROSSING_DEVICES:
        for drawn in blocks.UNITS[device]:
            instance = mos_instance(blocks.DEVICES[device][0], "xota", drawn)
            names.append(f"m_{drawn.lower()}")
            lines.append(f"let {names[-1]} = abs({instance}[vds]) - abs({instance}[vdsat])")
    return lines + [f"print {' '.join(names)}", ".endc", ".end", ""]


def crossing_margins(cell, design, target, scratch):
    """Return the VDS - VDSAT of the tail and the pair at the crossing where the tail has least room."""
    spice = pathlib.Path(scratch) / cell / f"{cell}_crossing.spice"
    spice.parent.mkdir(parents=True, exist_ok=True)
    spice.write_text(netlist(blocks.ota(cell, design)))
    _, figures, _ = run_deck("crossing", spice, cell, design, target, CROSSING, scratch)
    return {(CROSSING["name"], "the outputs at 0.9 V"): {name[2:].upper(): value for name, value in figures.items()}}


def read_levels(cell, design, target, scratch, jobs):
    """Return the bias and CMC levels of a design at every corner and crossing."""
    spice = pathlib.Path(scratch) / cell / f"{cell}_levels.spice"
    spice.parent.mkdir(parents=True, exist_ok=True)
    spice.write_text(netlist(blocks.ota(cell, design)))
    every = corners() + crossings()
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_deck, "levels", spice, cell, design, target, corner, scratch) for corner in every]
        found = [future.result() for future in futures]
    levels = {name: {"bias": figures["level_bias"], "cmc": figures["level_cmc"]} for name, figures, _ in found}
    return check_levels(cell, levels, every)


def check_levels(cell, levels, every):
    """Refuse levels outside the supply, which only a latched operating point gives."""
    for corner in every:
        level = levels.get(corner["name"])
        if level is None:
            raise SizingError(f"{cell} has no levels at {corner['name']}")
        if not all(0 < value < corner["supply"] for value in level.values()):
            raise SizingError(f"{cell} at {corner['name']} settles with the sinks' bias at {level['bias']:.3f} V and "
                              f"CMC at {level['cmc']:.3f} V, outside the {corner['supply']:g} V supply, so its "
                              f"operating point is wrong")
    return levels


# Saturation margins

def worst_margin(margins):
    """Return (margin, device, corner, end) of the least VDS - VDSAT over every entry."""
    if not margins:
        raise SizingError("no operating point was read, so no margin can be judged")
    worst = None
    for (corner, end), devices in sorted(margins.items()):
        if not devices:
            raise SizingError(f"no device margin was read at {corner} with {end}")
        for device, margin in sorted(devices.items()):
            if worst is None or margin < worst[0]:
                worst = (margin, device, corner, end)
    return worst


def refuse(margins, limit=MARGIN_LIMIT):
    margin, device, corner, end = worst_margin(margins)
    if margin < limit:
        raise SizingError(f"{device} has {margin * 1000:.1f} mV between VDS and VDSAT at {corner} with {end}, "
                          f"under the {limit * 1000:.0f} mV that the design needs")
    return margin, device, corner, end


# Checks in ngspice

LOOP_L = "1e15"
CMC_START = 0.7
SERVO_GAIN = 100
STEP_V = 0.25
RELEASE_NS = 1.0


def mos_instance(kind, instance, device):
    model = "nfet" if kind == blocks.NFET else "pfet"
    return f"@m.{instance}.x{device.lower()}.msky130_fd_pr__{model}_01v8"


def preamble(spice, cell, corner, title):
    return [f"* {cell} {title} at {corner['name']}",
            f'.lib "{measure.model_library()}" {corner["process"]}',
            f'.include "{spice}"',
            f".temp {corner['temp']}",
            f"VDD vdd 0 {corner.get('supply', SUPPLY)}",
            f"VCM vcm 0 {VCM}",
            f"VP1 p1 0 {corner.get('supply', SUPPLY)}",
            "VP2 p2 0 0",
            "IB vdd ibias 10u",
            f"XOTA inp inn outp outn cmc vcm ibias p1 p2 vdd 0 {cell}"]


def servo(target):
    """Drive CMC through a large inductor from an ideal common-mode servo, and load the outputs."""
    return [f"BCM cms 0 V = v(ibias) + {SERVO_GAIN}*((v(outp)+v(outn))/2 - {VCM})",
            f"LCM cms cmc {LOOP_L}",
            f"CLP outp 0 {target.load_pf}p",
            f"CLN outn 0 {target.load_pf}p"]


def open_loop_deck(spice, cell, design, target, corner, end="mid"):
    """Gain with the outputs at mid-swing or at one swing end, with every device's margin at the ends."""
    vod = {"mid": 0.0, "high": 2 * SWING, "low": -2 * SWING}[end]
    lines = preamble(spice, cell, corner, f"open-loop gain, {end}") + servo(target)
    lines += [f"VOD vod 0 {vod}",
              f"BD dsv 0 V = -{SERVO_GAIN}*(v(outp)-v(outn)-v(vod))",
              f"LD dsv vx {LOOP_L}",
              "CX vx 0 1",
              f"BIP inp_dc 0 V = {design['vcmi']} + max(-0.2, min(0.2, v(vx)))/2",
              f"BIN inn_dc 0 V = {design['vcmi']} - max(-0.2, min(0.2, v(vx)))/2",
              "VACP inp inp_dc dc 0 ac 0.5",
              "VACN inn inn_dc dc 0 ac -0.5"]

    # Start from the output levels and CMC near the sinks' bias, because the servos can settle in a
    # latched state from zero
    lines.append(f".nodeset v(outp)={VCM + vod / 2:.3f} v(outn)={VCM - vod / 2:.3f} v(cmc)={CMC_START}")
    lines += [".control", "set num_threads=1", "op"]
    if end == "mid":
        lines += ["let supply_ua = -i(vdd) * 1e6",
                  "print supply_ua",
                  "ac dec 20 1 10g",
                  "let open_db = db(v(outp)-v(outn))",
                  "meas ac gain_mid_db find open_db at=1",
                  "meas ac gbw_hz when open_db=0"]
    else:
        lines.append(f"echo margins_{end}")
        for name, (kind, *_) in blocks.DEVICES.items():
            for drawn in blocks.UNITS[name]:
                instance = mos_instance(kind, "xota", drawn)
                lines.append(f"let m_{drawn.lower()} = abs({instance}[vds]) - abs({instance}[vdsat])")
        lines += [f"print {' '.join(f'm_{drawn.lower()}' for units in blocks.UNITS.values() for drawn in units)}",
                  "ac dec 10 1 10",
                  "let open_db = db(v(outp)-v(outn))",
                  f"meas ac gain_swing_{end}_db find open_db at=1"]
    return lines + [".endc", ".end", ""]


def loop_deck(spice, cell, design, target, corner):
    """Loop gain of the stage's feedback network by voltage and current injection at both inputs."""
    cf = target.feedback_pf
    cp = cf * (1 / target.beta - 1)
    lines = preamble(spice, cell, corner, "loop gain") + servo(target)
    lines.append(f"VCMI vcmi 0 {design['vcmi']}")

    # Each output returns to the opposite input, as in the stage
    for side, out in (("p", "outn"), ("n", "outp")):
        lines += [f"CF{side} {out} b{side} {cf}p",
                  f"CP{side} b{side} 0 {cp:.4f}p",
                  f"LB{side} b{side} vcmi {LOOP_L}",
                  f"VZ{side} in{side} b{side} dc 0 ac 0",
                  f"IZ{side} 0 b{side} dc 0 ac 0"]

    # Combine the two injections as 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)
    lines += [".control", "set num_threads=1", "op",
              "alter @vzp[acmag] = 1", "alter @vzn[acmag] = 1", "alter @vzn[acphase] = 180",
              "ac dec 20 1 10g",
              "let tv = -v(bp)/v(inp)",
              "alter @vzp[acmag] = 0", "alter @vzn[acmag] = 0",
              "alter @izp[acmag] = 1", "alter @izn[acmag] = 1", "alter @izn[acphase] = 180",
              "ac dec 20 1 10g",
              "let forward = -i(vzp)",
              "let ti = (1 - forward)/forward",
              "let tv = ac1.tv",
              "let loop = (tv*ti - 1)/(tv + ti + 2)",
              "let loop_db = db(loop)",
              "let loop_deg = 180/pi*cph(loop)",
              "meas ac loop_hz when loop_db=0",
              "meas ac loop_phase_deg find loop_deg when loop_db=0",
              "let phase_margin_deg = 180 + loop_phase_deg - 360 * ceil(loop_phase_deg / 360)",
              "print phase_margin_deg",
              ".endc", ".end", ""]
    return lines


def slew_deck(spice, cell, design, target, corner):
    """Time for each output to move by the slew step, from an input step that steers the whole tail."""
    cf = target.feedback_pf
    cp = cf * (1 / target.beta - 1)
    start_p, start_n = VCM + SWING - target.slew_v, VCM - SWING + target.slew_v
    release = f"{RELEASE_NS}n"
    lines = preamble(spice, cell, corner, "slew") + [
        f"CLP outp 0 {target.load_pf}p",
        f"CLN outn 0 {target.load_pf}p",
        f"CFP outp fp {cf}p", f"CPP fp 0 {cp:.4f}p",
        f"CFN outn fn {cf}p", f"CPN fn 0 {cp:.4f}p",
        f"VSTARTP startp 0 {start_p:.3f}",
        f"VSTARTN startn 0 {start_n:.3f}",
        f"VCMI vcmi 0 {design['vcmi']}",
        "BCM cms 0 V = v(ibias)",
        f"VRESET reset 0 pwl(0 1 {release} 1 {RELEASE_NS + 0.01}n 0)",
        ".model release sw vt=0.5 vh=0.1 ron=1 roff=1e15",
        "SOP outp startp reset 0 release",
        "SON outn startn reset 0 release",
        "SFP fp vcmi reset 0 release",
        "SFN fn vcmi reset 0 release",
        "SCM cmc cms reset 0 release",
        f"VSTP inp vcmi pwl(0 0 {release} 0 {RELEASE_NS + 0.01}n {STEP_V})",
        f"VSTN inn vcmi pwl(0 0 {release} 0 {RELEASE_NS + 0.01}n {-STEP_V})"]
    lines += [".control", "set num_threads=1",
              "tran 20p 30n",
              f"meas tran t_rise when v(outp)={VCM + SWING} cross=1",
              f"meas tran t_fall when v(outn)={VCM - SWING} cross=1",
              f"let slew_ns = (max(t_rise, t_fall) - {RELEASE_NS}e-9) * 1e9",
              "print slew_ns",
              ".endc", ".end", ""]
    return lines


OP_PARAMETERS = ("gm", "gds", "gmbs", "id", "vds", "vdsat")


def operating_point(spice, cell, design, target, corner, folder):
    """Return the small-signal parameters of every core and bias device with the outputs at 0.9 V."""
    lines = open_loop_deck(pathlib.Path(spice).resolve(), cell, design, target, corner)
    lines = lines[:lines.index(".control")]
    names = []
    lines += [".control", "set num_threads=1", "op"]
    for device, (kind, *_) in blocks.DEVICES.items():
        for drawn in blocks.UNITS[device]:
            for parameter in OP_PARAMETERS:
                name = f"{drawn.lower()}_{parameter}"
                names.append(name)
                lines.append(f"let {name} = {mos_instance(kind, 'xota', drawn)}[{parameter}]")
    lines += [f"print {' '.join(names[index:index + 6])}" for index in range(0, len(names), 6)]
    lines += ["let cmc_offset = v(cmc) - v(ibias)", "print cmc_offset"]
    lines += [".endc", ".end", ""]
    names.append("cmc_offset")
    figures = measure.read_figures(measure.run_ngspice("\n".join(lines), folder, "operating_point"), names)
    # Add the currents and conductances of a device's units, and read its voltages from the first
    point = {}
    for device, units in blocks.UNITS.items():
        point[device] = {parameter: figures[f"{units[0].lower()}_{parameter}"] for parameter in ("vds", "vdsat")}
        for parameter in ("gm", "gds", "gmbs", "id"):
            point[device][parameter] = sum(figures[f"{drawn.lower()}_{parameter}"] for drawn in units)
    point["CMC"] = {"offset": figures["cmc_offset"]}
    return point


CHECKS = ("mid", "high", "low", "loop", "slew")
CROSSING_DEVICES = ("MTAIL", "MINP", "MINN")
DECKS = {
    "mid": (open_loop_deck, ["supply_ua", "gain_mid_db", "gbw_hz"]),
    "high": (open_loop_deck, ["gain_swing_high_db"]),
    "low": (open_loop_deck, ["gain_swing_low_db"]),
    "loop": (loop_deck, ["loop_hz", "phase_margin_deg"]),
    "slew": (slew_deck, ["slew_ns"]),
    "levels": (level_deck, ["level_bias", "level_cmc"]),
    "crossing": (crossing_deck, [f"m_{drawn.lower()}" for device in CROSSING_DEVICES for drawn in blocks.UNITS[device]]),
}
FAILURES = re.compile(r"operating point failed|DC solution failed|simulation\(s\) aborted|timestep too small|"
                      r"meas\S* .* failed!|not available or has zero length", re.IGNORECASE)
END_LABELS = {"high": "OUTP at 1.3 V and OUTN at 0.5 V", "low": "OUTP at 0.5 V and OUTN at 1.3 V"}


def read_margins(text, corner, end):
    """Return the VDS - VDSAT of every device that a swing-end deck printed."""
    margins = {}
    for line in text.splitlines():
        match = re.match(r"^m_([a-z0-9_]+)\s*=\s*(\S+)$", line.strip())
        if match:
            try:
                margins[match.group(1).upper()] = float(match.group(2))
            except ValueError:
                raise SizingError(f"margin line {line.strip()!r} at {corner} is not a number") from None
    missing = [drawn for units in blocks.UNITS.values() for drawn in units if drawn not in margins]
    if missing:
        raise SizingError(f"no margin was printed for {missing} at {corner} with {END_LABELS[end]}")
    return {(corner, END_LABELS[end]): margins}


def run_deck(kind, spice, cell, design, target, corner, scratch):
    builder, names = DECKS[kind]
    folder = pathlib.Path(scratch) / cell / corner["name"]
    spice = pathlib.Path(spice).resolve()
    lines = builder(spice, cell, design, target, corner, kind) if builder is open_loop_deck else \
        builder(spice, cell, design, target, corner)
    text = measure.run_ngspice("\n".join(lines), folder, kind)
    failure = FAILURES.search(text)
    if failure:
        raise SizingError(f"{cell} {kind} run at {corner['name']} failed: {failure.group(0)}")
    figures = measure.read_figures(text, names)
    margins = read_margins(text, corner["name"], kind) if kind in END_LABELS else {}
    return corner["name"], figures, margins


def check(cell, design, target, scratch, jobs):
    """Simulate a written design at every corner and return its figures and margins."""
    spice = pathlib.Path(scratch) / cell / f"{cell}.spice"
    spice.parent.mkdir(parents=True, exist_ok=True)
    spice.write_text(netlist(blocks.ota(cell, design)))
    results = {corner["name"]: {} for corner in corners()}
    margins = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_deck, kind, spice, cell, design, target, corner, scratch)
                   for corner in corners() for kind in CHECKS]
        for future in futures:
            name, figures, found = future.result()
            results[name].update(figures)
            margins.update(found)
    for figures in results.values():
        figures["gain_swing_db"] = min(figures["gain_swing_high_db"], figures["gain_swing_low_db"])
    return results, margins


def report(cell, target, results, margins):
    """Print one row per corner and return the targets that were missed."""
    header = (f"{'corner':8} {'gain':>6} {'swing':>6} {'loop':>6} {'PM':>5} {'slew':>5} {'I':>6}  least margin")
    print(f"{cell}: gain and swing-end gain in dB, loop unity-gain frequency in MHz, phase margin in degrees, "
          f"{target.slew_v} V slew in ns, supply current with its bias in uA")
    print(header)
    missed = []
    for corner, figures in results.items():
        least = min(((margin, device, end) for (name, end), devices in margins.items() if name == corner
                     for device, margin in devices.items()))
        print(f"{corner:8} {figures['gain_mid_db']:6.1f} {figures['gain_swing_db']:6.1f} "
              f"{figures['loop_hz'] / 1e6:6.1f} {figures['phase_margin_deg']:5.1f} {figures['slew_ns']:5.1f} "
              f"{figures['supply_ua']:6.1f}  {least[0] * 1000:.0f} mV {least[1]}")
        floor = target.gain_tt_db if corner == DESIGN_CORNER else target.gain_db
        if figures["gain_mid_db"] < floor:
            missed.append(f"gain {figures['gain_mid_db']:.1f} dB at {corner}, under {floor} dB")
        if figures["gain_swing_db"] < target.gain_swing_db:
            missed.append(f"swing-end gain {figures['gain_swing_db']:.1f} dB at {corner}, "
                          f"under {target.gain_swing_db} dB")
        if corner == SLOW_CORNER and figures["loop_hz"] < target.unity_mhz * 1e6:
            missed.append(f"loop unity-gain frequency {figures['loop_hz'] / 1e6:.1f} MHz at {corner}, "
                          f"under {target.unity_mhz} MHz")
        if figures["phase_margin_deg"] < target.phase_deg:
            missed.append(f"phase margin {figures['phase_margin_deg']:.1f} degrees at {corner}")
        if figures["slew_ns"] > SLEW_WINDOW_NS:
            missed.append(f"slew of {target.slew_v} V in {figures['slew_ns']:.1f} ns at {corner}, "
                          f"over {SLEW_WINDOW_NS} ns")
    return missed


def looped(cell, beta):
    """Return an OTA's target with its loop at another feedback factor, the feedback capacitance kept."""
    target = TARGETS[cell]
    if beta is None:
        return target
    if not 0 < beta < 1:
        raise SizingError(f"a feedback factor lies between 0 and 1, not {beta}")
    return dataclasses.replace(target, beta=beta)


def report_extracted(cells, folder, scratch, jobs, beta=None):
    """Print the loop figures of the committed designs on their extracted netlists, at another feedback factor if given."""
    runs = []
    for cell in cells:
        spice = pathlib.Path(folder) / f"{cell}.spice"
        if not spice.is_file():
            print(f"error: {spice} is missing; signoff extract signoff/dac.toml {cell} writes it", file=sys.stderr)
            return 1
        runs += [(cell, spice, corner) for corner in corners()]
    try:
        with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
            futures = [pool.submit(run_deck, "loop", spice, cell, blocks.load_design(cell), looped(cell, beta), corner,
                                   pathlib.Path(scratch) / "extracted") for cell, spice, corner in runs]
            results = [future.result() for future in futures]
    except (SizingError, blocks.DesignError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    factors = ", ".join(f"{cell} {looped(cell, beta).beta:g}" for cell in cells)
    print(f"extracted: loop unity-gain frequency in MHz and phase margin in degrees, at a feedback factor of {factors}")
    for (cell, _, _), (corner, figures, _) in zip(runs, results):
        print(f"{cell:9} {corner:8} {figures['loop_hz'] / 1e6:6.1f} {figures['phase_margin_deg']:5.1f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the folded-cascode OTAs from the gm/Id tables and check them.")
    parser.add_argument("cells", nargs="*", default=sorted(TARGETS), help="OTAs to size")
    parser.add_argument("--designs", default=str(blocks.DESIGNS), help="folder of the written designs")
    parser.add_argument("--tables", default=str(gmid.TABLES), help="folder of the gm/Id tables")
    parser.add_argument("--scratch", default="build/sizing", help="folder for the ngspice runs")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once")
    parser.add_argument("--extracted", help="folder of extracted netlists; only report their loop figures")
    parser.add_argument("--beta", type=float, help="with --extracted, the feedback factor of the loop (the hold's is 0.39)")
    args = parser.parse_args(argv)
    unknown = [cell for cell in args.cells if cell not in TARGETS]
    if unknown:
        parser.error(f"unknown OTAs {unknown}; known: {sorted(TARGETS)}")
    try:
        tables = {(device, name): gmid.load(device, name, args.tables)
                  for device in ("nfet", "pfet") for name in [corner["name"] for corner in corners()] + [CROSSING["table"]]}
        switch_tables = {corner["name"]: tables_of_switches.load(corner["name"])
                         for corner in corners() + crossings()}
    except gmid.TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if args.extracted:
        return report_extracted(args.cells, args.extracted, args.scratch, args.jobs, args.beta)
    failed = False
    for cell in args.cells:
        target = TARGETS[cell]
        print(f"sizing {cell}", flush=True)
        try:
            design = trim(size(target, tables), target, args.scratch)
            limits = ", ".join(f"{name} {value:.3f}" for name, value in design["notes"]["vcmi_limits"].items())
            print(f"  VCMI {design['vcmi']:.2f} V, set at {design['notes']['vcmi_corner']} (highest VCMI that "
                  f"leaves the tail {TAIL_MARGIN * 1e3:.0f} mV: {limits})", flush=True)

            # Size the CMFB switches at the levels they pass
            levels = read_levels(cell, design, target, args.scratch, args.jobs)
            design["switches"], paths = size_switches(design, levels, switch_tables)
            design["inverters"] = size_inverters(design["switches"], target.inverter)
            print_switches(design, levels, paths)

            # Check the tail and the pair where the tail has least room
            crossing = crossing_margins(cell, design, target, args.scratch)
            for (name, end), devices in crossing.items():
                print(f"  {name} with {end}: " + ", ".join(f"{device} {value * 1e3:.0f} mV"
                                                        for device, value in devices.items()), flush=True)
            results, margins = check(cell, design, target, args.scratch, args.jobs)
            margins.update(crossing)
        except (SizingError, gmid.TableError, measure.MeasureError, blocks.DesignError) as error:
            print(f"error: {cell} could not be sized or checked: {error}", file=sys.stderr)
            return 1
        missed = report(cell, target, results, margins)
        for line in missed:
            print(f"  missed: {line}")

        # Write only a design that keeps its margins, and print what it missed
        try:
            margin, device, corner, end = refuse(margins)
        except SizingError as error:
            print(f"  refused, so no design was written: {error}")
            failed = True
            continue
        print(f"  least margin {margin * 1000:.0f} mV ({device} at {corner} with {end})")
        path = pathlib.Path(args.designs) / f"{cell}.toml"
        write_design(design, path)
        print(f"  wrote {path}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
