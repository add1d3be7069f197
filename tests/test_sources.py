import re

import pytest

from benches import sources

UI = 1 / 1.65e9


def pin_points(text, pin):
    """(time in ns, current) pairs of one pin's PWL source in a data_source's text."""
    body = text.split(f"i{pin} ")[1].split(")")[0]
    numbers = re.findall(r"([-\d.e]+)n ([-\d.e]+)", body)
    return [(float(time), float(value)) for time, value in numbers]


def test_balanced_rest_by_default():
    text = sources.data_source("data", "p", "n", [1, 0], UI, UI, "bench")
    assert pin_points(text, "data_p")[0] == (0.0, 0.01)
    assert pin_points(text, "data_n")[0] == (0.0, 0.01)


def test_rest_at_a_streams_mean():
    # Six ones in ten sink 0.6 of the amplitude from the n pin on average.
    text = sources.data_source("data", "p", "n", [1, 0, 1], UI, UI, "bench", rest_ones=0.6)
    p, n = pin_points(text, "data_p"), pin_points(text, "data_n")
    assert p[0] == (0.0, pytest.approx(0.008))
    assert n[0] == (0.0, pytest.approx(0.012))
    assert p[-1][1] == pytest.approx(0.008)
    assert n[-1][1] == pytest.approx(0.012)
    # Bits still swing the whole amplitude, a one pulling n high.
    assert max(value for _, value in n) == pytest.approx(0.02)
    assert min(value for _, value in p) == pytest.approx(0.0)


def test_rest_of_few_ones_swaps_the_pins():
    text = sources.data_source("data", "p", "n", [1, 0], UI, UI, "bench", rest_ones=0.4)
    assert pin_points(text, "data_p")[0][1] == pytest.approx(0.012)
    assert pin_points(text, "data_n")[0][1] == pytest.approx(0.008)


@pytest.mark.parametrize("rest", [-0.1, 1.2, float("nan")])
def test_rest_outside_a_stream_fails(rest):
    with pytest.raises(ValueError):
        sources.data_source("data", "p", "n", [1, 0], UI, UI, "bench", rest_ones=rest)
