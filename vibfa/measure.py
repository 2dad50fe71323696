"""Converter figures from ngspice records: codes, spectra, histograms, crossings, wake-up."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

BITS = 6
CODES = 2**BITS
FINE_SIGNALS = 12
FINE_PERIOD = 12
LATENCY = 2


class MeasureError(Exception):
    """A record that cannot give a figure."""


# Tables written by wrdata


def column_key(name):
    """Column name as we look it up: lower case, without a v( ) around it."""
    key = name.strip().lower()
    if key.startswith("v(") and key.endswith(")"):
        key = key[2:-1]
    return key


@dataclass
class Table:
    path: Path
    names: list
    data: np.ndarray

    def has(self, name):
        return column_key(name) in self._keys()

    def column(self, name):
        keys = self._keys()
        key = column_key(name)
        if key not in keys:
            raise MeasureError(f"{self.path}: no column {name} (columns: {' '.join(self.names)})")
        return self.data[:, keys.index(key)]

    def index(self, name):
        self.column(name)
        return self._keys().index(column_key(name))

    def _keys(self):
        return [column_key(name) for name in self.names]


def read_table(path, min_rows=2, nan_columns=()):
    """Read a wrdata file (header of column names, then rows of numbers).

    Leading lines that start with # are skipped. Any row of another length,
    any token that is not a number and any NaN or infinity raise MeasureError,
    except a NaN in one of nan_columns, which stands for a point not run.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    lines = text.splitlines()
    start = 0
    while start < len(lines) and (not lines[start].strip() or lines[start].lstrip().startswith("#")):
        start += 1
    if start == len(lines):
        raise MeasureError(f"{path}: empty, no header line")

    names = lines[start].split()
    if all(_is_number(name) for name in names):
        raise MeasureError(f"{path}: first line holds numbers, not column names")
    keys = [column_key(name) for name in names]
    if len(set(keys)) != len(keys):
        raise MeasureError(f"{path}: repeated column name in header")

    rows, line_numbers = [], []
    for number, line in enumerate(lines[start + 1:], start + 2):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != len(names):
            raise MeasureError(
                f"{path}: line {number} has {len(tokens)} values, the header names {len(names)} (truncated or garbled)")
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds a value that is not a number (garbled)") from None
        rows.append(values)
        line_numbers.append(number)

    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")
    data = np.array(rows)
    bad = ~np.isfinite(data)
    for name in nan_columns:
        if column_key(name) not in keys:
            raise MeasureError(f"{path}: no column {name} (columns: {' '.join(names)})")
        index = keys.index(column_key(name))
        bad[:, index] = np.isinf(data[:, index])
    if bad.any():
        row = int(np.flatnonzero(bad.any(axis=1))[0])
        raise MeasureError(f"{path}: line {line_numbers[row]} holds a NaN or infinite value")
    return Table(path, names, data)


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


# Edges and sampling


def rising_crossings(time, signal, level):
    """Times where signal rises through level, interpolated linearly."""
    below = signal <= level
    index = np.flatnonzero(below[:-1] & ~below[1:])
    return _interpolate_crossing(time, signal, level, index)


def falling_crossings(time, signal, level):
    """Times where signal falls through level, interpolated linearly."""
    above = signal >= level
    index = np.flatnonzero(above[:-1] & ~above[1:])
    return _interpolate_crossing(time, signal, level, index)


def _interpolate_crossing(time, signal, level, index):
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


@dataclass
class CodeRecord:
    """Codes read from a record, one entry per sample.

    edges are the sampling instants (rising CLK edges), read_times the edges
    where each sample's code was read (latency clocks later), x the input
    position at the sampling edge, valid the VALID output read with the code.
    """
    table: Table
    dvdd: float
    latency: int
    edges: np.ndarray
    read_times: np.ndarray
    codes: np.ndarray
    x: np.ndarray = field(default=None)
    valid: np.ndarray = field(default=None)

    def at_edges(self, name):
        return np.interp(self.edges, self.time, self.table.column(name))

    @property
    def time(self):
        return self.table.column("time")


def read_codes(path, latency=LATENCY):
    return codes_from_table(read_table(path), latency)


