"""The model's command benches: block runs give the parameters, the model gives the figures.

Run from the project's root by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR set, as python3 -m vibfa.model fs8|hf|mc|static|frequency. The codes
command repeats fs8's comparison of codes on the records of a finished run.
"""

import fcntl
import hashlib
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vibfa import measure
from vibfa.measure import MeasureError
from vibfa.post import format_figures, supply

ROOT = Path(__file__).resolve().parent.parent
CHANNELS = 17
FINE = 12
PERIOD_S = 5e-9
SINE_BIN = measure.SINE_BIN
HF_BIN = 57
FREQUENCY_BINS = [3, 7, 11, 17, 23, 29, 35, 41, 47, 53, 57, 59, 63]
TRANSISTOR_BINS = [7, 17, 59]
SINE_AMPLITUDE = 30.21
SINE_PHASE_DEG = 17
MAX_CROSSINGS = 8
MC_DRAWS = 1000
MC_SEED = 1
DNL_LIMIT_LSB = 0.5
MISMATCH_SAMPLES = 6
OFFSET_COMPARATORS = 20
OFFSET_SEED = 1
MODEL_DVDD = 1.0  # the model's testbench writes its logic levels as 0 and 1
MODEL_SOURCES = ["model/vibfa_model_tb.sv", "model/vibfa_model.sv", "rtl/vibfa_encoder.sv"]


# Decks bound to signoff's header and cells


def subckt_names(path):
    names = set()
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
    return names


def _inline(path, leaves, lines):
    """Copy a deck or include file, inlining its includes.

    A file that defines one of the leaves is left out, because the cells come
    from signoff's netlist, extracted where drawn.
    """
    path = Path(path)
    if subckt_names(path) & leaves:
        return
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".lib":
            continue
        if words and words[0].lower() == ".include":
            _inline((path.parent / words[1].strip("'\"")).resolve(), leaves, lines)
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))


def bound_text(deck, header, netlist, params=None):
    """deck as a run.sp on the corner's header and cells, with params set last.

    The header goes last, so its parameters (vdd, dvdd) override the deck's.
    """
    deck = Path(deck)
    leaves = subckt_names(netlist)
    lines = []
    _inline(deck, leaves, lines)
    title, body = lines[0], lines[1:]
    end = max(i for i, line in enumerate(body) if line.strip().lower() == ".end")
    text = [title, f".include {netlist}"] + body[:end] + [f".include {header}"]
    text += [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join(text + [".end"]) + "\n"


def bind_deck(deck, folder, header, netlist, params=None):
    """Write deck into folder as run.sp, on the corner's header and cells."""
    folder.mkdir(parents=True, exist_ok=True)
    run = folder / "run.sp"
    run.write_text(bound_text(deck, header, netlist, params))
    return run


def launch(folder):
    """Start ngspice on folder/run.sp, logging to folder/run.log; returns the process."""
    with open(folder / "run.log", "w") as out:
        return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)


def run_key(text, header, netlist):
    """Hash of all that a bound deck reads: its text, the header's and cells' lines
    (their comments name the bench, so they are left out) and the logic's image."""
    digest = hashlib.sha256()
    for path in (header, netlist):
        digest.update("\n".join(line for line in Path(path).read_text().splitlines()
                                if not line.lstrip().startswith("*")).encode())
    for line in text.splitlines():
        if line.lower().startswith(".include "):
            continue
        digest.update(line.encode() + b"\n")
    for image in sorted(set(re.findall(re.escape(str(ROOT)) + r"/[^\s\"']+\.vvp", text))):
        digest.update(Path(image).read_bytes())
    return digest.hexdigest()[:16]


def mismatch_header(header, folder, seed):
    """The corner's header with the kit's mismatch sections and another seed."""
    lines = []
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".lib" and words[-1].split("_")[0] in ("mos", "res", "cap", "hbt"):
            line = f"{line}_mismatch"
        line = re.sub(r"seed=\d+", f"seed={seed}", line)
        lines.append(line)
    path = folder / f"header_seed{seed}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


