"""Converter figures from ngspice records: codes, spectra, histograms, crossings, wake-up."""

import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

BITS = 6
CODES = 2**BITS
FINE_SIGNALS = 12
FINE_PERIOD = 12
LATENCY = 2

# The sine bench: bin 17 of 128, and the 144 codes its record holds
SINE_BIN = 17
SINE_LENGTH = 128
SINE_RECORD = 144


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


LOGIC_LOW = 0.1
LOGIC_HIGH = 0.9


def read_codes(path, dvdd=None, latency=LATENCY):
    return codes_from_table(read_table(path), dvdd, latency)


def logic_levels(table, name, times, dvdd):
    """A logic output read at times, as booleans.

    A level between 10% and 90% of dvdd at any of the times raises
    MeasureError, because such a bit was read while it was changing or
    unknown.
    """
    levels = np.interp(times, table.column("time"), table.column(name))
    between = (levels > LOGIC_LOW * dvdd) & (levels < LOGIC_HIGH * dvdd)
    if between.any():
        first = int(np.flatnonzero(between)[0])
        raise MeasureError(
            f"{table.path}: {name} is {levels[first]:.3f} V at the read edge at {times[first] * 1e9:.3f} ns, "
            f"between 10% and 90% of DVDD ({dvdd:g} V); {int(between.sum())} such reads")
    return levels > dvdd / 2


def codes_from_table(table, dvdd=None, latency=LATENCY):
    """Read the output code at every rising CLK edge of a code record.

    dvdd is the logic supply of the run. Without it the clock's high level
    stands for it, since the benches drive CLK from DVDD. The code read at
    edge k + latency belongs to the sample taken at edge k.
    """
    if latency < 0:
        raise ValueError("latency must not be negative")
    time = table.column("time")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{table.path}: time runs backwards (garbled)")

    clock = table.column("clk")
    dvdd = float(clock.max()) if dvdd is None else dvdd
    if not dvdd > 0:
        raise MeasureError(f"{table.path}: DVDD of {dvdd:g} V (CLK never goes high?)")
    if not LOGIC_HIGH * dvdd <= clock.max() <= (2 - LOGIC_HIGH) * dvdd:
        raise MeasureError(f"{table.path}: CLK peaks at {clock.max():.3f} V, DVDD is {dvdd:g} V")
    level = dvdd / 2
    crossings = rising_crossings(time, clock, level)
    if len(crossings) <= latency:
        raise MeasureError(f"{table.path}: {len(crossings)} rising CLK edges, too few for a latency of {latency}")

    edges = crossings[:len(crossings) - latency]
    read_times = crossings[latency:]
    codes = np.zeros(len(edges), dtype=int)
    for bit in range(BITS):
        codes += logic_levels(table, f"code{bit}", read_times, dvdd).astype(int) << bit

    record = CodeRecord(table, dvdd, latency, edges, read_times, codes)
    if table.has("x"):
        record.x = np.interp(edges, time, table.column("x"))
    if table.has("valid"):
        record.valid = logic_levels(table, "valid", read_times, dvdd)
    return record


def input_positions(record):
    """x at each sampling edge; fails when the record has no x column."""
    if record.x is None:
        raise MeasureError(f"{record.table.path}: no x column")
    return record.x


# DC steps


