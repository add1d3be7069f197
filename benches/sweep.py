import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import hierarchy, model, ngspice  # noqa: E402
from benches.ngspice import figure  # noqa: E402
from model import budget, channel, link, pda  # noqa: E402

UI = model.UI
LOSSES = tuple(float(loss) for loss in range(4, 20, 2))  # dB at 825 MHz


def label(cable_db):
    return f"{cable_db:g}db"


# BLOCKS THAT NO CABLE MOVES
def slicer_blocks(env, folder):
    """Slicer sensitivity, DAC step and termination at this corner."""
    delays, lsb, term = model.slicer_and_dac(env, folder)
    sensitivity = budget.sensitivity(list(delays), list(delays.values()), model.SLICER_BUDGET)
    return {"dac_lsb": lsb, "term_ohm": term, "sensitivity": sensitivity}


# MODEL ON ONE CABLE
def eye_and_margin(t, pulse, dac_lsb, noise_rms, sensitivity):
    """Eye height with h1 removed and the margin at 1e-12 with the DAC's h1, at the phase
    and h1 that the model bench chooses."""
    t0, h1, _ = budget.choose_phase(t, pulse, UI, model.PRBS7, noise_rms, model.JITTER_RMS, model.OFFSET, sensitivity)
    eye = pda.pattern_eye(t, pulse, UI, t0, model.PRBS7, h1)[1]
    h1_code = pda.h1_code(h1, dac_lsb)
    margin, eye_dac, _ = budget.margin(t, pulse, UI, t0, model.PRBS7, h1_code * dac_lsb, noise_rms, model.JITTER_RMS,
                                       model.OFFSET, sensitivity)
    return {"t0": t0, "h1": h1, "h1_code": h1_code, "eye": eye, "margin": margin, "eye_dac": eye_dac}


def model_on_cable(env, folder, cable_db, vctrl, blocks):
    """CTLE response and noise at this Vctrl, then the model's eye and margin on this cable."""
    responses, (noise_f, density, total), _ = model.front_end(env, folder, {cable_db: vctrl}, cable_db)
    noise_rms = budget.integrated_noise(noise_f, density, model.NOISE_STOP)
    if abs(noise_rms / total - 1) > model.NOISE_AGREEMENT:
        raise ngspice.SimulationError(f"front_end: integrated noise {noise_rms:.4g} V against ngspice's {total:.4g} V")
    freqs, ctle, z_leg = responses[cable_db]
    t, pulse = link.pulse_response(freqs, ctle, z_leg, cable_db, ui=UI)
    result = eye_and_margin(t, pulse, blocks["dac_lsb"], noise_rms, blocks["sensitivity"])
    result["noise_rms"] = noise_rms
    return result


# ONE LOSS
def loss_point(env, folder, cable_db, blocks):
    """Detector settled on this cable, peaking from its hold, and the model at its Vctrl."""
    folder = pathlib.Path(folder)
    settled = model.settle(env, cable_db, folder / "settle")
    peaking, deviation = model.peaking(env, cable_db, folder / "peaking", settled)
    found = model_on_cable(env, folder / "front_end", cable_db, settled["vctrl"], blocks)
    return {
        "vctrl_v": settled["vctrl"],
        "peaking_db": peaking,
        "peaking_error_db": peaking - float(channel.loss_db(hierarchy.F_HI, cable_db)),
        "vctrl_peaking_dev_pct": deviation * 100,
        "eye_mv": found["eye"] * 1e3,
        "margin_mv": found["margin"] * 1e3,
        "eye_dac_h1_mv": found["eye_dac"] * 1e3,
        "h1_mv": found["h1"] * 1e3,
        "h1_code": found["h1_code"],
        "phase_ps": found["t0"] * 1e12,
        "noise_rms_mv": found["noise_rms"] * 1e3,
    }


def report(cable_db, figures):
    """Figures of one loss, named by loss, and a line for a closed eye or a negative margin."""
    for name, value in figures.items():
        figure(f"{name}_{label(cable_db)}", value)
    if not figures["eye_mv"] > 0:
        print(f"sweep: eye closed on the {cable_db:g} dB cable ({figures['eye_mv']:.4g} mV)", flush=True)
    elif not figures["margin_mv"] > 0:
        print(f"sweep: no margin on the {cable_db:g} dB cable ({figures['margin_mv']:.4g} mV)", flush=True)


def main():
    env = ngspice.signoff_environment("sweep")
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    blocks = slicer_blocks(env, folder / "slicer")
    figure("dac_lsb_mv", blocks["dac_lsb"] * 1e3)
    figure("sensitivity_mv", blocks["sensitivity"] * 1e3)

    # A loss that fails is recorded and the sweep goes on, so every loss gets its line.
    failed = []
    for cable_db in LOSSES:
        start = ngspice.cpu_s()
        try:
            figures = loss_point(env, folder / label(cable_db), cable_db, blocks)
            figures["cpu_s"] = ngspice.cpu_s() - start
            report(cable_db, figures)
        except (ngspice.SimulationError, ValueError) as error:
            print(f"sweep: {cable_db:g} dB cable failed: {error}", flush=True)
            failed.append(cable_db)
    figure("cpu_s", ngspice.cpu_s())
    if failed:
        raise SystemExit(f"sweep: {len(failed)} of {len(LOSSES)} losses failed ({', '.join(f'{x:g}' for x in failed)} dB)")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        raise SystemExit(f"sweep: {error}")
