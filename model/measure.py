"""Product measurements on simulated waveforms and sweeps."""

import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from model import trim

Peak = namedtuple("Peak", "f0 magnitude")
Band = namedtuple("Band", "f0 f_low f_high q")
Steps = namedtuple("Steps", "step_max_pct step_min_pct")

THD_MIN_PERIODS = 3
DAC_CODES = 32


# Input checks

def _vector(name, values, allow_complex=False):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values)
    except Exception as error:
        raise ValueError(f"{name} cannot be read as an array: {error}") from None
    if array.dtype == object or not (np.issubdtype(array.dtype, np.number) or array.dtype == bool):
        raise ValueError(f"{name} is not numeric (dtype {array.dtype})")
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if np.iscomplexobj(array):
        if not allow_complex:
            raise ValueError(f"{name} must be real")
        array = array.astype(complex)
    else:
        array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    return array


def _scalar(name, value, positive=True):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, (bool, np.bool_)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a real number, got {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    if positive and number <= 0:
        raise ValueError(f"{name} must be positive, got {number:g}")
    return number


def _axis(name, values, positive=False, minimum=2):
    axis = _vector(name, values)
    if axis.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} points, got {axis.size}")
    if np.any(np.diff(axis) <= 0):
        raise ValueError(f"{name} must be strictly increasing")
    if positive and axis[0] <= 0:
        raise ValueError(f"{name} must be positive, starts at {axis[0]:g}")
    return axis


def _same_length(first_name, first, second_name, second):
    if first.size != second.size:
        raise ValueError(f"{first_name} has {first.size} points but {second_name} has {second.size}")


def _magnitude(name, response):
    values = _vector(name, response, allow_complex=True)
    if np.iscomplexobj(values):
        return np.abs(values)
    if np.any(values < 0):
        raise ValueError(f"{name} is real with negative values; pass the complex response or its magnitude")
    return values


# Reading ngspice output

def read_wrdata(path, complex=False):
    """Return (scale, vector, ...) from an ngspice wrdata file."""
    if path is None:
        raise ValueError("no wrdata file given")
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"wrdata file not found: {path}")
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"wrdata file is empty: {path}")

    per_vector = 3 if complex else 2
    rows = []
    width = None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            raise ValueError(f"{path}:{number}: blank line inside the data (several sweeps in one file?)")
        if width is None:
            width = len(fields)
            if width % per_vector:
                kind = "complex" if complex else "real"
                raise ValueError(f"{path}:{number}: {width} columns do not fit {kind} vectors "
                                 f"of {per_vector} columns each")
        if len(fields) != width:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            # wr_vecnames puts one line of names on top
            if number == 1 and not any(_is_number(field) for field in fields):
                continue
            raise ValueError(f"{path}:{number}: cannot parse {line.strip()!r}") from None
    if not rows:
        raise ValueError(f"wrdata file has no data rows: {path}")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        bad = int(np.argwhere(~np.isfinite(table))[0][0])
        raise ValueError(f"{path}: non-finite value in data row {bad + 1}")

    scale = table[:, 0]
    vectors = []
    for start in range(0, width, per_vector):
        if not np.array_equal(table[:, start], scale):
            raise ValueError(f"{path}: column {start + 1} should repeat the scale; "
                             "the file may be complex, real or written with wr_singlescale")
        if complex:
            vectors.append(table[:, start + 1] + 1j * table[:, start + 2])
        else:
            vectors.append(table[:, start + 1])
    return (scale, *vectors)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# Frequency response

def peak(freq, h):
    """Centre frequency and peak magnitude, refined on log frequency and dB."""
    freq = _axis("freq", freq, positive=True, minimum=3)
    magnitude = _magnitude("h", h)
    _same_length("freq", freq, "h", magnitude)

    top = int(np.argmax(magnitude))
    if top == 0 or top == freq.size - 1:
        raise ValueError(f"no peak inside the sweep: the maximum is at the edge, {freq[top]:g} Hz")
    near = magnitude[top - 1:top + 2]
    if np.any(near <= 0):
        raise ValueError("zero magnitude next to the peak")

    x = np.log10(freq[top - 1:top + 2])
    y = 20 * np.log10(near)
    a, b, c = np.polyfit(x - x[1], y, 2)
    if a >= 0:
        return Peak(float(freq[top]), float(magnitude[top]))
    offset = -b / (2 * a)
    offset = min(max(offset, x[0] - x[1]), x[2] - x[1])
    level = c + b * offset + a * offset ** 2
    return Peak(float(10 ** (x[1] + offset)), float(10 ** (level / 20)))


