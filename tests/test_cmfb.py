# CMFB of the OTAs on the current sinks

import math

import pytest

from akims.blocks import ota as blocks
from akims.circuit import netlist
from akims.sizing import ota
from akims.sizing import switch

Size = switch.Size
CROSSING = next(corner for corner in ota.crossings() if corner["name"] == "ss_cold_low")


def elements(cell):
    """Return the MOS lines of an OTA's own subcircuit as (name, drain, gate, source, model)."""
    text = netlist(blocks.ota(cell, blocks.load_design(cell)))
    body = text[text.index(f".subckt {cell} "):]
    found = []
    for line in body.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and len(words) > 5 and words[5].endswith(("nfet_01v8", "pfet_01v8")):
            found.append((words[0][1:], words[1], words[2], words[3], words[5]))
    return found


@pytest.mark.parametrize("cell", ["ota_fc", "ota_hold"])
def test_cmc_drives_only_the_sink_gates(cell):
    devices = elements(cell)
    gates = sorted(name for name, drain, gate, source, model in devices if gate == "CMC")
    assert gates == ["MSINKN", "MSINKP"], gates
    assert all(model.endswith("nfet_01v8") for name, _, gate, _, model in devices if gate == "CMC")

    # Only the control switches and their charge-return nfets reach CMC through a channel
    channels = sorted(name for name, drain, gate, source, model in devices if "CMC" in (drain, source))
    assert channels == ["MSCND", "MSCNN", "MSCPD", "MSCPN"], channels
    tail = next(device for device in devices if device[0] == "MTAIL")
    assert tail[2] == "VBP"
    print(f"{cell}: CMC drives {', '.join(gates)}, and only {', '.join(channels)} switch it; the tail's gate is VBP")


@pytest.mark.parametrize("cell", ["ota_fc", "ota_hold"])
def test_refresh_level_is_the_sink_bias(cell):
    devices = {device[0]: device for device in elements(cell)}
    for name in ("MSBPN", "MSBNN"):
        assert "IBIAS" in (devices[name][1], devices[name][3])
    for name in ("MSMPN", "MSMNN"):
        assert "VCM" in (devices[name][1], devices[name][3])
    print(f"{cell}: the refresh capacitors store the IBIAS diode's level less VCM")


def test_path_limit_is_a_fifth_of_the_phase():
    design = blocks.load_design("ota_fc")
    farad = ota.refresh_farad(design)
    limit = ota.path_limit(design)
    print(f"refresh capacitor {farad * 1e15:.2f} fF, path limit {limit / 1e3:.1f} kOhm")
    assert limit * farad == pytest.approx(ota.PHASE_NS * 1e-9 / 5)


def sizes_and_resistances(first, second):
    """Return three sizes of widths 2, 3 and 4 um with the given resistances per corner for two roles."""
    sizes = [Size(1.0, 1.0, 1.0, 1.0), Size(1.0, 1.0, 2.0, 1.0), Size(2.0, 1.0, 2.0, 1.0)]
    return sizes, {"common": first, "bias": second}


@pytest.mark.parametrize("limit, found", [(100.0, True), (99.9, False)])
def test_path_just_past_its_limit(limit, found):
    sizes, resistances = sizes_and_resistances([[60.0, 40.0]] * 3, [[40.0, 60.0]] * 3)
    chosen = ota.choose_path(("common", "bias"), resistances, limit, sizes)
    assert (chosen is not None) == found
    if found:
        assert chosen["worst"] == 100.0 and chosen["common"].width == 2.0 and chosen["bias"].width == 2.0
    print(f"a path summing to 100 at its worst corner against a limit of {limit}: {'met' if found else 'refused'}")


@pytest.mark.parametrize("worst_first", [True, False])
def test_path_worst_corner_in_both_orders(worst_first):
    # The narrowest pair sums to 110 at one of two corners, listed first or last
    sizes, _ = sizes_and_resistances(None, None)
    narrow = [60.0, 40.0] if worst_first else [40.0, 60.0]
    common = [narrow, [10.0, 10.0], [10.0, 10.0]]
    bias = [[50.0, 50.0], [80.0, 80.0], [80.0, 80.0]]
    chosen = ota.choose_path(("common", "bias"), {"common": common, "bias": bias}, 100.0, sizes)
    assert chosen["bias"].width == 2.0 and chosen["common"].width == 3.0 and chosen["worst"] == 60.0
    print(f"worst corner {'first' if worst_first else 'last'}: the pair that misses there is passed over")


