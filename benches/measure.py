import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def _vector(values, name, minimum=1):
    if np.iscomplexobj(values):
        raise MeasureError(f"{name}: complex values where real ones are expected")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not a numeric vector ({error})") from None
    if array.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D vector, got shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name}: {array.size} points, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: contains NaN or infinite values")
    return array


def _scalar(value, name):
    if isinstance(value, (bool, np.bool_)):
        raise MeasureError(f"{name}: boolean where a number is expected")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a real number ({value!r})") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name}: not finite ({value!r})")
    return number


def _axis(values, name, minimum=2):
    axis = _vector(values, name, minimum)
    if np.any(np.diff(axis) <= 0):
        index = int(np.argmax(np.diff(axis) <= 0))
        raise MeasureError(
            f"{name}: not strictly increasing at index {index + 1} "
            f"({axis[index]!r} then {axis[index + 1]!r})"
        )
    return axis


def _same_length(axis, axis_name, **vectors):
    for name, vector in vectors.items():
        if vector.size != axis.size:
            raise MeasureError(
                f"{name} has {vector.size} points but {axis_name} has {axis.size}"
            )


def _crossing_time(t, values, index, level):
    span = values[index + 1] - values[index]
    return t[index] + (level - values[index]) * (t[index + 1] - t[index]) / span


def _frequency_response(freq, re, im):
    freq = _axis(freq, "freq")
    if freq[0] <= 0:
        raise MeasureError(f"freq: lowest frequency {freq[0]!r} is not positive")
    re = _vector(re, "re")
    im = _vector(im, "im")
    _same_length(freq, "freq", re=re, im=im)
    return freq, re + 1j * im


def _window_with_edges(t, v, t_start, t_stop):
    if t_stop <= t_start:
        raise MeasureError(f"window [{t_start!r}, {t_stop!r}] is empty or reversed")

    # allow rounding of the record end, as printed by the simulator
    slack = 1e-9 * (t[-1] - t[0])
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise MeasureError(
            f"window [{t_start!r}, {t_stop!r}] is not covered by the record "
            f"[{t[0]!r}, {t[-1]!r}]"
        )
    t_start = max(t_start, t[0])
    t_stop = min(t_stop, t[-1])

    inside = (t >= t_start) & (t <= t_stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(
            f"window [{t_start!r}, {t_stop!r}] holds {np.count_nonzero(inside)} "
            "samples, at least 2 needed"
        )
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(
        ([np.interp(t_start, t, v)], v[inside], [np.interp(t_stop, t, v)])
    )
    return times, values


def read_wrdata(path, names):
    names = list(names)
    if not names:
        raise MeasureError("no vector names given")
    if len(set(names)) != len(names) or "scale" in names:
        raise MeasureError(f"vector names must be unique and not 'scale': {names}")

    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    if not text.strip():
        raise MeasureError(f"{path}: no data")
    lines = text.rstrip().splitlines()

    columns = 2 * len(names)
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            raise MeasureError(
                f"{path}:{number}: blank line inside the data "
                "(several plots or sweep segments are not supported)"
            )
        if len(fields) != columns:
            raise MeasureError(
                f"{path}:{number}: {len(fields)} columns, expected {columns} "
                f"for {len(names)} vectors"
            )
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {line.strip()!r}") from None

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row = int(np.argmax(~np.all(np.isfinite(data), axis=1)))
        raise MeasureError(f"{path}:{row + 1}: NaN or infinite value")

    scale = data[:, 0]
    for index in range(1, len(names)):
        repeated = data[:, 2 * index]
        if not np.array_equal(repeated, scale):
            row = int(np.argmax(repeated != scale))
            raise MeasureError(
                f"{path}:{row + 1}: scale column of {names[index]!r} differs from "
                "the first scale column"
            )

    result = {"scale": scale.copy()}
    for index, name in enumerate(names):
        result[name] = data[:, 2 * index + 1].copy()
    return result


def _read_text(path):
    try:
        return path.read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None


def read_figures(path):
    """Figures that a bench printed as 'name = number', one a line, as in its run log."""
    path = Path(path)
    figures = {}
    for number, line in enumerate(_read_text(path).splitlines(), start=1):
        name, equals, text = (part.strip() for part in line.partition("="))
        if not equals or not name.isidentifier() or not text or len(text.split()) > 1:
            continue
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {name} is not a number ({text!r})") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {name} is not finite ({text!r})")
        if name in figures:
            raise MeasureError(f"{path}:{number}: {name} is printed more than once")
        figures[name] = value
    if not figures:
        raise MeasureError(f"{path}: no figures")
    return figures