def bandwidth_q(freq, h):
    """f0, the -3 dB frequencies on either side and Q = f0 / bandwidth."""
    f0, top_level = peak(freq, h)
    freq = _axis("freq", freq, positive=True, minimum=3)
    magnitude = _magnitude("h", h)
    top = int(np.argmax(magnitude))

    with np.errstate(divide="ignore"):
        relative = 20 * np.log10(magnitude / top_level) + 10 * np.log10(2)
    log_freq = np.log10(freq)

    below = np.nonzero(relative[:top] < 0)[0]
    if below.size == 0:
        raise ValueError("no -3 dB point below the peak inside the sweep")
    low = below[-1]
    f_low = 10 ** _cross(log_freq[low], log_freq[low + 1], relative[low], relative[low + 1])

    above = np.nonzero(relative[top + 1:] < 0)[0]
    if above.size == 0:
        raise ValueError("no -3 dB point above the peak inside the sweep")
    high = top + 1 + above[0]
    f_high = 10 ** _cross(log_freq[high - 1], log_freq[high], relative[high - 1], relative[high])

    return Band(f0, float(f_low), float(f_high), float(f0 / (f_high - f_low)))


def _cross(x0, x1, y0, y1):
    if not np.isfinite(y0):
        return x0
    if not np.isfinite(y1):
        return x1
    return x0 + (x1 - x0) * y0 / (y0 - y1)


def select_db(gain_f0, gain_low, gain_high):
    """Selectivity: gain at f0 over the larger of the two off-band gains, in dB."""
    gain_f0 = _scalar("gain_f0", gain_f0)
    worst = max(_scalar("gain_low", gain_low), _scalar("gain_high", gain_high))
    return float(20 * np.log10(gain_f0 / worst))


def falling_crossing_phase_margin(freq, loop_gain_complex):
    """Smallest phase margin over the crossings where |L| falls through 1."""
    freq = _axis("freq", freq, positive=True)
    loop = _vector("loop_gain_complex", loop_gain_complex, allow_complex=True)
    _same_length("freq", freq, "loop_gain_complex", loop)
    if not np.iscomplexobj(loop):
        raise ValueError("loop_gain_complex must be complex: the phase is needed")
    if np.any(loop == 0):
        raise ValueError("loop gain is zero at some frequency")

    level = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))

    falling = np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]
    if falling.size == 0:
        raise ValueError("|L| never falls through 1 inside the sweep")

    margins = []
    for index in falling:
        fraction = level[index] / (level[index] - level[index + 1])
        crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
        # a loop that starts near +90 degrees and turns through 180 at a resonance unwraps past 360
        margin = (180 + crossing_phase) % 360
        margins.append(margin - 360 if margin > 180 else margin)
    return float(min(margins))


# Waveforms

