import hashlib
import math
from collections import deque
from pathlib import Path

import numpy as np

from model.prbs import prbs7
from model.measure import check_count, check_number, check_signal, check_time
from model.pda import DAC_CODE_MAX, DAC_CODE_MIN

SLICERS = ("ep", "en", "op", "on")  # even a, even b, odd a, odd b
WORD_BITS = 16
LATENCY_WORDS = 2  # deserialiser pipeline
PERIOD = 127  # PRBS7
CAL_SHIFT = 0.5  # threshold shift in cal, DAC steps
CODE_BITS = 8  # trim word, offset binary


def seed_from_name(name):
    """A fixed integer seed from a readable name."""
    if not isinstance(name, str) or not name.strip():
        raise ValueError(f"seed name must be a non-empty string, got {name!r}")
    return int.from_bytes(hashlib.sha256(name.encode()).digest()[:8], "little")


def word_position(index):
    """Bit of the word that holds the index-th line bit of the word (oldest first)."""
    return index // 2 + (WORD_BITS // 2) * (index % 2)


def slicer_name(phase, select):
    return SLICERS[2 * phase + (0 if select else 1)]


def _flag(name, value):
    if isinstance(value, (bool, np.bool_)) or value in (0, 1):
        return bool(value)
    raise ValueError(f"{name} must be 0 or 1, got {value!r}")


