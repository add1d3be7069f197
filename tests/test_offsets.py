from pathlib import Path

import pytest

from benches.detector_offsets import group_of, group_sigmas, instrument, kit_coefficients, threshold_sigma

CASES = Path(__file__).parent / "cases"
NFET = "sky130_fd_pr__nfet_01v8"


def header(path):
    return f"* corner\n.include /kit/models_fet.spice\n.include {path}\n.temp 25\n"


# KIT COEFFICIENTS

def test_coefficients_read_from_included_file():
    values = kit_coefficients(header(CASES / "kit" / "models_global.spice"))
    assert values[f"sw_mm_vth0_{NFET}"] == pytest.approx(4e-3)
    assert values["sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt"] == pytest.approx(1.2e-2)


def test_coefficients_need_the_global_file():
    with pytest.raises(ValueError, match="models_global"):
        kit_coefficients("* corner\n.include /kit/models_fet.spice\n")


def test_coefficients_need_every_device(tmp_path):
    short = tmp_path / "models_global.spice"
    short.write_text(f".param\n+ sw_mm_vth0_{NFET} = 4e-3\n")
    with pytest.raises(ValueError, match="pfet"):
        kit_coefficients(header(short))


# THRESHOLD SIGMA

def test_sigma_falls_with_root_area():
    coefficients = {f"sw_mm_vth0_{NFET}": 4e-3}
    assert threshold_sigma(NFET, {"w": 1, "l": 1}, coefficients) == pytest.approx(4e-3)
    assert threshold_sigma(NFET, {"w": 4, "l": 1}, coefficients) == pytest.approx(2e-3)
    assert threshold_sigma(NFET, {"w": 16, "l": 4}, coefficients) == pytest.approx(0.5e-3)


def test_sigma_counts_mult_and_not_m():
    coefficients = {f"sw_mm_vth0_{NFET}": 4e-3}
    assert threshold_sigma(NFET, {"w": 1, "l": 1, "m": 4}, coefficients) == pytest.approx(4e-3)
    assert threshold_sigma(NFET, {"w": 1, "l": 1, "m": 4, "mult": 4}, coefficients) == pytest.approx(2e-3)


def test_sigma_refuses_zero_area():
    with pytest.raises(ValueError):
        threshold_sigma(NFET, {"w": 0, "l": 1}, {f"sw_mm_vth0_{NFET}": 4e-3})


# NETLIST OFFSET SOURCES

NETLIST = f"""* cells
.subckt amp in out vdd vss
xn1 out in vss vss {NFET} w=4 l=1 nf=1
xd out out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1
xr out vdd vss sky130_fd_pr__res_high_po w=0.35 l=10
.ends amp
.subckt other a b
xn1 a b b b {NFET} w=1 l=1
.ends other
"""


def test_gate_sources_only_in_chosen_blocks():
    text, devices = instrument(NETLIST, {"amp"})
    lines = text.splitlines()
    assert f"xn1 out in__os_xn1 vss vss {NFET} w=4 l=1 nf=1" in lines
    assert "vos_xn1 in__os_xn1 in dc 0" in lines
    assert "vos_xd out__os_xd out dc 0" in lines
    assert f"xn1 a b b b {NFET} w=1 l=1" in lines
    assert [(block, name, kind) for block, name, kind, _ in devices] == [
        ("amp", "xn1", "mos"), ("amp", "xd", "mos"), ("amp", "xr", "res")]


def test_diode_keeps_its_drain():
    text, _ = instrument(NETLIST, {"amp"})
    assert "xd out out__os_xd vdd vdd" in text


# GROUPS

def test_groups_add_in_quadrature_and_sort_both_orders():
    rows = [("pair", 3.0), ("mirror", 1.0), ("pair", 4.0)]
    assert group_sigmas(rows) == [("pair", pytest.approx(5.0)), ("mirror", pytest.approx(1.0))]
    assert group_sigmas(list(reversed(rows)))[0] == ("pair", pytest.approx(5.0))
    rows = [("small", 1.0), ("large", 2.0)]
    assert [group for group, _ in group_sigmas(rows)] == ["large", "small"]
    assert [group for group, _ in group_sigmas(list(reversed(rows)))] == ["large", "small"]


def test_unlisted_device_is_named_by_block():
    assert group_of("vctrl_amp", "xn1") == "amplifier pair"
    assert group_of("vctrl_amp", "xnew") == "vctrl_amp other"
