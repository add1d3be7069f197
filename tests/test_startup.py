import pytest

from benches import startup
from benches.startup import (CROSSINGS, DIP_CASE, PROBES, RAMPS_S, StartupError, bias_as_placed, case_name,
                             check_supplies, deck, error_pct, parse_results, shift_mv, worst)

ENV = {"SIGNOFF_HEADER": "/h/header.sp", "SIGNOFF_NETLIST": "/h/cells.spice"}
CASES = ("op", *map(case_name, RAMPS_S))


def result_lines(level, value=lambda vdd, temp, case, name: 1e-5, skip=None, cases=CASES):
    lines = []
    for vdd, temp in CROSSINGS:
        for case in cases:
            for name in PROBES[level]:
                if (vdd, temp, case, name) == skip:
                    continue
                lines.append(f"startup {level} {vdd:.2f} {temp:g} {case} {name} {value(vdd, temp, case, name):.6e}")
    return "\n".join(lines) + "\n"


# MEASURES

def test_error_pct_of_a_current_at_half_and_at_twice_the_operating_point():
    assert error_pct(0.5e-5, 1e-5) == pytest.approx(50)
    assert error_pct(2e-5, 1e-5) == pytest.approx(100)
    assert error_pct(-1.01e-5, -1e-5) == pytest.approx(1)   # a PMOS current keeps its sign at both ends


def test_error_pct_fails_on_a_zero_operating_point():
    with pytest.raises(StartupError):
        error_pct(1e-5, 0)


def test_shift_mv_is_the_gate_move_in_millivolts_either_way():
    assert shift_mv(1.58, 0.006) == pytest.approx(1574)
    assert shift_mv(0.006, 0.009) == pytest.approx(3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_largest_error_in_either_order(order):
    results = {}
    values = [((1.71, 0.0), 0.2e-5), ((1.89, 85.0), 1.02e-5)]
    for (vdd, temp), end in values[::order]:
        results[(vdd, temp, "op", "bias_core")] = 1e-5
        results[(vdd, temp, "ramp1e-06", "bias_core")] = end
    value, case = worst(results, "bias_core", error_pct)
    assert value == pytest.approx(80)
    assert case == (1.71, 0.0, "ramp1e-06")


def test_worst_fails_without_ramp_results():
    with pytest.raises(StartupError):
        worst({(1.71, 0.0, "op", "bias_core"): 1e-5}, "bias_core", error_pct)


# SUPPLY OF EACH SOLUTION

def supplies(op_vdd=None):
    results = {}
    for vdd, temp in CROSSINGS:
        for case in CASES:
            results[(vdd, temp, case, "vdd")] = vdd if op_vdd is None or case != "op" else op_vdd
    return results


def test_supplies_at_their_crossing_pass():
    check_supplies(supplies())


def test_an_operating_point_solved_at_zero_supply_fails():
    with pytest.raises(StartupError, match="solved with vdd at 0"):
        check_supplies(supplies(op_vdd=0.0))


def test_a_supply_off_by_more_than_a_millivolt_fails():
    with pytest.raises(StartupError):
        check_supplies(supplies(op_vdd=1.705))


# RESULT LINES

def test_parse_reads_every_crossing_case_and_quantity():
    text = "Doing analysis at TEMP = 0\n" + result_lines(
        "receiver", lambda vdd, temp, case, name: vdd * 1e-5 + temp * 1e-8 + (case == "op") * 1e-9)
    results = parse_results(text, "receiver")
    assert len(results) == len(CROSSINGS) * len(CASES) * len(PROBES["receiver"])
    assert results[(1.89, 85.0, "op", "iref_core")] == pytest.approx(1.89e-5 + 85e-8 + 1e-9)
    assert results[(1.71, 0.0, "ramp1e-03", "bias_vstart")] == pytest.approx(1.71e-5)


def test_parse_fails_on_a_missing_result():
    text = result_lines("bias", skip=(1.71, 0.0, "ramp1e-03", "bias_core"))
    with pytest.raises(StartupError, match="missing"):
        parse_results(text, "bias")


def test_parse_fails_on_a_garbled_value():
    text = result_lines("bias").replace("1.000000e-05", "1.0x0e-05", 1)
    with pytest.raises(StartupError, match="unparsed"):
        parse_results(text, "bias")


def test_parse_fails_on_a_repeated_result_and_on_another_level():
    text = result_lines("bias")
    with pytest.raises(StartupError, match="twice"):
        parse_results(text + text.splitlines()[0] + "\n", "bias")
    with pytest.raises(StartupError, match="level"):
        parse_results(text, "receiver")


def test_parse_fails_on_an_empty_log():
    with pytest.raises(StartupError):
        parse_results("", "bias")


# DECKS

def test_bias_as_placed_loads_each_output_and_keeps_its_wires():
    text = bias_as_placed()
    assert text.startswith("xbias ibias_ctle1 ibias_ctle2 ibias_bh ibias_ref ibias_amp ibias_ckd")
    assert text.count("rload_ibias_") == 8
    assert text.count("cw_ibias_") == 8


@pytest.mark.parametrize("level", ["bias", "receiver"])
def test_deck_ramps_every_crossing_from_zero_without_operating_point(level):
    text = deck(ENV, level)
    assert ".ic" not in text and ".nodeset" not in text
    assert text.count("\nop\n") == len(CROSSINGS)
    trans = [line for line in text.splitlines() if line.startswith("tran ")]
    assert len(trans) == len(CROSSINGS) * len(RAMPS_S)
    assert all(line.endswith(" uic") for line in trans)
    assert trans[0].split()[2] == f"{1e-6 + startup.SETTLE_S:.6e}"
    assert trans[1].split()[2] == f"{1e-3 + startup.SETTLE_S:.6e}"
    for vdd, temp in CROSSINGS:
        assert f"option temp={temp:g}" in text
        assert f"alter @vvdd[pwl] = [ 0.000000e+00 0 1.000000e-03 {vdd:g} ]" in text
    for source in startup.SUPPLIES:
        assert text.count(f"alter @{source}[pwl]") == len(CROSSINGS) * (1 + len(RAMPS_S))
    assert (level == "receiver") == ("xrx " in text)


def test_dip_deck_drops_each_supply_to_zero_for_30_us_and_back():
    text = deck(ENV, "receiver", dip=True)
    trans = [line for line in text.splitlines() if line.startswith("tran ")]
    assert len(trans) == len(CROSSINGS) * (len(RAMPS_S) + 1)
    assert trans[2].split()[2] == f"{53e-6 + startup.SETTLE_S:.6e}"
    assert ("alter @vvdd[pwl] = [ 0.000000e+00 0 1.000000e-06 1.71 2.100000e-05 1.71 2.200000e-05 0 "
            "5.200000e-05 0 5.300000e-05 1.71 ]") in text
    assert "alter @itx_rxp[pwl] = [ 0.000000e+00 0 1.000000e-06 0.01 2.100000e-05 0.01 2.200000e-05 0" in text


def test_parse_with_dip_needs_the_dip_case():
    with pytest.raises(StartupError, match="missing"):
        parse_results(result_lines("bias"), "bias", dip=True)
    results = parse_results(result_lines("bias", cases=(*CASES, DIP_CASE)), "bias", dip=True)
    assert (1.89, 85.0, DIP_CASE, "bias_core") in results
