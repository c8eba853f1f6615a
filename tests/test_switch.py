# Switch on-resistance tables and role sizing

import shutil

import pytest

from akims import measure
from akims.sizing import switch

SMALL = switch.Size(2.0, 2.0, 4.0, 2.0)
LARGE = switch.Size(4.0, 4.0, 8.0, 2.0)


@pytest.fixture(scope="module")
def tt():
    return switch.load("tt")


def test_tables_load_at_every_corner():
    for corner in switch.named_corners():
        table = switch.load(corner.name)
        print(f"{corner.name}: {len(table.rows)} rows, tgate 2 um / 4 um at 0.9 V "
              f"{table.resistance(SMALL, 0.9) / 1e3:.4g} kOhm")


@pytest.mark.parametrize("corner", ["tt", "ss_cold_low"])
def test_table_matches_tgate_cell(corner, tmp_path):
    table, direct = switch.cross_check(switch.corner_named(corner), scratch=tmp_path)
    print(f"tgate at {corner}, 0.9 V: table {table / 1e3:.4g} kOhm, ngspice {direct / 1e3:.4g} kOhm")
    assert table == pytest.approx(direct, rel=0.10)


def test_fresh_sweep_matches_committed_table(tmp_path):
    lines = switch.table_lines(switch.corner_named("tt"), tmp_path, measure.model_library())
    committed = switch.table_path("tt").read_text().splitlines()
    print(f"swept tt again: {len(lines) - 3} rows against {len(committed) - 3} committed")
    assert lines[:3] == committed[:3]
    for fresh, kept in zip(lines[3:], committed[3:], strict=True):
        assert [float(word) for word in fresh.split()] == pytest.approx([float(word) for word in kept.split()],
                                                                        rel=1e-4)


@pytest.mark.parametrize("volts", [0.299, 1.501])
def test_point_off_the_table_fails(volts):
    with pytest.raises(switch.TableError, match="0.3 V to 1.5 V") as caught:
        switch.resistance("tt", 2.0, 4.0, volts)
    print(f"{volts} V refused: {caught.value}")


def test_table_ends_are_read():
    for volts in (0.3, 1.5):
        print(f"tt at {volts} V: {switch.resistance('tt', 2.0, 4.0, volts) / 1e3:.4g} kOhm")


@pytest.mark.parametrize("n_width, p_width, n_finger, match", [
    (3.0, 4.0, 2.0, "whole number"),
    (2.0, 4.0, 3.0, "no column"),
    (0.0, 0.0, 2.0, "some width"),
])
def test_bad_size_fails(n_width, p_width, n_finger, match):
    with pytest.raises(switch.TableError, match=match) as caught:
        switch.resistance("tt", n_width, p_width, 0.9, n_finger=n_finger)
    print(f"nfet {n_width:g} um of {n_finger:g} um fingers, pfet {p_width:g} um refused: {caught.value}")


def test_missing_table_fails(tmp_path):
    with pytest.raises(switch.TableError, match="python3 -m akims.sizing.switch") as caught:
        switch.load("tt", tmp_path)
    print(f"refused: {caught.value}")


def garble(lines, how):
    lines = list(lines)
    if how == "missing header":
        del lines[0]
    elif how == "short row":
        lines[10] = " ".join(lines[10].split()[:-1])
    elif how == "non-number":
        lines[12] = lines[12].replace(" ", " x", 1)
    elif how == "missing voltage":
        del lines[20]
    elif how == "negative conductance":
        words = lines[8].split()
        words[2] = "-" + words[2]
        lines[8] = " ".join(words)
    elif how == "truncated":
        lines = lines[:-1]
    return lines


@pytest.mark.parametrize("how", ["missing header", "short row", "non-number", "missing voltage",
                                 "negative conductance", "truncated"])
def test_garbled_table_fails(how, tmp_path):
    path = switch.table_path("tt", tmp_path)
    path.write_text("\n".join(garble(switch.table_path("tt").read_text().splitlines(), how)) + "\n")
    with pytest.raises(switch.TableError, match=r"tt.txt line \d+") as caught:
        switch.load("tt", tmp_path)
    print(f"{how} refused: {caught.value}")


def test_table_of_another_supply_fails(tmp_path):
    shutil.copy(switch.table_path("ss_cold"), switch.table_path("ss_cold_low", tmp_path))
    with pytest.raises(switch.TableError, match="line 2") as caught:
        switch.load("ss_cold_low", tmp_path)
    print(f"ss_cold table as ss_cold_low refused: {caught.value}")