def codes_from_table(table, latency=LATENCY):
    """Read the output code at every rising CLK edge of a code record.

    The code read at edge k + latency belongs to the sample taken at edge k.
    """
    if latency < 0:
        raise ValueError("latency must not be negative")
    time = table.column("time")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{table.path}: time runs backwards (garbled)")

    clock = table.column("clk")
    dvdd = float(clock.max())
    if dvdd <= 0:
        raise MeasureError(f"{table.path}: CLK never goes high")
    level = dvdd / 2
    crossings = rising_crossings(time, clock, level)
    if len(crossings) <= latency:
        raise MeasureError(f"{table.path}: {len(crossings)} rising CLK edges, too few for a latency of {latency}")

    edges = crossings[:len(crossings) - latency]
    read_times = crossings[latency:]
    codes = np.zeros(len(edges), dtype=int)
    for bit in range(BITS):
        high = np.interp(read_times, time, table.column(f"code{bit}")) > level
        codes += high.astype(int) << bit

    record = CodeRecord(table, dvdd, latency, edges, read_times, codes)
    if table.has("x"):
        record.x = np.interp(edges, time, table.column("x"))
    if table.has("valid"):
        record.valid = np.interp(read_times, time, table.column("valid")) > level
    return record


def input_positions(record):
    """x at each sampling edge; fails when the record has no x column."""
    if record.x is None:
        raise MeasureError(f"{record.table.path}: no x column")
    return record.x


# DC steps


def convert_errors(x, codes, min_steps=16, tolerance=1e-3):
    """Compare settled codes with floor(x).

    A sample is settled when its x equals the previous sample's x. Returns
    code_errors, steps_checked and worst_code_error.
    """
    x = np.asarray(x, dtype=float)
    codes = np.asarray(codes)
    if len(x) != len(codes):
        raise ValueError("x and codes differ in length")
    if len(x) < 2:
        raise MeasureError("fewer than two samples")

    settled = np.zeros(len(x), dtype=bool)
    settled[1:] = np.abs(np.diff(x)) <= tolerance
    ideal = np.clip(np.floor(x), 0, CODES - 1).astype(int)
    error = codes[settled] - ideal[settled]

    steps = len(np.unique(np.round(x[settled] / tolerance)))
    if steps < min_steps:
        raise MeasureError(f"{steps} settled steps compared, at least {min_steps} needed")
    return {
        "code_errors": int(np.count_nonzero(error)),
        "steps_checked": steps,
        "worst_code_error": int(np.abs(error).max()),
    }


# Coherent spectrum


@dataclass
class Spectrum:
    power: np.ndarray
    signal_bin: int
    full_scale_power: float
    sndr_db: float
    sfdr_db: float
    enob: float

    @property
    def dbfs(self):
        floor = self.full_scale_power * 1e-15
        return 10 * np.log10(np.maximum(self.power, floor) / self.full_scale_power)


