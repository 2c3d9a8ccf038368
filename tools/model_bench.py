#!/usr/bin/env python3
"""Model bench of polar_pa: block runs at one corner, the model's tables, and the model against the transistors."""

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
MODEL_SOURCES = [ROOT / "model" / "polar_pa_model.sv", ROOT / "model" / "polar_pa_model_tb.sv"]

CODES = 16
CARRIER_HZ = 2.44e9
CARRIER_CYCLES = 10
SYMBOL_RATE = 600e3
SAMPLES_PER_SYMBOL = 8
ROLLOFF = 0.5
SPAN_SYMBOLS = 6
ENVELOPE_BITS = 4

# Step run: code 0 to 15 at 10 ns, back to 0 at 110 ns
STEP_UP_NS = 10.0
STEP_DOWN_NS = 110.0
STEP_END_NS = 210.0
RATE_WINDOW_NS = 1.0
# A step whose mean rate from 10% to 50% is this share of its largest rate is slew-limited
SLEW_SHAPE = 0.85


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


def matched_symbols(samples, taps, per_symbol, count):
    """The matched filter's output at each symbol's instant."""
    filtered = np.convolve(samples, taps)
    return filtered[len(taps) - 1 + np.arange(count) * per_symbol]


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
    """EVM of the model's output for a stream: the ideal phase plus the model's AM-PM, its amplitude, after the
    matched filter. Returns (against the ideal stream through the same filters, against the constellation points);
    the first and last span of symbols, where the filters fill and empty, are left out."""
    if len(amplitude) != len(stream.codes) or len(phase_deg) != len(stream.codes):
        raise BenchError(f"{len(amplitude)} model samples for {len(stream.codes)} codes")
    output = np.asarray(amplitude) * np.exp(1j * (np.angle(stream.baseband) + np.radians(phase_deg)))
    count = len(stream.symbols)
    if count <= 2 * SPAN_SYMBOLS + 1:
        raise BenchError(f"{count} symbols are too few for filters of {SPAN_SYMBOLS} symbols")
    middle = slice(SPAN_SYMBOLS, count - SPAN_SYMBOLS)
    received = matched_symbols(output, stream.taps, SAMPLES_PER_SYMBOL, count)[middle]
    ideal = matched_symbols(stream.baseband, stream.taps, SAMPLES_PER_SYMBOL, count)[middle]
    return evm_pct(received, ideal), evm_pct(received, stream.symbols[middle])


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
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = _tool(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if NGSPICE_ERROR.search(line)]
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed in {name}.sp: {reason}; see {log}")
    if "Transient op finished" in text:
        print(f"model_bench.py: note: an operating point in {name}.sp converged only by ngspice's transient "
              "fallback", file=sys.stderr)
    return text


def echoed(text, name, where):
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"{where}: {name} printed {len(found)} times, once expected")
    return _finite(found[0], where)


# Block runs on transistors

def includes(environment):
    return (f'.include "{environment["header"]}"\n'
            f'.include "{environment["netlist"]}"\n')


