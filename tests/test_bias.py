# Bias distribution: schematic, mirror ratio and bench

import pathlib
import re

import pytest

from akims import measure
from akims.blocks import bias
from akims.circuit import netlist

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "bias.sp"
FIGURES = ["mirror_error_pct", "supply_sensitivity_pct_per_v"]
RATIO_TOLERANCE = 0.03
LEAST_MARGIN = 0.05
BRANCHES = 3                        # reference, VBPC and VBNC, 10 uA each
PFET = "msky130_fd_pr__pfet_01v8"
NFET = "msky130_fd_pr__nfet_01v8"
OUTPUTS = range(1, bias.OUTPUTS + 1)


def test_netlist_matches_golden(cases):
    text = netlist(bias.dac_bias())
    print(f"dac_bias: {len(text.splitlines())} lines against tests/cases/dac_bias.spice")
    assert text == (cases / "dac_bias.spice").read_text(), \
        "after an intended change, write the golden again with: python3 -m tests.test_bias"


def run_bench(folder, netlist_path, params=(), extra=()):
    """Run the bias bench at tt on a dac_bias netlist, with lines added after its first op."""
    netlist_path = pathlib.Path(netlist_path).resolve()
    if not netlist_path.is_file():
        raise measure.MeasureError(f"netlist {netlist_path} is missing")
    body = BENCH.read_text().split("\n", 1)[1]
    if extra:
        body = body.replace("\nop\n", "\nop\n" + "\n".join(extra) + "\n", 1)
    lines = [f"* bias bench at tt in {folder.name}", f'.lib "{measure.model_library()}" tt', ".temp 27",
             ".param vdd=1.8", f'.include "{netlist_path}"', *params, body]
    print(f"running the bias bench at tt in {folder.name}")
    return measure.run_ngspice("\n".join(lines), folder, "bias")


def drawn_width(cell, stem):
    """Return the total drawn width of the units named stem and a count, in um."""
    units = [device for device in cell.devices if re.fullmatch(re.escape(stem) + r"\d+", device.name)]
    assert units, f"no device of {cell.name} is named {stem} and a count"
    return sum(device.params["w"] for device in units)


def test_mirror_ratio_against_drawn_widths(tmp_path):
    cell = bias.dac_bias()
    path = tmp_path / "dac_bias.spice"
    path.write_text(netlist(cell))

    # Work out each output's share of IIN from the drawn widths
    sink = drawn_width(cell, "MBPSINK") / drawn_width(cell, "MBN")
    expected = {index: sink * drawn_width(cell, f"MSRC{index}_") / drawn_width(cell, "MSRC0_") for index in OUTPUTS}

    # Read each output's share from the bench's operating point
    extra = [f"let ratio{index} = i(vs{index}) / i(vsin)" for index in OUTPUTS]
    extra.append("print " + " ".join(f"ratio{index}" for index in OUTPUTS))
    text = run_bench(tmp_path, path, extra=extra)
    found = measure.read_figures(text, [f"ratio{index}" for index in OUTPUTS])
    for index in OUTPUTS:
        ratio = found[f"ratio{index}"]
        print(f"OUT{index}: Iout/Iin {ratio:.5f} simulated, {expected[index]:.5f} from the drawn widths")
        assert abs(ratio - expected[index]) <= RATIO_TOLERANCE * expected[index]


def margin(device, model, high, low):
    """Return ngspice lines that print VDS less VDSAT of device, between the nodes high and low."""
    name = device.lower()
    levels = " - ".join(f"v({node})" for node in (high, low) if node != "0")
    return [f"let margin_{name} = {levels} - abs(@m.xdut.x{name}.{model}[vdsat])", f"print margin_{name}"]