def convert_errors(x, codes, steps, tolerance=1e-3):
    """Compare settled codes with floor(x) over the bench's DC steps.

    A sample is settled when its x equals the previous sample's x. Every x in
    steps must have at least one settled sample, and no settled sample may
    stand at another x, so a record cut short or from another deck fails.
    Returns code_errors, steps_checked and worst_code_error.
    """
    x = np.asarray(x, dtype=float)
    codes = np.asarray(codes)
    steps = np.asarray(steps, dtype=float)
    if len(x) != len(codes):
        raise ValueError("x and codes differ in length")
    if len(x) < 2:
        raise MeasureError("fewer than two samples")
    if len(steps) == 0:
        raise ValueError("no steps given")

    settled = np.zeros(len(x), dtype=bool)
    settled[1:] = np.abs(np.diff(x)) <= tolerance
    distance = np.abs(x[settled, None] - steps[None, :])
    strays = x[settled][distance.min(axis=1) > tolerance]
    if len(strays):
        raise MeasureError(f"settled at x {strays[0]:.3f}, which is none of the bench's steps")
    seen = set(distance.argmin(axis=1).tolist())
    missing = [step for index, step in enumerate(steps) if index not in seen]
    if missing:
        shown = " ".join(f"{step:g}" for step in missing[:8])
        raise MeasureError(f"{len(missing)} of the bench's {len(steps)} steps have no settled sample "
                           f"(x {shown}; record cut short?)")

    ideal = np.clip(np.floor(x), 0, CODES - 1).astype(int)
    error = codes[settled] - ideal[settled]
    return {
        "code_errors": int(np.count_nonzero(error)),
        "steps_checked": len(steps),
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


def valid_codes(record, samples, length=128):
    """The last length codes of a sine record, each read with VALID high.

    The record must hold exactly samples codes, the count that its bench
    gives, so a record cut short or run from another deck fails.
    """
    if record.valid is None:
        raise MeasureError(f"{record.table.path}: no valid column")
    if len(record.codes) != samples:
        raise MeasureError(f"{record.table.path}: {len(record.codes)} codes, the bench gives {samples}")
    if samples < length:
        raise ValueError(f"{samples} samples cannot hold {length}")
    low = np.flatnonzero(~record.valid[-length:])
    if len(low):
        raise MeasureError(f"{record.table.path}: {len(low)} of the last {length} codes read while VALID is low")
    return record.codes[-length:]


def sine_record_spectrum(record, signal_bin=SINE_BIN):
    """Spectrum of the sine bench's record: its last 128 codes, each read with VALID high."""
    return coherent_spectrum(valid_codes(record, SINE_RECORD, SINE_LENGTH), signal_bin)


def code_difference(first, second):
    """Share of samples whose codes lie more than 1 LSB apart, and the rms difference in LSB.

    The two records must hold the same samples in the same order, each a code
    from 0 to 63.
    """
    records = []
    for name, codes in (("first", first), ("second", second)):
        try:
            values = np.asarray(codes, dtype=float)
        except (TypeError, ValueError):
            raise MeasureError(f"the {name} record holds a value that is not a code (garbled)") from None
        if values.ndim != 1:
            raise MeasureError(f"the {name} record is not a single row of codes")
        if not np.all(np.isfinite(values)) or np.any(values != np.round(values)) \
                or np.any((values < 0) | (values >= CODES)):
            raise MeasureError(f"the {name} record holds a value that is not a code from 0 to {CODES - 1} (garbled)")
        records.append(values.astype(int))
    if len(records[0]) != len(records[1]):
        raise MeasureError(f"{len(records[0])} codes against {len(records[1])}; the records must hold the same samples")
    if len(records[0]) == 0:
        raise MeasureError("empty record")
    difference = records[0] - records[1]
    return {
        "code_mismatch_share": float(np.mean(np.abs(difference) > 1)),
        "code_rms_lsb": float(np.sqrt(np.mean(np.square(difference)))),
    }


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


def fine_crossings(x, fine, limit=0.3, max_step=0.1, margin=0.25):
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



# Small-signal bandwidth


def corner_frequency(frequency, gain):
    """First frequency where the gain falls 3 dB under its value at the lowest frequency.

    The crossing is interpolated linearly in gain and in log frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("the sweep's frequencies are not positive and rising (garbled)")
    if not gain[0] > 0:
        raise MeasureError("no gain at the lowest frequency")
    level = gain[0] / np.sqrt(2)
    below = np.nonzero(gain < level)[0]
    if not below.size:
        raise MeasureError("an output never falls 3 dB inside the sweep")
    index = below[0]
    low, high = np.log10(frequency[index - 1]), np.log10(frequency[index])
    share = (gain[index - 1] - level) / (gain[index - 1] - gain[index])
    return float(10 ** (low + share * (high - low)))


@dataclass
class Bandwidth:
    active: list
    corners: dict
    gain: float

    @property
    def worst(self):
        return min(self.corners, key=self.corners.get)

    @property
    def worst_hz(self):
        return self.corners[self.worst]


def array_bandwidth(table, outputs=17, active_share=0.5):
    """Worst -3 dB frequency over the preamp outputs in their linear range.

    An output is in its linear range when its low-frequency gain is at least
    active_share of the largest. The table holds frequency and g0 to g16.
    """
    frequency = table.column("frequency")
    gains = [table.column(f"g{k}") for k in range(outputs)]
    low = np.array([gain[0] for gain in gains])
    if not low.max() > 0:
        raise MeasureError(f"{table.path}: no output has gain")
    active = [k for k in range(outputs) if low[k] >= active_share * low.max()]
    corners = {k: corner_frequency(frequency, gains[k]) for k in active}
    return Bandwidth(active, corners, float(low.max()))


# Coarse-to-fine skew


def both_crossings(time, signal):
    """Zero crossings of a signal in either direction, in time order."""
    rising = rising_crossings(time, signal, 0.0)
    falling = falling_crossings(time, signal, 0.0)
    return np.sort(np.concatenate([rising, falling]))


def coarse_skews(time, x, fine, coarse):
    """Skew of each coarse channel against fine signal 0 under a sine input, in ps.

    coarse holds channels 1 to 5, which cross at x = 12 k as fine signal 0
    does. The static part of a crossing error moves the rising-input and the
    falling-input crossing in opposite directions, so their mean is the
    delay and half their difference the offset. Returns the figures and a
    note a crossing.
    """
    crossings_of_fine = both_crossings(time, fine)
    if len(crossings_of_fine) == 0:
        raise MeasureError("fine signal 0 never crosses zero")
    slope_of_x = np.gradient(x, time)
    figures, notes = {}, []
    for channel, signal in enumerate(coarse, 1):
        # Both paths trail the input by up to about 4 LSB at the bench's slope, so a
        # crossing is taken as the channel's own within half a fold of its
        # threshold, the reach of the encoder's correction.
        crossings = both_crossings(time, signal)
        slope = np.interp(crossings, time, slope_of_x)
        threshold = FINE_PERIOD * channel
        skews = {}
        for name, pick in (("rising", slope > 0), ("falling", slope < 0)):
            found = crossings[pick]
            if len(found) == 0:
                raise MeasureError(f"coarse channel {channel} has no crossing with the input {name}")
            moment = found[-1]
            position = np.interp(moment, time, x)
            if abs(position - threshold) > FINE_PERIOD / 2:
                raise MeasureError(
                    f"coarse channel {channel} crosses at x {position:.2f}, its threshold is {threshold}")
            skews[name] = moment - crossings_of_fine[np.argmin(np.abs(crossings_of_fine - moment))]
            notes.append(f"coarse channel {channel}, input {name}: {skews[name] * 1e12:.1f} ps after fine signal 0")
        figures[f"skew_coarse{channel}_ps"] = 0.5 * (skews["rising"] + skews["falling"]) * 1e12
        figures[f"offset_coarse{channel}_ps"] = 0.5 * (skews["rising"] - skews["falling"]) * 1e12

    figures["skew_worst_ps"] = max(abs(figures[f"skew_coarse{k}_ps"]) for k in range(1, len(coarse) + 1))
    return figures, notes


# Crossing delays under a fast ramp


def ramp_delays(time, signals, expected, start, start_x, slope):
    """Delay of each expected crossing of each signal under a ramp, in seconds.

    x rests at start_x until start and then rises at slope LSB/s. Each ideal
    crossing takes the first crossing of its signal after the ramp passes it
    and after the signal's previous one. The delay can span more than a fold
    period, so nearness in x would pick the wrong one.
    """
    delays = []
    for name, signal in signals.items():
        found = [crossing for crossing, _ in zero_crossings(time, signal)]
        last = start
        for position in expected[name]:
            passed = start + (position - start_x) / slope
            later = [t for t in found if t > max(passed, last)]
            if not later:
                raise MeasureError(f"{name} has no crossing after x passes {position:g}")
            last = later[0]
            delays.append(last - passed)
    return np.array(delays)


def check_ramp(time, x, start, start_x, slope, end_x, tolerance=1e-3):
    """Fail unless x follows the ramp that ramp_delays assumes, up to end_x."""
    ideal = np.clip(start_x + slope * np.clip(time - start, 0, None), None, end_x)
    worst = np.abs(x - ideal).max()
    if worst > tolerance:
        raise MeasureError(f"x departs from the bench's ramp by up to {worst:.3g} LSB")


# Crossing sigma over mismatch samples


def crossing_sigmas(reports):
    """Sigma of each fine crossing's error over mismatch samples, in LSB.

    reports holds one CrossingReport a sample, all of the same sweep. Every
    crossing must be found in every sample. Returns {(signal, x): sigma}, the
    sample standard deviation of that crossing's error.
    """
    if len(reports) < 2:
        raise MeasureError(f"{len(reports)} samples, a sigma needs at least two")
    errors = {}
    for number, report in enumerate(reports, 1):
        if report.missing:
            crossing = report.missing[0]
            raise MeasureError(f"sample {number} misses the crossing of fine signal {crossing.signal} "
                               f"near x {crossing.expected:g}")
        for crossing in report.crossings:
            errors.setdefault((crossing.signal, crossing.expected), []).append(crossing.error)
    return {key: float(np.std(values, ddof=1)) for key, values in errors.items()}


def crossing_sigma_figures(reports):
    """Median and worst of the per-crossing sigmas, with the worst crossing's place."""
    sigmas = crossing_sigmas(reports)
    (signal, position), worst = max(sigmas.items(), key=lambda item: item[1])
    return {
        "samples": len(reports),
        "crossings": len(sigmas),
        "median_sigma_lsb": float(np.median(list(sigmas.values()))),
        "worst_sigma_lsb": worst,
        "worst_signal": signal,
        "worst_x": position,
    }


def sample_folders(folder, corner):
    """Run folders of a signoff bench's mismatch samples at one corner, in sample order."""
    folder = Path(folder)
    found = {}
    for path in folder.glob(f"{corner}_sample_*"):
        number = path.name[len(corner) + len("_sample_"):]
        if path.is_dir() and number.isdigit():
            found[int(number)] = path
    if not found:
        raise MeasureError(f"{folder}: no {corner}_sample_N folder")
    numbers = sorted(found)
    if numbers != list(range(1, len(numbers) + 1)):
        raise MeasureError(f"{folder}: samples {numbers[0]} to {numbers[-1]} with gaps")
    return [found[number] for number in numbers]


def crossing_sigma_run(folder, corner, samples):
    """Per-crossing sigma figures from the crossings.txt of each sample of a signoff run."""
    folders = sample_folders(folder, corner)
    if len(folders) != samples:
        raise MeasureError(f"{folder}: {len(folders)} samples at {corner}, {samples} expected")
    reports = [fine_crossings(*fine_from_table(read_table(path / "crossings.txt"))) for path in folders]
    return crossing_sigma_figures(reports)


def main(argv):
    usage = "usage: python3 -m vibfa.measure crossing-sigma BENCH_FOLDER CORNER SAMPLES"
    if len(argv) != 5 or argv[1] != "crossing-sigma" or not argv[4].isdigit():
        print(usage, file=sys.stderr)
        return 2
    try:
        figures = crossing_sigma_run(argv[2], argv[3], int(argv[4]))
    except MeasureError as error:
        print(f"vibfa.measure: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
