#!/usr/bin/env python3
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches import sources  # noqa: E402
from model import channel  # noqa: E402

UI = 1 / 1.65e9
EDGE = 100e-12
AMPLITUDE = 20e-3
T_START = 1e-9
PULSE_DB = 16.0
OUTPUT = Path(__file__).with_name("channel_loss.png")


def spice_pulse(folder):
    t_stop = T_START + channel.delay_s(PULSE_DB) + 15 * UI
    deck = "\n".join([
        "cable pulse, 16 dB",
        "vbench bench 0 1.8",
        channel.spice_subckt(PULSE_DB, name="cable_long"),
        sources.data_source("tx", "in_p", "in_n", [1], UI, T_START, "bench", amplitude=AMPLITUDE, edge=EDGE),
        "xcable in_p in_n out_p out_n cable_long",
        "rfar_p out_p bench 50",
        "rfar_n out_n bench 50",
        f".tran 10p {t_stop:.6e}",
        ".control",
        "set num_threads=1",
        "run",
        f"wrdata {folder / 'far_end.txt'} v(out_p)-v(out_n)",
        ".endc",
        ".end",
    ]) + "\n"
    path = folder / "cable_pulse.sp"
    path.write_text(deck)
    subprocess.run(["ngspice", "-b", str(path)], cwd=folder, check=True, capture_output=True)
    data = np.loadtxt(folder / "far_end.txt")
    return data[:, 0], data[:, 1]


def main():
    with tempfile.TemporaryDirectory() as folder:
        spice_t, spice_v = spice_pulse(Path(folder))
    fft_t, fft_v = channel.pulse_response(PULSE_DB, ui=UI, dt=2e-12, edge=EDGE)
    fft_v = -AMPLITUDE * 50.0 * fft_v
    delay = channel.delay_s(PULSE_DB)

    figure, (loss_axes, pulse_axes) = plt.subplots(1, 2, figsize=(10, 4))

    # INSERTION LOSS
    freqs = np.geomspace(10e6, 5e9, 400)
    for db in (4, 10, 16, 18):
        label = f"{db} dB, {channel.length_m(db):.1f} m, {channel.delay_s(db) * 1e9:.1f} ns"
        loss_axes.semilogx(freqs / 1e9, channel.loss_db(freqs, db), label=label)
    loss_axes.axvline(0.825, color="grey", linestyle="--", linewidth=1)
    loss_axes.text(0.87, 55, "825 MHz", color="grey")
    loss_axes.set_xlabel("frequency (GHz)")
    loss_axes.set_ylabel("differential insertion loss (dB)")
    loss_axes.set_ylim(0, 60)
    loss_axes.grid(True, which="both", alpha=0.3)
    loss_axes.legend(fontsize=8)

    # PULSE RESPONSE, 16 dB
    window = (fft_t + T_START > T_START + delay - 2 * UI) & (fft_t + T_START < T_START + delay + 12 * UI)
    pulse_axes.plot((spice_t - T_START - delay) / UI, spice_v * 1e3, label="ngspice transient")
    pulse_axes.plot((fft_t[window] - delay) / UI, fft_v[window] * 1e3, "--", label="FFT of S21")
    pulse_axes.set_xlim(-2, 12)
    pulse_axes.set_xlabel(f"time after the {delay * 1e9:.1f} ns delay (UI)")
    pulse_axes.set_ylabel("far-end v(out_p) - v(out_n) (mV)")
    pulse_axes.set_title("16 dB cable, 1-UI pulse from a balanced source", fontsize=9)
    pulse_axes.grid(True, alpha=0.3)
    pulse_axes.legend(fontsize=8)

    figure.tight_layout()
    figure.savefig(OUTPUT, dpi=80)


if __name__ == "__main__":
    main()