def read_csv_columns(path, names):
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise MeasureError(f"column names must be given and unique: {names}")

    path = Path(path)
    lines = _read_text(path).rstrip().splitlines()
    if not lines:
        raise MeasureError(f"{path}: no data")
    header = [field.strip() for field in lines[0].split(",")]
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}:1: repeated column in {header}")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}:1: no column {missing[0]!r} in {header}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
        if not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: a header and no rows")

    data = np.array(rows)
    return {name: data[:, header.index(name)].copy() for name in names}


def box_tc_ppm(temps_c, volts):
    temps = _vector(temps_c, "temps_c", minimum=3)
    volts = _vector(volts, "volts", minimum=3)
    _same_length(temps, "temps_c", volts=volts)

    span = temps.max() - temps.min()
    if span < 10.0:
        raise MeasureError(f"temperature span {span:g} C is below 10 C")
    mean = volts.mean()
    if mean <= 0:
        raise MeasureError(f"mean voltage {mean!r} is not positive")
    return (volts.max() - volts.min()) / (mean * span) * 1e6


def supply_crossing(t, vdd, level):
    t = _axis(t, "t")
    vdd = _vector(vdd, "vdd")
    _same_length(t, "t", vdd=vdd)
    level = _scalar(level, "level")

    rising = np.flatnonzero((vdd[:-1] < level) & (vdd[1:] >= level))
    if rising.size == 0:
        raise MeasureError(f"supply never rises through {level:g} V")
    return _crossing_time(t, vdd, rising[0], level)


def ready_time_us(
    t, vdd, ready, vref, supply_level=1.62, tolerance=0.005, final_window=10e-6
):
    t = _axis(t, "t")
    vdd = _vector(vdd, "vdd")
    ready = _vector(ready, "ready")
    vref = _vector(vref, "vref")
    _same_length(t, "t", vdd=vdd, ready=ready, vref=vref)
    tolerance = _scalar(tolerance, "tolerance")
    final_window = _scalar(final_window, "final_window")
    if tolerance <= 0:
        raise MeasureError(f"tolerance {tolerance!r} is not positive")
    if final_window <= 0:
        raise MeasureError(f"final_window {final_window!r} is not positive")

    supply_time = supply_crossing(t, vdd, supply_level)

    # ready against half of the supply at each sample
    margin = ready - 0.5 * vdd
    rising = np.flatnonzero((margin[:-1] < 0) & (margin[1:] >= 0))
    if rising.size == 0:
        raise MeasureError("READY never rises")
    if margin[-1] <= 0:
        raise MeasureError("READY is low at the end of the record")
    ready_time = _crossing_time(t, margin, rising[-1], 0.0)

    # final value of vref
    window_start = t[-1] - final_window
    if window_start <= supply_time:
        raise MeasureError(
            f"final window of {final_window:g} s reaches back before the supply "
            "crossing, so the record is too short"
        )
    final = mean_window(t, vref, window_start, t[-1])
    if final <= 0:
        raise MeasureError(f"final Vref {final!r} is not positive")

    # last exit from the settling band
    band = tolerance * final
    deviation = vref - final
    outside = np.flatnonzero(np.abs(deviation) > band)
    if outside.size == 0:
        settle_time = t[0]
    else:
        last = outside[-1]
        if last == t.size - 1 or t[last + 1] > window_start:
            raise MeasureError(
                f"Vref does not settle within {tolerance:g} of {final:g} V "
                "before the final window"
            )
        edge = final + math.copysign(band, deviation[last])
        settle_time = _crossing_time(t, vref, last, edge)

    return (max(ready_time, settle_time) - supply_time) * 1e6


