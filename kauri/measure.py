from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """A measurement that can't be made from the data it was given."""


# WAVEFORM FILES

def read_wrdata(path, names=None, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    scale names the first column: time for a transient, v-sweep for a DC sweep of a source.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header or header[0].lower() != scale:
        raise MeasureError(f"{path}: the first line must name the columns, starting with {scale}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} columns where the header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    table = np.array(rows)
    columns = {name.lower(): table[:, index] for index, name in enumerate(header)}
    for name in names or []:
        if name.lower() not in columns:
            raise MeasureError(f"{path}: no column {name}")
    return columns


# EDGES AND FREQUENCY

def crossings(t, v, level=0.0, edge="rise"):
    """Times at which v crosses level, by linear interpolation between samples."""
    t, v = np.asarray(t, float), np.asarray(v, float) - level
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal arrays of two or more samples")
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge must be rise, fall or both, not {edge!r}")
    below, above = v[:-1] < 0, v[1:] >= 0
    rising = below & above
    falling = ~below & ~above & (v[:-1] >= 0) & (v[1:] < 0)
    chosen = {"rise": rising, "fall": falling, "both": rising | falling}[edge]
    index = np.nonzero(chosen)[0]
    share = v[index] / (v[index] - v[index + 1])
    return t[index] + share * (t[index + 1] - t[index])


def frequency(t, v, start, stop, level=0.0):
    """Mean frequency over the whole cycles between the first and last rising crossings in [start, stop]."""
    edges = crossings(t, v, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising crossings between {start:g} s and {stop:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


# LOOP FIGURES

def phase_errors(reference, divided):
    """Divider edge minus reference edge (s) for each reference edge; positive means the divider is late."""
    reference, divided = np.asarray(reference, float), np.asarray(divided, float)
    if reference.size < 2 or divided.size < 1:
        raise MeasureError("need two or more reference edges and one or more divider edges")
    half = np.median(np.diff(reference)) / 2
    errors = []
    for edge in reference:
        nearest = divided[np.argmin(np.abs(divided - edge))]
        if abs(nearest - edge) >= half:
            raise MeasureError(f"no divider edge within half a reference period of {edge:.4e} s")
        errors.append(nearest - edge)
    return np.array(errors)


def cycle_counts(fast, divided):
    """Rising edges of the fast clock between consecutive divider edges."""
    fast, divided = np.sort(np.asarray(fast, float)), np.asarray(divided, float)
    if divided.size < 2:
        raise MeasureError("need two or more divider edges to count cycles")
    marks = np.searchsorted(fast, divided)
    return np.diff(marks)


def tie_pp(edges):
    """Peak-to-peak time-interval error of edges against a straight-line fit over their index."""
    edges = np.asarray(edges, float)
    if edges.size < 3:
        raise MeasureError("need three or more edges for a TIE")
    index = np.arange(edges.size)
    slope, offset = np.polyfit(index, edges - edges[0], 1)
    tie = edges - edges[0] - (slope * index + offset)
    return float(tie.max() - tie.min())


def spur_dbc(t, v, carrier, offset, start, stop, step=None):
    """Larger sideband at carrier ± offset against the carrier, in dBc, from a Hann-windowed FFT.

    The window [start, stop] must hold a whole number of offset periods so that both tones fall on bins.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    span = stop - start
    periods = span * offset
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 2:
        raise MeasureError(f"the window holds {periods:.4f} offset periods, not a whole number of two or more")
    if start < t[0] or stop > t[-1]:
        raise MeasureError("the FFT window lies outside the waveform")
    step = step or 1 / (carrier * 64)
    points = int(round(span / step))
    grid = start + np.arange(points) * span / points
    samples = np.interp(grid, t, v)
    samples = samples - samples.mean()
    spectrum = np.abs(np.fft.rfft(samples * np.hanning(points)))
    bin_width = 1 / span

    def tone(frequency):
        index = int(round(frequency / bin_width))
        if index + 1 >= spectrum.size:
            raise MeasureError(f"{frequency:g} Hz lies above the sampled band")
        return spectrum[index - 1:index + 2].max()

    level = tone(carrier)
    if level <= 0:
        raise MeasureError("no carrier in the window")
    return 20 * np.log10(max(tone(carrier - offset), tone(carrier + offset)) / level)


def longest_run(decisions):
    """Length of the longest run of equal values."""
    decisions = np.asarray(decisions)
    if decisions.size == 0:
        raise MeasureError("no decisions")
    changes = np.nonzero(np.diff(decisions) != 0)[0]
    bounds = np.concatenate(([-1], changes, [decisions.size - 1]))
    return int(np.diff(bounds).max())


def lock_state(errors, decisions, counts, codes, normal, window=16, spread_max=3e-12, offset_max=15e-12,
               run_max=8, divide=32, code_max=63):
    """Whether the last `window` reference cycles are locked, and why not.

    Locked means the logic at its normal gains, every phase error within spread_max of the window's mean,
    that mean within offset_max of zero, no run of equal decisions longer than run_max, a count of
    `divide` every cycle and the tracking code never at an end.
    """
    arrays = [np.asarray(a) for a in (errors, decisions, counts, codes, normal)]
    if len({a.size for a in arrays}) != 1:
        raise MeasureError("errors, decisions, counts, codes and gains must be equal arrays")
    if arrays[0].size < window:
        raise MeasureError(f"fewer than {window} cycles to judge lock")
    errors, decisions, counts, codes, normal = (a[-window:] for a in arrays)
    errors = errors.astype(float)
    reasons = []
    if not np.all(normal):
        reasons.append(f"{int(np.sum(~normal.astype(bool)))} cycles not at normal gains")
    mean = errors.mean()
    spread = np.abs(errors - mean).max()
    if spread > spread_max:
        reasons.append(f"phase error {spread * 1e12:.2f} ps from its mean")
    if abs(mean) > offset_max:
        reasons.append(f"mean phase error {mean * 1e12:.2f} ps")
    if longest_run(decisions) > run_max:
        reasons.append(f"a run of {longest_run(decisions)} equal decisions")
    if np.any(counts != divide):
        reasons.append(f"counts {sorted(set(counts.tolist()))}")
    if np.any((codes <= 0) | (codes >= code_max)):
        reasons.append("tracking code at an end")
    return not reasons, reasons


def correction_sign_ok(errors, decisions, threshold, dead_zone=2e-12):
    """Whether each decision has the sign of the phase error against the threshold, and the error shrank.

    Only decisions taken with the error more than dead_zone from the threshold are judged. late (1) must
    come with an error above the threshold. The error's distance from the threshold must end smaller than
    it started, so the corrections that followed those decisions had the right sign.
    """
    errors, decisions = np.asarray(errors, float), np.asarray(decisions)
    if errors.size != decisions.size or errors.size < 3:
        raise MeasureError("errors and decisions must be equal arrays of three or more cycles")
    offset = errors - threshold
    clear = np.abs(offset) > dead_zone
    if not clear[0]:
        raise MeasureError(f"the first phase error lies within {dead_zone * 1e12:g} ps of the threshold")
    if not np.all(decisions[clear] == (offset[clear] > 0)):
        return False
    return bool(abs(offset[-1]) < abs(offset[0]))


def walk_threshold(errors, decisions):
    """Phase error at which the decision flips while the error walks one way, from one cycle to the next.

    The midpoint of the two cycles around the flip. The decisions must flip once, from the side the walk
    starts on, and late (1) must lie above the flip.
    """
    errors, decisions = np.asarray(errors, float), np.asarray(decisions)
    if errors.size != decisions.size or errors.size < 3:
        raise MeasureError("errors and decisions must be equal arrays of three or more cycles")
    steps = np.diff(errors)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError("the phase error does not walk one way")
    flips = np.nonzero(np.diff(decisions) != 0)[0]
    if flips.size != 1:
        raise MeasureError(f"the decision flips {flips.size} times in the walk, not once")
    index = flips[0]
    rising = steps[0] > 0
    if decisions[index + 1] != int(rising):
        raise MeasureError("late lies below the flip: the decision has the wrong sign")
    return float((errors[index] + errors[index + 1]) / 2)


def mean_power(t, current, volts, start, stop):
    """Mean power (W) drawn over [start, stop] by a supply of fixed volts, from its current into the circuit."""
    t, current = np.asarray(t, float), np.asarray(current, float)
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasureError("the power window lies outside the waveform")
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(grid, t, current)
    return volts * np.trapezoid(values, grid) / (stop - start)


# DRIVERS

def rail_resistance(voltage, current, rail):
    """Output resistance (ohm) of a driver held at a rail, from a DC sweep of a source on its output.

    current is ngspice's i() of that source, from the output to ground, so it falls as the forced
    voltage rises. The sweep must bracket the rail and the driver's own level, where no current flows.
    """
    voltage, current = np.asarray(voltage, float), np.asarray(current, float)
    if voltage.shape != current.shape or voltage.size < 3 or not np.all(np.isfinite(voltage)) \
            or not np.all(np.isfinite(current)):
        raise MeasureError("a rail resistance needs three or more finite points of voltage and current")
    if not np.all(np.diff(voltage) > 0) or not voltage[0] < rail < voltage[-1]:
        raise MeasureError(f"the sweep must rise through the rail at {rail:g} V")
    slope = np.polyfit(voltage, current, 1)[0]
    if not slope < 0:
        raise MeasureError("the driver's current does not fall as its output rises, so it does not drive")
    if not current[-1] < 0 < current[0]:
        raise MeasureError(f"the driver's own level lies outside the sweep around {rail:g} V")
    return float(-1 / slope)


# DCO TUNING FIGURES

def band_overlap_pct(tops, bottoms):
    """Smallest overlap of adjacent PVT bands as a share of the PVT step, and every overlap.

    tops[k] and bottoms[k] are band k's highest and lowest frequencies, and a higher code is a lower
    band. The step comes from a straight-line fit of 1/f^2 (the tank capacitance) against the code,
    so a misordered bit shows as a gap against the step that the bank should have.
    """
    tops, bottoms = np.asarray(tops, float), np.asarray(bottoms, float)
    if tops.shape != bottoms.shape or tops.size < 3:
        raise MeasureError("need equal lists of three or more band tops and bottoms")
    if np.any(bottoms >= tops):
        raise MeasureError("a band's bottom lies above its top")
    codes = np.arange(tops.size)
    slope, offset = np.polyfit(codes, tops ** -2.0, 1)
    if slope <= 0:
        raise MeasureError("the band tops do not fall with the PVT code")
    fitted = (offset + slope * codes) ** -0.5
    overlaps = (tops[1:] - bottoms[:-1]) / (fitted[:-1] - fitted[1:]) * 100
    return float(overlaps.min()), overlaps


def tracking_lsb_ppm(high, low, steps=63):
    """Mean tracking step between the codes of frequencies high (code 0) and low (code steps), in ppm."""
    if not high > low > 0:
        raise MeasureError(f"code 0 must give the higher frequency: {high:g} and {low:g}")
    return (high - low) / steps / ((high + low) / 2) * 1e6


def trap_law_error_ppm(f50, f100, f200):
    """Largest deviation, in ppm, of the measured shifts at 50 and 100 steps a cycle from (wh)^2/12.

    Trapezoidal integration runs an LC tank slow by (wh)^2/12, so the shift from 200 steps to N steps
    is (2 pi)^2/12 (1/N^2 - 1/200^2).
    """
    if min(f50, f100, f200) <= 0:
        raise MeasureError("frequencies must be positive")
    law = (2 * np.pi) ** 2 / 12
    shifts = {50: (f200 - f50) / f200, 100: (f200 - f100) / f200}
    return max(abs(shift - law * (1 / n ** 2 - 1 / 200 ** 2)) for n, shift in shifts.items()) * 1e6


def read_raw_binary(path, names=None):
    """Every vector of an ngspice binary raw file with one real plot, keyed by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no raw file {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no binary section")
    lines = data[:marker].decode(errors="replace").split("\n")
    fields, variables = {}, []
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            variables = [words.split() for words in lines[index + 1:] if words.strip()]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count") from None
    if fields.get("Flags", "real").split()[0] != "real":
        raise MeasureError(f"{path}: only real plots are read")
    if len(variables) != count or any(len(words) < 2 for words in variables):
        raise MeasureError(f"{path}: garbled variable list")
    body = data[marker + len(b"Binary:\n"):]
    if points < 2 or len(body) != points * count * 8:
        raise MeasureError(f"{path}: {len(body)} bytes where {points} points of {count} vectors need {points * count * 8}")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value that is not finite")
    columns = {}
    for column, words in enumerate(variables):
        name = words[1].lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        columns[name] = table[:, column]
    if "time" not in columns or np.any(np.diff(columns["time"]) <= 0):
        raise MeasureError(f"{path}: no rising time vector")
    for name in names or []:
        if name.lower() not in columns:
            raise MeasureError(f"{path}: no vector {name}")
    return columns


# SETTLED OSCILLATION

def _record(t, *waves, least=4):
    t = np.asarray(t, float)
    arrays = [np.asarray(w, float) for w in waves]
    if t.ndim != 1 or t.size < least or any(a.shape != t.shape for a in arrays):
        raise MeasureError(f"time and waveforms must be equal arrays of {least} or more samples")
    if not all(np.all(np.isfinite(a)) for a in [t] + arrays):
        raise MeasureError("a sample that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not rise")
    return t, arrays


def fine_crossings(t, v, level=0.0):
    """Rising crossings of level, each placed by a cubic through the four samples around it.

    A straight line between two samples misplaces the crossing of a wave with harmonics by a few
    per cent of the step, which beats with the step's phase and reads as frequency drift.
    """
    t, (v,) = _record(t, v)
    v = v - level
    index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    index = index[(index >= 1) & (index <= v.size - 3)]
    if index.size == 0:
        return np.zeros(0)
    span = t[index + 1] - t[index]
    x = (t[index[:, None] + np.arange(-1, 3)] - t[index, None]) / span[:, None]
    y = v[index[:, None] + np.arange(-1, 3)]
    coefficients = np.linalg.solve(x[:, :, None] ** np.arange(4), y[:, :, None])[:, :, 0]
    root = -y[:, 1] / (y[:, 2] - y[:, 1])
    for _ in range(6):
        value = sum(coefficients[:, k] * root ** k for k in range(4))
        slope = sum(k * coefficients[:, k] * root ** (k - 1) for k in range(1, 4))
        root = np.clip(root - value / np.where(slope > 0, slope, np.inf), 0.0, 1.0)
    return t[index] + root * span


def window_frequency(edges, start, stop, least=8):
    """Frequency from a straight-line fit of the rising edges in [start, stop] against their count,
    and the relative difference of the fits over the second and the first half of those edges."""
    edges = np.asarray(edges, float)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < least:
        raise MeasureError(f"only {edges.size} rising edges between {start:g} s and {stop:g} s, {least} needed")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges do not rise")

    def fitted(part):
        return 1 / np.polyfit(np.arange(part.size), part, 1)[0]

    middle = edges.size // 2
    first, second = fitted(edges[:middle + 1]), fitted(edges[middle:])
    return float(fitted(edges)), float(second / first - 1)


def grid_window_frequencies(edges, samples, spans, harmonics=3, least=8, distinct=0.3):
    """Frequency of each window in spans, from one least-squares fit of the rising edges in all of them.

    Each window has its own phase and period. The edges also share an error that is periodic in their
    position within the simulator's time step, the fixed step beating with the period, and that error
    is fitted as sine and cosine terms of the position. A term that varies too little within the
    windows (less than distinct of its spread) can't be told from a window's phase or period, because
    the period is then close to a simple fraction of the step, and it is left out.
    """
    edges, samples = np.asarray(edges, float), np.asarray(samples, float)
    if edges.ndim != 1 or samples.ndim != 1 or samples.size < 2:
        raise MeasureError("edges and samples must be arrays, with two or more samples")
    if not np.all(np.isfinite(edges)) or not np.all(np.isfinite(samples)):
        raise MeasureError("an edge or a sample time that is not finite")
    if np.any(np.diff(samples) <= 0) or np.any(np.diff(edges) <= 0):
        raise MeasureError("edges and sample times must rise")
    try:
        spans = [(float(start), float(stop)) for start, stop in spans]
    except (TypeError, ValueError):
        raise MeasureError("spans must be (start, stop) pairs") from None
    if not spans or any(stop <= start for start, stop in spans) \
            or any(later[0] < earlier[1] for earlier, later in zip(spans, spans[1:])):
        raise MeasureError("spans must be one or more windows in time order that do not overlap")
    if edges.size and (edges[0] < samples[0] or edges[-1] >= samples[-1]):
        raise MeasureError("an edge lies outside the sample times")

    # WINDOW LINES
    parts = []
    for start, stop in spans:
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < least:
            raise MeasureError(f"only {inside.size} rising edges between {start:g} s and {stop:g} s, {least} needed")
        before = np.searchsorted(samples, inside, side="right") - 1
        position = (inside - samples[before]) / (samples[before + 1] - samples[before])
        parts.append((inside, position))
    period = float(np.median(np.concatenate([np.diff(inside) for inside, _ in parts])))
    lines = np.zeros((sum(inside.size for inside, _ in parts), 2 * len(parts)))
    times, positions, counts, row = [], [], [], 0
    for index, (inside, position) in enumerate(parts):
        count = np.arange(inside.size) - (inside.size - 1) / 2
        lines[row:row + inside.size, 2 * index] = 1.0
        lines[row:row + inside.size, 2 * index + 1] = count
        times.append((inside - inside.mean()) / period)
        positions.append(position)
        counts.append(count)
        row += inside.size
    times, positions = np.concatenate(times), np.concatenate(positions)
    bounds = np.cumsum([0] + [count.size for count in counts])

    # GRID TERMS
    terms = []
    for order in range(1, harmonics + 1):
        for wave in (np.sin, np.cos):
            column = wave(2 * np.pi * order * positions)
            left = []
            for count, start, stop in zip(counts, bounds[:-1], bounds[1:]):
                part = column[start:stop] - column[start:stop].mean()
                left.append(part - count * (part @ count) / (count @ count))
            spread = np.std(column)
            if spread > 0 and np.std(np.concatenate(left)) >= distinct * spread:
                terms.append(column)
    design = np.column_stack([lines] + terms) if terms else lines
    coefficients = np.linalg.lstsq(design, times, rcond=None)[0]
    periods = coefficients[1:2 * len(parts):2] * period
    if not np.all(periods > 0):
        raise MeasureError("a window's fitted period is not positive")
    return 1 / periods


def cycle_envelope(t, v, edges):
    """Half the peak-to-peak of v over each whole cycle between successive edges, and the cycles' mid times."""
    t, (v,) = _record(t, v)
    edges = np.asarray(edges, float)
    edges = edges[(edges >= t[0]) & (edges <= t[-1])]
    if edges.size < 2:
        raise MeasureError("fewer than two edges, so no whole cycle")
    bounds = np.searchsorted(t, edges)
    cycles = [(a, b, (low + high) / 2) for a, b, low, high in zip(bounds[:-1], bounds[1:], edges[:-1], edges[1:]) if b - a >= 2]
    if not cycles:
        raise MeasureError("no cycle holds two samples")
    middles = np.array([middle for _, _, middle in cycles])
    return middles, np.array([np.ptp(v[a:b]) / 2 for a, b, _ in cycles])


def sustained_envelope(middles, envelope, window, start=None, growth=100.0, hold=0.01):
    """Mean envelope over the window of an oscillation that sustains itself.

    The envelope's means over the window's two halves must agree within hold, so a ring that decays
    (or still grows) fails. Given start, the envelope must also have grown since then: its smallest
    cycle between start and the window must lie below the settled envelope by the factor growth,
    because a kicked tank rings at full size for several nanoseconds even when the core can't
    sustain it.
    """
    middles, envelope = np.asarray(middles, float), np.asarray(envelope, float)
    if middles.shape != envelope.shape or not np.all(np.isfinite(envelope)):
        raise MeasureError("cycle times and envelope must be equal finite arrays")
    inside = envelope[(middles >= window[0]) & (middles <= window[1])]
    if inside.size < 4:
        raise MeasureError(f"only {inside.size} whole cycles in the window, 4 needed")
    half = inside.size // 2
    first, second = inside[:half].mean(), inside[-half:].mean()
    if first <= 0 or abs(second / first - 1) > hold:
        trend = "decays" if second < first else "grows"
        raise MeasureError(f"the envelope {trend} by {abs(second / first - 1) * 100:.2f} % across the window, "
                           f"{hold * 100:g} % allowed, so the oscillation has not settled")
    settled = float(inside.mean())
    if start is not None:
        early = envelope[(middles >= start) & (middles < window[0])]
        if early.size == 0:
            raise MeasureError("no cycles between the start and the window, so no growth shows")
        if early.min() * growth > settled:
            raise MeasureError(f"the envelope did not grow: {early.min() * 1e3:.3g} mV at least after the start "
                               f"against {settled * 1e3:.3g} mV settled, a factor of {growth:g} needed")
    return settled


def swing_per_side(t, p, n, edges, window, least=4):
    """Smallest half peak-to-peak of either tank node over the whole cycles in the window."""
    t, (p, n) = _record(t, p, n)
    edges = np.asarray(edges, float)
    edges = edges[(edges >= window[0]) & (edges <= window[1])]
    if edges.size < least + 1 or edges[0] < t[0] or edges[-1] > t[-1]:
        raise MeasureError(f"fewer than {least} whole cycles of record in the window")
    bounds = np.searchsorted(t, edges)
    if np.any(np.diff(bounds) < 4):
        raise MeasureError("a cycle in the window holds fewer than four samples")
    return float(min(min(np.ptp(p[a:b]), np.ptp(n[a:b])) for a, b in zip(bounds[:-1], bounds[1:])) / 2)


def start_time(middles, envelope, start, settled, share=0.9):
    """Time from start to the first cycle whose envelope reaches share of the settled envelope."""
    middles, envelope = np.asarray(middles, float), np.asarray(envelope, float)
    if middles.shape != envelope.shape or middles.size == 0:
        raise MeasureError("cycle times and envelope must be equal arrays of one or more cycles")
    if not settled > 0:
        raise MeasureError("the settled envelope must be positive")
    reached = np.nonzero((middles >= start) & (envelope >= share * settled))[0]
    if reached.size == 0:
        raise MeasureError(f"the envelope never reached {share * 100:g} % of its settled value")
    return float(middles[reached[0]] - start)


def binary_steps_ppm(frequencies, width):
    """Every single step k to k+1 of a binary bank's code, in ppm of frequency (positive when it falls).

    frequencies holds code 0 and each bit alone. Capacitance adds, so the loads (f(0)/f)^2 - 1 of the
    bits are summed to place every code.
    """
    needed = [0] + [1 << bit for bit in range(width)]
    missing = [code for code in needed if code not in frequencies]
    if missing:
        raise MeasureError(f"no frequency at codes {missing}")
    values = np.array([frequencies[code] for code in needed], float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("frequencies must be positive")
    loads = (values[0] / values[1:]) ** 2 - 1
    codes = np.arange(1 << width)
    bits = (codes[:, None] >> np.arange(width)) & 1
    placed = values[0] / np.sqrt(1 + bits @ loads)
    return (placed[:-1] - placed[1:]) / ((placed[:-1] + placed[1:]) / 2) * 1e6


def repeated_step_ppm(windows, least=4):
    """Step from code k to k+1, in ppm of frequency (positive when it falls), its scatter and its
    error, from a record of windows that alternate between the two codes.

    windows holds (code, frequency) in time order, an even number of them so that each code has as
    many windows as the other. Every window but the two ends is set against the mean of its two
    neighbours, which removes a constant, a linear and, over the whole record, a quadratic drift.
    The step is the mean of those differences and the scatter their standard deviation. The error
    is the step's standard error for windows with independent errors, whose size is read from the
    scatter (a difference against two neighbours has 1.5 times the window's variance).
    """
    try:
        codes = [int(code) for code, _ in windows]
        values = np.array([frequency for _, frequency in windows], float)
    except (TypeError, ValueError):
        raise MeasureError("windows must be (code, frequency) pairs") from None
    if len(codes) < least or len(codes) % 2:
        raise MeasureError(f"{len(codes)} windows: an even number of {least} or more is needed")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("frequencies must be positive")
    low = min(codes)
    if set(codes) != {low, low + 1}:
        raise MeasureError(f"the record must hold two adjacent codes, not {sorted(set(codes))}")
    if any(a == b for a, b in zip(codes, codes[1:])):
        raise MeasureError("the codes do not alternate, so a window is missing")
    ppm = (values / values.mean() - 1) * 1e6
    sign = np.where(np.array(codes) == low, 1.0, -1.0)
    differences = sign[1:-1] * (ppm[1:-1] - (ppm[:-2] + ppm[2:]) / 2)
    count = differences.size
    weights = np.zeros(ppm.size)
    for index in range(1, ppm.size - 1):
        weights[index - 1:index + 2] += np.array([-0.5, 1.0, -0.5]) * sign[index] / count
    scatter = float(np.std(differences, ddof=1))
    error = scatter / np.sqrt(1.5) * float(np.sqrt(np.sum(weights ** 2)))
    return float(differences.mean()), scatter, error
