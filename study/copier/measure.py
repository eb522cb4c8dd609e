import cmath
import math
import re
from pathlib import Path


class MeasureError(Exception):
    pass


# NGSPICE OUTPUT
# ngspice reports a bad netlist line as a warning and still exits with 0, so the whole output is
# read, with stdout and stderr in one stream in the order written. A singular matrix met by a
# Newton attempt is let through only when a gmin or source stepping run of the same analysis
# completes after it, because that run then gives the operating point. The same holds for the
# OSDI resistor's vmax and jmax warnings, which wild Newton iterates trip. An rppd held 50 V
# above its substrate terminal gives none, so a 1.2 V operating point cannot.
TROUBLE = re.compile(r"error|warning|fail|singular|abort|too small|converge|interrupt|\bnan\b", re.IGNORECASE)
ANALYSIS = re.compile(r"^Doing analysis at TEMP")
STEPPING_START = re.compile(r"^Note: Starting [a-z ]*stepping$", re.IGNORECASE)
STEPPING_DONE = re.compile(r"^Note: [a-z ]*stepping completed$", re.IGNORECASE)
RETRY = re.compile(r"^Warning: singular matrix: +check node \S+$")
LIMIT = re.compile(r"^OSDI\(debug\) \S+: WARNING: (V\(\w+,\w+\) voltage is greater than specified by vmax"
                   r"|\w+ current density is greater than specified by jmax)$")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} was not written")
    return path.read_text(errors="replace")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where} holds '{text}', not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where} holds '{text}'")
    return value


def check_log(log, where="run"):
    stepping, pending = False, 0
    for line in log.splitlines() + ["Doing analysis at TEMP (end of output)"]:
        line = line.strip()
        if ANALYSIS.match(line):
            if stepping or pending:
                raise MeasureError(f"{where}: a singular matrix, a model limit or a stepping run was left unresolved")
        elif STEPPING_START.match(line) and not stepping:
            stepping = True
        elif STEPPING_DONE.match(line) and stepping:
            stepping, pending = False, 0
        elif RETRY.match(line) or LIMIT.match(line):
            pending += 1
        elif TROUBLE.search(line):
            raise MeasureError(f"{where}: {line}")


def parse_figures(log, names, where="run"):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            name = match.group(1)
            if name in found:
                raise MeasureError(f"{where}: {name} is printed twice")
            found[name] = number(match.group(2), f"{where}: {name}")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{where}: no {', '.join(missing)} printed")
    return found


def parse_table(text, vectors, where="table", points=None, complex_values=False):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise MeasureError(f"{where} is empty")
    width = 2 if complex_values else 1
    header = [rows[0][0]] + [name for name in vectors for _ in range(width)]
    if rows[0] != header:
        raise MeasureError(f"{where} holds {' '.join(rows[0][1:])}, expected {' '.join(vectors)}")
    if len(rows) < 3:
        raise MeasureError(f"{where} has {len(rows) - 1} rows")
    scale = []
    columns = {name: [] for name in vectors}
    for index, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise MeasureError(f"{where} line {index} has {len(row)} fields, expected {len(header)}")
        values = [number(text, f"{where} line {index}") for text in row]
        scale.append(values[0])
        for k, name in enumerate(vectors):
            if complex_values:
                columns[name].append(complex(values[1 + 2 * k], values[2 + 2 * k]))
            else:
                columns[name].append(values[1 + k])
    if any(b < a for a, b in zip(scale, scale[1:])):
        raise MeasureError(f"{where}: the scale is not in order")
    if points is not None:
        slack = 1e-12 * max(abs(b) for b in points)
        if len(scale) != len(points) or any(abs(a - b) > 1e-6 * abs(b) + slack for a, b in zip(scale, points)):
            raise MeasureError(f"{where} was not taken at the expected {len(points)} points")
    return scale, columns


# SETTLING
def window(times, values, start, end):
    if end <= start:
        raise MeasureError(f"window {start:g} s to {end:g} s is empty")
    if len(times) != len(values):
        raise MeasureError("time and value lists differ in length")
    picked = [(t, v) for t, v in zip(times, values) if start <= t <= end]
    if len(picked) < 3 or picked[0][0] > start + 0.01 * (end - start) or picked[-1][0] < end - 0.01 * (end - start):
        raise MeasureError(f"the data do not cover {start:g} s to {end:g} s")
    return [t for t, _ in picked], [v for _, v in picked]


