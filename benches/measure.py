"""Waveform measurements for the receiver testbenches."""

import math

import numpy as np

CARRIER_HZ = 10e6
SETPOINT_V = 0.150


class MeasureError(Exception):
    pass


# ngspice wrdata files

def read_wrdata(path, names, scale="time", end=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames, reaching `end` if given."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or header[0] != scale:
        raise MeasureError(f"{path}: no '{scale}' header")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing vectors {missing}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed row: {error}") from error
    if table.ndim != 2 or table.shape[1] != len(header):
        raise MeasureError(f"{path}: ragged rows")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite values")
    axis = table[:, 0]
    if np.any(np.diff(axis) < 0):
        raise MeasureError(f"{path}: {scale} is not monotonic")
    if end is not None and axis[-1] < end * (1 - 1e-6):
        raise MeasureError(f"{path}: record ends at {axis[-1]:g}, before {end:g}")
    columns = {scale: axis}
    for name in names:
        columns[name] = table[:, header.index(name)]
    return columns


# Carrier envelope

def _uniform(time, signal, step):
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, signal)


def cycle_amplitude(time, signal, carrier_hz=CARRIER_HZ):
    """Half the peak-to-peak of each carrier period, stamped at the period's end."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    period = 1.0 / carrier_hz
    if time.size < 2 or time[-1] - time[0] < 2 * period:
        raise MeasureError("record shorter than two carrier periods")
    per_period = 64
    grid, values = _uniform(time, signal, period / per_period)
    count = grid.size // per_period
    blocks = values[: count * per_period].reshape(count, per_period)
    amplitude = (blocks.max(axis=1) - blocks.min(axis=1)) / 2
    stamps = grid[0] + period * np.arange(1, count + 1)
    return stamps, amplitude


def window_mean(stamps, values, start, stop):
    chosen = (stamps >= start) & (stamps <= stop)
    if not np.any(chosen):
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    return float(np.mean(values[chosen]))


def settled_amplitude(time, signal, start, stop, carrier_hz=CARRIER_HZ):
    """Half the settled peak-to-peak, averaged over carrier periods in [start, stop]."""
    stamps, amplitude = cycle_amplitude(time, signal, carrier_hz)
    return window_mean(stamps, amplitude, start, stop)


def level_db(amplitude, reference=SETPOINT_V):
    amplitude = np.asarray(amplitude, dtype=float)
    if np.any(amplitude <= 0) or reference <= 0:
        raise MeasureError("amplitude must be positive for a level in dB")
    return 20 * np.log10(amplitude / reference)


def regulation_error_db(amplitude, setpoint=SETPOINT_V):
    return abs(float(level_db(amplitude, setpoint)))


# Data bits

def word_bits(word, count=16):
    """Bits of a word, most significant first."""
    if word < 0 or word >= 1 << count:
        raise MeasureError(f"word {word:#x} does not fit {count} bits")
    return [(word >> (count - 1 - index)) & 1 for index in range(count)]


def bit_decisions(time, data, first_bit_start, bit_time, count, latency, threshold):
    """Sample data at the centre of each bit, delayed by the detector's latency."""
    time = np.asarray(time, dtype=float)
    data = np.asarray(data, dtype=float)
    decisions = []
    for index in range(count):
        sample = first_bit_start + (index + 0.5) * bit_time + latency
        if sample < time[0] or sample > time[-1]:
            raise MeasureError(f"bit {index} sample at {sample:g} s lies outside the record")
        decisions.append(int(np.interp(sample, time, data) > threshold))
    return decisions


def bit_errors(decisions, expected):
    if len(decisions) != len(expected):
        raise MeasureError("decision and word lengths differ")
    return sum(int(got != want) for got, want in zip(decisions, expected))


def whole_periods_after(stamps, values, edge_end, count=3, period=1 / CARRIER_HZ):
    """Mean over the first `count` carrier periods that start after an edge has ended."""
    chosen = np.flatnonzero(stamps - period >= edge_end - 1e-12)[:count]
    if chosen.size < count:
        raise MeasureError(f"fewer than {count} whole periods after {edge_end:g} s")
    return float(np.mean(values[chosen]))


def whole_periods_before(stamps, values, edge_start, count=3):
    """Mean over the last `count` carrier periods that end before an edge starts."""
    chosen = np.flatnonzero(stamps <= edge_start + 1e-12)[-count:]
    if chosen.size < count:
        raise MeasureError(f"fewer than {count} whole periods before {edge_start:g} s")
    return float(np.mean(values[chosen]))


def drift_db(stamps, amplitude, start, stop, count=3):
    """Output level change across a run of zeros, from its first to its last whole periods."""
    if stop <= start:
        raise MeasureError("the run of zeros must end after it starts")
    early = whole_periods_after(stamps, amplitude, start, count)
    late = whole_periods_before(stamps, amplitude, stop, count)
    return abs(float(level_db(late, early)))