def test_path_keeps_the_held_side_small():
    # The cheapest total puts the width on the bias side, which the rule refuses
    sizes = [Size(1.0, 1.0, 0.0, 1.0), Size(2.0, 1.0, 0.0, 1.0), Size(4.0, 1.0, 0.0, 1.0)]
    common = [[90.0], [60.0], [10.0]]
    bias = [[50.0], [10.0], [5.0]]
    chosen = ota.choose_path(("common", "bias"), {"common": common, "bias": bias}, 100.0, sizes)
    assert chosen["bias"].width == 1.0 and chosen["common"].width == 4.0
    print("the bias switch keeps the least width that any pair allows")


def test_missing_switch_table_fails():
    design = blocks.load_design("ota_fc")
    levels = {"tt": {"bias": 0.71, "cmc": 0.71}, "nokit_corner": {"bias": 0.7, "cmc": 0.7}}
    with pytest.raises(ota.SizingError, match="nokit_corner"):
        ota.size_switches(design, levels, {"tt": switch.load("tt")})
    print("a corner with no switch table stops the sizing")


@pytest.mark.parametrize("bias, passes", [(1.799, True), (1.801, False), (0.001, True), (-0.001, False)])
def test_levels_outside_the_supply_fail(bias, passes):
    every = [{"name": "tt", "supply": 1.8}]
    levels = {"tt": {"bias": bias, "cmc": 0.7}}
    if passes:
        assert ota.check_levels("ota_fc", levels, every) is levels
    else:
        with pytest.raises(ota.SizingError, match="outside the 1.8 V supply"):
            ota.check_levels("ota_fc", levels, every)
    with pytest.raises(ota.SizingError, match="no levels at tt"):
        ota.check_levels("ota_fc", {}, every)
    print(f"sinks' bias at {bias} V: {'kept' if passes else 'refused'}")


@pytest.mark.parametrize("heavier", ["P1", "P2"])
def test_inverter_from_the_heavier_phase(heavier):
    light = {"n_width": 1.0, "n_fingers": 1, "p_width": 2.0, "p_fingers": 2}
    heavy = {"n_width": 1.0, "n_fingers": 1, "p_width": 35.0, "p_fingers": 35}
    switches = {"output": light, "control": dict(light, p_width=0.0), "common": light, "bias": dict(light, p_width=0.0)}
    role = "output" if heavier == "P2" else "common"
    switches[role] = heavy
    least = {"n_width": 0.42, "n_fingers": 1, "p_width": 0.84, "p_fingers": 1}
    inverter = ota.size_inverters(switches, least)
    load = 2 * 35.0 + (1.0 if heavier == "P2" else 0.0)
    expected = math.ceil(load / ota.INVERTER_FANOUT / 3)
    assert inverter["n_width"] == expected and inverter["p_width"] == 2 * expected
    assert ota.size_inverters({name: light for name in switches}, least) == least
    print(f"{heavier} heavier: inverter nfet {inverter['n_width']:g} um, pfet {inverter['p_width']:g} um")