def _steady_window(time, v, frequency, periods, points_per_period, min_periods):
    time = _axis("time", time, minimum=4)
    v = _vector("v", v)
    _same_length("time", time, "v", v)
    frequency = _scalar("frequency", frequency)

    # A record cut with time >= start begins up to one step late, so a shortfall of one
    # step still counts as a whole period and the spline reaches back over it.
    period = 1 / frequency
    steps = np.diff(time)
    slack = float(max(np.median(steps), steps[0]))
    available = int(np.floor((time[-1] - time[0] + slack) / period))
    if available < min_periods:
        raise ValueError(f"record holds {available} whole periods of {frequency:g} Hz, "
                         f"at least {min_periods} are needed")
    if periods is None:
        periods = available
    else:
        if isinstance(periods, bool) or int(periods) != periods:
            raise ValueError(f"periods must be a whole number, got {periods!r}")
        periods = int(periods)
        if periods < min_periods:
            raise ValueError(f"periods must be at least {min_periods}, got {periods}")
        if periods > available:
            raise ValueError(f"record holds {available} whole periods, {periods} were asked for")

    start = time[-1] - periods * period
    inside = np.count_nonzero(time >= start)
    if inside < 2 * periods:
        raise ValueError(f"record is too coarse: {inside} samples over {periods} periods")

    count = periods * points_per_period
    uniform = start + np.arange(count) * (period / points_per_period)
    # scipy is loaded here so the command line starts quickly
    from scipy.interpolate import CubicSpline

    first = max(int(np.searchsorted(time, start)) - 2, 0)
    spline = CubicSpline(time[first:], v[first:])
    return spline(uniform), periods


def thd(time, v, f0, harmonics=9, periods=None):
    """THD in percent, harmonics 2 to N over the fundamental, whole periods at the end."""
    if not isinstance(harmonics, (int, np.integer)) or isinstance(harmonics, bool) or harmonics < 2:
        raise ValueError(f"harmonics must be a whole number of at least 2, got {harmonics!r}")
    harmonics = int(harmonics)
    points_per_period = max(64, 8 * (harmonics + 1))
    samples, periods = _steady_window(time, v, f0, periods, points_per_period, THD_MIN_PERIODS)

    spectrum = np.abs(np.fft.rfft(samples))
    fundamental = spectrum[periods]
    if fundamental <= 1e-12 * max(np.max(np.abs(samples)), 1e-300):
        raise ValueError(f"no component at {f0:g} Hz")
    distortion = spectrum[periods * np.arange(2, harmonics + 1)]
    return float(100 * np.sqrt(np.sum(distortion ** 2)) / fundamental)


def tone_amplitude(time, v, f, periods=None):
    """Amplitude of the component at f, single-bin DFT over whole periods at the end."""
    samples, periods = _steady_window(time, v, f, periods, 64, 1)
    phase = 2 * np.pi * np.arange(samples.size) / 64
    return float(2 * np.abs(np.sum(samples * np.exp(-1j * phase))) / samples.size)