@dataclass
class Corner:
    header: Path
    netlist: Path
    folder: Path

    def start(self, deck, name, header=None, params=None):
        """Start a deck in its own folder; returns the folder and the process."""
        folder = self.folder / name
        bind_deck(ROOT / deck, folder, header or self.header, self.netlist, params)
        return folder, launch(folder)

    def finish(self, deck, folder, process):
        """Wait for a run; returns the folder and the log's text."""
        status = process.wait()
        log = folder / "run.log"
        text = log.read_text()
        if status != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
            raise MeasureError(f"ngspice failed on {deck} ({log})")
        return folder, text

    def run(self, deck, name, header=None, params=None):
        """Run a deck, or take the identical run of another bench; returns its folder and log.

        The benches of one sign-off run share runs in shared/ at the top of the
        run's output (the bench folders sit two levels below it, in
        spec/BENCH/CORNER). A run is named by run_key, so only the same
        simulation is shared. The first bench to ask runs it under a lock, and
        the others wait for it and read its folder. The bench's own folder gets
        a link of the given name to it.
        """
        header = header or self.header
        text = bound_text(ROOT / deck, header, self.netlist, params)
        store = self.folder.parents[2] / "shared"
        store.mkdir(parents=True, exist_ok=True)
        folder = store / f"{Path(deck).stem}-{run_key(text, header, self.netlist)}"
        with open(folder.with_suffix(".lock"), "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            done = folder / "done"
            if not done.is_file():
                folder.mkdir(exist_ok=True)
                (folder / "run.sp").write_text(text)
                self.finish(deck, folder, launch(folder))
                done.write_text(f"{self.folder}\n")
        link = self.folder / name
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(folder)
        return folder, (folder / "run.log").read_text()


def printed(text, name, source):
    """The last value that a log prints as name = number."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    if not found:
        raise MeasureError(f"{source} printed no {name}")
    value = float(found[-1])
    if not math.isfinite(value):
        raise MeasureError(f"{source}: {name} is {value}")
    return value


def corner_from_environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{' '.join(missing)} not set; the model runs as a signoff command bench")
    return Corner(*(Path(os.environ[name]) for name in names))


# Parameters from block runs


@dataclass
class Parameters:
    x: np.ndarray              # grid of the DC sweep, LSB
    transfer: np.ndarray       # CHANNELS rows, volts
    input_pole_hz: float = 0.0
    fold_pole_hz: float = 0.0
    comparator_pole_hz: float = 0.0
    wake_delay_ns: float = 0.0
    wake_tau_ns: float = 0.0
    decision_ns: float = 0.5
    regeneration_ns: float = 0.05
    reference_mv: float = 10.0

    def write(self, path):
        """The model's parameter file. Offsets are written as zero; mismatch draws load their own."""
        step = (self.x[-1] - self.x[0]) / (len(self.x) - 1)
        if np.abs(np.diff(self.x) - step).max() > 1e-6:
            raise MeasureError("the sweep's grid is not uniform")
        lines = [f"{self.x[0]:.6f} {step:.8f} {len(self.x)} {self.input_pole_hz:.6e} {self.fold_pole_hz:.6e} "
                 f"{self.comparator_pole_hz:.6e} {self.wake_delay_ns:.6f} {self.wake_tau_ns:.6f} "
                 f"{self.decision_ns:.6f} {self.regeneration_ns:.6f} {self.reference_mv:.6f}",
                 " ".join(["0"] * CHANNELS)]
        lines += [" ".join(f"{value:.6e}" for value in column) for column in self.transfer.T]
        Path(path).write_text("\n".join(lines) + "\n")

    def static(self):
        return Parameters(self.x, self.transfer, decision_ns=self.decision_ns, regeneration_ns=self.regeneration_ns,
                          reference_mv=self.reference_mv)


def transfer_from_table(table):
    """x and the seventeen channels (fine 0 to 11, coarse 1 to 5) of a crossings table."""
    x, fine = measure.fine_from_table(table)
    coarse = [table.column(f"coarsep{k}") - table.column(f"coarsen{k}") for k in range(1, 6)]
    return x, np.vstack([fine, coarse])


def sweep(corner, name="sweep", header=None):
    folder, _ = corner.run("benches/crossings.sp", name, header)
    return transfer_from_table(measure.read_table(folder / "crossings.txt"))


def remaining_pole(frequency, poles, count=1):
    """The pole, count times repeated, that brings a cascade with poles to -3 dB at frequency.

    Returns 0 (no pole) when the given poles alone already reach -3 dB there.
    """
    share = 2.0 / np.prod([1 + (frequency / pole) ** 2 for pole in poles])
    if share <= 1.0 + 1e-9:
        return 0.0
    return frequency / math.sqrt(share ** (1.0 / count) - 1.0)


def poles_hz(corner):
    """The preamps' pole, the folders' and ring's, and the comparator gain stages' two.

    The bandwidth bench gives the -3 dB frequency from the input to the preamp
    outputs, to the fine signals and to the StrongARM's input inside the fine
    comparators, each as the mean of two channels near mid-scale.
    """
    _, text = corner.run("benches/blocks/bandwidth.sp", "bandwidth")

    def mean(*names):
        return float(np.mean([printed(text, name, "bandwidth") for name in names]))

    preamp = mean("preamp8_mid_hz", "preamp9_mid_hz")
    fine = mean("fine8_mid_hz", "fine9_mid_hz")
    comparator = mean("comparator8_mid_hz", "comparator9_mid_hz")
    fold = remaining_pole(fine, [preamp])
    after_fold = [fold] if fold > 0 else []
    return preamp, fold, remaining_pole(comparator, [preamp] + after_fold, count=2)


def regeneration(corner):
    """Decision delay at 10 mV and the regeneration constant from the delay at 1 mV."""
    _, text = corner.run("benches/blocks/comparator_regeneration.sp", "regeneration")
    small = printed(text, "delay_1mv_ns", "comparator_regeneration")
    large = printed(text, "delay_10mv_ns", "comparator_regeneration")
    if not 0 < large < small:
        raise MeasureError(f"comparator delays {small:g} ns at 1 mV and {large:g} ns at 10 mV out of order")
    return large, (small - large) / math.log(10.0), 10.0


def wake_fit(table):
    """Delay and time constant of the fine signals' swing after PD's release, in ns.

    The swing is the sum of the fine signals' magnitudes at the DC input, as a
    share of its last value; its 10% and 90% times give the exponential.
    """
    time = table.column("time")
    level = table.column("pd").max() / 2
    releases = measure.falling_crossings(time, table.column("pd"), level)
    if len(releases) != 1:
        raise MeasureError(f"PD falls {len(releases)} times, exactly one release expected")
    swing = sum(np.abs(table.column(f"finep{j}") - table.column(f"finen{j}")) for j in range(FINE))
    if swing[-1] <= 0:
        raise MeasureError("no fine swing at the end of the record")
    share = swing / swing[-1]
    tail = time >= time[-1] - 0.2 * (time[-1] - releases[0])
    if np.abs(share[tail] - 1).max() > 0.01:
        raise MeasureError("the fine swing still moves by over 1% in the last fifth of the record")
    after = time > releases[0]
    late = measure.rising_crossings(time[after], share[after], 0.9)
    if len(late) == 0:
        raise MeasureError("the fine swing never reaches 90% of its final value")

    # The outputs kick at the release itself, so the 10% point is the last one before 90%.
    early = measure.rising_crossings(time[after], share[after], 0.1)
    early = early[early < late[0]]
    if len(early) == 0:
        raise MeasureError("the fine swing passes 90% without passing 10%")
    times = [early[-1] - releases[0], late[0] - releases[0]]
    tau = (times[1] - times[0]) / math.log(9.0)
    delay = times[0] - tau * math.log(1 / 0.9)
    return max(delay, 0.0) * 1e9, tau * 1e9


def wake(corner):
    folder, _ = corner.run("benches/blocks/frontend_wake.sp", "wake")
    return wake_fit(measure.read_table(folder / "wake.txt"))


def parameters(corner):
    x, transfer = sweep(corner)
    params = Parameters(x, transfer)
    params.input_pole_hz, params.fold_pole_hz, params.comparator_pole_hz = poles_hz(corner)
    params.decision_ns, params.regeneration_ns, params.reference_mv = regeneration(corner)
    params.wake_delay_ns, params.wake_tau_ns = wake(corner)
    return params


def ideal_parameters(start=-4.0, end=68.0, step=0.05, swing=0.03, coarse_width=3.0):
    """Parameters of an ideal front end, for the logic benches.

    Fine signal j is a sine of period 24 LSB crossing upward at x = j, and
    coarse signal k a tanh crossing at x = 12 k, both with no bandwidth limit.
    The folds continue beyond the range, so the encoder's clamp is exercised.
    """
    x = np.round(np.arange(start, end + step / 2, step), 9)
    fine = [swing * np.sin(np.pi * (x - j) / FINE) for j in range(FINE)]
    coarse = [swing * np.tanh((x - FINE * k) / coarse_width) for k in range(1, 6)]
    return Parameters(x, np.vstack(fine + coarse), decision_ns=0.5, regeneration_ns=0.05, reference_mv=10.0)


def parameter_figures(params):
    return {
        "input_pole_mhz": params.input_pole_hz / 1e6,
        "fold_pole_mhz": params.fold_pole_hz / 1e6,
        "comparator_pole_mhz": params.comparator_pole_hz / 1e6,
        "decision_ns": params.decision_ns,
        "regeneration_ns": params.regeneration_ns,
        "wake_delay_ns": params.wake_delay_ns,
        "wake_tau_ns": params.wake_tau_ns,
    }


# Model runs


_compiled = set()


def check_run(output, status, top):
    """Fail on a simulator that exited badly or reported an error."""
    if status != 0:
        raise MeasureError(f"{top} exited with status {status}: {output.strip()[-400:]}")
    if re.search(r"FATAL|^ERROR|^\S+:\d+: error", output, re.MULTILINE):
        raise MeasureError(f"{top} reported an error: {output.strip()[-400:]}")


def icarus(folder, top, sources, plusargs, log_name):
    """Compile a testbench once in this process and run it in folder; returns its output."""
    binary = Path(folder) / f"{top}.vvp"
    if binary not in _compiled:
        command = ["iverilog", "-g2012", "-s", top, "-o", str(binary)] + [str(ROOT / source) for source in sources]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise MeasureError(f"iverilog failed on {top}: {(result.stdout + result.stderr).strip()}")
        _compiled.add(binary)
    command = ["vvp", "-n", str(binary)] + [f"+{key}={value}" for key, value in plusargs.items()]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (Path(folder) / log_name).write_text(output)
    check_run(output, result.returncode, top)
    return output


def run_model(folder, params_path, record, **plusargs):
    icarus(folder, "vibfa_model_tb", MODEL_SOURCES, {"params": params_path, "record": record, **plusargs},
           f"{Path(record).stem}.log")
    return Path(folder) / record


@dataclass
class SineRun:
    spectrum: measure.Spectrum
    codes: np.ndarray
    edges: np.ndarray          # sampling edge of each code, s

    @property
    def start(self):
        return float(self.edges[0])


def sine_window(record, signal_bin):
    """The last SINE_LENGTH codes of a sine record, with their sampling edges and spectrum."""
    codes = measure.valid_codes(record, measure.SINE_RECORD, measure.SINE_LENGTH)
    return SineRun(measure.coherent_spectrum(codes, signal_bin), codes, record.edges[-measure.SINE_LENGTH:])


def model_sine(folder, params, signal_bin, name):
    """The model's sine on the transistor sine's clocks; writes its spectrum."""
    path = folder / f"{name}.params"
    params.write(path)
    record = run_model(folder, path, f"{name}.txt", mode="sine", bin=signal_bin, amplitude=SINE_AMPLITUDE,
                       phase_deg=SINE_PHASE_DEG, samples=measure.SINE_LENGTH,
                       lead_in=measure.SINE_RECORD - measure.SINE_LENGTH)
    run = sine_window(measure.read_codes(record, MODEL_DVDD), signal_bin)
    measure.write_spectrum(folder / f"{name}_spectrum.txt", run.spectrum)
    return run


def sine_positions(edges, signal_bin):
    """The sine bench's input in LSB at the given instants."""
    frequency = signal_bin / 128 / PERIOD_S
    return 32.0 + SINE_AMPLITUDE * np.sin(2 * np.pi * frequency * np.asarray(edges) + np.radians(SINE_PHASE_DEG))


def ideal_sine_codes(edges, signal_bin):
    """Codes of an ideal quantiser that samples the sine bench's input at the given edges.

    It has no front end and no delay, so it stands for a model that leaves the
    front end out.
    """
    return np.clip(np.floor(sine_positions(edges, signal_bin)), 0, measure.CODES - 1).astype(int)


def code_agreement(model, transistor, signal_bin):
    """The model's codes against the transistors', sample by sample, and an ideal quantiser's.

    Both runs must take the same samples. The ideal quantiser samples the
    input at the transistor record's own edges.
    """
    same_window(model.start, transistor.start)
    figures = measure.code_difference(model.codes, transistor.codes)
    ideal = measure.code_difference(ideal_sine_codes(transistor.edges, signal_bin), transistor.codes)
    figures.update({f"ideal_{name}": value for name, value in ideal.items()})
    return figures


# Commands


def transistor_sine(folder, signal_bin):
    """The transistor sine bench's record in folder."""
    return sine_window(measure.read_codes(folder / "codes.txt", supply()), signal_bin)


def same_window(model_start, transistor_start):
    """Fail unless the model's and the transistors' spectra take the same samples."""
    if abs(model_start - transistor_start) > 0.1 * PERIOD_S:
        raise MeasureError(f"the model's window starts at {model_start * 1e9:.2f} ns, "
                           f"the transistors' at {transistor_start * 1e9:.2f} ns")


def fs8(corner):
    params = parameters(corner)
    folder, _ = corner.run("benches/sine.sp", "sine")
    transistor = transistor_sine(folder, SINE_BIN)
    model = model_sine(corner.folder, params, SINE_BIN, "model_sine")
    figures = {
        "sndr_gap_db": model.spectrum.sndr_db - transistor.spectrum.sndr_db,
        "model_sndr_db": model.spectrum.sndr_db,
        "transistor_sndr_db": transistor.spectrum.sndr_db,
        "model_sfdr_db": model.spectrum.sfdr_db,
    }
    figures.update(code_agreement(model, transistor, SINE_BIN))
    figures.update(parameter_figures(params))
    return figures


def hf(corner):
    params = parameters(corner)
    model = model_sine(corner.folder, params, HF_BIN, "model_hf").spectrum
    figures = {"sndr_db": model.sndr_db, "sfdr_db": model.sfdr_db, "enob": model.enob,
               "input_mhz": HF_BIN / 128 / PERIOD_S / 1e6}
    figures.update(parameter_figures(params))
    return figures


def frequency(corner):
    """Model SNDR across input frequency, with transistor sines at a few bins.

    Writes sndr_frequency.txt for the datasheet's plot. The transistor sines run
    side by side, one ngspice each, and at their bins the codes are compared
    sample by sample as in fs8.
    """
    params = parameters(corner)
    started = {bin: corner.start("benches/sine.sp", f"sine_bin{bin}", params={"sine_bin": bin})
               for bin in TRANSISTOR_BINS}
    transistor = {}
    for bin, (folder, process) in started.items():
        corner.finish("benches/sine.sp", folder, process)
        transistor[bin] = transistor_sine(folder, bin)
    lines = ["frequency_mhz model_sndr_db transistor_sndr_db"]
    figures, agreement = {}, {}
    for bin in sorted(set(FREQUENCY_BINS) | set(TRANSISTOR_BINS)):
        model = model_sine(corner.folder, params, bin, f"model_bin{bin}")
        sndr = model.spectrum.sndr_db
        if bin in transistor:
            for name, value in code_agreement(model, transistor[bin], bin).items():
                agreement[f"bin{bin}_{name}"] = value
        measured = transistor[bin].spectrum.sndr_db if bin in transistor else float("nan")
        lines.append(f"{bin / 128 / PERIOD_S / 1e6:.4f} {sndr:.3f} {measured:.3f}")
        figures[f"model_bin{bin}_sndr_db"] = sndr
    (corner.folder / "sndr_frequency.txt").write_text("\n".join(lines) + "\n")
    figures.update({f"transistor_bin{bin}_sndr_db": run.spectrum.sndr_db for bin, run in transistor.items()})
    figures.update(agreement)
    return figures


def channel_crossings(x, row):
    """Zero crossings of one channel in order of x."""
    return np.array([position for position, _ in measure.zero_crossings(x, row)])


def crossing_shifts(x, nominal, drawn):
    """Shift of every crossing of each channel between two sweeps, in LSB."""
    shifts = []
    for j in range(CHANNELS):
        before, after = channel_crossings(x, nominal[j]), channel_crossings(x, drawn[j])
        if len(before) != len(after):
            raise MeasureError(f"channel {j} crosses {len(before)} times nominally and {len(after)} times drawn")
        shifts.append(after - before)
    return shifts


def mismatch_sigmas(corner, nominal):
    """Sigma of the fine and coarse crossings and of a comparator's offset, from seeded runs.

    The offset bench carries its own mismatch draw in each of its comparators, so
    one run gives the sigma of the fine comparators at the fine common mode. It
    runs beside the sweeps.
    """
    headers = [mismatch_header(corner.header, corner.folder, seed) for seed in range(1, MISMATCH_SAMPLES + 1)]
    offset_header = mismatch_header(corner.header, corner.folder, OFFSET_SEED)
    offset_run = corner.start("benches/blocks/comparator_offset_fine.sp", f"offset_seed{OFFSET_SEED}", offset_header)
    fine, coarse = [], []
    try:
        for seed, header in enumerate(headers, 1):
            x, drawn = sweep(corner, f"sweep_seed{seed}", header)
            shifts = crossing_shifts(x, nominal, drawn)
            fine += [value for row in shifts[:FINE] for value in row]
            coarse += [value for row in shifts[FINE:] for value in row]
    except BaseException:
        offset_run[1].kill()
        raise
    _, text = corner.finish("benches/blocks/comparator_offset_fine.sp", *offset_run)
    offsets = [printed(text, f"offset_fine_mv_{number}", "comparator_offset")
               for number in range(1, OFFSET_COMPARATORS + 1)]
    return float(np.sqrt(np.mean(np.square(fine)))), float(np.sqrt(np.mean(np.square(coarse)))), \
        float(np.std(offsets, ddof=1))


def decision_points(x, transfer, offsets, shifts):
    """Where each comparator's decision can change in the static model, in x.

    Comparator j decides on transfer_j(x - s) + offset_j, where s is the shift of
    the crossing of channel j nearest x, so each zero of transfer_j + offset_j
    moves by the shift of its own crossing.
    """
    points = []
    for j in range(CHANNELS):
        nominal = channel_crossings(x, transfer[j])
        for zero in channel_crossings(x, transfer[j] + offsets[j]):
            nearest = int(np.argmin(np.abs(nominal - zero))) if len(nominal) else 0
            points.append(zero + (shifts[j][nearest] if nearest < MAX_CROSSINGS else 0.0))
    return np.array(points)


def interval_edges(points, start=-0.5, end=64.5):
    inside = np.sort(points[(points > start) & (points < end)])
    return np.concatenate([[start], inside, [end]])


def read_code_lines(path, counts):
    """Code lines of the model's static points, one a draw."""
    lines = Path(path).read_text().splitlines()
    if len(lines) != len(counts):
        raise MeasureError(f"{path}: {len(lines)} lines of codes for {len(counts)} draws")
    rows = []
    for number, (line, count) in enumerate(zip(lines, counts), 1):
        try:
            row = [int(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not a line of codes") from None
        if len(row) != count:
            raise MeasureError(f"{path}: line {number} has {len(row)} codes, {count} expected")
        rows.append(np.array(row))
    return rows


def static_transfers(folder, params, offsets, shifts, name):
    """Static transfer of each draw, as interval edges and the model's code in each.

    A comparator's decision changes only at its decision points, so the model is
    read once in the middle of every interval between them.
    """
    path = folder / f"{name}.params"
    params.static().write(path)
    edges = [interval_edges(decision_points(params.x, params.transfer, o, s)) for o, s in zip(offsets, shifts)]
    (folder / f"{name}.points").write_text("".join(
        f"{len(e) - 1} " + " ".join(f"{value:.9f}" for value in (e[:-1] + e[1:]) / 2) + "\n" for e in edges))
    draws = folder / f"{name}.draws"
    draws.write_text("".join(" ".join(f"{value:.9e}" for value in np.concatenate([o, np.ravel(s)])) + "\n"
                             for o, s in zip(offsets, shifts)))
    record = run_model(folder, path, f"{name}.txt", mode="points", points=folder / f"{name}.points",
                       draws=draws, draw_count=len(edges))
    return edges, read_code_lines(record, [len(e) - 1 for e in edges])


def draw_mismatch(count, seed, fine_lsb, coarse_lsb, offset_mv):
    """Comparator offsets in V and crossing shifts in LSB, one entry a draw."""
    generator = np.random.default_rng(seed)
    offsets, shifts = [], []
    for _ in range(count):
        offsets.append(generator.normal(0.0, offset_mv * 1e-3, CHANNELS))
        shifts.append(np.vstack([generator.normal(0.0, fine_lsb if j < FINE else coarse_lsb, MAX_CROSSINGS)
                                 for j in range(CHANNELS)]))
    return offsets, shifts


def static(corner):
    """The model's static transfer from the nominal sweep."""
    x, transfer = sweep(corner)
    params = Parameters(x, transfer)
    params.decision_ns, params.regeneration_ns, params.reference_mv = regeneration(corner)
    edges, codes = static_transfers(corner.folder, params, [np.zeros(CHANNELS)],
                                    [np.zeros((CHANNELS, MAX_CROSSINGS))], "static")
    return measure.interval_linearity(edges[0], codes[0])


def mc(corner):
    x, transfer = sweep(corner)
    params = Parameters(x, transfer)
    params.decision_ns, params.regeneration_ns, params.reference_mv = regeneration(corner)
    fine_lsb, coarse_lsb, offset_mv = mismatch_sigmas(corner, transfer)
    offsets, shifts = draw_mismatch(MC_DRAWS, MC_SEED, fine_lsb, coarse_lsb, offset_mv)
    edges, codes = static_transfers(corner.folder, params, offsets, shifts, "mc")
    figures = mc_statistics([measure.interval_linearity(e, c) for e, c in zip(edges, codes)])
    figures.update({
        "crossing_sigma_lsb": fine_lsb,
        "coarse_sigma_lsb": coarse_lsb,
        "comparator_sigma_mv": offset_mv,
    })
    return figures


def mc_statistics(results):
    """Yield and DNL statistics of the draws' static transfers (interval_linearity figures).

    A draw passes when it has every code and its DNL is within DNL_LIMIT_LSB.
    The end codes stand outside the DNL, so a missing end code fails a draw
    through the first condition alone. Each draw's DNL is its real worst.
    """
    if not results:
        raise MeasureError("no draws")
    worst = np.array([r["max_dnl_lsb"] for r in results])
    missing = np.array([r["codes_present"] < measure.CODES for r in results])
    return {
        "dnl_yield": float(np.mean(~missing & (worst <= DNL_LIMIT_LSB))),
        "missing_code_share": float(np.mean(missing)),
        "median_max_dnl_lsb": float(np.median(worst)),
        "worst_max_dnl_lsb": float(worst.max()),
        "monotonic_share": float(np.mean([r["order_breaks"] == 0 for r in results])),
        "draws": len(results),
    }


def recorded_codes(model_record, transistor_record, signal_bin):
    """code_agreement on the records of a finished run, with SIGNOFF_DVDD set to the run's supply."""
    model = sine_window(measure.read_codes(model_record, MODEL_DVDD), signal_bin)
    transistor = sine_window(measure.read_codes(transistor_record, supply()), signal_bin)
    return code_agreement(model, transistor, signal_bin)


def main():
    commands = {"fs8": fs8, "hf": hf, "mc": mc, "static": static, "frequency": frequency}
    arguments = sys.argv[1:]
    if len(arguments) == 1 and arguments[0] in commands:
        def figures():
            return commands[arguments[0]](corner_from_environment())
    elif len(arguments) == 4 and arguments[0] == "codes" and arguments[3].isdigit():
        def figures():
            return recorded_codes(Path(arguments[1]), Path(arguments[2]), int(arguments[3]))
    else:
        print(f"usage: python3 -m vibfa.model {'|'.join(commands)}\n"
              f"       python3 -m vibfa.model codes MODEL_RECORD TRANSISTOR_RECORD BIN", file=sys.stderr)
        sys.exit(2)
    try:
        lines = format_figures(figures())
    except (MeasureError, OSError) as error:
        print(f"vibfa.model: error: {error}", file=sys.stderr)
        sys.exit(1)
    for line in lines:
        print(line)


if __name__ == "__main__":
    main()