def path_deck(design, first, second, low, high, farad):
    """Return a deck that steps one end of a switch, capacitor and switch path by 10 mV at ss_cold_low."""
    supply = CROSSING["supply"]
    lines = [f"* CMFB path at {CROSSING['name']}",
             f'.lib "{ota.measure.model_library()}" {CROSSING["process"]}',
             f".temp {CROSSING['temp']}",
             f"VDD vdd 0 {supply}",
             f"VA a 0 pwl(0 {low} 1n {low} 1.001n {low + 0.01})",
             f"VB b 0 {high}",
             f"CREF x y {farad:.6g}"]
    for index, (size, left, right) in enumerate(((first, "a", "x"), (second, "y", "b"))):
        lines.append(f"XN{index} {left} vdd {right} 0 sky130_fd_pr__nfet_01v8 w={size['n_width']:g} l=0.15 "
                     f"nf={size['n_fingers']}")
        if size["p_width"]:
            lines.append(f"XP{index} {left} 0 {right} vdd sky130_fd_pr__pfet_01v8 w={size['p_width']:g} l=0.15 "
                         f"nf={size['p_fingers']}")
    lines += [".control", "set num_threads=1", "tran 5p 80n",
              "let across = v(x) - v(y)",
              "meas tran start find across at=0.9n",
              "let rise = across - start",
              "meas tran t63 when rise=6.3212m cross=1",
              "let tau_ns = (t63 - 1.001e-9)*1e9",
              "print tau_ns", ".endc", ".end", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("path", [ota.REFRESH_PATH, ota.SHARE_PATH])
def test_path_time_constant_against_transient(path, tmp_path):
    design = blocks.load_design("ota_fc")
    spice = tmp_path / "ota_fc.spice"
    spice.write_text(netlist(blocks.ota("ota_fc", design)))
    _, figures, _ = ota.run_deck("levels", spice, "ota_fc", design, ota.TARGETS["ota_fc"], CROSSING, tmp_path)
    level = figures["level_bias"] if path == ota.REFRESH_PATH else figures["level_cmc"]
    table = switch.load(CROSSING["name"])

    # Sum the table's resistances at the two levels
    first, second = (design["switches"][role] for role in path)
    farad = ota.refresh_farad(design)
    resistance = 0.0
    for size, volts in ((first, ota.VCM), (second, level)):
        fingers = (size["n_width"] / size["n_fingers"], size["p_width"] / size["p_fingers"])
        resistance += table.resistance(Size(size["n_width"], fingers[0], size["p_width"], fingers[1]), volts)
    expected_ns = resistance * farad * 1e9

    text = ota.measure.run_ngspice(path_deck(design, first, second, ota.VCM, level, farad), tmp_path, "path")
    tau_ns = ota.measure.read_figures(text, ["tau_ns"])["tau_ns"]
    print(f"{'+'.join(path)} at {CROSSING['name']}, {ota.VCM} V and {level:.3f} V: transient {tau_ns:.2f} ns, "
          f"switch tables {expected_ns:.2f} ns")
    assert tau_ns == pytest.approx(expected_ns, rel=0.15)


def test_vcmi_from_the_crossing():
    tables = {(device, name): ota.gmid.load(device, name) for device in ("nfet", "pfet")
              for name in [corner["name"] for corner in ota.corners()] + [ota.CROSSING["table"]]}
    design = ota.size(ota.TARGETS["ota_fc"], tables)
    limits = design["notes"]["vcmi_limits"]
    print("highest VCMI with 100 mV of tail margin: " + ", ".join(f"{name} {value:.3f} V" for name, value in limits.items()))
    assert design["notes"]["vcmi_corner"] == "ss_cold_low" == min(limits, key=limits.get)
    assert min(limits.values()) - ota.VCMI_STEP < design["vcmi"] <= min(limits.values())
    assert design["vcmi"] == blocks.load_design("ota_fc")["vcmi"]


def test_switch_sizes_refused(tmp_path):
    good = (blocks.DESIGNS / "ota_fc.toml").read_text()
    cases = {
        "no size for": good.replace("\nbias = {", "\nbiased = {"),
        "garbled size": good.replace("n_width = 6, n_fingers = 6", "n_width = \"6 um\", n_fingers = 6"),
        "needs an nfet": good.replace("n_width = 6, n_fingers = 6", "n_width = 0, n_fingers = 6"),
        r"\[inverters\]": good.replace("[inverters]", "[drivers]"),
    }
    for says, text in cases.items():
        (tmp_path / "ota_fc.toml").write_text(text)
        with pytest.raises(blocks.DesignError, match=says):
            blocks.ota("ota_fc", blocks.load_design("ota_fc", tmp_path))
        print(f"refused: {says}")