def role(limit):
    return switch.Role("feedback", "PRD", 0.5, 1.3, limit)


@pytest.mark.parametrize("order", [(SMALL, LARGE), (LARGE, SMALL)])
def test_chooser_takes_smaller_when_both_meet(order, tt):
    limit = 1.01 * max(tt.worst(SMALL, 0.5, 1.3), tt.worst(LARGE, 0.5, 1.3))
    size, worst = switch.choose(role(limit), [tt], list(order))
    print(f"limit {limit / 1e3:.4g} kOhm: chose {size.describe()} at {worst / 1e3:.4g} kOhm")
    assert size == SMALL


@pytest.mark.parametrize("order", [(SMALL, LARGE), (LARGE, SMALL)])
def test_chooser_takes_the_one_that_meets(order, tt):
    small, large = tt.worst(SMALL, 0.5, 1.3), tt.worst(LARGE, 0.5, 1.3)
    limit = (small + large) / 2
    size, worst = switch.choose(role(limit), [tt], list(order))
    print(f"limit {limit / 1e3:.4g} kOhm between {large / 1e3:.4g} and {small / 1e3:.4g}: chose {size.describe()}")
    assert size == LARGE


def test_limit_under_best_figure_finds_no_size(tt):
    best = min(tt.worst(SMALL, 0.5, 1.3), tt.worst(LARGE, 0.5, 1.3))
    assert switch.choose(role(best * 1.0001), [tt], [SMALL, LARGE])[0] == LARGE
    found = switch.choose(role(best * 0.9999), [tt], [SMALL, LARGE])
    print(f"limit just under {best / 1e3:.4g} kOhm: {found}")
    assert found is None


@pytest.mark.parametrize("order", [0, 1])
def test_chooser_splits_equal_widths_by_resistance(order, tt):
    pair = [switch.Size(2.0, 2.0, 4.0, 2.0), switch.Size(2.0, 2.0, 4.0, 1.0)]
    figures = [tt.worst(size, 0.5, 1.3) for size in pair]
    better = pair[figures.index(min(figures))]
    size, worst = switch.choose(role(1.01 * max(figures)), [tt], pair[order:] + pair[:order])
    print(f"6 um each at {figures[0] / 1e3:.4g} and {figures[1] / 1e3:.4g} kOhm: chose {size.describe()}")
    assert figures[0] != figures[1] and size == better


def test_worst_finds_dip_between_table_voltages():
    table = switch.load("ss_cold")
    size = switch.Size(24.0, 4.0, 34.0, 1.0)
    on_grid = max(table.resistance(size, volts) for volts in switch.VOLTS if 0.5 <= volts <= 1.3)
    worst = table.worst(size, 0.5, 1.3)
    print(f"ss_cold, {size.describe()}: {on_grid / 1e3:.4g} kOhm at table voltages, {worst / 1e3:.4g} kOhm worst")
    assert worst > on_grid


def test_chooser_checks_every_table(tt):
    ss_cold = switch.load("ss_cold")
    limit = 1.01 * tt.worst(SMALL, 0.5, 1.3)
    alone = switch.choose(role(limit), [tt], [SMALL, LARGE])
    both = switch.choose(role(limit), [tt, ss_cold], [SMALL, LARGE])
    print(f"limit {limit / 1e3:.4g} kOhm: tt alone {alone}, with ss_cold {both}")
    assert alone[0] == SMALL and both is None


def test_chooser_without_tables_fails():
    with pytest.raises(switch.TableError, match="no table") as caught:
        switch.choose(role(5e3), [], [SMALL])
    print(f"refused: {caught.value}")


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no sweep file") as caught:
        switch.read_sweep(tmp_path / "sweep.txt")
    print(f"refused: {caught.value}")


def test_garbled_sweep_fails(tmp_path):
    names = " ".join(["v-sweep", "v(x)", "v(y)"] + [f"i(va{index})" for index in range(len(switch.COLUMNS))])
    path = tmp_path / "sweep.txt"
    path.write_text(f"{names}\n-1e-3 0.3 0.299 nan 1 1 1 1 1\n")
    with pytest.raises(measure.MeasureError, match="line 2") as caught:
        switch.read_sweep(path)
    print(f"refused: {caught.value}")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing") as caught:
        switch.tgate_resistance(tmp_path / "tgate.spice", tmp_path, switch.corner_named("tt"))
    print(f"refused: {caught.value}")