def test_every_device_in_saturation_at_tt(tmp_path):
    path = tmp_path / "dac_bias.spice"
    path.write_text(netlist(bias.dac_bias()))

    # Print VDS less VDSAT of every source, cascode and sink with the stage diodes as loads
    checks = {}
    for index in range(bias.OUTPUTS + 1):
        drain = "xdut.vbp" if index == 0 else f"out{index}"
        for unit in (1, 2):
            checks[f"MSRC{index}_{unit}"] = (PFET, "vdd", f"xdut.src{index}")
        checks[f"MCAS{index}_1"] = (PFET, f"xdut.src{index}", drain)
    for unit in (1, 2):
        checks[f"MBN{unit}"] = (NFET, "xdut.sinkin", "0")
        checks[f"MBPSINK{unit}"] = (NFET, "xdut.sinkref", "0")
    checks["MCASNI1"] = (NFET, "iin", "xdut.sinkin")
    checks["MCASNR1"] = (NFET, "xdut.vbp", "xdut.sinkref")
    extra = [line for device, (model, high, low) in checks.items() for line in margin(device, model, high, low)]
    outputs = " + ".join(f"i(vs{index})" for index in OUTPUTS)
    extra += ["let level_iin = v(iin)", "let level_out1 = v(out1)",
              f"let branches_ua = (-i(vdd) - i(vsin) - ({outputs})) * 1e6", "print level_iin level_out1 branches_ua"]
    text = run_bench(tmp_path, path, extra=extra)
    found = measure.read_figures(text, [f"margin_{device.lower()}" for device in checks])
    levels = measure.read_figures(text, ["level_iin", "level_out1", "branches_ua"])
    print(f"IIN at {levels['level_iin']:.3f} V, OUT1 at {levels['level_out1']:.3f} V, "
          f"bias branches {levels['branches_ua']:.2f} uA from VDD against {BRANCHES * 10} uA by hand")
    assert abs(levels["branches_ua"] - BRANCHES * 10) <= RATIO_TOLERANCE * BRANCHES * 10

    # Report the least margin of each kind of device
    for stem in ("MSRC", "MCAS", "MBN", "MBPSINK", "MCASNI", "MCASNR"):
        least = min((value, name) for name, value in found.items()
                    if re.fullmatch(f"margin_{stem.lower()}[0-9_]+", name))
        print(f"{stem}: least VDS - VDSAT {least[0] * 1e3:.0f} mV ({least[1][7:].upper()})")
    assert min(found.values()) >= LEAST_MARGIN


# Bench arithmetic on the ideal stand-in in tests/cases/bias_standin.spice
@pytest.mark.parametrize("errors", [(0.02, -0.03), (-0.03, 0.02)])
def test_mirror_error_takes_the_largest(cases, tmp_path, errors):
    params = [f".param error3={errors[0]} error7={errors[1]}"]
    found = measure.read_figures(run_bench(tmp_path, cases / "bias_standin.spice", params), FIGURES)
    print(f"OUT3 {errors[0]:+.0%}, OUT7 {errors[1]:+.0%}: mirror_error_pct {found['mirror_error_pct']:.4f}")
    assert found["mirror_error_pct"] == pytest.approx(3.0, rel=1e-3)
    assert found["supply_sensitivity_pct_per_v"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("slopes", [(0.05, -0.01), (-0.01, 0.05)])
def test_supply_sensitivity_takes_the_largest(cases, tmp_path, slopes):
    params = [f".param slope2={slopes[0]} slope8={slopes[1]}"]
    found = measure.read_figures(run_bench(tmp_path, cases / "bias_standin.spice", params), FIGURES)
    print(f"OUT2 {slopes[0]:+.0%}/V, OUT8 {slopes[1]:+.0%}/V: "
          f"supply_sensitivity_pct_per_v {found['supply_sensitivity_pct_per_v']:.4f}")
    assert found["supply_sensitivity_pct_per_v"] == pytest.approx(5.0, rel=1e-3)
    assert found["mirror_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_dead_output_fails(cases, tmp_path):
    params = [".param error5=-1"]
    with pytest.raises(measure.MeasureError) as caught:
        measure.read_figures(run_bench(tmp_path, cases / "bias_standin.spice", params), FIGURES)
    print(f"an output with no current is refused: {caught.value}")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        run_bench(tmp_path, tmp_path / "none.spice")
    print("the bench refuses a missing netlist")


def test_netlist_without_an_output_fails(cases, tmp_path):
    with pytest.raises(measure.MeasureError) as caught:
        measure.read_figures(run_bench(tmp_path, cases / "bias_standin_short.spice"), FIGURES)
    print(f"a dac_bias with eight outputs is refused: {caught.value}")


if __name__ == "__main__":
    (ROOT / "tests" / "cases" / "dac_bias.spice").write_text(netlist(bias.dac_bias()))
