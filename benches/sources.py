import math

PIN_RESISTANCE = 50.0
PAD_CAPACITANCE = 200e-15
SAMPLING_EDGE = 50e-12
POINTS_PER_LINE = 6


def _ns(time):
    return f"{time * 1e9:.5f}n"


def _pwl(points):
    pairs = [f"{_ns(time)} {value:.6g}" for time, value in points]
    lines = []
    for start in range(0, len(pairs), POINTS_PER_LINE):
        lines.append("+ " + " ".join(pairs[start:start + POINTS_PER_LINE]))
    return "pwl(\n" + "\n".join(lines) + "\n+ )"


def _levels(bits, ui, t_start, rest, high, edge):
    """PWL points of one pin current: at rest, then the bits, then at rest again."""
    if not (math.isfinite(ui) and ui > 0):
        raise ValueError("ui must be positive")
    if not (math.isfinite(edge) and 0 < edge < ui):
        raise ValueError("edge must lie between 0 and ui")
    if not (math.isfinite(t_start) and t_start >= edge / 2):
        raise ValueError("t_start must leave room for the first half edge")

    levels = [rest] + [high(bit) for bit in bits] + [rest]
    points = [(0.0, rest)]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            middle = t_start + (index - 1) * ui
            points.append((middle - edge / 2, levels[index - 1]))
            points.append((middle + edge / 2, levels[index]))
    return points


def _driver(name, out_p, out_n, bench_supply_node, points_p, points_n):
    return "\n".join([
        f"r{name}_p {bench_supply_node} {out_p} {PIN_RESISTANCE:g}",
        f"r{name}_n {bench_supply_node} {out_n} {PIN_RESISTANCE:g}",
        f"i{name}_p {out_p} 0 {_pwl(points_p)}",
        f"i{name}_n {out_n} 0 {_pwl(points_n)}",
    ]) + "\n"


def data_source(name, out_p, out_n, bits, ui, t_start, bench_supply_node, amplitude=20e-3, edge=100e-12,
                rest_ones=0.5):
    """Current-mode transmitter with 50 ohm back-termination on each pin.

    A 1 sinks the whole amplitude from out_n, so out_p sits above out_n. Before t_start and
    after the last bit the source rests at the mean of a stream with rest_ones ones a bit,
    balanced by default.
    """
    bits = [int(bit) for bit in bits]
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be 0 or 1")
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise ValueError("amplitude must be positive")
    if not (math.isfinite(rest_ones) and 0 <= rest_ones <= 1):
        raise ValueError("rest_ones must lie in [0, 1]")

    pin_p = _levels(bits, ui, t_start, amplitude * (1 - rest_ones), lambda bit: amplitude * (1 - bit), edge)
    pin_n = _levels(bits, ui, t_start, amplitude * rest_ones, lambda bit: amplitude * bit, edge)
    return _driver(name, out_p, out_n, bench_supply_node, pin_p, pin_n)


def pulse_source(name, out_p, out_n, t_start, ui, bench_supply_node, delta=1e-3, amplitude=20e-3, edge=100e-12):
    """The same driver steering delta more into out_n (and delta less into out_p) for one UI.

    A full 1 moves each pin by amplitude/2 from balance, so the response scales by
    amplitude/(2*delta) to a full-size pulse while the receiver stays linear.
    """
    if not (math.isfinite(delta) and 0 < delta <= amplitude / 2):
        raise ValueError("delta must lie in (0, amplitude/2]")
    balanced = amplitude / 2
    pin_p = _levels([1], ui, t_start, balanced, lambda bit: balanced - delta, edge)
    pin_n = _levels([1], ui, t_start, balanced, lambda bit: balanced + delta, edge)
    return _driver(name, out_p, out_n, bench_supply_node, pin_p, pin_n)


