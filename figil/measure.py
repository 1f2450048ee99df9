"""Clock figures measured from ngspice waveforms."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

DIRECTIONS = ("rising", "falling", "both")


class MeasurementError(ValueError):
    pass


# waveform files

def read_waves(path, names=None, min_rows=2):
    """Vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns {"time": array, name: array, ...} for the names asked for, or for every vector when names is None.
    A name matches its header entry regardless of case, and a bare node name also matches v(node).
    Lines starting with '#' are allowed above the header line only.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None

    first = 0
    while first < len(lines) and lines[first].lstrip().startswith("#"):
        first += 1
    if first == len(lines) or not lines[first].strip():
        raise MeasurementError(f"{path}: no header line of vector names")
    header = lines[first].split()
    if header[0].lower() != "time":
        raise MeasurementError(f"{path}: the first vector is {header[0]!r}, not time")
    lowered = [name.lower() for name in header]
    repeated = sorted({name for name in lowered if lowered.count(name) > 1})
    if repeated:
        raise MeasurementError(f"{path}: the header names {', '.join(repeated)} more than once")

    # table
    fields = []
    for number, line in enumerate(lines[first + 1:], start=first + 2):
        row = line.split()
        if len(row) != len(header):
            raise MeasurementError(f"{path}, line {number}: {len(row)} values where the header names {len(header)}")
        fields.extend(row)
    rows = len(fields) // len(header)
    if rows < min_rows:
        raise MeasurementError(f"{path}: {rows} rows of data, at least {min_rows} needed")
    try:
        table = np.array(fields, dtype=float).reshape(rows, len(header))
    except ValueError:
        for number, line in enumerate(lines[first + 1:], start=first + 2):
            for word in line.split():
                try:
                    float(word)
                except ValueError:
                    raise MeasurementError(f"{path}, line {number}: {word!r} is not a number") from None
        raise

    bad = ~np.isfinite(table)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasurementError(f"{path}, line {first + 2 + row}: {header[column]} is {table[row, column]}")
    steps = np.diff(table[:, 0])
    if (steps <= 0).any():
        row = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise MeasurementError(f"{path}, line {first + 2 + row}: time {table[row, 0]:.9e} does not increase")

    # names
    columns = {name: index for index, name in enumerate(lowered)}
    if names is None:
        return {name: table[:, index] for index, name in enumerate(header)}
    waves = {"time": table[:, 0]}
    for name in names:
        key = name.lower()
        index = columns.get(key, columns.get(f"v({key})"))
        if index is None:
            raise MeasurementError(f"{path}: no vector {name!r} (the file has {' '.join(header[1:])})")
        waves[name] = table[:, index]
    return waves


# edges

def edges(time, signal, threshold, direction="rising"):
    """Times at which a sampled signal crosses a threshold, by linear interpolation between samples."""
    if direction not in DIRECTIONS:
        raise MeasurementError(f"direction {direction!r} is not one of {', '.join(DIRECTIONS)}")
    time = _samples(time, "time")
    signal = _samples(signal, "signal")
    if signal.size != time.size:
        raise MeasurementError(f"the signal has {signal.size} samples and the time {time.size}")
    if (np.diff(time) <= 0).any():
        raise MeasurementError("time does not increase")

    above = signal >= threshold
    change = np.flatnonzero(above[1:] != above[:-1])
    if direction == "rising":
        change = change[above[change + 1]]
    elif direction == "falling":
        change = change[~above[change + 1]]
    before, after = signal[change], signal[change + 1]
    share = (threshold - before) / (after - before)
    return time[change] + share * (time[change + 1] - time[change])


def differential_edges(time, positive, negative, direction="rising"):
    """Crossings of positive - negative through zero; rising is positive going above negative."""
    positive = _samples(positive, "positive")
    negative = _samples(negative, "negative")
    if positive.size != negative.size:
        raise MeasurementError(f"the pair has {positive.size} and {negative.size} samples")
    return edges(time, positive - negative, 0.0, direction)


# window of whole reference cycles