BIAS_DECK = """\
* model bias: the whole stage at each code with the carrier off, a full-scale code step, and code 15 with the carrier
@INCLUDES@
.include "@ROOT@/ip/polar_pa.spice"
.include "@ROOT@/ip/env_bias.spice"
.include "@ROOT@/ip/coil.spice"
.include "@ROOT@/benches/pad.spice"
.param vrf=0 fc=2.44g ib=17u code=0 code_to=0
.param bit0='code - 2*floor(code/2)'
.param bit1='floor(code/2) - 2*floor(code/4)'
.param bit2='floor(code/4) - 2*floor(code/8)'
.param bit3='floor(code/8)'
.param to0='code_to - 2*floor(code_to/2)'
.param to1='floor(code_to/2) - 2*floor(code_to/4)'
.param to2='floor(code_to/4) - 2*floor(code_to/8)'
.param to3='floor(code_to/8)'

vdd vdd 0 {vdd}
vrf src 0 dc 0 sin(0 {vrf} {fc})
rsrc src rfin 50
iib 0 ibs dc {ib}
rib ibs ibias 50

* each bit steps from code to code_to at 10 ns and back at 110 ns, 200 ps edges
vd0 c0 0 pwl(0 {vdd*bit0} 10n {vdd*bit0} 10.2n {vdd*to0} 110n {vdd*to0} 110.2n {vdd*bit0})
rd0 c0 d0 50
vd1 c1 0 pwl(0 {vdd*bit1} 10n {vdd*bit1} 10.2n {vdd*to1} 110n {vdd*to1} 110.2n {vdd*bit1})
rd1 c1 d1 50
vd2 c2 0 pwl(0 {vdd*bit2} 10n {vdd*bit2} 10.2n {vdd*to2} 110n {vdd*to2} 110.2n {vdd*bit2})
rd2 c2 d2 50
vd3 c3 0 pwl(0 {vdd*bit3} 10n {vdd*bit3} 10.2n {vdd*to3} 110n {vdd*to3} 110.2n {vdd*bit3})
rd3 c3 d3 50
rload rfout 0 50

xdut vdd 0 rfin rfout lx ibias d0 d1 d2 d3 polar_pa
xcoil vdd lx coil
xpad rfout 0 pad

* A code's current enters at x, so the test current does too; I_B stays at DC
iinject 0 xdut.xbias.x dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(xdut.vg) v(xdut.vb)

* Code to vg, each code its own operating point. With the carrier on, the whole stage's mean
* vg at code 15 stays within 0.6 mV of this at the five corners (vg_shift_mv, under 0.05 dB),
* so the carrier is left off here.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  alterparam code_to = $code
  reset
  op
  let vg_op = v(xdut.vg)
  let vb_op = v(xdut.vb)
  echo "vg_op_$code = $&vg_op"
  echo "vb_op_$code = $&vb_op"
  destroy all
end

* envelope pole
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  alterparam code_to = $code
  reset
  ac dec 20 10k 1g
  let gain = mag(v(xdut.vg))
  wrdata pole_{$code}.txt gain
  destroy all
end

* slew, carrier off
alterparam code = 0
alterparam code_to = 15
reset
tran 0.25n 210n
wrdata step.txt v(xdut.vg)
destroy all

* the whole stage at code 15, as the pout bench runs it
alterparam code = 15
alterparam code_to = 15
alterparam vrf = 0.4
reset
tran 10p 20n
wrdata stage.txt v(rfout) v(xdut.vg) v(xdut.vb)
destroy all
.endc
.end
"""

CHAIN_DECK = """\
* model chain: preamplifier, cascode pair and match, with the cascode gate and vb driven by the bench
@INCLUDES@
.include "@ROOT@/ip/coil.spice"
.include "@ROOT@/benches/pad.spice"
.param vrf=0.4 fc=2.44g vgate=@VG_FIRST@ vbias=@VB@

vdd vdd 0 {vdd}
vrf src 0 dc 0 sin(0 {vrf} {fc})
rsrc src rfin 50
vgate gate 0 {vgate}
rgate gate vg 50
vbias bias 0 {vbias}
rbias bias vb 50
rload rfout 0 50

* the stage as polar_pa wires it, without env_bias
* vb is env_bias's operating point at this corner, from the bench. It is a DC bias decoupled in
* pa_cascode, and the carrier moves it by at most 5 mV in the whole stage (vb_stage_avg).
xpre rfin in in drv vdd 0 preamp
xpa drv vb vg lx 0 pa_cascode
xout lx rfout 0 out_match
xdecap vdd 0 decap
xcwg vg 0 cparasitic c=20f
xcwd lx 0 cparasitic c=20f
xcoil vdd lx coil
xpad rfout 0 pad

.control
set wr_singlescale
set wr_vecnames
save v(rfout)
foreach vgate @VG_LIST@
  alterparam vgate = $vgate
  reset
  tran 10p 20n
  wrdata chain_{$vgate}.txt v(rfout)
  destroy all
end
.endc
.end
"""


