#!/usr/bin/env python3
"""Model benches of polar_pa: block runs at one corner, the model's tables, and the model against the transistors."""

import argparse
import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import polar_meas  # noqa: E402
from polar_meas import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches"
MODEL_SOURCES = [ROOT / "model" / "polar_pa_model.sv", ROOT / "model" / "polar_pa_model_tb.sv"]
STREAM_SOURCES = [ROOT / "rtl" / "env_if.sv", ROOT / "model" / "polar_pa_model.sv",
                  ROOT / "model" / "polar_pa_stream_tb.sv"]

CODES = 16
CARRIER_HZ = 2.44e9
CARRIER_CYCLES = 10

# env_if takes one code each 100 ns envelope clock, so eight samples a symbol make 1.25 Msym/s
CLOCK_NS = 100.0
SAMPLES_PER_SYMBOL = 8
SYMBOL_RATE = 1e9 / (CLOCK_NS * SAMPLES_PER_SYMBOL)
SAMPLES_PER_CLOCK = 20
ROLLOFF = 0.5
SPAN_SYMBOLS = 6
ENVELOPE_BITS = 4

# Slew run, carrier off: code 0 to 15 at 10 ns, back to 0 at 110 ns
STEP_UP_NS = 10.0
STEP_DOWN_NS = 110.0
STEP_END_NS = 210.0
RATE_WINDOW_NS = 1.0
# A step whose mean rate from 10% to 50% is this share of its largest rate is slew-limited
SLEW_SHAPE = 0.85

# Code runs with the carrier, as the codes bench; the reference of model_match as the pout bench
CODE_RECORD_NS = 16.0
REFERENCE_RECORD_NS = 20.0
CODE_SETTLED_LSB = 0.1

# Step run with the carrier: 100 ns at code 0, so that most of vb's transient after the carrier
# starts has passed, then 250 ns at code 15. The final value is the mean of the last 20 ns, and it
# counts only where the 20 ns that end 100 ns earlier agree with it within a quarter of an LSB.
CARRIER_STEP_NS = 100.0
CARRIER_END_NS = 350.0
FINAL_WINDOW_NS = 20.0
SETTLED_GAP_NS = 100.0
SETTLED_LSB = 0.25


class BenchError(Exception):
    """A simulation or an input that gives no trustworthy figure."""


# Tables file

@dataclasses.dataclass
class Tables:
    pole_ns: float
    slew_v_per_us: float
    code_vg: list
    points: list  # (vg, amplitude, phase) in rising vg


def _finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{where}: '{text}' is not finite")
    return value


def check_tables(tables):
    if not tables.pole_ns >= 0:
        raise BenchError(f"pole_ns must not be negative, got {tables.pole_ns:g}")
    if not tables.slew_v_per_us >= 0:
        raise BenchError(f"slew_v_per_us must not be negative, got {tables.slew_v_per_us:g}")
    if len(tables.code_vg) != CODES or not all(math.isfinite(vg) for vg in tables.code_vg):
        raise BenchError(f"the code table needs {CODES} finite voltages, got {len(tables.code_vg)}")
    if len(tables.points) < 2:
        raise BenchError(f"{len(tables.points)} point(s), at least 2 are needed")
    for point in tables.points:
        if len(point) != 3 or not all(math.isfinite(value) for value in point):
            raise BenchError(f"point {point} is not three finite numbers")
    if any(after[0] <= before[0] for before, after in zip(tables.points, tables.points[1:])):
        raise BenchError("point vg does not strictly rise")


def write_tables(path, tables, title):
    check_tables(tables)
    lines = [f"# {title}",
             f"pole_ns {tables.pole_ns:.9g}",
             f"slew_v_per_us {tables.slew_v_per_us:.9g}"]
    lines += [f"code {code} {vg:.9g}" for code, vg in enumerate(tables.code_vg)]
    lines += [f"point {vg:.9g} {amplitude:.9g} {phase:.9g}" for vg, amplitude, phase in tables.points]
    Path(path).write_text("\n".join(lines) + "\n")


def read_tables(path):
    """Read a tables file by the rules the model applies."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: cannot be read ({error.strerror})") from None

    fields = {"pole_ns": 2, "slew_v_per_us": 2, "code": 3, "point": 4}
    scalars = {}
    code_vg = {}
    points = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path}:{number}"
        key = words[0]
        if key not in fields:
            raise BenchError(f"{where}: unknown key '{key}'")
        if len(words) != fields[key]:
            raise BenchError(f"{where}: {key} takes {fields[key] - 1} values, found {len(words) - 1}")
        values = [_finite(word, where) for word in words[1:]]
        if key == "code":
            code = values[0]
            if code != int(code) or not 0 <= code < CODES:
                raise BenchError(f"{where}: '{words[1]}' is not a code from 0 to {CODES - 1}")
            if int(code) in code_vg:
                raise BenchError(f"{where}: code {int(code)} given twice")
            code_vg[int(code)] = values[1]
        elif key == "point":
            points.append(tuple(values))
        else:
            if key in scalars:
                raise BenchError(f"{where}: {key} given twice")
            scalars[key] = values[0]

    for key in ("pole_ns", "slew_v_per_us"):
        if key not in scalars:
            raise BenchError(f"{path}: no {key}")
    missing = [code for code in range(CODES) if code not in code_vg]
    if missing:
        raise BenchError(f"{path}: code {missing[0]} is missing")
    tables = Tables(scalars["pole_ns"], scalars["slew_v_per_us"], [code_vg[code] for code in range(CODES)], points)
    try:
        check_tables(tables)
    except BenchError as error:
        raise BenchError(f"{path}: {error}") from None
    return tables


# Figures

def amplitude_error_db(model, transistors):
    """Model amplitude against the transistors' in dB, signed: positive where the model is higher."""
    if not (model > 0 and transistors > 0):
        raise BenchError(f"amplitudes must be positive, got {model:g} (model) and {transistors:g} (transistors)")
    return 20 * math.log10(model / transistors)