@dataclass(frozen=True, eq=False)
class Window:
    reference: np.ndarray

    @property
    def start(self):
        return float(self.reference[0])

    @property
    def stop(self):
        return float(self.reference[-1])

    @property
    def cycles(self):
        return self.reference.size - 1

    @property
    def period(self):
        return (self.stop - self.start) / self.cycles

    def describe(self):
        return f"the window {self.start * 1e9:.3f} to {self.stop * 1e9:.3f} ns"


def reference_window(reference_edges, start=None, stop=None, cycles=None):
    """The reference edges from start to stop (inclusive), or the last `cycles` cycles that end by stop."""
    reference = _edge_times(reference_edges, "reference")
    low = -math.inf if start is None else start
    high = math.inf if stop is None else stop
    inside = reference[(reference >= low) & (reference <= high)]
    if cycles is not None:
        if cycles < 1:
            raise MeasurementError(f"a window of {cycles} reference cycles")
        if inside.size < cycles + 1:
            raise MeasurementError(f"{inside.size} reference edges where {cycles} cycles need {cycles + 1}")
        inside = inside[-(cycles + 1):]
    if inside.size < 2:
        raise MeasurementError(f"{inside.size} reference edges in the window, at least two needed")
    return Window(inside)


# frequency and drift

@dataclass(frozen=True)
class Frequency:
    hz: float
    error_ppm: float


def frequency(output_edges, window, target_hz):
    """Mean frequency over the window and its error against target_hz (positive when fast).

    It is counted from the first output edge at or after the window start to the first at or after its stop,
    so in lock both ends sit at the same point of the reference cycle and the modulation cancels.
    """
    span = _covering(output_edges, window, "output")
    hz = (span.size - 1) / (span[-1] - span[0])
    return Frequency(hz, (hz / target_hz - 1) * 1e6)


@dataclass(frozen=True, eq=False)
class Drift:
    drift_ps: float
    mean_offset_ps: float
    offsets: np.ndarray


def drift(window, divider_edges):
    """Divider edge less reference edge at every reference edge of the window (positive when the divider lags).

    drift_ps is the largest offset less the smallest. Each reference edge must have exactly one divider edge
    within half a reference period and no divider edge may fall between two matches.
    """
    divider = _edge_times(divider_edges, "divider")
    if divider.size == 0:
        raise MeasurementError("the divider has no edges")
    reference = window.reference

    after = np.clip(np.searchsorted(divider, reference), 0, divider.size - 1)
    before = np.clip(after - 1, 0, divider.size - 1)
    nearer = np.where(np.abs(divider[after] - reference) < np.abs(reference - divider[before]), after, before)
    offsets = divider[nearer] - reference

    far = np.flatnonzero(np.abs(offsets) > window.period / 2)
    if far.size:
        edge = reference[far[0]]
        raise MeasurementError(f"no divider edge within half a reference period of the reference edge at {edge * 1e9:.3f} ns")
    skipped = np.flatnonzero(np.diff(nearer) != 1)
    if skipped.size:
        edge = reference[skipped[0]]
        count = nearer[skipped[0] + 1] - nearer[skipped[0]]
        raise MeasurementError(f"{count} divider edges in the reference cycle from {edge * 1e9:.3f} ns, one expected")
    return Drift(float(np.ptp(offsets)) * 1e12, float(offsets.mean()) * 1e12, offsets)


# spur and period jitter

@dataclass(frozen=True)
class Spur:
    dbc: float
    harmonics: dict
    amplitudes: dict
    frequency_hz: float


