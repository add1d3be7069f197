import numpy as np
import pytest

from model.prbs import prbs7
from benches.word_halves import UI, half_errors, line_order, read_words, sample_levels


def words_from_line(line, n_words, shift, even=True, odd=True, odd_lag=0):
    """16-bit words as the port table has them: word[i] takes line bit 2i, word[8+i] bit 2i+1,
    from line[shift] on. A phase set False reads zeros, and odd_lag moves the odd half back."""
    words = np.zeros((n_words, 16), dtype=int)
    for w in range(n_words):
        base = shift + 16 * w
        for i in range(8):
            words[w, i] = line[base + 2 * i] if even else 0
            words[w, 8 + i] = line[base + 2 * i + 1 - odd_lag] if odd else 0
    return words


LINE = prbs7(254)


# LINE ORDER

def test_line_order_puts_word0_first_and_word8_second():
    words = np.zeros((2, 16), dtype=int)
    words[0, 0] = 1
    words[1, 9] = 1
    assert list(np.nonzero(line_order(words))[0]) == [0, 19]


# WORDS AT THE WORD CLOCK

def word_record(levels, vdd=1.8):
    """word_clk rising at 10, 30 and 50 ns, and word bit i at levels[k][i] from 5 + 20k ns on."""
    t = np.linspace(0, 60e-9, 6001)
    clock = np.where((t % 20e-9) >= 10e-9, vdd, 0.0)
    raw = {"time": t, "v(word_clk_even)": clock}
    for i in range(16):
        bit = np.zeros_like(t)
        for k, word in enumerate(levels):
            bit[t >= 5e-9 + 20e-9 * k] = word[i] * vdd
        raw[f"v(word{i}_even)"] = bit
    return raw


def test_words_are_read_at_rising_word_clock_inside_the_window():
    levels = [[1] + [0] * 15, [0] * 15 + [1], [0, 1] * 8]
    words = read_words(word_record(levels), "even", 20e-9, 60e-9, 1.8)
    assert words.tolist() == levels[1:]


def test_no_word_clock_edge_fails():
    raw = word_record([[0] * 16])
    raw["v(word_clk_even)"] = np.zeros_like(raw["time"])
    with pytest.raises(ValueError):
        read_words(raw, "even", 0, 60e-9, 1.8)


def test_slicer_input_is_read_at_both_clocks_inside_the_window():
    t = np.linspace(0, 40 * UI, 40001)
    ck0 = np.where((t % (2 * UI)) >= UI, 1.8, 0.0)              # rises at odd multiples of UI
    ck180 = np.where(((t + UI) % (2 * UI)) >= UI, 1.8, 0.0)     # rises at even multiples
    raw = {"time": t, "v(xeven.ck0)": ck0, "v(xeven.ck180)": ck180,
           "v(xeven.ctle_p)": 0.9 + 1e9 * t * 1e-3, "v(xeven.ctle_n)": np.full_like(t, 0.9)}
    levels = np.sort(sample_levels(raw, "even", 10.5 * UI, 19.5 * UI, 1.8))
    assert len(levels) == 7
    assert levels == pytest.approx(1e6 * UI * np.arange(13, 20), abs=1e-5)


# KNOWN ANSWERS

def test_clean_records_align_and_count_each_half():
    forced_even = words_from_line(LINE, 8, 6, even=False)
    forced_odd = words_from_line(LINE, 8, 6, odd=False)
    result = half_errors(forced_even, forced_odd, LINE[:200])
    assert result == {"word_even_forced_errors": 0, "word_odd_follow_errors": 0, "word_odd_forced_errors": 0,
                      "word_even_follow_errors": 0, "word_half_bits": 64, "word_shift": 6}


def test_each_count_lands_in_its_own_name():
    forced_even = words_from_line(LINE, 8, 4, even=False)
    forced_odd = words_from_line(LINE, 8, 4, odd=False)
    forced_even[0, 0:3] = 1                       # three ones in the forced even half
    forced_even[2, 8] ^= 1                        # one odd bit wrong
    forced_odd[1, 8] = 1                          # one one in the forced odd half
    forced_odd[3, 0:2] ^= 1                       # two even bits wrong
    result = half_errors(forced_even, forced_odd, LINE[:200])
    assert (result["word_even_forced_errors"], result["word_odd_follow_errors"],
            result["word_odd_forced_errors"], result["word_even_follow_errors"]) == (3, 1, 1, 2)
    assert result["word_shift"] == 4


def test_same_counts_with_the_records_reversed_in_role():
    forced_even = words_from_line(LINE, 8, 4, even=False)
    forced_odd = words_from_line(LINE, 8, 4, odd=False)
    forced_even[5, 3] = 1
    forced_odd[6, 12:15] = 1
    result = half_errors(forced_even, forced_odd, LINE[:200])
    assert (result["word_even_forced_errors"], result["word_odd_forced_errors"]) == (1, 3)


# FAULTS THAT THE CHECK MUST SHOW

def test_swapped_halves_show_in_the_forced_counts():
    # The ck180 slicers in word[7:0]: forcing the ck0 phase empties word[15:8] instead.
    forced_even = words_from_line(LINE, 8, 4, even=False)[:, np.r_[8:16, 0:8]]
    forced_odd = words_from_line(LINE, 8, 4, odd=False)[:, np.r_[8:16, 0:8]]
    result = half_errors(forced_even, forced_odd, LINE[:200])
    assert result["word_even_forced_errors"] > 0.3 * 64
    assert result["word_odd_forced_errors"] > 0.3 * 64


def test_odd_half_one_word_pair_early_counts_as_errors():
    # The odd word loaded half a clock early, so word[8] holds the oldest bit.
    forced_even = words_from_line(LINE, 8, 6, even=False, odd_lag=2)
    forced_odd = words_from_line(LINE, 8, 6, odd=False)
    result = half_errors(forced_even, forced_odd, LINE[:200])
    assert result["word_odd_follow_errors"] + result["word_even_follow_errors"] > 0.3 * 64


# BAD INPUT

@pytest.mark.parametrize("even_words, odd_words, bits", [
    (np.zeros((8, 15)), np.zeros((8, 16)), LINE),             # a bit short
    (np.zeros((0, 16)), np.zeros((0, 16)), LINE),             # no words
    (np.zeros((8, 16)), np.zeros((7, 16)), LINE),             # unequal records
    (np.full((8, 16), 2), np.zeros((8, 16)), LINE),           # not a bit
    (np.full((8, 16), np.nan), np.zeros((8, 16)), LINE),      # garbled
    (np.zeros((8, 16)), np.zeros((8, 16)), LINE[:100]),       # fewer line bits than received
    (np.zeros((8, 16)), np.zeros((8, 16)), np.append(LINE, 3)),
])
def test_bad_input_fails(even_words, odd_words, bits):
    with pytest.raises(ValueError):
        half_errors(even_words, odd_words, bits)