def min_step_lsb(amplitudes):
    """Smallest step between adjacent codes, in LSB of the least-squares line through the amplitudes."""
    try:
        _, lsb, _ = polar_meas.inl_lsb(amplitudes)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    return float(np.min(np.diff(np.asarray(amplitudes, dtype=float))) / lsb), lsb


def pole_ns(freq, magnitude):
    """Time constant of the first-order pole with the response's -3 dB frequency."""
    try:
        return 1e9 / (2 * math.pi * polar_meas.bandwidth_3db(freq, magnitude))
    except MeasureError as error:
        raise BenchError(str(error)) from None


def step_rates(t, v, start, stop, window=RATE_WINDOW_NS * 1e-9):
    """Largest |dv/dt| (V/us) of a step between start and stop, as the change over `window` seconds, and the
    step's mean rate from 10% to 50% of the way over that largest rate: near 1 for a slew-limited ramp,
    0.68 for a first-order pole."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.size != v.size or t.size < 2 or np.any(np.diff(t) <= 0):
        raise BenchError("a record needs rising time points and one value each")
    if not (t[0] <= start and start + window < stop <= t[-1]):
        raise BenchError(f"window {start:.4g}..{stop:.4g} s does not fit the record {t[0]:.4g}..{t[-1]:.4g} s")
    grid = np.arange(start, stop - window, window / 8)
    change = np.interp(grid + window, t, v) - np.interp(grid, t, v)
    largest = float(np.max(np.abs(change)) / window)

    first = np.interp(start, t, v)
    inside = (t > start) & (t <= stop)
    times = np.concatenate([[start], t[inside]])
    values = np.concatenate([[first], v[inside]])
    swing = values[-1] - first
    if swing == 0:
        raise BenchError(f"no step between {start:.4g} and {stop:.4g} s")
    share = (values - first) / swing

    def crossing(level):
        after = int(np.argmax(share >= level))
        return np.interp(level, share[after - 1:after + 1], times[after - 1:after + 1])

    mean = 0.4 * abs(swing) / (crossing(0.5) - crossing(0.1))
    return largest * 1e-6, mean / largest


# Symbol stream

def rrc_taps(rolloff, span, per_symbol):
    """Root-raised-cosine taps over `span` symbols, unit energy."""
    t = np.arange(-span * per_symbol // 2, span * per_symbol // 2 + 1) / per_symbol
    taps = np.empty(t.size)
    for index, x in enumerate(t):
        if abs(x) < 1e-12:
            taps[index] = 1 - rolloff + 4 * rolloff / math.pi
        elif abs(abs(x) - 1 / (4 * rolloff)) < 1e-12:
            taps[index] = rolloff / math.sqrt(2) * ((1 + 2 / math.pi) * math.sin(math.pi / (4 * rolloff))
                                                   + (1 - 2 / math.pi) * math.cos(math.pi / (4 * rolloff)))
        else:
            taps[index] = ((math.sin(math.pi * x * (1 - rolloff)) + 4 * rolloff * x * math.cos(math.pi * x * (1 + rolloff)))
                           / (math.pi * x * (1 - (4 * rolloff * x) ** 2)))
    return taps / math.sqrt(np.sum(taps ** 2))


def dqpsk_symbols(count, seed):
    """pi/4-DQPSK symbols on the unit circle: each symbol turns the last by +-pi/4 or +-3pi/4."""
    turns = np.array([1, 3, -3, -1]) * math.pi / 4
    dibits = np.random.default_rng(seed).integers(0, 4, count)
    return np.exp(1j * np.cumsum(turns[dibits]))


def shape(symbols, taps, per_symbol):
    upsampled = np.zeros(len(symbols) * per_symbol, dtype=complex)
    upsampled[::per_symbol] = symbols
    return np.convolve(upsampled, taps)


def envelope_codes(baseband, bits=ENVELOPE_BITS):
    envelope = np.abs(baseband)
    return np.rint((2 ** bits - 1) * envelope / np.max(envelope)).astype(int)


def matched_symbols(samples, per_clock, count):
    """The matched filter's output at each symbol's instant, for a stream held over each envelope clock and
    sampled per_clock times in it. The two filters delay a symbol by one span, and a held sample's middle
    falls half a clock after its start."""
    taps = rrc_taps(ROLLOFF, SPAN_SYMBOLS, SAMPLES_PER_SYMBOL * per_clock)
    filtered = np.convolve(samples, taps)
    instants = (SPAN_SYMBOLS + np.arange(count)) * SAMPLES_PER_SYMBOL * per_clock + (per_clock - 1) // 2
    return filtered[instants]


def evm_pct(received, reference):
    """RMS error vector against the reference after the best-fit complex gain, in % of the reference's RMS."""
    received = np.asarray(received, dtype=complex)
    reference = np.asarray(reference, dtype=complex)
    if received.ndim != 1 or received.shape != reference.shape or received.size < 2:
        raise BenchError("EVM needs two equal lists of at least two symbols")
    if not (np.all(np.isfinite(received)) and np.all(np.isfinite(reference))):
        raise BenchError("EVM needs finite symbols")
    power = np.vdot(received, received).real
    if power <= 0:
        raise BenchError("the received symbols are all zero")
    gain = np.vdot(received, reference) / power
    return float(100 * math.sqrt(np.sum(np.abs(gain * received - reference) ** 2) / np.sum(np.abs(reference) ** 2)))