def reference_spur(output_edges, window):
    """Sidebands at f_out +- k f_ref from the timing error of the output edges, in dBc.

    An ideal clock (offset and period) and a sine and cosine at each harmonic k f_ref up to f_out / 2 are
    fitted together by least squares on edge number, so a periodic error over whole cycles is fitted exactly.
    A timing error of amplitude x_k gives 20 log10(pi f_out x_k) for each sideband of small modulation.
    Timing modulation alone puts equal sidebands at f_out - k f_ref and f_out + k f_ref, so dbc, the level
    at f_out +- f_ref, is also the larger of that pair. harmonics (dBc) and amplitudes (seconds) are keyed
    by k. A harmonic at exactly f_out / 2 is fitted by its cosine alone, because its sine is zero at every edge.
    """
    if window.cycles < 2:
        raise MeasurementError(f"{window.describe()} has {window.cycles} reference cycle, the spur needs two")
    times = _covering(output_edges, window, "output")[:-1] - window.start
    number = np.arange(times.size, dtype=float)
    period = np.polyfit(number, times, 1)[0]
    ratio = window.period / period
    top = math.floor(ratio / 2 + 1e-3)
    if top < 1:
        raise MeasurementError(f"the output runs at {ratio:.3f} times the reference, so no harmonic lies below f_out / 2")

    # ideal clock and harmonics
    # A line fit alone is pulled by a sawtooth, so the harmonic phases are set again from the period of
    # the joint fit, three times over.
    for _ in range(3):
        phase = 2 * np.pi * (number * period) / window.period
        columns, terms = [np.ones_like(number), number], []
        for harmonic in range(1, top + 1):
            columns.append(np.cos(harmonic * phase))
            if abs(2 * harmonic - ratio) > 1e-3:
                columns.append(np.sin(harmonic * phase))
                terms.append((harmonic, len(columns) - 2, len(columns) - 1))
            else:
                terms.append((harmonic, len(columns) - 1, None))
        if times.size <= len(columns):
            raise MeasurementError(f"{times.size} output edges in {window.describe()} for {len(columns)} fitted terms")
        solution = np.linalg.lstsq(np.column_stack(columns), times, rcond=None)[0]
        period = solution[1]

    f_out = 1 / period
    amplitudes, harmonics = {}, {}
    for harmonic, cosine, sine in terms:
        amplitude = math.hypot(solution[cosine], 0.0 if sine is None else solution[sine])
        amplitudes[harmonic] = amplitude
        harmonics[harmonic] = 20 * math.log10(math.pi * f_out * amplitude) if amplitude > 0 else -math.inf
    return Spur(harmonics[1], harmonics, amplitudes, f_out)


def period_jitter(output_edges, window):
    """Largest less smallest period, in ps, of the periods that start in the window."""
    periods = np.diff(_covering(output_edges, window, "output"))
    if periods.size < 2:
        raise MeasurementError(f"{periods.size} output period in {window.describe()}, at least two needed")
    return float(np.ptp(periods)) * 1e12


# narrowest pulse

@dataclass(frozen=True)
class Pulse:
    percent: float
    width_s: float
    output: str
    level: str
    time_s: float


def narrowest_pulse(outputs, window, nominal_hz):
    """Narrowest high or low pulse over the window among {name: (rising edges, falling edges)}.

    Every pulse bounded by two edges that overlaps the window counts. percent is its width against the half
    period at nominal_hz, time_s the edge that begins it.
    """
    if not outputs:
        raise MeasurementError("no outputs given")
    half = 0.5 / nominal_hz
    found = {}
    for name, (rising, falling) in outputs.items():
        rising = _edge_times(rising, f"{name} rising")
        falling = _edge_times(falling, f"{name} falling")
        times = np.concatenate([rising, falling])
        high = np.concatenate([np.ones(rising.size, bool), np.zeros(falling.size, bool)])
        order = np.argsort(times, kind="stable")
        times, high = times[order], high[order]
        if (high[1:] == high[:-1]).any():
            at = times[1:][high[1:] == high[:-1]][0]
            raise MeasurementError(f"{name}: two edges of the same direction in a row at {at * 1e9:.3f} ns")

        widths = np.diff(times)
        overlap = np.flatnonzero((times[1:] > window.start) & (times[:-1] < window.stop))
        if overlap.size == 0:
            raise MeasurementError(f"{name} has no whole pulse in {window.describe()}")
        index = overlap[np.argmin(widths[overlap])]
        found[name] = Pulse(100 * widths[index] / half, float(widths[index]), name,
                            "high" if high[index] else "low", float(times[index]))

    name, _ = worst({name: pulse.percent for name, pulse in found.items()}, "min")
    return found[name]


# quadrature

@dataclass(frozen=True, eq=False)
class Spacing:
    errors_deg: np.ndarray
    errors_ps: np.ndarray
    period_s: float
    cycles: int