def average(times, values):
    area = sum((b - a) * (u + v) / 2 for a, b, u, v in zip(times, times[1:], values, values[1:]))
    return area / (times[-1] - times[0])


def final_value(times, values, start, end, fraction=0.1, flat=2e-9):
    """Time-weighted mean of the last fraction of the window, which must be flat within `flat` (peak to peak)."""
    tail_times, tail_values = window(times, values, end - fraction * (end - start), end)
    span = max(tail_values) - min(tail_values)
    if span > flat:
        raise MeasureError(f"undecided: still moving by {span:.4g} over the last {fraction:.0%} of the window "
                           f"(flat means within {flat:.4g})")
    return average(tail_times, tail_values)


def settling(times, values, start, end, direction, band=20e-9, fraction=0.1, flat=2e-9):
    """Time from start until the waveform stays within band of its final value; (time, final, before)."""
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction '{direction}' is neither rise nor fall")
    before = [v for t, v in zip(times, values) if t <= start]
    if not before:
        raise MeasureError(f"no data before the edge at {start:g} s")
    initial = before[-1]
    final = final_value(times, values, start, end, fraction, flat)
    step = final - initial
    if (step > band) != (direction == "rise") or abs(step) <= band:
        raise MeasureError(f"expected a {direction} of more than {band:.4g}, the waveform moved by {step:.4g}")

    span_times, span_values = window(times, values, start, end)
    outside = [k for k, v in enumerate(span_values) if abs(v - final) > band]
    if not outside:
        return 0.0, final, initial
    last = outside[-1]
    if last == len(span_values) - 1:
        raise MeasureError("undecided: outside the band at the end of the window")
    value, following = span_values[last], span_values[last + 1]
    boundary = final + math.copysign(band, value - final)
    crossing = span_times[last] + (span_times[last + 1] - span_times[last]) * (value - boundary) / (value - following)
    return crossing - start, final, initial


def passing(times, values, start, level, direction):
    """Interpolated time after start at which the waveform first passes level in the given direction."""
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction '{direction}' is neither rise nor fall")
    if len(times) != len(values):
        raise MeasureError("time and value lists differ in length")
    sign = 1 if direction == "rise" else -1
    points = [(t, sign * (v - level)) for t, v in zip(times, values) if t >= start]
    if len(points) < 2:
        raise MeasureError(f"no data after {start:g} s")
    if points[0][1] >= 0:
        raise MeasureError(f"the waveform is already past {level:.4g} at {start:g} s")
    for (a, u), (b, v) in zip(points, points[1:]):
        if v >= 0:
            return a + (b - a) * -u / (v - u)
    raise MeasureError(f"undecided: the waveform never passes {level:.4g} after {start:g} s")


def excursion(times, values, start, end, offset=0.1, fraction=0.1):
    """Lowest and highest value in the window, and the time spent more than offset below and above its final value."""
    span_times, span_values = window(times, values, start, end)
    tail_times, tail_values = window(times, values, end - fraction * (end - start), end)
    final = average(tail_times, tail_values)
    return {
        "lowest": min(span_values),
        "highest": max(span_values),
        "below": time_beyond(span_times, [final - offset - v for v in span_values]),
        "above": time_beyond(span_times, [v - final - offset for v in span_values]),
        "final": final,
    }


def time_beyond(times, excess):
    """Total time with excess > 0, each step taken as linear."""
    total = 0.0
    for a, b, u, v in zip(times, times[1:], excess, excess[1:]):
        if u > 0 and v > 0:
            total += b - a
        elif u > 0 or v > 0:
            total += (b - a) * max(u, v) / abs(u - v)
    return total