@dataclasses.dataclass
class Stream:
    symbols: np.ndarray
    baseband: np.ndarray
    codes: np.ndarray
    taps: np.ndarray


def build_stream(count, seed):
    taps = rrc_taps(ROLLOFF, SPAN_SYMBOLS, SAMPLES_PER_SYMBOL)
    symbols = dqpsk_symbols(count, seed)
    baseband = shape(symbols, taps, SAMPLES_PER_SYMBOL)
    return Stream(symbols, baseband, envelope_codes(baseband), taps)


def stream_evm(stream, amplitude, phase_deg):
    """EVM of the model's output for a stream, from its amplitude and its phase against the stream's own,
    each given once a code or as rows of equal samples over each code's envelope clock. Against the ideal
    stream held over the same clocks through the same matched filter, and against the constellation points.
    The first and last span of symbols, where the filters fill and empty, are left out."""
    amplitude = np.asarray(amplitude, dtype=float)
    phase_deg = np.asarray(phase_deg, dtype=float)
    if amplitude.ndim == 1:
        amplitude = amplitude[:, None]
    if phase_deg.ndim == 1:
        phase_deg = phase_deg[:, None]
    if amplitude.ndim != 2 or amplitude.shape != phase_deg.shape or amplitude.shape[0] != len(stream.codes):
        raise BenchError(f"model samples of shape {amplitude.shape} and {phase_deg.shape} for {len(stream.codes)} codes")
    count = len(stream.symbols)
    if count <= 2 * SPAN_SYMBOLS + 1:
        raise BenchError(f"{count} symbols are too few for filters of {SPAN_SYMBOLS} symbols")
    per_clock = amplitude.shape[1]
    output = amplitude * np.exp(1j * (np.angle(stream.baseband)[:, None] + np.radians(phase_deg)))
    ideal = np.repeat(stream.baseband, per_clock)
    middle = slice(SPAN_SYMBOLS, count - SPAN_SYMBOLS)
    received = matched_symbols(output.ravel(), per_clock, count)[middle]
    reference = matched_symbols(ideal, per_clock, count)[middle]
    return evm_pct(received, reference), evm_pct(received, stream.symbols[middle])


# Simulators

def _tool(command, **options):
    try:
        return subprocess.run(command, **options)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None


NGSPICE_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                           r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                           r"Unable to open input file|Too (few|many) parameters for subcircuit|no such vector", re.M)


def run_ngspice(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    # ngspice's notes go to stderr unbuffered and could land inside a printed figure's line, so the
    # two streams are kept apart and the figures are read from stdout alone
    log = folder / f"{name}.log"
    notes = folder / f"{name}.err"
    with open(log, "w") as output, open(notes, "w") as messages:
        done = _tool(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=messages)
    text = log.read_text(errors="replace")
    both = text + "\n" + notes.read_text(errors="replace")
    errors = [line.strip() for line in both.splitlines() if NGSPICE_ERROR.search(line)]
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed in {name}.sp: {reason}; see {log} and {notes}")
    if "Transient op finished" in both:
        print(f"model_bench.py: note: an operating point in {name}.sp converged only by ngspice's transient "
              "fallback", file=sys.stderr)
    return text


def echoed(text, name, where):
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"{where}: {name} printed {len(found)} times, once expected")
    return _finite(found[0], where)


# Decks

