import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import ngspice, sources  # noqa: E402
from benches.model import code_bits  # noqa: E402
from benches.ngspice import figure  # noqa: E402
from model.measure import crossings  # noqa: E402
from model.prbs import prbs7  # noqa: E402

UI = 1 / 1.65e9
START_BITS = 10             # balanced source before the first bit
RESET_BITS = 10             # divider held in reset for five ck periods, one more than it needs
SKIPPED_BITS = 16           # the first word after reset holds no line bits
N_BITS = 104                # six whole words after it, and the 7 UI to the last one's word_clk edge
AMPLITUDE = 8e-3            # about 80 mV at the slicers, far below the forced slicer's threshold
VCTRL_MIN_BOOST = 0.4       # no cable, so the filter sits at minimum boost
STEP = 10e-12
MAX_STEP = 80e-12
FULL_SCALE = 127

# One lane per case, both in one run. In case "even" the ck0 phase is forced onto its slicer a
# at code +127, in case "odd" the ck180 phase. The other phase runs its loop at code 0.
# force_en and force_val are given as (phase 1, phase 0), in port order.
CASES = {
    "even": {"force_en": (0, 1), "force_val": (0, 1), "codes": {"ep": FULL_SCALE, "en": 0, "op": 0, "on": 0}},
    "odd": {"force_en": (1, 0), "force_val": (1, 0), "codes": {"ep": 0, "en": 0, "op": FULL_SCALE, "on": 0}},
}
FORCED_THRESHOLD = {"even": ("thp_ea", "thn_ea"), "odd": ("thp_oa", "thn_oa")}


def line_order(words):
    """Bits of 16-bit words in line order, oldest first: word0, word8, word1, word9 and so on."""
    words = _check_words(words)
    return np.stack([words[:, :8], words[:, 8:]], axis=2).reshape(-1)


def _check_words(words):
    words = np.asarray(words, dtype=float)
    if words.ndim != 2 or words.shape[1] != 16 or len(words) == 0:
        raise ValueError("words must be a non-empty table of 16 bits a row")
    if not np.all((words == 0) | (words == 1)):
        raise ValueError("word bits must be 0 or 1")
    return words.astype(int)


def half_errors(words_even_forced, words_odd_forced, bits):
    """Errors of the two forced records against the line bits.

    The forced half of each record must read zeros. The other half must read the line bits,
    word0 oldest, at one alignment that both records share, so a half that sits one bit early
    or late against the other half counts as errors. The alignment with the fewest errors
    wins, the earliest on a tie. Returns a dict of counts, the bits in each half and the shift.
    """
    even_forced = line_order(words_even_forced)
    odd_forced = line_order(words_odd_forced)
    if len(even_forced) != len(odd_forced):
        raise ValueError("the two records hold different numbers of words")
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("line bits must be 0 or 1")
    count = len(even_forced)
    if len(bits) < count:
        raise ValueError(f"{len(bits)} line bits are fewer than the {count} received")

    best = None
    for shift in range(len(bits) - count + 1):
        expected = bits[shift:shift + count]
        odd_follow = int(np.count_nonzero(even_forced[1::2] != expected[1::2]))
        even_follow = int(np.count_nonzero(odd_forced[0::2] != expected[0::2]))
        if best is None or odd_follow + even_follow < best[0] + best[1]:
            best = (odd_follow, even_follow, shift)
    return {
        "word_even_forced_errors": int(np.count_nonzero(even_forced[0::2])),
        "word_odd_follow_errors": best[0],
        "word_odd_forced_errors": int(np.count_nonzero(odd_forced[1::2])),
        "word_even_follow_errors": best[1],
        "word_half_bits": count // 2,
        "word_shift": best[2],
    }


def lane_instance(case, settings):
    """One rx_data_lane with its own pins, clocks and bias, controls tied to the rails."""
    level = {0: "vss", 1: "vdd"}
    codes = " ".join(level[bit] for name in ("ep", "en", "op", "on") for bit in code_bits(settings["codes"][name]))
    controls = " ".join(level[bit] for bit in settings["force_en"] + settings["force_val"])
    words = " ".join(f"word{i}_{case}" for i in range(15, -1, -1))
    bias = f"ibias_ctle1_{case} ibias_ctle2_{case} dac_vcm_{case} ibias_dcoc_{case}"
    refs = " ".join(f"iref_dac{index}_{case}" for index in range(4))
    return (f"x{case} rxp_{case} rxn_{case} vctrl vss ck0_in_{case} ck180_in_{case} rst {controls}\n"
            f"+ {codes}\n+ {words} word_clk_{case}\n+ {bias} {refs} vdd vss rx_data_lane\n"
            f"xbias_{case} ibias_ctle1_{case} ibias_ctle2_{case} vss vss vss vss\n"
            f"+ ibias_dac_{case} ibias_dcoc_{case} vdd vss bias\n"
            f"xiref_{case} {refs} dac_vcm_{case} ibias_dac_{case} vdd vss iref\n")