def fill(template, **values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.search(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"deck template field {left[0]} left unfilled")
    return text


def bias_deck(environment):
    return fill(BIAS_DECK, INCLUDES=includes(environment), ROOT=ROOT)


def chain_deck(environment, grid, vb):
    return fill(CHAIN_DECK, INCLUDES=includes(environment), ROOT=ROOT, VG_FIRST=grid[0], VB=f"{vb:.6f}",
                VG_LIST=" ".join(grid))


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


def run_bias(folder, environment):
    text = run_ngspice(folder, "bias", bias_deck(environment))
    # vg to 1 uV, so the PA chain's end points fall exactly on the codes at the ends
    code_vg = [round(echoed(text, f"vg_op_{code}", "bias.log"), 6) for code in range(CODES)]
    vb = echoed(text, "vb_op_15", "bias.log")

    poles = []
    for code in range(1, CODES):
        freq, gain = load_columns(folder / f"pole_{code}.txt", 2)
        poles.append(pole_ns(freq, gain))

    t, vg = load_columns(folder / "step.txt", 2)
    rise = step_rates(t, vg, STEP_UP_NS * 1e-9, STEP_DOWN_NS * 1e-9)
    fall = step_rates(t, vg, STEP_DOWN_NS * 1e-9, STEP_END_NS * 1e-9)

    t, rfout, stage_vg, stage_vb = load_columns(folder / "stage.txt", 4)
    amplitude, _, settled = carrier(folder / "stage.txt", t, rfout)
    try:
        means = [polar_meas.mean_over(t, v, CARRIER_HZ, CARRIER_CYCLES) for v in (stage_vg, stage_vb)]
    except MeasureError as error:
        raise BenchError(f"stage.txt: {error}") from None
    return dict(code_vg=code_vg, vb=vb, poles=poles, rise=rise, fall=fall, stage_amplitude=amplitude,
                stage_settled=settled, stage_vg=means[0], stage_vb=means[1])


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


# The model in Icarus

def compile_model(folder):
    image = Path(folder) / "model.vvp"
    done = _tool(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, MODEL_SOURCES)],
                 capture_output=True, text=True)
    if done.returncode != 0 or done.stdout.strip() or done.stderr.strip():
        raise BenchError(f"iverilog: {(done.stderr or done.stdout or f'exit code {done.returncode}').strip()}")
    return image


def play(image, tables_path, codes, period_ns, folder, name, samples=1):
    """Times (ns), amplitudes and phases of the model, sampled `samples` times over each code's period,
    the last just before the next code."""
    folder = Path(folder)
    codes_path = folder / f"{name}_codes.txt"
    out_path = folder / f"{name}_out.txt"
    codes_path.write_text("".join(f"{int(code)}\n" for code in codes))
    out_path.unlink(missing_ok=True)
    done = _tool(["vvp", "-n", str(image), f"+tables={tables_path}", f"+codes={codes_path}",
                  f"+period_ns={period_ns:.6f}", f"+samples={samples}", f"+out={out_path}"],
                 capture_output=True, text=True)
    said = (done.stdout + done.stderr).strip()
    (folder / f"{name}.log").write_text(said + "\n")
    if done.returncode != 0 or "FATAL" in said or not out_path.exists():
        raise BenchError(f"the model run {name} stopped: {said[:300]}")
    rows = [line.split() for line in out_path.read_text().splitlines() if line.strip()]
    expected = [code for code in codes for _ in range(samples)]
    if len(rows) != len(expected) or any(len(row) != 4 or row[1] != str(code) for row, code in zip(rows, expected)):
        raise BenchError(f"{out_path}: {len(rows)} samples for {len(codes)} codes of {samples}, or codes out of order")
    values = np.array([[_finite(field, out_path) for field in (row[0], row[2], row[3])] for row in rows])
    return values[:, 0], values[:, 1], values[:, 2]


# Bench

def environment_of(names):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff")
    return {name.removeprefix("SIGNOFF_").lower(): os.environ[name] for name in names}


def cpu_seconds():
    own = os.times()
    return own.user + own.system + own.children_user + own.children_system