def fill(template, **values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.search(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"deck template field {left[0]} left unfilled")
    return text


def deck(name, environment, **values):
    """benches/model_NAME.sp with the run's models, netlist and the project root filled in."""
    path = DECKS / f"model_{name}.sp"
    try:
        template = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: cannot be read ({error.strerror})") from None
    return fill(template, HEADER=environment["header"], NETLIST=environment["netlist"], ROOT=ROOT, **values)


def bias_deck(environment):
    return deck("bias", environment, UP_NS=f"{STEP_UP_NS:g}", DOWN_NS=f"{STEP_DOWN_NS:g}", END_NS=f"{STEP_END_NS:g}")


def chain_deck(environment, grid, vb):
    return deck("chain", environment, VG_FIRST=grid[0], VB=f"{vb:.6f}", VG_LIST=" ".join(grid))


def codes_deck(environment, codes, record_ns):
    return deck("codes", environment, CODES=" ".join(str(code) for code in codes), END_NS=f"{record_ns:g}")


def step_deck(environment):
    return deck("step", environment, STEP_NS=f"{CARRIER_STEP_NS:g}", END_NS=f"{CARRIER_END_NS:g}")


# Block runs on transistors

def load_columns(path, count):
    try:
        table = polar_meas.read_table(path)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    if len(table) != count:
        raise BenchError(f"{path}: {len(table)} columns, {count} expected")
    return list(table.values())


def carrier(path, t, v):
    try:
        amplitude, phase = polar_meas.fundamental(t, v, CARRIER_HZ, CARRIER_CYCLES)
        settled, _ = polar_meas.fundamental(t, v, CARRIER_HZ, CARRIER_CYCLES, CARRIER_CYCLES)
    except MeasureError as error:
        raise BenchError(f"{path}: {error}") from None
    return amplitude, phase, settled


def mean_over(path, t, v):
    try:
        return polar_meas.mean_over(t, v, CARRIER_HZ, CARRIER_CYCLES)
    except MeasureError as error:
        raise BenchError(f"{path}: {error}") from None


def run_bias(folder, environment):
    text = run_ngspice(folder, "bias", bias_deck(environment))
    # vg to 1 uV, so the PA chain's end points fall exactly on the codes at the ends
    code_vg = [round(echoed(text, f"vg_op_{code}", "bias.log"), 6) for code in range(CODES)]
    vb = echoed(text, f"vb_op_{CODES - 1}", "bias.log")

    poles = []
    for code in range(1, CODES):
        freq, gain = load_columns(folder / f"pole_{code}.txt", 2)
        poles.append(pole_ns(freq, gain))

    t, vg = load_columns(folder / "step.txt", 2)
    rise = step_rates(t, vg, STEP_UP_NS * 1e-9, STEP_DOWN_NS * 1e-9)
    fall = step_rates(t, vg, STEP_DOWN_NS * 1e-9, STEP_END_NS * 1e-9)
    return dict(code_vg=code_vg, vb=vb, poles=poles, rise=rise, fall=fall)


def vg_grid(code_vg, count):
    low, high = min(code_vg), max(code_vg)
    if not high - low > 1e-3:
        raise BenchError(f"the codes span only {1e3 * (high - low):.3g} mV of vg")
    return [f"{value:.6f}" for value in np.linspace(low, high, count)]


def run_chain(folder, environment, grid, vb):
    run_ngspice(folder, "chain", chain_deck(environment, grid, vb))
    points = []
    drift = 0.0
    for vg in grid:
        path = folder / f"chain_{vg}.txt"
        t, v = load_columns(path, 2)
        amplitude, phase, settled = carrier(path, t, v)
        points.append((float(vg), amplitude, phase))
        drift = max(drift, abs(amplitude - settled))
    phases = np.unwrap(np.radians([phase for _, _, phase in points]))
    return [(vg, amplitude, float(np.degrees(phase))) for (vg, amplitude, _), phase in zip(points, phases)], drift


@dataclasses.dataclass
class Level:
    amplitude: float
    phase: float
    earlier: float  # amplitude over the ten periods before
    vg: float
    vb: float


def run_codes(folder, environment, codes, record_ns):
    """Each code's carrier amplitude, phase and mean vg and vb over the last ten periods of its own record."""
    run_ngspice(folder, "codes", codes_deck(environment, codes, record_ns))
    levels = []
    for code in codes:
        path = folder / f"stage_{code}.txt"
        t, rfout, vg, vb = load_columns(path, 4)
        if not t[-1] >= record_ns * 1e-9 * (1 - 1e-6):
            raise BenchError(f"{path}: the record ends at {t[-1] * 1e9:.4g} ns, before {record_ns:g} ns")
        amplitude, phase, earlier = carrier(path, t, rfout)
        levels.append(Level(amplitude, phase, earlier, mean_over(path, t, vg), mean_over(path, t, vb)))
    return levels


def code_lsb(amplitudes):
    """Slope of the least-squares line through the amplitudes of codes 0 to 15."""
    try:
        _, lsb, _ = polar_meas.inl_lsb(amplitudes)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    return lsb


def check_settled(levels, lsb, limit=CODE_SETTLED_LSB):
    """Refuse a code whose last two windows of ten periods differ by more than `limit` LSB, as the codes bench does."""
    for code, level in enumerate(levels):
        drift = abs(level.amplitude - level.earlier) / lsb
        if drift > limit:
            raise BenchError(f"code {code}: the last two windows of {CARRIER_CYCLES} periods differ by {drift:.3g} LSB "
                             f"(at most {limit:g}), so the record ends before the amplitude settles")


# Settling

def window_mean(t, v, stop, length):
    """Mean of a per-cycle series over the cycles that end in (stop - length, stop]."""
    # A hair of slack keeps a cycle that ends on the window's edge out of it
    guard = 1e-9 * length
    inside = (t > stop - length + guard) & (t <= stop + guard)
    if not inside.any():
        raise BenchError(f"no cycle ends between {(stop - length) * 1e9:.4g} and {stop * 1e9:.4g} ns")
    return float(np.mean(v[inside]))


def step_settling(t_end, amplitude, t_step, lsb, window=FINAL_WINDOW_NS * 1e-9, gap=SETTLED_GAP_NS * 1e-9,
                  settled_lsb=SETTLED_LSB):
    """Settling time of a step to within half an LSB of its final value, with that value and the settled check.

    The final value is the mean over the record's last `window`. The same window `gap` earlier must agree with
    it within `settled_lsb`, and must start after the step, or else the record ends before the step settles.
    Returns (settling time from t_step, final value, difference of the two windows in LSB)."""
    t_end = np.asarray(t_end, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    if t_end.ndim != 1 or t_end.shape != amplitude.shape or t_end.size < 2 or np.any(np.diff(t_end) <= 0):
        raise BenchError("a step record needs rising times and one finite amplitude each")
    if not (np.all(np.isfinite(t_end)) and np.all(np.isfinite(amplitude))):
        raise BenchError("a step record needs rising times and one finite amplitude each")
    if not lsb > 0:
        raise BenchError(f"the LSB must be positive, got {lsb:g}")
    stop = t_end[-1]
    if not t_end[0] < t_step < stop - gap - window:
        raise BenchError(f"the step at {t_step * 1e9:.4g} ns leaves less than {(gap + window) * 1e9:.4g} ns "
                         f"of the record, which ends at {stop * 1e9:.4g} ns")
    final = window_mean(t_end, amplitude, stop, window)
    earlier = window_mean(t_end, amplitude, stop - gap, window)
    drift = (final - earlier) / lsb
    if abs(drift) > settled_lsb:
        raise BenchError(f"the last {window * 1e9:g} ns and the {window * 1e9:g} ns {gap * 1e9:g} ns earlier differ by "
                         f"{drift:.3g} LSB (at most {settled_lsb:g}), so the record ends before the step settles")
    try:
        settle = polar_meas.settling_time(t_end, amplitude, t_step, final, 0.5 * lsb)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    return settle, final, drift


def code_errors_db(model, stage):
    """Model against stage at each code in dB, signed, and the largest magnitude with its code."""
    model = np.asarray(model, dtype=float)
    stage = np.asarray(stage, dtype=float)
    if model.ndim != 1 or model.shape != stage.shape or model.size < 1:
        raise BenchError(f"{model.size} model amplitudes for {stage.size} stage amplitudes")
    errors = [amplitude_error_db(ours, theirs) for ours, theirs in zip(model, stage)]
    worst = int(np.argmax(np.abs(errors)))
    return errors, abs(errors[worst]), worst


def phase_difference(first, second):
    """first - second in degrees, wrapped into (-180, 180]."""
    return float(polar_meas.wrapped_deg(first - second))


# The model in Icarus

def compile_sources(folder, name, sources):
    image = Path(folder) / f"{name}.vvp"
    done = _tool(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, sources)], capture_output=True, text=True)
    if done.returncode != 0 or done.stdout.strip() or done.stderr.strip():
        raise BenchError(f"iverilog: {(done.stderr or done.stdout or f'exit code {done.returncode}').strip()}")
    return image


