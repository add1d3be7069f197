import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import channel, pda  # noqa: E402

UI = 1 / 1.65e9
STEP = 10e-12
SOURCE_OPEN_V = 1.0  # a full symbol: 10 mA from balance into 50 ohm on each pin, open circuit
EDGE = 100e-12
PAD_POLE_HZ = 1 / (2 * math.pi * 25.0 * 200e-15)  # 200 fF on each pin against 50 ohm || 50 ohm
BEFORE_UI = 10  # record kept around the pulse peak
AFTER_UI = 50

# CTLE STAGE, BOTH STAGES ALIKE
# pole 1/(2 pi R1 C1), zero = pole / boost, boost (gm12 + gm34) / gm12
POLE_HZ = 490e6  # R1 C1 of the drawn stage
OUTPUT_POLE_HZ = 2e9
DC_GAIN = 0.5  # gm12 RD
BOOST = {4: 1.47, 16: 3.10}  # two stages peak by the cable's loss at 825 MHz, as the detector sets them

# SYNTHETIC PULSES, CURSORS IN VOLTS
# Both edges of the seven-ones pulse's DFE window are set by the run of seven ones: the zero
# after it (slicer a) and the second zero after it (slicer b), 2 x 11 mV ahead of any other pattern.
SEVEN_ONES = {0: 0.125, 1: 0.032, 2: 0.011, 3: 0.011, 4: 0.011, 5: 0.011, 6: 0.011, 7: 0.011}
LARGE_H1 = {-1: 0.01, 0: 0.25, 1: 0.15, 2: 0.01, 3: 0.005}  # h1 of 60 codes, the largest planned
SYNTHETIC_STEP = UI / 32


def ctle_stage(freqs, boost):
    s = 2j * np.pi * np.asarray(freqs, dtype=float)
    pole = 2 * np.pi * POLE_HZ
    zero = pole / boost
    return DC_GAIN * (1 + s / zero) / ((1 + s / pole) * (1 + s / (2 * np.pi * OUTPUT_POLE_HZ)))


def equalised_pulse(cable_db):
    """Cable, pad and two CTLE stages for one full symbol, cut around the peak."""
    t, v = channel.pulse_response(cable_db, UI, STEP, edge=EDGE)
    freqs = np.fft.rfftfreq(len(v), STEP)
    pad = 1 / (1 + 1j * freqs / PAD_POLE_HZ)
    spectrum = np.fft.rfft(v) * SOURCE_OPEN_V * pad * ctle_stage(freqs, BOOST[cable_db]) ** 2
    pulse = np.fft.irfft(spectrum, len(v))
    peak = t[np.argmax(pulse)]
    keep = (t >= peak - BEFORE_UI * UI) & (t <= peak + AFTER_UI * UI)
    return t[keep], pulse[keep]


def synthetic_pulse(levels):
    """Piecewise-linear pulse through the cursors at whole UI, zero at every other one."""
    knots = dict.fromkeys(range(-BEFORE_UI, AFTER_UI + 1), 0.0)
    knots.update(levels)
    offsets = sorted(knots)
    t = np.arange(0, (AFTER_UI + BEFORE_UI) * UI + SYNTHETIC_STEP / 2, SYNTHETIC_STEP)
    return t, np.interp(t, (BEFORE_UI + np.array(offsets)) * UI, [knots[k] for k in offsets])


def write(name, t, pulse, lines):
    t0, h1, eye = pda.choose_phase(t, pulse, UI)
    header = [f"# Written by tests/cases/make_pulses.py: {lines[0]}", *(f"# {line}" for line in lines[1:]),
              f"# choose_phase: t0 {t0 * 1e9:.4f} ns, main {np.interp(t0, t, pulse) * 1e3:.1f} mV, "
              f"h1 {h1 * 1e3:.1f} mV, worst-case eye {eye * 1e3:.1f} mV",
              "# t_s v_diff"]
    rows = [f"{time:.6e} {value:.6e}" for time, value in zip(t, pulse)]
    (ROOT / "tests" / "cases" / name).write_text("\n".join(header + rows) + "\n")
    print(f"{name}: h1 {h1 * 1e3:.1f} mV, eye {eye * 1e3:.1f} mV")


def main():
    for cable_db in sorted(BOOST):
        peaking = 40 * np.log10(abs(ctle_stage(825e6, BOOST[cable_db]) / ctle_stage(0.0, BOOST[cable_db])))
        t, pulse = equalised_pulse(cable_db)
        write(f"pulse_{cable_db}db.txt", t, pulse, [
            f"{cable_db} dB cable (model/channel.py), 200 fF pads, two CTLE stages, full symbol of 1 V open circuit",
            f"each stage: DC gain {DC_GAIN}, pole {POLE_HZ / 1e6:.0f} MHz, zero {POLE_HZ / BOOST[cable_db] / 1e6:.0f} MHz, "
            f"boost {BOOST[cable_db]}, output pole {OUTPUT_POLE_HZ / 1e9:.0f} GHz; "
            f"peaking of both at 825 MHz {peaking:.2f} dB",
        ])
    t, pulse = synthetic_pulse(SEVEN_ONES)
    write("pulse_seven_ones.txt", t, pulse, [
        "synthetic pulse whose DFE window edges are set by the run of seven ones",
        "cursors " + ", ".join(f"p{k} {v * 1e3:g} mV" for k, v in SEVEN_ONES.items()),
    ])
    t, pulse = synthetic_pulse(LARGE_H1)
    write("pulse_large_h1.txt", t, pulse, [
        "synthetic pulse with a large h1",
        "cursors " + ", ".join(f"p{k} {v * 1e3:g} mV" for k, v in LARGE_H1.items()),
    ])


if __name__ == "__main__":
    main()
