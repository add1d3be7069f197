import numpy as np
import pytest

from benches.ngspice import SimulationError
from benches.power import SPLIT_NAME, SPLIT_NETS, energy_pj, split_powers, split_supplies

LANE = """.subckt rx_data_lane rxp rxn vctrl
+ ibias vdd vss
xterm rxp rxn vdd term
xctle1 rxp rxn op on vctrl vss ibias vdd vss ctle_stage
xslice op on vdd vss dfe_slice
cw_op op vss 20f
.ends rx_data_lane
"""


# SUPPLY SPLIT OF THE HIERARCHY

def test_split_moves_each_instance_to_its_group():
    text = split_supplies(LANE)
    lines = text.splitlines()
    assert lines[0] == f".subckt {SPLIT_NAME} rxp rxn vctrl"
    assert lines[1] == "+ ibias vdd vss " + " ".join(SPLIT_NETS)
    assert "xterm rxp rxn vdd term" in lines
    assert "xctle1 rxp rxn op on vctrl vss ibias vdd_ctle vss ctle_stage" in lines
    assert "xslice op on vdd_slicers vss dfe_slice" in lines
    assert "cw_op op vss 20f" in lines
    assert lines[-1] == f".ends {SPLIT_NAME}"


def test_split_of_the_real_lane_leaves_no_block_on_vdd_but_the_termination():
    from benches.power import ROOT
    text = split_supplies((ROOT / "blocks" / "rx_data_lane.sp").read_text())
    on_vdd = [line.split()[0] for line in text.splitlines() if line.startswith("x") and " vdd " in f" {line} "]
    assert on_vdd == ["xterm"]
    assert text.count("vdd_slicers vss dfe_slice") == 2
    assert text.count("vdd_dac vss thr_dac") == 4


def test_split_fails_on_a_block_without_group():
    with pytest.raises(ValueError, match="no supply group"):
        split_supplies(LANE.replace("dfe_slice", "new_block"))


def test_split_fails_on_an_instance_without_vdd():
    with pytest.raises(ValueError, match="names vdd 0 times"):
        split_supplies(LANE.replace("xslice op on vdd vss", "xslice op on vss vss"))


def test_split_fails_without_the_subcircuit():
    with pytest.raises(ValueError, match="no rx_data_lane"):
        split_supplies(LANE.replace(".ends rx_data_lane", ""))


# POWERS AND ENERGY

def record(currents_ma, n=1001):
    """Constant source currents in mA, drawn from the supply (negative in ngspice's sign)."""
    raw = {"time": np.linspace(0, 10e-9, n)}
    for source, current in currents_ma.items():
        raw[f"i({source})"] = np.full(n, -current * 1e-3)
    return raw


CURRENTS = {"vvdd": 10.0, "vvdd_det": 3.0, "vvdd_ckterm": 9.0, "vvdd_bias": 0.5, "vvdd_ctle": 4.0,
            "vvdd_dac": 1.0, "vvdd_slicers": 2.0, "vvdd_clocks": 1.5, "vvdd_deser": 0.25}


def test_split_powers_of_known_currents():
    powers = split_powers(record(CURRENTS), 2.0, 1e-9, 9e-9)
    assert powers["term"] == pytest.approx(20.0)
    assert powers["ctle"] == pytest.approx(8.0)
    assert powers["detector"] == pytest.approx(6.0)
    assert powers["deser"] == pytest.approx(0.5)


def test_energy_counts_a_third_of_the_detector_and_no_clock_termination():
    powers = {"term": 20.0, "detector": 6.0, "clock_term": 18.0, "bias": 1.0, "ctle": 8.0, "dac": 2.0,
              "slicers": 4.0, "clocks": 3.0, "deser": 0.5}
    assert energy_pj(powers) == pytest.approx((38.5 + 2.0) / 1.65)


def test_a_source_that_absorbs_power_fails():
    currents = dict(CURRENTS, vvdd_dac=-1.0)
    with pytest.raises(SimulationError, match="vvdd_dac absorbs"):
        split_powers(record(currents), 1.8, 1e-9, 9e-9)


def test_a_missing_source_fails():
    currents = dict(CURRENTS)
    del currents["vvdd_clocks"]
    with pytest.raises(SimulationError, match="vvdd_clocks"):
        split_powers(record(currents), 1.8, 1e-9, 9e-9)
