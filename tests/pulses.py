import numpy as np

UI = 1 / 1.65e9


def synthetic_pulse(levels, t_main=5 * UI, length=24 * UI, step=UI / 64):
    """Piecewise-linear pulse through levels {offset in UI: volts}, zero at every other whole UI."""
    t = np.arange(0, length + step / 2, step)
    knots = dict.fromkeys(range(-6, int(round(length / UI))), 0.0)
    knots.update(levels)
    offsets = sorted(knots)
    return t, np.interp(t, t_main + np.array(offsets) * UI, [knots[k] for k in offsets])


# Near-flat top with one steep residual cursor either before or after it
PRECURSOR_STEEP = {
    -1.375: 0.0, -1: 0.04, -0.625: 0.08, -0.375: 0.299, 0: 0.3, 0.375: 0.299,
    0.625: 0.1, 1: 0.1, 1.375: 0.1, 1.625: 0.02, 2: 0.01, 2.375: 0.0,
}
POSTCURSOR_STEEP = {
    -1.375: 0.0, -1: 0.01, -0.625: 0.02, -0.375: 0.299, 0: 0.3, 0.375: 0.299,
    0.625: 0.1, 1: 0.1, 1.375: 0.1, 1.625: 0.08, 2: 0.04, 2.375: 0.0,
}