def quadrature(phases, start=None, stop=None):
    """Error of each spacing of four phases from a quarter period, averaged over whole cycles.

    phases holds the edge times of the 0, 90, 180 and 270 degree phases. A cycle runs from one 0 degree
    edge to the next, both within start and stop, and must hold exactly one edge of each later phase, in
    that order. The errors are of the 0-90, 90-180, 180-270 and 270-360 spacings, positive when a
    spacing is longer than a quarter period.
    """
    if len(phases) != 4:
        raise MeasurementError(f"{len(phases)} phases given, four needed")
    trains = [_edge_times(edges, f"{90 * k} degree") for k, edges in enumerate(phases)]
    low = -math.inf if start is None else start
    high = math.inf if stop is None else stop
    zero = trains[0][(trains[0] >= low) & (trains[0] <= high)]
    if zero.size < 2:
        raise MeasurementError(f"{zero.size} edges of the 0 degree phase in the window, at least two needed")

    # one edge of each phase in every cycle
    rows = [zero[:-1]]
    for k, train in enumerate(trains[1:], start=1):
        first = np.searchsorted(train, zero[:-1], "right")
        count = np.searchsorted(train, zero[1:], "left") - first
        wrong = np.flatnonzero(count != 1)
        if wrong.size:
            cycle = wrong[0]
            raise MeasurementError(f"{count[cycle]} edges of the {90 * k} degree phase in the cycle from "
                                   f"{zero[cycle] * 1e9:.3f} ns, one expected")
        rows.append(train[first])
    rows.append(zero[1:])
    spacings = np.diff(np.vstack(rows), axis=0)
    backwards = np.argwhere(spacings <= 0)
    if backwards.size:
        index, cycle = backwards[0]
        raise MeasurementError(f"the {90 * (index + 1) % 360} degree edge does not follow the {90 * index} degree edge "
                               f"in the cycle from {zero[cycle] * 1e9:.3f} ns")

    periods = zero[1:] - zero[:-1]
    degrees = 360 * spacings / periods - 90
    picoseconds = (spacings - periods / 4) * 1e12
    return Spacing(degrees.mean(axis=1), picoseconds.mean(axis=1), float(periods.mean()), int(periods.size))


def delay(inputs, outputs, start=None, stop=None):
    """Mean time from each input edge within start and stop to the first output edge after it.

    Every such input edge must be answered by an output edge before the next input edge.
    """
    inputs = _edge_times(inputs, "input")
    outputs = _edge_times(outputs, "output")
    low = -math.inf if start is None else start
    high = math.inf if stop is None else stop
    chosen = np.flatnonzero((inputs >= low) & (inputs <= high))
    if chosen.size == 0:
        raise MeasurementError("no input edge in the window")
    answer = np.searchsorted(outputs, inputs[chosen], "right")
    if answer[-1] >= outputs.size:
        raise MeasurementError(f"no output edge after the input edge at {inputs[chosen[-1]] * 1e9:.3f} ns")
    following = np.append(inputs, math.inf)[chosen + 1]
    late = np.flatnonzero(outputs[answer] >= following)
    if late.size:
        raise MeasurementError(f"no output edge between the input edge at {inputs[chosen[late[0]]] * 1e9:.3f} ns and the next")
    return float((outputs[answer] - inputs[chosen]).mean())


# injection pull