def clock_source(name, out_p, out_n, ui, t_start, t_stop, bench_supply_node, amplitude=20e-3, edge=100e-12):
    """Forwarded 165 MHz clock (5 UI high, 5 UI low) from the same driver, running to t_stop."""
    if not t_stop > t_start:
        raise ValueError("t_stop must come after t_start")
    periods = max(1, math.ceil((t_stop - t_start) / (10 * ui)))
    bits = ([1] * 5 + [0] * 5) * periods
    return data_source(name, out_p, out_n, bits, ui, t_start, bench_supply_node, amplitude, edge)


def _first_rise(phase_s, ui, start_s):
    """Delay of a sampling clock's pulse that rises mid-edge at phase_s modulo its period, at
    its first rising edge after start_s."""
    if not (math.isfinite(ui) and ui > SAMPLING_EDGE):
        raise ValueError("ui must exceed the clock edge")
    if not (math.isfinite(phase_s) and math.isfinite(start_s)):
        raise ValueError("phase_s and start_s must be finite")
    period = 2 * ui
    delay = (phase_s - SAMPLING_EDGE / 2) % period
    return delay + period * max(0, math.ceil((start_s - delay) / period))


def _clock_pulse(name, node, delay_ns, ui, vdd_expr):
    width = ui - SAMPLING_EDGE
    return "\n".join([
        f"v{name} {name}_src 0 pulse(0 {vdd_expr} {delay_ns} {_ns(SAMPLING_EDGE)} "
        f"{_ns(SAMPLING_EDGE)} {_ns(width)} {_ns(2 * ui)})",
        f"r{name} {name}_src {node} {PIN_RESISTANCE:g}",
    ]) + "\n"


def sampling_clock(name, node, phase_s, ui, vdd_expr="{vdd}", start_s=0.0):
    """825 MHz rail-to-rail clock through 50 ohm, rising mid-edge at phase_s modulo its period.

    The clock stays low until its first rising edge after start_s, so a deck can leave the
    receiver quiet while the cable's delay passes.
    """
    return _clock_pulse(name, node, _ns(_first_rise(phase_s, ui, start_s)), ui, vdd_expr)


def sampling_clocks(phase_s, ui, start_s=0.0, suffix="", vdd_expr="{vdd}"):
    """ck0 and ck180 through their own 50 ohm into ck0_in and ck180_in (each name with suffix),
    ck0 rising at phase_s and ck180 one UI later, both from their first rising edge after start_s.

    Each delay is printed to 10 fs, so ck180 placed on its own can land 10 fs off ck0's printed
    edges, and ngspice then cuts its step at both ends of every such pair. ck180 therefore rises
    exactly where ck0's printed pulse falls, or one printed period earlier when that still lies
    after start_s. The sums are made in whole steps of 10 fs.
    """
    def ticks(time):
        return round(float(_ns(time)[:-1]) * 1e5)

    rise = _first_rise(phase_s, ui, start_s)
    fall = ticks(rise) + ticks(SAMPLING_EDGE) + ticks(ui - SAMPLING_EDGE)
    if (fall - ticks(2 * ui)) / 1e5 >= start_s * 1e9:
        fall -= ticks(2 * ui)
    return (_clock_pulse(f"ck0{suffix}", f"ck0_in{suffix}", _ns(rise), ui, vdd_expr)
            + _clock_pulse(f"ck180{suffix}", f"ck180_in{suffix}", f"{fall / 1e5:.5f}n", ui, vdd_expr))


def supplies():
    """The slice's three supplies, ground, and the bench supply that feeds the transmitters.

    The energy figure reads vvdd and vvdd_det by name, so the names are fixed here.
    """
    return "\n".join([
        "* SUPPLIES",
        "vvdd vdd 0 {vdd}",
        "vvdd_det vdd_det 0 {vdd}",
        "vvdd_ckterm vdd_ckterm 0 {vdd}",
        "vbench bench 0 {vdd}",
        "vvss vss 0 0",
    ]) + "\n"


def pad(name, node):
    return f"c{name} {node} 0 {PAD_CAPACITANCE:g}\n"