def compile_model(folder):
    return compile_sources(folder, "model", MODEL_SOURCES)


def compile_stream(folder):
    return compile_sources(folder, "stream", STREAM_SOURCES)


def _vvp(image, arguments, folder, name, out_path):
    out_path.unlink(missing_ok=True)
    done = _tool(["vvp", "-n", str(image), *arguments], capture_output=True, text=True)
    said = (done.stdout + done.stderr).strip()
    (Path(folder) / f"{name}.log").write_text(said + "\n")
    if done.returncode != 0 or "FATAL" in said or not out_path.exists():
        raise BenchError(f"the model run {name} stopped: {said[:300]}")


def play(image, tables_path, codes, period_ns, folder, name, samples=1):
    """Times (ns), amplitudes and phases of the model, sampled `samples` times over each code's period,
    the last just before the next code."""
    folder = Path(folder)
    codes_path = folder / f"{name}_codes.txt"
    out_path = folder / f"{name}_out.txt"
    codes_path.write_text("".join(f"{int(code)}\n" for code in codes))
    _vvp(image, [f"+tables={tables_path}", f"+codes={codes_path}", f"+period_ns={period_ns:.6f}",
                 f"+samples={samples}", f"+out={out_path}"], folder, name, out_path)
    rows = [line.split() for line in out_path.read_text().splitlines() if line.strip()]
    expected = [code for code in codes for _ in range(samples)]
    if len(rows) != len(expected) or any(len(row) != 4 or row[1] != str(code) for row, code in zip(rows, expected)):
        raise BenchError(f"{out_path}: {len(rows)} samples for {len(codes)} codes of {samples}, or codes out of order")
    values = np.array([[_finite(field, out_path) for field in (row[0], row[2], row[3])] for row in rows])
    return values[:, 0], values[:, 1], values[:, 2]


