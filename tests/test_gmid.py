# gm/Id tables against single-device operating points

import pytest

from akims import measure
from akims.sizing import gmid


def operating_point(device, length, vgs, vds, vsb, folder):
    """Return gm/Id in 1/V and Id/W in uA/um of one device at tt from its own .op deck."""
    model = gmid.DEVICES[device]
    sign = 1 if device == "nfet" else -1
    instance = f"@m.xm1.m{model}"
    temperature = {name: temp for name, process, temp in gmid.corners()}["tt"]
    deck = [f"* operating point of one {model}",
            f'.lib "{measure.model_library()}" tt',
            f".temp {temperature}",
            f"XM1 d g 0 b {model} l={length:g} w={gmid.WIDTH:g} nf=1",
            f"VG g 0 {sign * vgs:g}",
            f"VD d 0 {sign * vds:g}",
            f"VB b 0 {-sign * vsb:g}",
            ".control",
            "set num_threads=1",
            "op",
            f"let gm_op = abs({instance}[gm])",
            f"let id_op = abs({instance}[id])",
            "print gm_op id_op",
            ".endc", ".end", ""]
    figures = measure.read_figures(measure.run_ngspice("\n".join(deck), folder, f"{device}_op"), ["gm_op", "id_op"])
    return figures["gm_op"] / figures["id_op"], figures["id_op"] * 1e6 / gmid.WIDTH


@pytest.mark.parametrize("device, vgs, vsb", [("nfet", 0.7, 0.0), ("pfet", 1.1, 0.2)])
def test_table_matches_operating_point(device, vgs, vsb, tmp_path):
    figures = gmid.load(device, "tt").point(0.5, vsb, 0.5, vgs)
    gm_id, id_w = operating_point(device, 0.5, vgs, 0.5, vsb, tmp_path)
    print(f"{device} at tt, L 0.5 um, |VDS| 0.5 V, body {vsb:g} V, |VGS| {vgs:g} V: "
          f"gm/Id {figures['gm_id']:.4g} table, {gm_id:.4g} op; "
          f"Id/W {figures['id_w']:.4g} table, {id_w:.4g} op uA/um")
    assert figures["gm_id"] == pytest.approx(gm_id, rel=0.03)
    assert figures["id_w"] == pytest.approx(id_w, rel=0.03)


def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.TableError, match="make tables") as caught:
        gmid.load("nfet", "tt", tmp_path)
    print(f"refused: {caught.value}")


def test_unknown_device_fails():
    with pytest.raises(gmid.TableError, match="nokit") as caught:
        gmid.load("nokit", "tt")
    print(f"refused: {caught.value}")


def garble(lines, how):
    lines = list(lines)
    if how == "short row":
        lines[10] = " ".join(lines[10].split()[:-1])
    elif how == "non-number":
        words = lines[20].split()
        words[5] = "1.2.3"
        lines[20] = " ".join(words)
    elif how == "missing header":
        del lines[0]
    elif how == "missing grid point":
        del lines[30]
    return lines


@pytest.mark.parametrize("how", ["short row", "non-number", "missing header", "missing grid point"])
def test_garbled_table_fails(how, tmp_path):
    lines = gmid.table_path("nfet", "tt").read_text().splitlines()
    path = gmid.table_path("nfet", "tt", tmp_path)
    path.write_text("\n".join(garble(lines, how)) + "\n")
    with pytest.raises(gmid.TableError, match=rf"{path.name} line \d+") as caught:
        gmid.load("nfet", "tt", tmp_path)
    print(f"{how} refused: {caught.value}")


def test_out_of_range_fails():
    table = gmid.load("pfet", "tt")
    for l, vsb, vds, vgs in [(0.5, 0.0, 0.5, 1.6), (0.5, 0.5, 0.5, 1.0), (0.5, 0.0, 0.1, 1.0), (0.3, 0.0, 0.5, 1.0)]:
        with pytest.raises(gmid.TableError) as caught:
            table.point(l, vsb, vds, vgs)
        print(f"refused: {caught.value}")
    with pytest.raises(gmid.TableError) as caught:
        table.at_gm_id(0.5, 0.0, 0.5, 100.0)
    print(f"refused: {caught.value}")


def test_halfway_gives_mean():
    rows = {}
    for line in gmid.table_path("nfet", "tt").read_text().splitlines()[2:]:
        words = [float(word) for word in line.split()]
        if words[:3] == [0.5, 0.0, 0.5] and words[3] in (0.7, 0.75):
            rows[words[3]] = words[4:]
    figures = gmid.load("nfet", "tt").point(0.5, 0.0, 0.5, 0.725)
    for index, name in enumerate(gmid.FIGURES):
        mean = (rows[0.7][index] + rows[0.75][index]) / 2
        print(f"{name} at vgs 0.725 V: {figures[name]:.5g}, mean of the rows {mean:.5g}")
        assert figures[name] == pytest.approx(mean, rel=1e-12)


def test_at_gm_id_inverts_point():
    table = gmid.load("nfet", "tt")
    for target in (10.0, 15.0, 20.0):
        figures = table.at_gm_id(0.5, 0.0, 0.5, target)
        print(f"nfet tt L 0.5 um: gm/Id {target:g} at VGS {figures['vgs']:.4f} V, Id/W {figures['id_w']:.4g} uA/um")
        assert figures["gm_id"] == pytest.approx(target, rel=1e-9)
        assert table.point(0.5, 0.0, 0.5, figures["vgs"])["gm_id"] == pytest.approx(target, rel=1e-9)


def test_crossing_tables_load():
    names = [name for name, _, _ in gmid.table_corners()]
    assert names[-2:] == ["ss_cold", "ff_hot"]
    for name in ("ss_cold", "ff_hot"):
        table = gmid.load("pfet", name)
        point = table.point(1.0, 0.0, 0.5, 0.9)
        print(f"pfet at {name}: {point['id_w']:.3g} uA/um at L 1 um, VSG 0.9 V")
        assert point["id_w"] > 0
    cold, hot = gmid.load("pfet", "ss_cold"), gmid.load("pfet", "ff_hot")
    assert cold.point(1.0, 0.0, 0.5, 0.9)["id_w"] < hot.point(1.0, 0.0, 0.5, 0.9)["id_w"]