def injected_rest(offsets_s, beta):
    """The offset at which injection alone holds the divider, from the offsets of a run with the pump off, and
    the largest part of a move that the pulls toward it leave unexplained. Each pulse moves the offset by beta
    times its distance from the rest, so the rest is the mean offset plus the mean move over beta."""
    offsets = np.asarray(offsets_s, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 or not np.isfinite(offsets).all():
        raise MeasurementError("the rest needs at least two finite offsets")
    if not (math.isfinite(beta) and beta > 0):
        raise MeasurementError(f"the injection share is {beta}")
    rest = float(np.mean(offsets[:-1]) + np.mean(np.diff(offsets)) / beta)
    unexplained = np.diff(offsets) + beta * (offsets[:-1] - rest)
    return rest, float(np.max(np.abs(unexplained)))


@dataclass(frozen=True, eq=False)
class Pull:
    expected_s: np.ndarray
    measured_s: np.ndarray
    ratios: np.ndarray
    worst_ratio: float
    ok: bool


def injection_pull(offsets_s, beta_at, rest_s, drift_s, edges=3):
    """The first moves of a run that starts off its injected rest with the pump held off, against the pulls
    that injection alone gives.

    offsets_s holds the divider's offset at each reference edge, and move k is offsets_s[k + 1] - offsets_s[k].
    Its expected value is -beta(e) e with e = offsets_s[k] - rest_s, and beta_at(e) is the injection share at
    that distance, as Fit.injection_share gives it.

    ok holds when each of the first `edges` moves has the sign of its expected move and lies between 0.5 and
    1.5 times it, widened by |drift_s| on both sides for the placing error. worst_ratio is the
    measured/expected ratio farthest from one.
    """
    if isinstance(edges, bool) or not isinstance(edges, (int, np.integer)) or edges < 1:
        raise MeasurementError(f"{edges!r} moves to judge, at least one needed")
    offsets = np.asarray(offsets_s, dtype=float)
    if offsets.ndim != 1:
        raise MeasurementError("the offsets must be a 1-D array")
    if offsets.size < edges + 1:
        raise MeasurementError(f"{offsets.size} offsets for {edges} moves, at least {edges + 1} needed")
    offsets = offsets[:edges + 1]
    if not np.isfinite(offsets).all():
        raise MeasurementError("the offsets have a value that is not finite")
    for name, value in (("rest", rest_s), ("drift", drift_s)):
        if not math.isfinite(value):
            raise MeasurementError(f"the {name} is {value}")

    # expected and measured moves
    errors = offsets[:-1] - rest_s
    shares = np.array([beta_at(float(error)) for error in errors], dtype=float)
    if not np.isfinite(shares).all():
        raise MeasurementError("the injection share is not finite at every offset")
    expected = -shares * errors
    if (expected == 0).any():
        at = offsets[np.flatnonzero(expected == 0)[0]]
        raise MeasurementError(f"the expected move from the offset {at * 1e12:.3f} ps is zero")
    measured = np.diff(offsets)
    ratios = measured / expected

    # window around each expected move
    low = np.minimum(0.5 * expected, 1.5 * expected) - abs(drift_s)
    high = np.maximum(0.5 * expected, 1.5 * expected) + abs(drift_s)
    inside = (np.sign(measured) == np.sign(expected)) & (measured >= low) & (measured <= high)
    worst_ratio = float(ratios[np.argmax(np.abs(ratios - 1))])
    return Pull(expected, measured, ratios, worst_ratio, bool(inside.all()))


# worst of several figures

def worst(figures, sense):
    """(name, value) of the worst figure, the largest for sense "max" and the smallest for "min".

    The first name listed wins a tie. A NaN figure is refused.
    """
    if sense not in ("max", "min"):
        raise MeasurementError(f"sense {sense!r} is neither max nor min")
    items = list(dict(figures).items())
    if not items:
        raise MeasurementError("no figures to compare")
    for name, value in items:
        if value is None or math.isnan(value):
            raise MeasurementError(f"figure {name} is {value}")
    pick = max if sense == "max" else min
    return pick(items, key=lambda item: item[1])


# checks

def _samples(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise MeasurementError(f"{name} must be a 1-D array of at least two samples")
    if not np.isfinite(array).all():
        raise MeasurementError(f"{name} has a value that is not finite")
    return array


def _edge_times(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise MeasurementError(f"{name} edges must be a 1-D array")
    if not np.isfinite(array).all():
        raise MeasurementError(f"{name} edges have a value that is not finite")
    if (np.diff(array) < 0).any():
        raise MeasurementError(f"{name} edges are not in time order")
    return array


def _covering(values, window, name):
    """Edges from the first at or after the window start to the first at or after its stop.

    The edges must bracket the window, so that a clock that starts late or stops early is refused rather
    than measured over part of the window.
    """
    array = _edge_times(values, name)
    if array.size == 0 or array[0] > window.start or array[-1] < window.stop:
        raise MeasurementError(f"the {name} edges do not bracket {window.describe()}")
    first = np.searchsorted(array, window.start, "left")
    last = np.searchsorted(array, window.stop, "left")
    span = array[first:last + 1]
    if span.size < 2:
        raise MeasurementError(f"no {name} period starts in {window.describe()}")
    return span