def bin_power(values):
    """Mean-square power of each one-sided FFT bin; the bins add up to the mean square."""
    n = len(values)
    spectrum = np.fft.rfft(values)
    power = np.abs(spectrum) ** 2 / n**2
    power[1:(n + 1) // 2] *= 2
    return power


def coherent_spectrum(values, signal_bin, full_scale=CODES):
    """SNDR, SFDR and ENOB of a coherent record, no window.

    Everything outside DC and the signal bin counts as noise and distortion.
    dBFS is relative to a sine of full_scale codes peak to peak.
    """
    values = np.asarray(values, dtype=float)
    n = len(values)
    if n < 8:
        raise MeasureError(f"{n} samples, too few for a spectrum")
    if not 0 < signal_bin < n / 2:
        raise ValueError(f"signal bin {signal_bin} out of range for {n} samples")
    if not np.all(np.isfinite(values)):
        raise MeasureError("NaN or infinite sample")

    power = bin_power(values)
    signal = power[signal_bin]
    others = np.delete(power[1:], signal_bin - 1)
    noise = others.sum()
    if signal <= 0:
        raise MeasureError(f"no power in signal bin {signal_bin}")
    if noise <= 0 or others.max() <= 0:
        raise MeasureError("no power outside the signal bin, SNDR undefined")

    sndr = 10 * np.log10(signal / noise)
    sfdr = 10 * np.log10(signal / others.max())
    return Spectrum(power, signal_bin, (full_scale / 2) ** 2 / 2, float(sndr), float(sfdr),
                    float((sndr - 1.76) / 6.02))


def sine_spectrum(codes, signal_bin=17, length=128, min_lead_in=4):
    """Spectrum of the last length codes; at least min_lead_in codes must come before them."""
    codes = np.asarray(codes)
    if len(codes) < length + min_lead_in:
        raise MeasureError(
            f"{len(codes)} codes, the spectrum needs {length} after a lead-in of at least {min_lead_in}")
    return coherent_spectrum(codes[-length:], signal_bin)


def write_spectrum(path, spectrum):
    lines = ["bin dbfs"]
    lines += [f"{k} {level:.4f}" for k, level in enumerate(spectrum.dbfs)]
    Path(path).write_text("\n".join(lines) + "\n")


# Ramp histogram


def ramp_linearity(x, codes, min_samples=2 * CODES):
    """Presence, order and DNL of the codes of a full-scale ramp.

    The ramp's direction comes from x. DNL is taken from the code histogram
    with the end codes left out, as the largest magnitude in LSB.
    """
    histogram, direction = _ramp_histogram(x, codes, min_samples)
    steps = np.diff(np.asarray(codes))
    breaks = int(np.count_nonzero(steps * direction < 0))
    present = int(np.count_nonzero(histogram))
    dnl = _histogram_dnl(histogram)
    return {
        "codes_present": present,
        "order_breaks": breaks,
        "missing_codes_count": CODES - present,
        "max_dnl_lsb": float(np.abs(dnl).max()),
    }


def ramp_inl(x, codes, min_samples=2 * CODES):
    """DNL and endpoint INL of the inner codes of a full-scale ramp.

    DNL comes from the same histogram as in ramp_linearity. INL of code k is
    the running sum of DNL over codes 1 to k, which is the error of the
    transition at the top of code k. DNL is relative to the mean inner width,
    so the sum ends at zero, and the reference line runs through the first and
    the last inner transition (endpoint INL).
    """
    histogram, _ = _ramp_histogram(x, codes, min_samples)
    dnl = _histogram_dnl(histogram)
    inl = np.cumsum(dnl)
    return {
        "codes": np.arange(1, CODES - 1),
        "dnl_lsb": dnl,
        "inl_lsb": inl,
        "max_inl_lsb": float(np.abs(inl).max()),
    }


def _ramp_histogram(x, codes, min_samples):
    """Code histogram of a full-scale ramp, and the ramp's direction."""
    x = np.asarray(x, dtype=float)
    codes = np.asarray(codes)
    if len(x) != len(codes):
        raise ValueError("x and codes differ in length")
    if len(codes) < min_samples:
        raise MeasureError(f"{len(codes)} samples, a ramp needs at least {min_samples}")
    if x.min() > 0 or x.max() < CODES:
        raise MeasureError(f"x spans {x.min():.3f} to {x.max():.3f}, short of 0 to {CODES} (truncated record?)")
    if codes.min() < 0 or codes.max() >= CODES:
        raise MeasureError("code outside 0 to 63")
    return np.bincount(codes, minlength=CODES), np.sign(x[-1] - x[0])


def _histogram_dnl(histogram):
    """DNL of the inner codes 1 to 62, relative to their mean count."""
    inner = histogram[1:-1]
    if inner.sum() == 0:
        raise MeasureError("no inner code seen, DNL undefined")
    return inner / inner.mean() - 1


def interval_linearity(edges, codes):
    """Presence, order and DNL of a static transfer given as intervals of x.

    Interval i runs from edges[i] to edges[i + 1] and gives codes[i]. Each code's
    width is the sum of its intervals, and DNL is taken over the inner codes as
    in ramp_linearity, with widths in place of hits.
    """
    edges = np.asarray(edges, dtype=float)
    codes = np.asarray(codes)
    if len(edges) != len(codes) + 1:
        raise ValueError("edges must be one longer than codes")
    if len(codes) < 2:
        raise MeasureError("fewer than two intervals")
    widths = np.diff(edges)
    if np.any(widths < 0) or not np.all(np.isfinite(edges)):
        raise MeasureError("interval edges out of order (garbled)")
    if edges[0] > 0 or edges[-1] < CODES:
        raise MeasureError(f"intervals span {edges[0]:.3f} to {edges[-1]:.3f}, short of 0 to {CODES}")
    if codes.min() < 0 or codes.max() >= CODES:
        raise MeasureError("code outside 0 to 63")

    breaks = int(np.count_nonzero(np.diff(codes) < 0))
    width = np.bincount(codes, weights=widths, minlength=CODES)
    present = int(np.count_nonzero(width > 0))
    dnl = _histogram_dnl(width)
    return {
        "codes_present": present,
        "order_breaks": breaks,
        "missing_codes_count": CODES - present,
        "max_dnl_lsb": float(np.abs(dnl).max()),
    }


# Fine zero crossings


@dataclass
class Crossing:
    signal: int
    expected: float
    found: float = None
    rising: bool = None
    rising_expected: bool = None

    @property
    def error(self):
        return None if self.found is None else self.found - self.expected


@dataclass
class CrossingReport:
    crossings: list
    extra: list
    limit: float

    @property
    def matched(self):
        return [c for c in self.crossings if c.found is not None]

    @property
    def missing(self):
        return [c for c in self.crossings if c.found is None]

    @property
    def wrong_direction(self):
        return [c for c in self.matched if c.rising != c.rising_expected]

    def figures(self):
        errors = np.array([c.error for c in self.matched])
        if len(errors) == 0:
            raise MeasureError("no fine signal crosses zero near an expected position")
        positions = np.array([c.expected for c in self.matched])
        worst = float(np.abs(errors).max())
        passed = (not self.missing and not self.extra and not self.wrong_direction and worst <= self.limit)
        gain = np.polyfit(positions, errors, 1)[0] * CODES if len(errors) > 1 else 0.0
        return {
            "all_within_0p3_lsb": int(passed),
            "worst_error_lsb": worst,
            "crossings_found": len(self.matched) + len(self.extra),
            "crossings_missing": len(self.missing),
            "crossings_extra": len(self.extra),
            "crossings_wrong_direction": len(self.wrong_direction),
            "mean_error_lsb": float(errors.mean()),
            "sigma_error_lsb": float(errors.std()),
            "gain_error_lsb": float(gain),
        }

    def notes(self):
        lines = [f"missing crossing of fine signal {c.signal} near x {c.expected:g}" for c in self.missing]
        lines += [f"extra crossing of fine signal {j} at x {x:.3f}" for j, x, _ in self.extra]
        lines += [f"fine signal {c.signal} crosses the wrong way at x {c.found:.3f}" for c in self.wrong_direction]
        return lines


def expected_crossings(signal):
    """Ideal zero crossings of fine signal j, x = j + 12 m within 0 to 64."""
    return [float(x) for x in range(signal, CODES + 1, FINE_PERIOD)]


def zero_crossings(x, values):
    """Zero crossings of a swept signal, as (x, rising) by linear interpolation."""
    result = []
    for i in range(len(x) - 1):
        a, b = values[i], values[i + 1]
        if (a < 0 <= b) or (a > 0 >= b):
            result.append((x[i] + (x[i + 1] - x[i]) * a / (a - b), b > a))
    return result


def fine_crossings(x, fine, limit=0.3, max_step=0.05, margin=0.25):
    """Match the zero crossings of the fine signals with their ideal positions.

    fine holds one row per fine signal (finep - finen). Every fine signal is
    negative just below x = 0 and crosses upward at x = j, so its crossings
    alternate in direction from there. A crossing belongs to the nearest ideal
    position of its own signal within half a fold period; any other is extra.
    """
    x = np.asarray(x, dtype=float)
    fine = np.atleast_2d(np.asarray(fine, dtype=float))
    if fine.shape != (FINE_SIGNALS, len(x)):
        raise ValueError(f"fine must be {FINE_SIGNALS} rows of {len(x)} points")
    if len(x) < 3:
        raise MeasureError("fewer than three sweep points")
    steps = np.diff(x)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError("sweep x is not monotonic (garbled)")
    order = np.argsort(x)
    x, fine = x[order], fine[:, order]
    if x[0] > -margin or x[-1] < CODES + margin:
        raise MeasureError(f"sweep spans {x[0]:.3f} to {x[-1]:.3f}, short of {-margin} to {CODES + margin}")
    if np.abs(steps).max() > max_step * (1 + 1e-6):
        raise MeasureError(f"sweep step {np.abs(steps).max():.4f} LSB, coarser than {max_step}")

    crossings, extra = [], []
    for j in range(FINE_SIGNALS):
        expected = [Crossing(j, position, rising_expected=(m % 2 == 0))
                    for m, position in enumerate(expected_crossings(j))]
        for position, rising in zero_crossings(x, fine[j]):
            nearest = min(expected, key=lambda c: abs(position - c.expected))
            if abs(position - nearest.expected) >= FINE_PERIOD / 2:
                extra.append((j, position, rising))
            elif nearest.found is None:
                nearest.found, nearest.rising = position, rising
            elif abs(position - nearest.expected) < abs(nearest.found - nearest.expected):
                extra.append((j, nearest.found, nearest.rising))
                nearest.found, nearest.rising = position, rising
            else:
                extra.append((j, position, rising))
        crossings += expected
    return CrossingReport(crossings, extra, limit)


def fine_from_table(table):
    """x and the twelve fine signals of a crossings table.

    The 24 columns after x are finep0..finep11 then finen0..finen11, taken by
    position. A column whose name does say finep or finen with a number must
    agree with its position.
    """
    first = table.index("x") + 1
    names = table.names[first:first + 2 * FINE_SIGNALS]
    if len(names) < 2 * FINE_SIGNALS:
        raise MeasureError(f"{table.path}: {len(names)} columns after x, {2 * FINE_SIGNALS} needed")
    for position, name in enumerate(names):
        wanted = ("finep" if position < FINE_SIGNALS else "finen") + str(position % FINE_SIGNALS)
        key = column_key(name)
        for word in ("finep", "finen"):
            tail = key.rsplit(word, 1)[1] if word in key else ""
            if tail.isdigit() and word + tail != wanted:
                raise MeasureError(f"{table.path}: column {name} stands where {wanted} belongs")
    block = table.data[:, first:first + 2 * FINE_SIGNALS]
    return table.column("x"), (block[:, :FINE_SIGNALS] - block[:, FINE_SIGNALS:]).T


# Wake-up


def wake_settling(record, window=20, tolerance=1):
    """Settling after PD's release, from a code record with PD and VALID.

    The settled code is the code of the last window samples, which must not
    change. Settling is the time, from release, at which a code arrives at the
    output (its read edge) from which on VALID is high and every code stays
    within tolerance of the settled code.
    """
    if record.valid is None:
        raise MeasureError(f"{record.table.path}: no valid column")
    level = record.dvdd / 2
    time = record.time
    power_down = record.table.column("pd")
    releases = falling_crossings(time, power_down, level)
    if len(releases) != 1:
        raise MeasureError(f"PD falls {len(releases)} times, exactly one release expected")
    release = float(releases[0])

    valid_column = record.table.column("valid")
    if np.interp(release, time, valid_column) > level:
        raise MeasureError("VALID is already high when PD is released")
    valid_rises = rising_crossings(time, valid_column, level)
    valid_rises = valid_rises[valid_rises > release]
    if len(valid_rises) == 0:
        raise MeasureError("VALID never rises after PD is released")

    after = record.edges > release
    arrivals, codes, valid = record.read_times[after], record.codes[after], record.valid[after]
    if len(codes) < window:
        raise MeasureError(f"{len(codes)} samples after release, fewer than the {window} that set the settled code")
    tail = codes[-window:]
    if np.any(tail != tail[0]):
        raise MeasureError(f"code still changes over the last {window} samples ({tail.min()} to {tail.max()})")
    settled = int(tail[0])

    near = np.abs(codes - settled) <= tolerance
    good = valid & near
    if not good[-1]:
        raise MeasureError("VALID is low at the end of the record")
    return {
        "settle_ns": (arrivals[_first_of_last_run(good)] - release) * 1e9,
        "code_settle_ns": (arrivals[_first_of_last_run(near)] - release) * 1e9,
        "valid_ns": (valid_rises[0] - release) * 1e9,
        "settled_code": settled,
    }


def _first_of_last_run(good):
    """Index from which every later entry of good is true."""
    bad = np.flatnonzero(~good)
    return int(bad[-1]) + 1 if len(bad) else 0


def bias_settling(table, names, delay=100e-9, label=""):
    """Error in percent of each bias line, delay after PD's release, against its last value.

    The figures are named after the last part of each node's name and the
    label (bias_pre_error_pct, or bias_pre_error_at_valid_pct for "_at_valid").
    """
    time = table.column("time")
    level = table.column("pd").max() / 2
    releases = falling_crossings(time, table.column("pd"), level)
    if len(releases) != 1:
        raise MeasureError(f"PD falls {len(releases)} times, exactly one release expected")
    when = float(releases[0]) + delay
    if when > time[-1]:
        raise MeasureError(f"the record ends before {when * 1e9:.1f} ns")
    figures = {}
    for name in names:
        line = table.column(name)
        final = line[-1]
        if final <= 0:
            raise MeasureError(f"{name} ends at {final:g} V, not a bias level")
        figures[f"{name.split('.')[-1]}_error{label}_pct"] = 100 * abs(np.interp(when, time, line) - final) / final
    return figures