@dataclasses.dataclass
class StreamRecord:
    words: list        # the table that env_if played, read back through its register port
    time_ns: np.ndarray
    word: np.ndarray   # env_if's phase word at each sample
    amplitude: np.ndarray
    phase: np.ndarray  # the model's phase, its AM-PM plus the word


def read_stream_record(path, codes, phases, samples):
    """The stream testbench's output: 16 words read back, then `samples` rows a code, each checked against
    the code and carrier phase that were sent. Arrays are of shape (codes, samples)."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: cannot be read ({error.strerror})") from None
    words = {}
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        where = f"{path}:{number}"
        if fields[:1] == ["word"] and len(fields) == 3 and not rows:
            entry, value = (int(_finite(field, where)) for field in fields[1:])
            if entry in words or not 0 <= entry < CODES:
                raise BenchError(f"{where}: table entry {fields[1]} given twice or out of range")
            words[entry] = value
        elif fields[:1] == ["sample"] and len(fields) == 9:
            rows.append([_finite(field, where) for field in fields[1:]])
        else:
            raise BenchError(f"{where}: '{line}' is neither a table word before the samples nor a sample")
    if sorted(words) != list(range(CODES)):
        raise BenchError(f"{path}: {len(words)} table words read back, {CODES} expected")
    table = [words[entry] for entry in range(CODES)]
    if len(rows) != len(codes) * samples:
        raise BenchError(f"{path}: {len(rows)} samples for {len(codes)} codes of {samples}")
    values = np.array(rows).reshape(len(codes), samples, 8)
    index, sample, time_ns, d, word, amplitude, phase, sent = np.moveaxis(values, 2, 0)
    if np.any(index != np.arange(len(codes))[:, None]) or np.any(sample != np.arange(samples)[None, :]):
        raise BenchError(f"{path}: samples out of order")
    if np.any(np.diff(time_ns.ravel()) <= 0):
        raise BenchError(f"{path}: sample times do not rise")
    wrong = np.argwhere(d != np.asarray(codes)[:, None])
    if wrong.size:
        index, sample = wrong[0]
        raise BenchError(f"{path}: sample {index} reached the model as code {int(d[index, sample])}, "
                         f"{int(codes[index])} was sent")
    if np.any(word != np.asarray(table)[d.astype(int)]):
        raise BenchError(f"{path}: env_if's phase word differs from the table entry of its code")
    if np.any(np.abs(sent - np.asarray(phases)[:, None]) > 1e-6):
        raise BenchError(f"{path}: the carrier phase applied differs from the stream's")
    return StreamRecord(table, time_ns, word, amplitude, phase)


def play_stream(image, tables_path, stream, folder, name, samples=SAMPLES_PER_CLOCK, words=None):
    """The stream's codes through env_if into the model, env_if's default table or `words` written through
    its register port, sampled `samples` times each envelope clock."""
    folder = Path(folder)
    if samples < 1 or CLOCK_NS / samples != int(CLOCK_NS / samples):
        raise BenchError(f"{samples} samples a clock do not fall on whole nanoseconds")
    stream_path = folder / f"{name}_stream.txt"
    out_path = folder / f"{name}_out.txt"
    phases = np.degrees(np.angle(stream.baseband))
    stream_path.write_text("".join(f"{int(code)} {phase:.9f}\n" for code, phase in zip(stream.codes, phases)))
    arguments = [f"+tables={tables_path}", f"+stream={stream_path}", f"+samples={samples}", f"+out={out_path}"]
    if words is not None:
        if len(words) != CODES or any(int(word) != word or not -128 <= word <= 127 for word in words):
            raise BenchError(f"a table needs {CODES} whole words from -128 to 127")
        words_path = folder / f"{name}_words.txt"
        words_path.write_text("".join(f"{int(word)}\n" for word in words))
        arguments.append(f"+words={words_path}")
    _vvp(image, arguments, folder, name, out_path)
    record = read_stream_record(out_path, stream.codes, np.round(phases, 9), samples)
    if words is not None and record.words != [int(word) for word in words]:
        raise BenchError(f"{out_path}: the table read back, {record.words}, is not the one written")
    return record


# Benches

def environment_of(names):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff")
    return {name.removeprefix("SIGNOFF_").lower(): os.environ[name] for name in names}


def cpu_seconds():
    own = os.times()
    return own.user + own.system + own.children_user + own.children_system


def characterise(folder, environment, points):
    """The block runs, the tables file they give, read back by the model's rules, and the model's settled
    output at every code."""
    bias = run_bias(folder, environment)
    grid = vg_grid(bias["code_vg"], points)
    chain, chain_drift = run_chain(folder, environment, grid, bias["vb"])

    # The model takes one pole, that of the slowest code, which the envelope_bw row judges too.
    # Its one slew limit is the slower of the slew-limited steps: the rise, where M4's fixed
    # current charges Cdec, at every corner run so far. M3 discharges vg about 2.5 times faster,
    # which the model's one limit does not show.
    limits = [rate for rate, shape in (bias["rise"], bias["fall"]) if shape >= SLEW_SHAPE]
    tables = Tables(max(bias["poles"]), min(limits, default=0.0), bias["code_vg"], chain)
    tables_path = folder / "tables.txt"
    write_tables(tables_path, tables, f"polar_pa model tables at {environment['corner']}, written by tools/model_bench.py")
    tables = read_tables(tables_path)

    image = compile_model(folder)
    _, static_amplitude, static_phase = play(image, tables_path, list(range(CODES)), settle_ns(tables), folder, "static")
    return dict(bias=bias, tables=tables, tables_path=tables_path, image=image, chain_drift=chain_drift,
                static_amplitude=static_amplitude, static_phase=static_phase)


def settle_ns(tables):
    """A hold long enough for the model to settle from any code to any other."""
    swing = max(tables.code_vg) - min(tables.code_vg)
    return 50 * tables.pole_ns + (2e3 * swing / tables.slew_v_per_us if tables.slew_v_per_us > 0 else 0) + 100


def table_figures(model):
    bias, tables = model["bias"], model["tables"]
    figures = [("pole_ns", tables.pole_ns), ("slew_v_per_us", tables.slew_v_per_us),
               ("rise_v_per_us", bias["rise"][0]), ("rise_shape", bias["rise"][1]),
               ("fall_v_per_us", bias["fall"][0]), ("fall_shape", bias["fall"][1]),
               ("chain_drift_max_mv", 1e3 * model["chain_drift"]), ("vb_v", bias["vb"])]
    figures += [(f"pole_ns_{code}", pole) for code, pole in enumerate(bias["poles"], 1)]
    figures += [(f"vg_code_{code}", vg) for code, vg in enumerate(tables.code_vg)]
    figures += [(f"model_amp_mv_{code}", 1e3 * value) for code, value in enumerate(model["static_amplitude"])]
    figures += [(f"model_phase_deg_{code}", value) for code, value in enumerate(model["static_phase"])]
    return figures


def run_model(args, environment, folder):
    model = characterise(folder, environment, args.points)
    tables, static_amplitude = model["tables"], model["static_amplitude"]
    reference, = run_codes(folder, environment, [CODES - 1], REFERENCE_RECORD_NS)

    # The stream through env_if, with its default table after reset and with the table written to zero
    stream = build_stream(args.symbols, args.seed)
    image = compile_stream(folder)
    runs = {}
    for name, words in (("stream", None), ("stream_nopd", [0] * CODES)):
        record = play_stream(image, model["tables_path"], stream, folder, name, words=words)
        runs[name] = (record, stream_evm(stream, record.amplitude, record.phase))
    default_words = runs["stream"][0].words

    error_db = amplitude_error_db(static_amplitude[-1], reference.amplitude)
    step, lsb = min_step_lsb(static_amplitude)
    figures = [("amp_err_db", abs(error_db)), ("amp_err_signed_db", error_db),
               ("amp_model_mv", 1e3 * static_amplitude[-1]), ("amp_stage_mv", 1e3 * reference.amplitude),
               ("stage_drift_mv", 1e3 * (reference.amplitude - reference.earlier)),
               ("vg_stage_avg", reference.vg), ("vg_shift_mv", 1e3 * (reference.vg - tables.code_vg[-1])),
               ("vb_stage_avg", reference.vb),
               ("evm_pct", runs["stream"][1][0]), ("evm_points_pct", runs["stream"][1][1]),
               ("evm_nopd_pct", runs["stream_nopd"][1][0]), ("evm_nopd_points_pct", runs["stream_nopd"][1][1]),
               ("evm_symbols", args.symbols - 2 * SPAN_SYMBOLS), ("symbol_rate_ksps", SYMBOL_RATE / 1e3),
               ("samples_per_clock", SAMPLES_PER_CLOCK),
               ("min_step_lsb", step), ("lsb_mv", 1e3 * lsb)]
    figures += [(f"pd_word_{code}", word) for code, word in enumerate(default_words)]
    return figures + table_figures(model)


def run_model_codes(args, environment, folder):
    model = characterise(folder, environment, args.points)
    tables, static_amplitude, static_phase = model["tables"], model["static_amplitude"], model["static_phase"]

    # Every code from its own operating point, against the model's settled output
    levels = run_codes(folder, environment, list(range(CODES)), CODE_RECORD_NS)
    stage_amplitude = [level.amplitude for level in levels]
    lsb = code_lsb(stage_amplitude)
    check_settled(levels, lsb)
    errors, worst, worst_code = code_errors_db(static_amplitude, stage_amplitude)
    phase_errors = [phase_difference(static_phase[code], phase_difference(level.phase, levels[0].phase))
                    for code, level in enumerate(levels)]

    # The step on transistors, from code 0 with the carrier running
    run_ngspice(folder, "step", step_deck(environment))
    path = folder / "step.txt"
    t, rfout, vg, vb = load_columns(path, 4)
    if not t[-1] >= CARRIER_END_NS * 1e-9 * (1 - 1e-6):
        raise BenchError(f"{path}: the record ends at {t[-1] * 1e9:.4g} ns, before {CARRIER_END_NS:g} ns")
    try:
        t_end, envelope = polar_meas.envelope(t, rfout, CARRIER_HZ)
    except MeasureError as error:
        raise BenchError(f"{path}: {error}") from None
    # The code's edge starts at t_step and takes 0.2 ns; the step is timed from its middle
    t_step = CARRIER_STEP_NS * 1e-9 + 0.1e-9
    settle, final, drift = step_settling(t_end, envelope, t_step, lsb)
    start = window_mean(t_end, envelope, CARRIER_STEP_NS * 1e-9, FINAL_WINDOW_NS * 1e-9)
    vb_end = mean_over(path, t, vb)
    vg_end = mean_over(path, t, vg)
    earlier = t <= t[-1] - SETTLED_GAP_NS * 1e-9
    vb_earlier = mean_over(path, t[earlier], vb[earlier])

    # The model's step, from code 0 settled, to its own settled code 15 within half its own LSB
    period_ns = CARRIER_END_NS - CARRIER_STEP_NS
    times, amplitude, _ = play(model["image"], model["tables_path"], [0, CODES - 1], period_ns, folder, "step_model",
                               samples=int(4 * period_ns))
    _, model_lsb = min_step_lsb(static_amplitude)
    try:
        model_settle = polar_meas.settling_time(times * 1e-9, amplitude, (0.5 + period_ns) * 1e-9,
                                                static_amplitude[-1], 0.5 * model_lsb)
    except MeasureError as error:
        raise BenchError(f"model step: {error}") from None
    if abs(amplitude[-1] - static_amplitude[-1]) > 0.5 * model_lsb:
        raise BenchError(f"the model's step ends {(amplitude[-1] - static_amplitude[-1]) / model_lsb:.3g} LSB from "
                         f"its settled code {CODES - 1} within {period_ns:g} ns")

    figures = [("code_err_max_db", worst), ("code_err_max_at", worst_code)]
    figures += [(f"code_err_db_{code}", error) for code, error in enumerate(errors)]
    figures += [(f"stage_amp_mv_{code}", 1e3 * value) for code, value in enumerate(stage_amplitude)]
    figures += [(f"phase_err_deg_{code}", error) for code, error in enumerate(phase_errors)]
    figures += [("phase_err_max_deg", float(np.max(np.abs(phase_errors)))), ("lsb_mv", 1e3 * lsb),
                ("model_lsb_mv", 1e3 * model_lsb),
                ("step_settle_diff_ns", abs(model_settle - settle) * 1e9),
                ("step_settle_signed_ns", (model_settle - settle) * 1e9),
                ("step_settle_ns", settle * 1e9), ("model_settle_ns", model_settle * 1e9),
                ("step_start_mv", 1e3 * start), ("step_final_mv", 1e3 * final), ("step_drift_lsb", drift),
                ("record_ns", CARRIER_END_NS), ("step_at_ns", CARRIER_STEP_NS),
                ("vb_settled_v", vb_end), ("vb_shift_mv", 1e3 * (vb_end - model["bias"]["vb"])),
                ("vb_drift_mv", 1e3 * (vb_end - vb_earlier)),
                ("vg_settled_v", vg_end), ("vg_shift_mv", 1e3 * (vg_end - tables.code_vg[-1]))]
    return figures + table_figures(model)


BENCHES = {"model": run_model, "codes": run_model_codes}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="model_bench.py",
        description="Characterise env_bias and the PA chain at the corner that signoff sets, write the model's "
                    "tables to $SIGNOFF_DIR/tables.txt, and run polar_pa_model in Icarus against the transistors. "
                    "'model' compares code 15 with the whole stage and plays a symbol stream through env_if; "
                    "'codes' compares every code and a code step with the whole stage.")
    least = 2 * SPAN_SYMBOLS + 2
    parser.add_argument("bench", choices=sorted(BENCHES), help="which comparison to run")
    parser.add_argument("--points", type=polar_meas._whole_number(2, "must be at least 2"), default=21,
                        help="vg points of the PA chain, 21 by default")
    parser.add_argument("--symbols", type=polar_meas._whole_number(least, f"must be at least {least}"), default=400,
                        help="symbols of the pi/4-DQPSK stream, 400 by default")
    parser.add_argument("--seed", type=polar_meas._whole_number(0, "must not be negative"), default=1,
                        help="seed of the stream, 1 by default")
    args = parser.parse_args(argv)

    started = cpu_seconds()
    try:
        environment = environment_of(["SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
        figures = BENCHES[args.bench](args, environment, Path(environment["dir"]))
    except BenchError as error:
        print(f"model_bench.py: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    print(f"model_bench.py: {cpu_seconds() - started:.1f} s of CPU", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