def peak_to_peak(t, v, t_start, t_stop=None):
    t = _axis(t, "t")
    v = _vector(v, "v")
    _same_length(t, "t", v=v)
    t_start = _scalar(t_start, "t_start")
    t_stop = t[-1] if t_stop is None else _scalar(t_stop, "t_stop")
    if t_stop <= t_start:
        raise MeasureError(f"window [{t_start!r}, {t_stop!r}] is empty or reversed")

    inside = v[(t >= t_start) & (t <= t_stop)]
    if inside.size < 10:
        raise MeasureError(
            f"window [{t_start!r}, {t_stop!r}] holds {inside.size} samples, "
            "at least 10 needed"
        )
    return inside.max() - inside.min()


def _gain_crossing(freq, re, im):
    freq, loop = _frequency_response(freq, re, im)
    magnitude = np.abs(loop)

    if loop[0].real < 0:
        raise MeasureError(
            "loop gain at the lowest frequency has a negative real part "
            "(positive feedback, or the sweep starts above the dominant poles)"
        )
    if magnitude[0] <= 1:
        raise MeasureError(
            f"|T| = {magnitude[0]:g} at the lowest frequency is not above 1"
        )

    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise MeasureError("|T| never falls below 1 within the sweep")
    index = below[0] - 1
    if np.any(magnitude[below[0]:] >= 1):
        raise MeasureError("|T| crosses 1 more than once, so the gain crossing is ambiguous")
    if magnitude[index + 1] == 0:
        raise MeasureError("|T| is exactly zero next to the gain crossing")

    # log |T| and phase are both taken as linear in log frequency between the
    # two points, so the crossing sits at the same fraction of the step in each
    log_magnitude = np.log10(magnitude[index:index + 2])
    fraction = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
    return freq, loop, index, fraction


def phase_margin_deg(freq, re, im):
    """PM = 180 + phase(T) at |T| = 1, for T near 0 degrees at low frequency."""
    _, loop, index, fraction = _gain_crossing(freq, re, im)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
    return 180.0 + crossing_phase


def crossover_hz(freq, re, im):
    freq, _, index, fraction = _gain_crossing(freq, re, im)
    low, high = np.log10(freq[index:index + 2])
    return 10 ** (low + fraction * (high - low))


def dc_gain_db(freq, re, im):
    _, loop = _frequency_response(freq, re, im)
    magnitude = abs(loop[0])
    if magnitude == 0:
        raise MeasureError("|T| is zero at the lowest frequency")
    return 20 * math.log10(magnitude)


def _window(t, v, t_start, t_stop):
    t = _axis(t, "t")
    v = _vector(v, "v")
    _same_length(t, "t", v=v)
    return _window_with_edges(t, v, _scalar(t_start, "t_start"), _scalar(t_stop, "t_stop"))


def mean_window(t, v, t_start, t_stop):
    times, values = _window(t, v, t_start, t_stop)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return area / (times[-1] - times[0])


def offset_mv(t, vinp, vinm, t_start, t_stop):
    t = _axis(t, "t")
    vinp = _vector(vinp, "vinp")
    vinm = _vector(vinm, "vinm")
    _same_length(t, "t", vinp=vinp, vinm=vinm)
    return abs(mean_window(t, vinp - vinm, t_start, t_stop)) * 1e3


def decode_code(levels, vdd):
    levels = _vector(levels, "levels")
    vdd = _scalar(vdd, "vdd")
    if vdd <= 0:
        raise MeasureError(f"vdd {vdd!r} is not positive")

    code = 0
    for position, level in enumerate(levels):
        if level < -0.1 * vdd or level > 1.1 * vdd:
            raise MeasureError(
                f"bit {position} (from MSB) at {level:g} V is outside the "
                f"0 to {vdd:g} V supply range"
            )
        if 0.3 * vdd <= level <= 0.7 * vdd:
            raise MeasureError(
                f"bit {position} (from MSB) at {level:g} V is inside the guard band "
                f"{0.3 * vdd:g} to {0.7 * vdd:g} V"
            )
        code = 2 * code + (1 if level > 0.5 * vdd else 0)
    return code


