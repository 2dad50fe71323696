"""Writes the measurement test records in this folder: python3 tests/cases/generate.py"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
STAMP = "# Written by tests/cases/generate.py\n"

DVDD = 1.2
PERIOD = 5e-9
FIRST_EDGE = 2.5e-9
CLOCK_EDGE = 50e-12
OUTPUT_DELAY = 60e-12
OUTPUT_EDGE = 10e-12
LATENCY = 2
COLUMNS = ["time", "v(clk)", "v(pd)", "v(x)", "v(valid)"] + [f"v(code{bit})" for bit in range(6)]


# Code records


def _step_points(changes, initial, edge):
    """Breakpoints of a signal that ramps over edge to each (time, level) in changes."""
    points = [(0.0, initial)]
    level = initial
    for time, new in changes:
        if new != level:
            points += [(time, level), (time + edge, new)]
            level = new
    return points


def _evaluate(points, times):
    t, v = zip(*points)
    return np.interp(times, t, v)


def code_record(codes, x, valid=None, release=None, end=None, held=None):
    """Columns of a code record, as ngspice writes them for the encoder's two-clock latency.

    Sample k is taken at rising CLK edge k, and the next sample's x changes just
    after falling edge k. The code and VALID of sample k change just after
    falling edge k + 1, so edge k + 2 reads them. held maps (column, sample) to a
    level in volts that the column holds in place of sample k's logic level.
    """
    codes = np.asarray(codes, dtype=int)
    samples = len(codes)
    valid = np.ones(samples, dtype=int) if valid is None else np.asarray(valid, dtype=int)
    x = np.asarray(x, dtype=float)
    edges = FIRST_EDGE + PERIOD * np.arange(samples + LATENCY)
    changes = edges[:samples] + PERIOD / 2 + OUTPUT_DELAY
    code_changes = changes + (LATENCY - 1) * PERIOD
    end = edges[-1] + PERIOD / 2 if end is None else end

    clock = [(0.0, 0.0)]
    for edge in edges:
        clock += [(edge, 0.0), (edge + CLOCK_EDGE, DVDD), (edge + PERIOD / 2, DVDD),
                  (edge + PERIOD / 2 + CLOCK_EDGE, 0.0)]
    columns = {"v(clk)": clock}
    columns["v(x)"] = _step_points(list(zip(changes[:-1], x[1:])), x[0], OUTPUT_EDGE)
    levels = {"v(valid)": valid * DVDD}
    for bit in range(6):
        levels[f"v(code{bit})"] = ((codes >> bit) & 1) * DVDD
    for (name, sample), level in (held or {}).items():
        levels[name][sample] = level
    for name, column in levels.items():
        columns[name] = _step_points(list(zip(code_changes, column)), 0.0, OUTPUT_EDGE)
    if release is None:
        columns["v(pd)"] = [(0.0, 0.0)]
    else:
        columns["v(pd)"] = [(0.0, DVDD), (release - CLOCK_EDGE / 2, DVDD), (release + CLOCK_EDGE / 2, 0.0)]

    times = sorted({t for points in columns.values() for t, _ in points if t <= end} | {end})
    table = [np.array(times)] + [_evaluate(columns[name], times) for name in COLUMNS[1:]]
    return COLUMNS, np.array(table).T


def format_table(names, data):
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.7g}" for value in row) for row in data]
    return STAMP + "\n".join(lines) + "\n"


def quantise(x):
    return np.clip(np.floor(x), 0, 63).astype(int)


# DC steps

# The convert bench's 23 steps
STEP_CODES = [0, 1, 5, 11, 12, 13, 17, 23, 24, 30, 31, 32, 35, 36, 41, 47, 48, 53, 59, 60, 61, 62, 63]
CLOCKS_PER_STEP = 3
CUT_STEPS = 16


def convert_steps(errors=()):
    """x and codes of DC steps at c + 0.5, with (sample, code offset) pairs added to the codes."""
    x = np.repeat(np.array(STEP_CODES) + 0.5, CLOCKS_PER_STEP)
    codes = quantise(x)
    for sample, offset in errors:
        codes[sample] += offset
    return x, codes


# Step 7 holds x = 23.5 and step 14 holds 41.5. The first sample of step 2 is
# not settled, so its error must not count.
CONVERT_ERRORS = [(2 * CLOCKS_PER_STEP, 5), (7 * CLOCKS_PER_STEP + 2, 2), (14 * CLOCKS_PER_STEP + 1, -1)]

# Bit 3 of a settled sample of step 18 (x = 59.5, code 59, bit 3 high) held at
# 0.61 V, which a threshold at half of DVDD reads as a good 1
MIDLEVEL_SAMPLE = 18 * CLOCKS_PER_STEP + 2
MIDLEVEL_VOLTS = 0.61


def cut_at_sample(names, data, samples):
    """Rows of a code record up to the read edge of its first samples samples."""
    end = FIRST_EDGE + PERIOD * (samples - 1 + LATENCY) + PERIOD / 2
    return names, data[data[:, 0] <= end]


# Sine

SINE_BIN = 17
SINE_LENGTH = 128
SINE_RECORD = 144
SINE_LEAD_IN = SINE_RECORD - SINE_LENGTH
# VALID comes with the thirteenth code after the PD pulse
VALID_FROM = 12
# The sine bench's record before it was lengthened, 2 of its last 128 codes read with VALID low
SHORT_RECORD = 138
SINE_AMPLITUDE = 32 * 10 ** (-0.5 / 20)
SINE_PHASE = 0.3
NOISE_SIGMA = 1.0
NOISE_SEED = 5


def sine_positions(samples=SINE_LEAD_IN + SINE_LENGTH):
    k = np.arange(samples)
    return 32 + SINE_AMPLITUDE * np.sin(2 * np.pi * SINE_BIN * k / SINE_LENGTH + SINE_PHASE)


def sine_noise(samples=SINE_LEAD_IN + SINE_LENGTH, sigma=NOISE_SIGMA, seed=NOISE_SEED):
    return np.random.default_rng(seed).normal(0.0, sigma, samples)


def sine_valid(samples=SINE_RECORD, start=VALID_FROM):
    return (np.arange(samples) >= start).astype(int)


# Ramp

RAMP_CLOCKS = 256
MISSING_CODE = 37
REVERSAL_SAMPLE = 90


def ramp_positions():
    return -0.5 + 65 * np.arange(RAMP_CLOCKS + 1) / RAMP_CLOCKS


def ramp_missing_codes():
    codes = quantise(ramp_positions())
    codes[codes == MISSING_CODE] = MISSING_CODE - 1
    return codes


def ramp_reversal_codes():
    """A ramp whose code falls back by one for one sample, then goes on."""
    codes = quantise(ramp_positions())
    start = REVERSAL_SAMPLE
    while codes[start + 1] == codes[start]:
        start += 1
    codes[start + 1] = codes[start] - 1
    return codes


# Wake-up

RELEASE = 100e-9
WAKE_END = 500e-9
WAKE_SAMPLES = 99
VALID_SAMPLE = 22
SETTLE_SAMPLE = 44

# Chance codes that even hit 32 early, then a slow approach and a wobble within 1 LSB
WAKE_CODES = ([0] * 20 + [0, 33, 9, 41, 32, 5, 50, 32, 17, 40, 28, 35, 31, 33]
              + [36, 35, 34, 30, 34, 29, 33, 35, 30, 34]
              + [32, 31, 33, 32, 32, 31, 32, 33, 32, 31, 32, 32, 33, 32, 32, 31])


def wake_codes():
    codes = np.array(WAKE_CODES + [32] * (WAKE_SAMPLES - len(WAKE_CODES)))
    valid = (np.arange(WAKE_SAMPLES) >= VALID_SAMPLE).astype(int)
    return codes, valid


# Bias lines: one settled at release, one on a 30 ns time constant
BIAS_LEVEL = 0.5
BIAS_TAU = 30e-9


def bias_record():
    time = np.linspace(0, WAKE_END, 1001)
    pd = np.where(time < RELEASE, DVDD, 0.0)
    settled = np.where(time < RELEASE, 0.0, BIAS_LEVEL)
    slow = np.where(time < RELEASE, 0.0, BIAS_LEVEL * (1 - np.exp(-(time - RELEASE) / BIAS_TAU)))
    return ["time", "v(pd)", "v(xcore.xfront.bias_pre)", "v(xcore.bias_fold)"], np.column_stack([time, pd, settled, slow])


def wake_record():
    codes, valid = wake_codes()
    return code_record(codes, np.full(WAKE_SAMPLES, 32.5), valid, release=RELEASE, end=WAKE_END)


# Fine zero crossings

SWEEP_STEP = 0.1
FINE_SWING = 0.2
FINE_COMMON = 0.6

# (signal, fold index m) -> error in LSB of the crossing at x = j + 12 m
CROSSING_ERRORS = {(3, 2): 0.25, (9, 4): -0.22}


def sweep_positions(start=-0.5, stop=64.5, step=SWEEP_STEP):
    return start + step * np.arange(round((stop - start) / step) + 1)


def small_errors():
    return {(j, m): 0.1 * np.sin(1.3 * j + 0.7 * m) for j in range(12) for m in range(6)}


def fine_signals(x, errors=None):
    """finep - finen of the twelve fine signals, crossing zero at j + 12 m + error.

    The phase runs linearly between the crossings, so each signal looks like a
    folded sine that rises through zero at x = j.
    """
    errors = small_errors() | CROSSING_ERRORS if errors is None else errors
    fine = []
    for j in range(12):
        zeros = [j + 12 * m + errors.get((j, m), 0.0) for m in range(-1, 7)]
        phase = np.interp(x, zeros, np.pi * np.arange(-1, 7))
        fine.append(FINE_SWING * np.sin(phase))
    return np.array(fine)


def crossings_table(x, fine):
    names = ["v-sweep", "v(x)"] + [f"v(xcore.finep{j})" for j in range(12)] + [f"v(xcore.finen{j})" for j in range(12)]
    columns = [x, x] + [FINE_COMMON + f / 2 for f in fine] + [FINE_COMMON - f / 2 for f in fine]
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.5g}" for value in row) for row in np.array(columns).T]
    return STAMP + "\n".join(lines) + "\n"


# Files


def cases():
    """Every case file, as {relative path: text}."""
    files = {}

    x, codes = convert_steps()
    files["convert_good/codes.txt"] = format_table(*code_record(codes, x))
    x, codes = convert_steps(CONVERT_ERRORS)
    files["convert_errors/codes.txt"] = format_table(*code_record(codes, x))
    x, codes = convert_steps()
    files["convert_cut/codes.txt"] = format_table(*cut_at_sample(*code_record(codes, x),
                                                                 CUT_STEPS * CLOCKS_PER_STEP))
    files["convert_midlevel/codes.txt"] = format_table(
        *code_record(codes, x, held={("v(code3)", MIDLEVEL_SAMPLE): MIDLEVEL_VOLTS}))

    x = sine_positions()
    files["sine_ideal/codes.txt"] = format_table(*code_record(quantise(x), x, sine_valid()))
    files["sine_noisy/codes.txt"] = format_table(*code_record(quantise(x + sine_noise()), x, sine_valid()))
    x = sine_positions(SHORT_RECORD)
    files["sine_short/codes.txt"] = format_table(*code_record(quantise(x), x, sine_valid(SHORT_RECORD)))

    x = ramp_positions()
    files["ramp_good/codes.txt"] = format_table(*code_record(quantise(x), x))
    files["ramp_missing/codes.txt"] = format_table(*code_record(ramp_missing_codes(), x))
    files["ramp_reversal/codes.txt"] = format_table(*code_record(ramp_reversal_codes(), x))

    files["wake_chance/codes.txt"] = format_table(*wake_record())
    files["wake_chance/bias.txt"] = format_table(*bias_record())

    x = sweep_positions()
    files["crossings_good/crossings.txt"] = crossings_table(x, fine_signals(x))

    # Broken records: cut inside a row, cut at a row ending, a NaN and a garbled token
    lines = files["convert_good/codes.txt"].splitlines(keepends=True)
    cut = len(lines) * 2 // 3
    files["convert_truncated/codes.txt"] = "".join(lines[:cut]) + lines[cut][:len(lines[cut]) // 2] + "\n"
    lines = files["ramp_good/codes.txt"].splitlines(keepends=True)
    files["ramp_short/codes.txt"] = "".join(lines[:len(lines) * 3 // 4])
    lines = files["sine_ideal/codes.txt"].splitlines(keepends=True)
    row = lines[300].split()
    row[6] = "nan"
    files["sine_nan/codes.txt"] = "".join(lines[:300] + [" ".join(row) + "\n"] + lines[301:])
    row = lines[400].split()
    row[1] = "1.2e-0x"
    files["sine_garbled/codes.txt"] = "".join(lines[:400] + [" ".join(row) + "\n"] + lines[401:])
    return files


def write_all(folder=HERE):
    for name, text in cases().items():
        path = Path(folder) / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


if __name__ == "__main__":
    write_all()