def _pair(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= 3:
        raise ValueError(f"{name} must be a 2-bit value 0..3, got {value!r}")
    return int(value)


def check_codes(codes):
    """The four slicer codes as a dict of ints, each within the DAC range."""
    if not hasattr(codes, "keys") or set(codes.keys()) != set(SLICERS):
        raise ValueError(f"codes must name exactly {', '.join(SLICERS)}")
    checked = {}
    for name in SLICERS:
        value = codes[name]
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise ValueError(f"code {name} must be an integer, got {value!r}")
        if not DAC_CODE_MIN <= value <= DAC_CODE_MAX:
            raise ValueError(f"code {name} = {value} lies outside {DAC_CODE_MIN}..{DAC_CODE_MAX}")
        checked[name] = int(value)
    return checked


def _offsets(offsets):
    if not hasattr(offsets, "keys") or set(offsets.keys()) != set(SLICERS):
        raise ValueError(f"offsets must name exactly {', '.join(SLICERS)}")
    return {name: check_number(f"offset {name}", offsets[name]) for name in SLICERS}


def vote_allowance(noise_rms, decisions, sigmas=3.0):
    """Offset from a threshold, in volts, inside which a majority of DECISIONS can still go the wrong way.

    Near the threshold the ones count moves by decisions * phi(0) / noise_rms a volt
    and spreads by sqrt(decisions) / 2, so a vote is sure only SIGMAS spreads away.
    """
    noise_rms = check_number("noise_rms", noise_rms, nonnegative=True)
    sigmas = check_number("sigmas", sigmas, positive=True)
    decisions = check_count("decisions", decisions, minimum=1)
    return sigmas * noise_rms * math.sqrt(math.pi / 2 / decisions)


def trim_residuals(trims, offsets, lsb):
    """Each slicer's threshold at its trim less its offset, in volts (operation, cal low)."""
    trims = check_codes(trims)
    offsets = _offsets(offsets)
    lsb = check_number("lsb", lsb, positive=True)
    return {name: trims[name] * lsb - offsets[name] for name in SLICERS}


def search_codes(judge, keys, bits=CODE_BITS):
    """Trim codes as the sequencer finds them, every key side by side.

    The trial word is offset binary (code + 128) and starts at code 0. judge(codes) tells for each key
    whether more than half the decisions were ones. The threshold then lies below the offset, so the
    bit is kept. The next lower bit is set for the next step.
    """
    half = 1 << (bits - 1)
    trial = {key: half for key in keys}
    for bit in range(bits - 1, -1, -1):
        mask = 1 << bit
        ones = judge({key: trial[key] - half for key in keys})
        for key in keys:
            decided = trial[key] if ones[key] else trial[key] & ~mask
            trial[key] = decided | (mask >> 1)
    return {key: trial[key] - half for key in keys}


def read_pulse(path):
    """Time and pulse columns of a pulse file; lines starting with # are comments."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ValueError(f"{path} line {number}: non-numeric field") from error
        if len(fields) != 2:
            raise ValueError(f"{path} line {number}: {len(fields)} fields, 2 are needed")
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two data rows")
    table = np.array(rows)
    return check_time(table[:, 0]), check_signal("pulse", table[:, 1])


class LaneModel:
    """Bit-level lane: PRBS7 through the pulse response, noise, four offset slicers and the DFE select.

    Line bit n is sampled as v[n] = sum over k of p_k * s[n - k] plus noise, with
    s = +1/-1 and p_k the pulse at t0 + k * ui. A slicer decides 1 when
    v[n] + offset > code * lsb, and in cal when v[n] + offset > (code - 1/2) * lsb,
    as thr_dac shifts its threshold by half a step while cal is high. Even line
    bits go to the ck0 slicers (ep, en), odd ones to ck180 (op, on), and the
    select of bit n is the decision of bit n - 1 (1 picks slicer a). In cal, or
    with the clock absent, v[n] is noise alone. The pulse is scaled to a full
    symbol, as for model.pda.
    """

    def __init__(self, t, pulse, t0, ui, lsb, offsets, noise_rms, seed_name):
        t = check_time(t)
        pulse = check_signal("pulse", pulse, length=len(t))
        self.t0 = check_number("t0", t0)
        self.ui = check_number("ui", ui, positive=True)
        self.lsb = check_number("lsb", lsb, positive=True)
        self.offsets = _offsets(offsets)
        self.noise_rms = check_number("noise_rms", noise_rms, nonnegative=True)
        self.seed_name = seed_name
        self.rng = np.random.default_rng(seed_from_name(seed_name))

        # Cursors held by the record
        first = math.ceil((t[0] - self.t0) / self.ui - 1e-9)
        last = math.floor((t[-1] - self.t0) / self.ui + 1e-9)
        if first > 0 or last < 1:
            raise ValueError(f"record does not hold the main cursor and h1 at {self.t0:g} s")
        self.indexes = np.arange(first, last + 1)
        self.levels = np.interp(self.t0 + self.indexes * self.ui, t, pulse)
        self.cursors = {int(k): float(p) for k, p in zip(self.indexes, self.levels)}

        # Noiseless samples of one PRBS7 period
        self.bits = np.array(prbs7(PERIOD), dtype=np.int8)
        symbols = 2.0 * self.bits - 1.0
        history = (np.arange(PERIOD)[:, None] - self.indexes[None, :]) % PERIOD
        self.clean = symbols[history] @ self.levels

        self.line = 0  # index of the next line bit
        self.previous = 0  # last decision, the select of the next bit
        self.pipeline = deque([0] * LATENCY_WORDS)

    def step(self, codes, cal, force_en, force_val, preset=0, clock_on=True):
        """One word clock: decide 16 line bits, return the word decided LATENCY_WORDS clocks ago."""
        codes = check_codes(codes)
        cal = _flag("cal", cal)
        _flag("preset", preset)  # the detector preset does not reach the decisions
        clock_on = _flag("clock_on", clock_on)
        force_en = _pair("force_en", force_en)
        force_val = _pair("force_val", force_val)

        # Slicer input
        line = self.line + np.arange(WORD_BITS)
        signal = self.clean[line % PERIOD] if clock_on and not cal else np.zeros(WORD_BITS)
        v = signal + self.noise_rms * self.rng.standard_normal(WORD_BITS)

        # Loop-unrolled DFE
        shift = CAL_SHIFT if cal else 0.0
        word = 0
        previous = self.previous
        for index in range(WORD_BITS):
            phase = index % 2
            select = (force_val >> phase) & 1 if (force_en >> phase) & 1 else previous
            slicer = slicer_name(phase, select)
            decision = int(v[index] + self.offsets[slicer] > (codes[slicer] - shift) * self.lsb)
            word |= decision << word_position(index)
            previous = decision

        self.previous = previous
        self.line += WORD_BITS
        self.pipeline.append(word)
        return self.pipeline.popleft()

    # NOISELESS WINDOW OF THE DFE

    def decision_errors(self, trims, h1):
        """Line bits of two PRBS7 periods (both phases see every position) that err without noise.

        The select comes from the sent bits, which is what the DFE does while it
        makes no errors. Codes are trim + h1 for slicers a and trim - h1 for b.
        Returns the indexes 0..253 of the bits that err.
        """
        trims = check_codes(trims)
        codes = check_codes({
            "ep": trims["ep"] + h1, "en": trims["en"] - h1,
            "op": trims["op"] + h1, "on": trims["on"] - h1,
        })
        line = np.arange(2 * PERIOD)
        sent = self.bits[line % PERIOD]
        select = self.bits[(line - 1) % PERIOD]
        phase = line % 2
        names = np.array([slicer_name(p, s) for p, s in zip(phase, select)])
        offset = np.array([self.offsets[name] for name in names])
        threshold = np.array([codes[name] for name in names]) * self.lsb
        decided = (self.clean[line % PERIOD] + offset > threshold).astype(np.int8)
        return np.flatnonzero(decided != sent)

    def error_free_codes(self, trims, h1_codes):
        """The h1 codes, among those given, whose four codes stay in range and make no error."""
        trims = check_codes(trims)
        free = []
        for h1 in h1_codes:
            h1 = int(h1)
            codes = (trims["ep"] + h1, trims["en"] - h1, trims["op"] + h1, trims["on"] - h1)
            if all(DAC_CODE_MIN <= code <= DAC_CODE_MAX for code in codes) and not len(self.decision_errors(trims, h1)):
                free.append(h1)
        return free