def run(args):
    environment = environment_of(["SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
    folder = Path(environment["dir"])

    bias = run_bias(folder, environment)
    grid = vg_grid(bias["code_vg"], args.points)
    points, chain_drift = run_chain(folder, environment, grid, bias["vb"])

    # The model takes one pole, that of the slowest code, which the envelope_bw row judges too.
    # Its one slew limit is the slower of the slew-limited steps: the rise, where M4's fixed
    # current charges Cdec, at every corner run so far. M3 discharges vg about 2.5 times faster,
    # which the model's one limit does not show.
    limits = [rate for rate, shape in (bias["rise"], bias["fall"]) if shape >= SLEW_SHAPE]
    tables = Tables(max(bias["poles"]), min(limits, default=0.0), bias["code_vg"], points)
    tables_path = folder / "tables.txt"
    write_tables(tables_path, tables, f"polar_pa model tables at {environment['corner']}, written by tools/model_bench.py")
    tables = read_tables(tables_path)

    image = compile_model(folder)
    swing = max(tables.code_vg) - min(tables.code_vg)
    hold_ns = 50 * tables.pole_ns + (2e3 * swing / tables.slew_v_per_us if tables.slew_v_per_us > 0 else 0) + 100
    _, static_amplitude, static_phase = play(image, tables_path, list(range(CODES)), hold_ns, folder, "static")

    stream = build_stream(args.symbols, args.seed)
    _, stream_amplitude, stream_phase = play(image, tables_path, stream.codes,
                                          1e9 / (SYMBOL_RATE * SAMPLES_PER_SYMBOL), folder, "stream")
    evm, evm_points = stream_evm(stream, stream_amplitude, stream_phase)

    error_db = amplitude_error_db(static_amplitude[-1], bias["stage_amplitude"])
    step, lsb = min_step_lsb(static_amplitude)

    figures = [("amp_err_db", abs(error_db)), ("amp_err_signed_db", error_db),
               ("amp_model_mv", 1e3 * static_amplitude[-1]), ("amp_stage_mv", 1e3 * bias["stage_amplitude"]),
               ("stage_drift_mv", 1e3 * (bias["stage_amplitude"] - bias["stage_settled"])),
               ("chain_drift_max_mv", 1e3 * chain_drift),
               ("vg_stage_avg", bias["stage_vg"]), ("vg_shift_mv", 1e3 * (bias["stage_vg"] - tables.code_vg[-1])),
               ("vb_v", bias["vb"]), ("vb_stage_avg", bias["stage_vb"]),
               ("evm_pct", evm), ("evm_points_pct", evm_points), ("evm_symbols", args.symbols - 2 * SPAN_SYMBOLS),
               ("min_step_lsb", step), ("lsb_mv", 1e3 * lsb),
               ("pole_ns", tables.pole_ns), ("slew_v_per_us", tables.slew_v_per_us),
               ("rise_v_per_us", bias["rise"][0]), ("rise_shape", bias["rise"][1]),
               ("fall_v_per_us", bias["fall"][0]), ("fall_shape", bias["fall"][1])]
    figures += [(f"pole_ns_{code}", pole) for code, pole in enumerate(bias["poles"], 1)]
    figures += [(f"vg_code_{code}", vg) for code, vg in enumerate(tables.code_vg)]
    figures += [(f"model_amp_mv_{code}", 1e3 * value) for code, value in enumerate(static_amplitude)]
    figures += [(f"model_phase_deg_{code}", value) for code, value in enumerate(static_phase)]
    for index, (vg, amplitude, phase) in enumerate(tables.points):
        figures += [(f"am_vg_{index}", vg), (f"am_amp_mv_{index}", 1e3 * amplitude), (f"am_phase_deg_{index}", phase)]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="model_bench.py",
        description="Characterise env_bias and the PA chain at the corner that signoff sets, write the model's "
                    "tables to $SIGNOFF_DIR/tables.txt, run polar_pa_model in Icarus, and print its figures.")
    least = 2 * SPAN_SYMBOLS + 2
    parser.add_argument("--points", type=polar_meas._whole_number(2, "must be at least 2"), default=21,
                        help="vg points of the PA chain, 21 by default")
    parser.add_argument("--symbols", type=polar_meas._whole_number(least, f"must be at least {least}"), default=400,
                        help="symbols of the pi/4-DQPSK stream, 400 by default")
    parser.add_argument("--seed", type=polar_meas._whole_number(0, "must not be negative"), default=1,
                        help="seed of the stream, 1 by default")
    args = parser.parse_args(argv)

    started = cpu_seconds()
    try:
        figures = run(args)
    except BenchError as error:
        print(f"model_bench.py: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    print(f"model_bench.py: {cpu_seconds() - started:.1f} s of CPU", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