def settle_time(time, v, final=None, tolerance=None):
    """First time after which v stays within tolerance (V) of its final value."""
    time = _axis("time", time)
    v = _vector("v", v)
    _same_length("time", time, "v", v)
    tolerance = _scalar("tolerance", tolerance)

    if final is None:
        tail = time >= time[-1] - 0.05 * (time[-1] - time[0])
        final = float(np.mean(v[tail]))
        if np.any(np.abs(v[tail] - final) > tolerance):
            raise ValueError("record has not settled: its last 5 % moves by more than the tolerance")
    else:
        final = _scalar("final", final, positive=False)

    outside = np.abs(v - final) > tolerance
    if outside[-1]:
        raise ValueError(f"record has not settled by its end: {v[-1]:g} V against {final:g} V")
    if not np.any(outside):
        return float(time[0])

    last = int(np.nonzero(outside)[0][-1])
    edge = final + tolerance if v[last] > final else final - tolerance
    fraction = (edge - v[last]) / (v[last + 1] - v[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


# Noise

def noise_vin(freq, vout_density, gain_at_f0, f_low=600.0, f_high=1520.0):
    """Input-referred rms noise in V over f_low..f_high from an output density in V/sqrt(Hz)."""
    freq = _axis("freq", freq, positive=True)
    density = _vector("vout_density", vout_density)
    _same_length("freq", freq, "vout_density", density)
    if np.any(density < 0):
        raise ValueError("vout_density is negative somewhere")
    gain = _scalar("gain_at_f0", gain_at_f0)
    f_low = _scalar("f_low", f_low)
    f_high = _scalar("f_high", f_high)
    if f_high <= f_low:
        raise ValueError(f"band is empty: {f_low:g} to {f_high:g} Hz")
    if f_low < freq[0] or f_high > freq[-1]:
        raise ValueError(f"band {f_low:g} to {f_high:g} Hz is not inside the data, "
                         f"{freq[0]:g} to {freq[-1]:g} Hz")

    power = density ** 2
    inside = (freq > f_low) & (freq < f_high)
    grid = np.concatenate(([f_low], freq[inside], [f_high]))
    values = np.interp(grid, freq, power)
    total = np.trapezoid(values, grid)
    return float(np.sqrt(total) / gain)


# Frequency DAC

def dac_steps(currents):
    """Largest and smallest step between adjacent codes, in percent."""
    currents = _vector("currents", currents)
    if currents.size != DAC_CODES:
        raise ValueError(f"expected {DAC_CODES} currents, got {currents.size}")
    if np.any(currents <= 0):
        code = int(np.nonzero(currents <= 0)[0][0])
        raise ValueError(f"current at code {code} is not positive: {currents[code]:g}")
    steps = 100 * (currents[1:] / currents[:-1] - 1)
    return Steps(float(np.max(steps)), float(np.min(steps)))


def dac_ratio_errors(currents, table, codes=(0, 31), reference=16):
    """Error in percent of the ratio x(k)/x(16) against the trim table's ratio, at each code.

    x is an OTA's Gm on the DAC's bias lines (or its tail current), which sets f0 at a fixed capacitance."""
    currents = _vector("currents", currents)
    table = _vector("table", table)
    if currents.size != DAC_CODES or table.size != DAC_CODES:
        raise ValueError(f"expected {DAC_CODES} currents and {DAC_CODES} ratios, got {currents.size} and {table.size}")
    if np.any(currents <= 0) or np.any(table <= 0):
        raise ValueError("currents and ratios must be positive")
    return {code: float(100 * (currents[code] / currents[reference] / table[code] - 1)) for code in codes}


def read_dac_file(path):
    """Currents from a file of 'code current' lines, codes 0 to 31 in order."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"file not found: {path}")
    lines = path.read_text().splitlines()
    if len(lines) != DAC_CODES:
        raise ValueError(f"{path}: expected {DAC_CODES} lines, got {len(lines)}")
    currents = []
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path}:{number + 1}: expected 'code current', got {line!r}")
        try:
            code = int(fields[0])
            current = float(fields[1])
        except ValueError:
            raise ValueError(f"{path}:{number + 1}: cannot parse {line!r}") from None
        if code != number:
            raise ValueError(f"{path}:{number + 1}: code {code} out of order, expected {number}")
        currents.append(current)
    return np.array(currents)


def boundary_steps(gm, boundaries=(8, 16, 24)):
    """Step in percent of an OTA's Gm across each coarse boundary, from the code below it."""
    gm = _vector("gm", gm)
    if gm.size != DAC_CODES:
        raise ValueError(f"expected {DAC_CODES} values of Gm, got {gm.size}")
    if np.any(gm <= 0):
        raise ValueError("Gm must be positive at every code")
    return {code: float(100 * (gm[code] / gm[code - 1] - 1)) for code in boundaries}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) == 5 and argv[3] == "--table":
            table_path = argv[4]
        elif len(argv) == 3:
            table_path = trim.TABLE_PATH
        else:
            raise ValueError("usage: python3 -m model.measure dac_steps CURRENTS GM [--table FILE]")
        if argv[0] != "dac_steps":
            raise ValueError(f"no such measurement {argv[0]!r}")
        steps = dac_steps(read_dac_file(argv[1]))
        gm = read_dac_file(argv[2])
        errors = dac_ratio_errors(gm, trim.load_table(table_path))
        boundaries = boundary_steps(gm)
    except (ValueError, OSError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    print(f"step_max_pct = {steps.step_max_pct:.6g}")
    print(f"step_min_pct = {steps.step_min_pct:.6g}")
    for code, error in errors.items():
        print(f"ratio_error_k{code:02d}_pct = {error:.6g}")
    for code, step in boundaries.items():
        print(f"boundary_step_k{code:02d}_pct = {step:.6g}")
    print(f"boundary_step_min_pct = {min(boundaries.values()):.6g}")
    print(f"boundary_step_max_pct = {max(boundaries.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