def rms_noise_uv(freq, density_v_per_rthz, f_low, f_high):
    freq = _axis(freq, "freq")
    density = _vector(density_v_per_rthz, "density_v_per_rthz")
    _same_length(freq, "freq", density=density)
    f_low = _scalar(f_low, "f_low")
    f_high = _scalar(f_high, "f_high")
    if freq[0] <= 0:
        raise MeasureError(f"freq: lowest frequency {freq[0]!r} is not positive")
    if np.any(density < 0):
        raise MeasureError("density_v_per_rthz: negative values")
    if not 0 < f_low < f_high:
        raise MeasureError(f"band [{f_low!r}, {f_high!r}] is empty or not positive")
    if f_low < freq[0] or f_high > freq[-1]:
        raise MeasureError(
            f"band [{f_low:g}, {f_high:g}] Hz is not covered by the data "
            f"[{freq[0]:g}, {freq[-1]:g}] Hz"
        )

    # band edges interpolated in log-log
    def edge_density(frequency):
        index = int(np.clip(np.searchsorted(freq, frequency), 1, freq.size - 1))
        pair = density[index - 1:index + 1]
        if np.any(pair == 0):
            raise MeasureError(f"zero density next to {frequency:g} Hz")
        return math.exp(
            np.interp(
                math.log(frequency),
                np.log(freq[index - 1:index + 1]),
                np.log(pair),
            )
        )

    inside = (freq > f_low) & (freq < f_high)
    points = np.concatenate(([f_low], freq[inside], [f_high]))
    values = np.concatenate(
        ([edge_density(f_low)], density[inside], [edge_density(f_high)])
    )
    power = values**2
    area = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(points))
    return math.sqrt(area) * 1e6


def psrr_db(vdd_gain):
    if np.ndim(vdd_gain) != 0:
        raise MeasureError(f"vdd_gain: expected a scalar, got shape {np.shape(vdd_gain)}")
    if isinstance(vdd_gain, (bool, np.bool_)):
        raise MeasureError("vdd_gain: boolean where a number is expected")
    try:
        gain = complex(vdd_gain)
    except (TypeError, ValueError):
        raise MeasureError(f"vdd_gain: not a number ({vdd_gain!r})") from None
    if not (math.isfinite(gain.real) and math.isfinite(gain.imag)):
        raise MeasureError(f"vdd_gain: not finite ({vdd_gain!r})")
    if gain == 0:
        raise MeasureError("vdd_gain is zero, PSRR is unbounded")
    return -20 * math.log10(abs(gain))


def logic_edges(t, signal, vdd):
    t = _axis(t, "t")
    signal = _vector(signal, "signal")
    vdd = _vector(vdd, "vdd")
    _same_length(t, "t", signal=signal, vdd=vdd)

    # a logic level against half of the supply at each sample
    margin = signal - 0.5 * vdd
    rising = np.flatnonzero((margin[:-1] <= 0) & (margin[1:] > 0))
    falling = np.flatnonzero((margin[:-1] > 0) & (margin[1:] <= 0))
    rises = np.array([_crossing_time(t, margin, index, 0.0) for index in rising])
    falls = np.array([_crossing_time(t, margin, index, 0.0) for index in falling])
    return rises, falls


def _logic_floor(vdd, reference):
    # logic levels count only once a gate held low by its inputs stays within
    # a tenth of the supply of its rail
    undefined = np.flatnonzero(~(reference < 0.1 * vdd))
    if undefined.size and undefined[-1] == vdd.size - 1:
        raise MeasureError("the reference gate never reads low")
    return undefined[-1] + 1 if undefined.size else 0


def reset_release(t, vdd, rst_n, reference, below=1.5):
    t = _axis(t, "t")
    vdd = _vector(vdd, "vdd")
    rst_n = _vector(rst_n, "rst_n")
    reference = _vector(reference, "reference")
    _same_length(t, "t", vdd=vdd, rst_n=rst_n, reference=reference)
    below = _scalar(below, "below")
    if below <= 0:
        raise MeasureError(f"limit {below!r} is not positive")
    if vdd.max() < below:
        raise MeasureError(f"supply never reaches {below:g} V")

    first = _logic_floor(vdd, reference)
    floor = vdd[first]

    # a high interval counts once it comes within a tenth of the supply of the rail
    high = rst_n[first:] > 0.5 * vdd[first:]
    full = rst_n[first:] > 0.9 * vdd[first:]
    if not full[-1]:
        raise MeasureError("RST_N is not high at the end of the record")
    starts = np.flatnonzero(~high[:-1] & high[1:]) + 1
    if high[0]:
        starts = np.concatenate(([0], starts))
    ends = np.concatenate((starts[1:], [high.size]))
    supplies = []
    for start, end in zip(starts, ends):
        if not full[start:end].any():
            continue
        index = start + first
        if start == 0:
            supplies.append(vdd[first])
            continue
        margin = rst_n[index - 1:index + 1] - 0.5 * vdd[index - 1:index + 1]
        fraction = -margin[0] / (margin[1] - margin[0])
        supplies.append(vdd[index - 1] + fraction * (vdd[index] - vdd[index - 1]))

    pulses = sum(1 for supply in supplies[:-1] if supply < below)
    return supplies[-1], pulses, floor


