"""Waveform measurements for the Cotbias testbenches."""

import cmath
import math
import pathlib

NOMINAL = 1e-6


class MeasureError(Exception):
    pass


def read_wrdata(path, names=None):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    header = lines[0].split()
    columns = {name.lower(): [] for name in header}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} values under {len(header)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
        for name, value in zip(header, values):
            columns[name.lower()].append(value)
    for name in names or []:
        if name.lower() not in columns:
            raise MeasureError(f"{path} has no column {name}")
    return columns


def crossing(times, values, level, rising=True, after=0.0):
    """First time after `after` at which values cross level in the given direction."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        low, high = values[index - 1], values[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            share = (level - low) / (high - low)
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")


def falls_after_rise(times, values, level, start, enable, enable_level):
    """Falling crossings of level after the first rising one past start, counted only where enable is high."""
    rise = crossing(times, values, level, True, start)
    count = 0
    for index in range(1, len(times)):
        if times[index] > rise and values[index - 1] > level >= values[index] and enable[index] >= enable_level:
            count += 1
    return count


def value_at(times, values, time):
    if not times or time < times[0] or time > times[-1]:
        raise MeasureError(f"{time:g} s lies outside the run")
    for index in range(1, len(times)):
        if times[index] >= time:
            span = times[index] - times[index - 1]
            share = (time - times[index - 1]) / span if span else 0.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def average(times, values, start, stop):
    """Time average over [start, stop] by the trapezoid rule."""
    if stop <= start or start < times[0] or stop > times[-1]:
        raise MeasureError(f"window {start:g}..{stop:g} s lies outside the run")
    points = [(start, value_at(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < stop]
    points.append((stop, value_at(times, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def error_pct(current, reference=NOMINAL):
    return (abs(current) / reference - 1.0) * 100.0


def worst(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise MeasureError("nothing to compare")
    return max(values, key=abs)


def settle_time(times, values, final, band, start=0.0):
    """Last time after start at which values lie outside final +- band, or start if never."""
    last = start
    for time, value in zip(times, values):
        if time >= start and abs(value - final) > band:
            last = time
    return last


def peak_to_peak_pct(times, values, start, stop):
    window = [value for time, value in zip(times, values) if start <= time <= stop]
    if len(window) < 10:
        raise MeasureError(f"fewer than 10 points in {start:g}..{stop:g} s")
    mean = sum(window) / len(window)
    if mean == 0:
        raise MeasureError("zero mean current")
    return (max(window) - min(window)) / abs(mean) * 100.0


def middlebrook(tv, ti):
    """Loop gain from the voltage-injection and current-injection return ratios."""
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequencies, gains):
    """Phase margin in degrees at the first unity crossing of the loop gain.

    gains are complex return ratios, positive at low frequency for negative feedback.
    """
    if len(frequencies) != len(gains) or len(gains) < 2:
        raise MeasureError("loop gain needs two or more points")
    if abs(gains[0]) <= 1:
        raise MeasureError(f"loop gain {abs(gains[0]):.3g} at the lowest frequency is not above one")
    if gains[0].real <= 0:
        raise MeasureError("loop gain is not positive at the lowest frequency, so the loop is not negative feedback")
    phases, previous = [], 0.0
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        while phase - previous > 180:
            phase -= 360
        while phase - previous < -180:
            phase += 360
        phases.append(phase)
        previous = phase
    for index in range(1, len(gains)):
        high, low = abs(gains[index - 1]), abs(gains[index])
        if high > 1 >= low:
            share = math.log(high) / (math.log(high) - math.log(low))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return 180.0 + phase, frequencies[index - 1] * (frequencies[index] / frequencies[index - 1]) ** share
    raise MeasureError("the loop gain never falls through one")


def best_code(currents, target=NOMINAL):
    """Trim code whose current lies nearest the target; currents maps code to current."""
    if not currents:
        raise MeasureError("no trim codes")
    return min(sorted(currents), key=lambda code: abs(abs(currents[code]) - target))


def span_margins(currents, target=NOMINAL):
    """How far the target lies inside the trim span, in percent of it: above the lowest code's
    current and below the highest code's. A negative margin means that the target is beyond that end."""
    if len(currents) < 2:
        raise MeasureError("the trim span needs two codes or more")
    low, high = abs(currents[min(currents)]), abs(currents[max(currents)])
    if not low < high:
        raise MeasureError("the highest code's current is not above the lowest code's")
    return (1 - low / target) * 100.0, (high / target - 1) * 100.0


def _finite(values, what):
    values = list(values)
    if any(not isinstance(value, (int, float)) or not math.isfinite(value) for value in values):
        raise MeasureError(f"{what} holds a value that is not a finite number")
    return values


def _mean_current(currents, what):
    """The currents and their mean, for a figure that needs two or more with a positive mean."""
    currents = _finite(currents, what)
    if len(currents) < 2:
        raise MeasureError(f"a {what} needs two or more currents")
    mean = sum(currents) / len(currents)
    if mean <= 0:
        raise MeasureError("currents with a mean of zero or below")
    return currents, mean


def spread_pct(currents):
    """Largest minus smallest current over their mean, in percent."""
    currents, mean = _mean_current(currents, "spread")
    return (max(currents) - min(currents)) / mean * 100.0


def deviation_pct(currents):
    """Each current's deviation from the mean of all, in percent."""
    currents, mean = _mean_current(currents, "deviation")
    return [(current / mean - 1.0) * 100.0 for current in currents]


def box_drift_ppm(temperatures, currents):
    """Drift by the box method, (Imax - Imin) / (Imean * temperature span), in ppm/C."""
    temperatures = _finite(temperatures, "temperatures")
    currents = _finite(currents, "currents")
    if len(temperatures) != len(currents) or len(currents) < 2:
        raise MeasureError(f"{len(currents)} currents at {len(temperatures)} temperatures")
    span = max(temperatures) - min(temperatures)
    mean = sum(currents) / len(currents)
    if span <= 0 or mean <= 0:
        raise MeasureError("no temperature span or no current")
    return (max(currents) - min(currents)) / (mean * span) * 1e6


def worst_drift_ppm(temperatures, outputs):
    """Largest box drift among outputs, each a list of currents at the given temperatures."""
    if not outputs:
        raise MeasureError("no outputs")
    return max(box_drift_ppm(temperatures, currents) for currents in outputs)