# LOOP GAIN
def tian(voltage_run, current_run):
    """Loop gain at one frequency from Tian's two injections at a break from node x to input y.

    voltage_run is (v_x, v_y) with 1 V in series, v_y - v_x = 1. current_run is the part of 1 A
    injected into x that flows on into y. A negative feedback loop comes out positive at low
    frequency, as a return ratio does.
    """
    v_x, v_y = voltage_run
    i_y = current_run
    if v_y == 0 or i_y == 0:
        raise MeasureError("an injection gave no response at the loop input")
    voltage_gain = -v_x / v_y
    current_gain = (1 - i_y) / i_y
    denominator = voltage_gain + current_gain + 2
    if denominator == 0:
        raise MeasureError("the two injections combine to an infinite loop gain")
    return (voltage_gain * current_gain - 1) / denominator


def unwrapped_phase(gains):
    phases = []
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return phases


def loop_figures(frequencies, gains):
    """Unity-gain frequency, phase margin and low-frequency gain of a return ratio."""
    if len(frequencies) != len(gains) or len(gains) < 3:
        raise MeasureError("too few loop-gain points")
    if any(f <= 0 for f in frequencies) or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise MeasureError("frequencies must be positive and increasing")
    if any(gain == 0 for gain in gains):
        raise MeasureError("the loop gain is zero at some frequency")
    decibels = [20 * math.log10(abs(gain)) for gain in gains]
    phases = unwrapped_phase(gains)
    if abs(phases[0]) > 90:
        raise MeasureError(f"undecided: phase {phases[0]:.1f} deg at {frequencies[0]:g} Hz, "
                           "not a negative feedback loop")

    above = [value >= 0 for value in decibels]
    crossings = [k for k in range(len(above) - 1) if above[k] != above[k + 1]]
    if not crossings:
        state = "stays above" if above[0] else "never reaches"
        raise MeasureError(f"undecided: the loop gain {state} 1 from {frequencies[0]:g} Hz to {frequencies[-1]:g} Hz")
    if len(crossings) > 1:
        places = ", ".join(f"{frequencies[k]:.3g} Hz" for k in crossings)
        raise MeasureError(f"undecided: the loop gain crosses 1 {len(crossings)} times (near {places})")
    k = crossings[0]
    if not above[k]:
        raise MeasureError(f"undecided: the loop gain rises through 1 near {frequencies[k]:.3g} Hz")

    share = decibels[k] / (decibels[k] - decibels[k + 1])
    low, high = math.log10(frequencies[k]), math.log10(frequencies[k + 1])
    phase = phases[k] + share * (phases[k + 1] - phases[k])
    return {
        "unity_hz": 10 ** (low + share * (high - low)),
        "margin_deg": 180 + phase,
        "dc_gain_db": decibels[0],
    }


# COPY ERROR
def copy_errors(inputs, outputs):
    """(output - input) per point; the worst is the largest in magnitude, with its input."""
    if len(inputs) != len(outputs) or not inputs:
        raise MeasureError("input and output lists differ in length or are empty")
    errors = [out - value for value, out in zip(inputs, outputs)]
    worst = max(range(len(errors)), key=lambda k: (abs(errors[k]), -k))
    return errors, errors[worst], inputs[worst]


# PICKING THE WORST
def worst(values, greatest=True):
    """The key of the greatest (or least) value; ties go to the first key in order."""
    if not values:
        raise MeasureError("nothing to pick the worst of")
    keys = list(values)
    best = keys[0]
    for key in keys[1:]:
        if (values[key] > values[best]) if greatest else (values[key] < values[best]):
            best = key
    return best


# MONTE CARLO
def mean_sigma(samples):
    if len(samples) < 2:
        raise MeasureError(f"{len(samples)} samples give no sigma")
    mean = sum(samples) / len(samples)
    sigma = math.sqrt(sum((x - mean) ** 2 for x in samples) / (len(samples) - 1))
    return mean, sigma


def fold_margins(errors, limit=120e-9):
    """Mean, sigma and margin (limit - |mean|) / sigma of the fold error of every fold."""
    table = {}
    for fold, samples in errors.items():
        mean, sigma = mean_sigma(samples)
        if sigma <= 1e-9 * max(abs(x) for x in samples):
            raise MeasureError(f"fold {fold}: every sample gives the same error, so there is no sigma")
        table[fold] = {"mean": mean, "sigma": sigma, "margin": (limit - abs(mean)) / sigma}
    return table