def deck(env, bits, start, stop, phase):
    vdd = float(env["SIGNOFF_VDD"])
    reset_off = RESET_BITS * UI
    lines = [
        "* Hutqal word halves with one phase forced",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'blocks' / 'rx_data_lane.sp'}",
        sources.supplies(),
        f"vvctrl vctrl 0 {VCTRL_MIN_BOOST}",
        f"vrst rst 0 pwl(0 {vdd} {reset_off:.6e} {vdd} {reset_off + 100e-12:.6e} 0)",
    ]
    saves = []
    for case, settings in CASES.items():
        lines += [
            f"* CASE {case.upper()}",
            sources.data_source(f"data_{case}", f"rxp_{case}", f"rxn_{case}", bits, UI, start, "bench", amplitude=AMPLITUDE),
            sources.pad(f"pad_rxp_{case}", f"rxp_{case}"), sources.pad(f"pad_rxn_{case}", f"rxn_{case}"),
            sources.sampling_clocks(phase, UI, suffix=f"_{case}"),
            lane_instance(case, settings),
        ]
        saves += [f"v(word_clk_{case})", *(f"v(word{i}_{case})" for i in range(16)),
                  f"v(x{case}.ctle_p)", f"v(x{case}.ctle_n)", f"v(x{case}.ck0)", f"v(x{case}.ck180)",
                  *(f"v(x{case}.{node})" for node in FORCED_THRESHOLD[case])]
    lines += [
        "* START-UP",
        ".nodeset " + " ".join(f"v(x{case}.dout_even)=0 v(x{case}.dout_odd)=0" for case in CASES),
        ".options klu",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"save {' '.join(saves)}",
        f"tran {STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
        "write halves.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_words(raw, case, first_data, stop, vdd):
    """Words of one case at the rising edges of its word_clk between first_data and stop."""
    t = raw["time"]
    edges = crossings(t, raw[f"v(word_clk_{case})"], vdd / 2)
    edges = edges[(edges > first_data) & (edges < stop)]
    if len(edges) == 0:
        raise ValueError(f"case {case}: word_clk never rose while data was in the words")
    return np.array([[np.interp(edge, t, raw[f"v(word{i}_{case})"]) > vdd / 2 for i in range(16)] for edge in edges],
                    dtype=int)


def sample_levels(raw, case, start, stop, vdd):
    """Slicer input at every sampling edge of both phases while bits are on the line."""
    t = raw["time"]
    instants = np.concatenate([crossings(t, raw[f"v(x{case}.{clock})"], vdd / 2) for clock in ("ck0", "ck180")])
    instants = instants[(instants > start + 2 * UI) & (instants < stop)]
    return np.interp(instants, t, raw[f"v(x{case}.ctle_p)"] - raw[f"v(x{case}.ctle_n)"])


def main():
    env = ngspice.signoff_environment("word_halves")
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])

    # BOTH CASES
    bits = prbs7(N_BITS)
    start = START_BITS * UI
    stop = start + N_BITS * UI
    phase = start + UI / 2        # the clock buffer's delay about matches the filter's, so the slicers sample mid-bit
    ngspice.run(deck(env, bits, start, stop, phase), folder, "halves")
    raw = ngspice.read_raw(folder / "halves.raw")

    # FORCED SLICER THRESHOLD
    window = (raw["time"] > start) & (raw["time"] < stop)
    thresholds = [np.mean(raw[f"v(x{case}.{high})"][window] - raw[f"v(x{case}.{low})"][window])
                  for case, (high, low) in FORCED_THRESHOLD.items()]
    figure("forced_threshold_mv", min(thresholds) * 1e3)

    # SLICER INPUT
    levels = np.concatenate([sample_levels(raw, case, start, stop, vdd) for case in CASES])
    figure("sample_peak_mv", np.max(np.abs(levels)) * 1e3)
    figure("sample_min_mv", np.min(np.abs(levels)) * 1e3)

    # WORDS
    first_data = start + SKIPPED_BITS * UI
    words = {case: read_words(raw, case, first_data, stop, vdd) for case in CASES}
    for name, value in half_errors(words["even"], words["odd"], bits).items():
        figure(name, value)
    figure("cpu_s", ngspice.cpu_s())


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        raise SystemExit(f"word_halves: {error}")
