import shutil
import subprocess
from pathlib import Path

import pytest

from model.measure import bits_to_simulate, compared_bits, lane_energy, read_wrdata

CASES = Path(__file__).parent / "cases"
BIT_RATE = 1.65e9
UI = 1 / BIT_RATE

SOURCES = {"vdd": "i(vvdd)", "vdd_det": "i(vvdd_det)", "vdd_ckterm": "i(vvdd_ckterm)", "bench": "i(vbench)"}
POWERS_MW = {"vdd": 18.0, "vdd_det": 6.0, "vdd_ckterm": 36.0, "bench": 54.0}  # 1.8 V over 180, 540, 90, 60 ohm
EXPECTED_PJ = (18e-3 + 6e-3 / 3) / BIT_RATE * 1e12


# SUPPLY ACCOUNTING

@pytest.fixture(scope="module")
def supply_currents(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    run = tmp_path_factory.mktemp("supply_loads")
    result = subprocess.run(
        [ngspice, "-b", str(CASES / "supply_loads.cir")],
        cwd=run, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    data = read_wrdata(run / "supply_currents.txt", list(SOURCES.values()))
    return data["time"], {supply: data[vector] for supply, vector in SOURCES.items()}


def check_accounting(energy, powers):
    assert energy == pytest.approx(EXPECTED_PJ, rel=1e-6)
    assert powers == pytest.approx(POWERS_MW, rel=1e-6)


def test_lane_energy_counts_vdd_and_a_third_of_vdd_det(supply_currents):
    t, currents = supply_currents
    energy, powers = lane_energy(t, currents, 1.8, 0.5e-9, 2e-9)
    assert EXPECTED_PJ == pytest.approx(12.1212, abs=1e-4)
    check_accounting(energy, powers)


def test_lane_energy_takes_volts_per_supply(supply_currents):
    t, currents = supply_currents
    volts = dict.fromkeys(currents, 1.8)
    check_accounting(*lane_energy(t, currents, volts, 0.5e-9, 2e-9))


@pytest.mark.parametrize(
    "first, second",
    [("vdd", "vdd_det"), ("vdd_det", "vdd_ckterm"), ("vdd", "bench"), ("vdd_ckterm", "bench")],
)
def test_swapped_supplies_are_caught(supply_currents, first, second):
    t, currents = supply_currents
    swapped = dict(currents)
    swapped[first], swapped[second] = currents[second], currents[first]
    with pytest.raises(AssertionError):
        check_accounting(*lane_energy(t, swapped, 1.8, 0.5e-9, 2e-9))


def test_lane_energy_wrong_sign_fails(supply_currents):
    t, currents = supply_currents
    flipped = {supply: -current for supply, current in currents.items()}
    with pytest.raises(ValueError, match="sign"):
        lane_energy(t, flipped, 1.8, 0.5e-9, 2e-9)


def test_lane_energy_bad_supplies_fail(supply_currents):
    t, currents = supply_currents
    with pytest.raises(ValueError, match="unknown"):
        lane_energy(t, {**currents, "vdd_io": currents["vdd"]}, 1.8, 0.5e-9, 2e-9)
    with pytest.raises(ValueError, match="missing"):
        lane_energy(t, {"vdd": currents["vdd"]}, 1.8, 0.5e-9, 2e-9)
    with pytest.raises(ValueError, match="no voltage"):
        lane_energy(t, currents, {"vdd": 1.8, "vdd_det": 1.8}, 0.5e-9, 2e-9)
    with pytest.raises(ValueError, match="outside the record"):
        lane_energy(t, currents, 1.8, 0.5e-9, 3e-9)


# LANE RUN LENGTH

PIPELINE_BITS = 24


@pytest.mark.parametrize("delay, delay_bits", [(0.0, 0), (100e-9, 165), (125e-9, 207)])
def test_bit_count_follows_delay(delay, delay_bits):
    count = bits_to_simulate(delay, UI, PIPELINE_BITS)
    needed = delay_bits + PIPELINE_BITS + 32 + 127
    assert count % 16 == 0
    assert needed <= count < needed + 16
    assert 127 <= compared_bits(count, delay, UI, PIPELINE_BITS, 32) < 127 + 16


def test_bit_count_long_cable():
    count = bits_to_simulate(110e-9, UI, PIPELINE_BITS)
    assert count == 16 * -(-(182 + PIPELINE_BITS + 32 + 127) // 16)
    assert compared_bits(count, 110e-9, UI, PIPELINE_BITS, 32) >= 127


def test_whole_ui_delay_adds_no_extra_bit():
    assert compared_bits(400, 165 * UI, UI, 0, 0) == 400 - 165


@pytest.mark.parametrize(
    "delay, ui, pipeline",
    [(-1e-9, UI, 24), (100e-9, 0.0, 24), (100e-9, UI, 2.5), (float("nan"), UI, 24), (None, UI, 24)],
)
def test_bit_count_bad_input_fails(delay, ui, pipeline):
    with pytest.raises(ValueError):
        bits_to_simulate(delay, ui, pipeline)


def test_too_few_simulated_bits_fail():
    with pytest.raises(ValueError, match="none to compare"):
        compared_bits(160, 100e-9, UI, PIPELINE_BITS, 32)