# Loop dynamics

def crossing_time(stamps, values, level, after, falling):
    """First time after `after` at which values cross `level` in the given direction."""
    chosen = stamps >= after
    times, data = stamps[chosen], values[chosen]
    for index in range(1, data.size):
        before, now = data[index - 1], data[index]
        if (falling and before > level >= now) or (not falling and before < level <= now):
            fraction = (level - before) / (now - before)
            return float(times[index - 1] + fraction * (times[index] - times[index - 1]))
    direction = "down" if falling else "up"
    raise MeasureError(f"no crossing {direction} through {level:g} after {after:g} s")


def slew_between(stamps, level_values, high, low, after):
    """Average slope magnitude, in units per second, while falling from high to low."""
    if high <= low:
        raise MeasureError("high level must lie above low level")
    start = crossing_time(stamps, level_values, high, after, falling=True)
    stop = crossing_time(stamps, level_values, low, start, falling=True)
    if stop <= start:
        raise MeasureError("crossings out of order")
    return (high - low) / (stop - start)


def fitted_slope(stamps, values, start, stop):
    """Least-squares slope over [start, stop], in units per second."""
    chosen = (stamps >= start) & (stamps <= stop)
    if np.count_nonzero(chosen) < 3:
        raise MeasureError(f"too few samples between {start:g} and {stop:g} s")
    slope, _ = np.polyfit(stamps[chosen], values[chosen], 1)
    return float(slope)


def settle_time(stamps, level_values, tolerance, step_time):
    """Time after the step until the level stays inside +/-tolerance for the rest of the record."""
    after = stamps >= step_time
    times, data = stamps[after], level_values[after]
    if times.size == 0:
        raise MeasureError("no samples after the step")
    outside = np.flatnonzero(np.abs(data) > tolerance)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == data.size - 1:
        raise MeasureError("level never settles inside the band")
    return float(times[last + 1] - step_time)


def undershoot_db(stamps, level_values, step_time, guard=0.5e-6):
    """Depth below the setpoint after a rising step, in dB (0 when it never dips)."""
    chosen = stamps >= step_time + guard
    if not np.any(chosen):
        raise MeasureError("no samples after the step")
    return max(0.0, -float(np.min(level_values[chosen])))


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees of a negative-feedback loop gain T (closed loop 1/(1+T))."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size < 2 or frequency.size != loop_gain.size:
        raise MeasureError("loop gain and frequency lengths differ")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below unity at the lowest frequency")
    below = np.flatnonzero(magnitude <= 1)
    if below.size == 0:
        raise MeasureError("loop gain never falls to unity")
    index = below[0]
    phase = np.unwrap(np.angle(loop_gain))
    # Start in [-3pi/2, pi/2), so that a loop inverted at DC reads a negative margin
    phase -= 2 * math.pi * math.floor((phase[0] + 1.5 * math.pi) / (2 * math.pi))
    log_f = np.log10(frequency[index - 1 : index + 1])
    log_m = np.log10(magnitude[index - 1 : index + 1])
    fraction = (0 - log_m[0]) / (log_m[1] - log_m[0])
    crossing_phase = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return 180.0 + math.degrees(crossing_phase)


# ASK detector law

def detector_law_error(time, output, reference, amplitude, start, stop):
    """Mean of (output - reference) against 2A/pi, as a fraction (0 means exact)."""
    time = np.asarray(time, dtype=float)
    chosen = (time >= start) & (time <= stop)
    if np.count_nonzero(chosen) < 3:
        raise MeasureError("too few samples in the averaging window")
    if amplitude <= 0:
        raise MeasureError("amplitude must be positive")
    mean = np.trapezoid(np.asarray(output)[chosen] - reference, time[chosen])
    mean /= time[chosen][-1] - time[chosen][0]
    return float(mean / (2 * amplitude / math.pi) - 1)


# Gain range

def gain_range_db(control, gain_db, steepness=2.0, allowance_db=1.0):
    """Gain between the two ends of a control sweep, refusing any step steeper than the mean law allows."""
    control = np.asarray(control, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if control.size < 3 or control.size != gain_db.size:
        raise MeasureError("need at least three sweep points of control and gain")
    if not np.all(np.isfinite(gain_db)):
        raise MeasureError("gain is not finite at some sweep point")
    span = control[-1] - control[0]
    if span == 0:
        raise MeasureError("the control did not move between the sweep ends")
    span_db = gain_db[-1] - gain_db[0]
    nominal = abs(span_db / span)
    for index in range(1, control.size):
        step_db = abs(gain_db[index] - gain_db[index - 1])
        limit = steepness * nominal * abs(control[index] - control[index - 1]) + allowance_db
        if step_db > limit:
            raise MeasureError(
                f"gain moves {step_db:.1f} dB between sweep points {index - 1} and {index}, "
                f"steeper than {steepness:g} times the mean law"
            )
    return abs(float(span_db))