def window_peak(t, v, t_start, t_stop):
    times, values = _window(t, v, t_start, t_stop)
    index = int(np.argmax(values))
    return times[index], values[index]


def excursion_after(t, v, t_edge, lead, window):
    t = _axis(t, "t")
    v = _vector(v, "v")
    _same_length(t, "t", v=v)
    t_edge = _scalar(t_edge, "t_edge")
    lead = _scalar(lead, "lead")
    window = _scalar(window, "window")
    if lead <= 0 or window <= 0:
        raise MeasureError(f"lead {lead!r} and window {window!r} must be positive")
    if t_edge - lead < t[0]:
        raise MeasureError(f"the record starts after {t_edge - lead!r}, so the level before the edge is unknown")

    # how far v leaves the span between its level before the edge and at the end of the window
    before = float(np.interp(t_edge - lead, t, v))
    after = float(np.interp(t_edge + window, t, v))
    low, high = min(before, after), max(before, after)
    _, above = window_peak(t, v - high, t_edge, t_edge + window)
    _, below = window_peak(t, low - v, t_edge, t_edge + window)
    return max(above, below, 0.0)


def core_at_release_pct(t, vdd, rst_n, reference, va):
    t = _axis(t, "t")
    vdd = _vector(vdd, "vdd")
    rst_n = _vector(rst_n, "rst_n")
    reference = _vector(reference, "reference")
    va = _vector(va, "va")
    _same_length(t, "t", vdd=vdd, rst_n=rst_n, reference=reference, va=va)
    if va[-1] <= 0:
        raise MeasureError(f"VA ends at {va[-1]!r} V, so the core never ran")

    # lowest VA, as a share of its final value, while RST_N is a full logic high
    first = _logic_floor(vdd, reference)
    high = np.flatnonzero(rst_n[first:] > 0.9 * vdd[first:]) + first
    if not high.size:
        raise MeasureError("RST_N never reaches a full logic high")
    return 100 * va[high].min() / va[-1]


def ready_false_us(t, ready, ready_supply, vref, final, tolerance=0.005, t_start=None, step=1e-9):
    """Longest stretch from t_start on with READY high and Vref outside tolerance of final, in us."""
    t = _axis(t, "t")
    ready = _vector(ready, "ready")
    ready_supply = _vector(ready_supply, "ready_supply")
    vref = _vector(vref, "vref")
    _same_length(t, "t", ready=ready, ready_supply=ready_supply, vref=vref)
    final = _scalar(final, "final")
    tolerance = _scalar(tolerance, "tolerance")
    step = _scalar(step, "step")
    t_start = t[0] if t_start is None else _scalar(t_start, "t_start")
    if final <= 0:
        raise MeasureError(f"final Vref {final!r} is not positive")
    if tolerance <= 0 or step <= 0:
        raise MeasureError(f"tolerance {tolerance!r} and step {step!r} must be positive")
    if not t[0] <= t_start < t[-1]:
        raise MeasureError(f"start {t_start!r} is outside the record [{t[0]!r}, {t[-1]!r}]")

    # both conditions on a fine uniform grid, so that edges between samples count
    grid = np.arange(t_start, t[-1], step)
    high = np.interp(grid, t, ready) > 0.5 * np.interp(grid, t, ready_supply)
    outside = np.abs(np.interp(grid, t, vref) - final) > tolerance * final
    bad = np.concatenate(([False], high & outside, [False])).astype(int)
    starts = np.flatnonzero(np.diff(bad) == 1)
    ends = np.flatnonzero(np.diff(bad) == -1)
    if not starts.size:
        return 0.0
    return float((ends - starts).max() * step * 1e6)
