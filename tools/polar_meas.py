#!/usr/bin/env python3
"""Figures of the polar_pa testbenches that ngspice's meas cannot compute."""

import argparse
import math
import re
import sys
from collections import OrderedDict
from pathlib import Path

import numpy as np

MIN_POINTS_PER_PERIOD = 64
MAX_POINTS_PER_PERIOD = 1024
GRID_BUDGET = 1 << 20


class MeasureError(ValueError):
    """Input data that cannot give a trustworthy figure."""


class UsageError(Exception):
    """Command-line arguments that do not fit together."""


# Reading wrdata files

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _column_keys(names, path, line):
    keys = []
    index = 0
    while index < len(names):
        name = names[index]
        # ngspice writes a complex vector as two columns under the same name
        if index + 1 < len(names) and names[index + 1] == name:
            keys += [f"re({name})", f"im({name})"]
            index += 2
        else:
            keys.append(name)
            index += 1
    if len(set(keys)) != len(keys):
        raise MeasureError(f"{path}:{line}: repeated column name in the header")
    return keys


def read_table(path, repeated_times=False):
    """Read an ngspice wrdata file into an ordered dict of column name to array.

    With repeated_times, rows that repeat the scale value keep only the last of them. ngspice's
    event-driven devices (d_cosim) can solve one time point several times at an event, and the
    last solution is the one the transient goes on from."""
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    rows = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty file")

    header_line, names = rows[0]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}:{header_line}: no header of column names (wrdata needs wr_vecnames set)")
    keys = _column_keys(names, path, header_line)

    data = []
    for number, fields in rows[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        values = []
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path}:{number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: non-finite value '{field}'")
            values.append(value)
        data.append(values)
    if len(data) < 2:
        raise MeasureError(f"{path}: {len(data)} data rows, at least 2 are needed")

    table = np.array(data)
    if repeated_times:
        keep = np.append(np.diff(table[:, 0]) != 0, True)
        rows = rows[:1] + [row for row, kept in zip(rows[1:], keep) if kept]
        table = table[keep]
        if len(table) < 2:
            raise MeasureError(f"{path}: fewer than 2 distinct values in the scale column")
    falls = np.flatnonzero(np.diff(table[:, 0]) <= 0)
    if falls.size:
        number = rows[falls[0] + 2][0]
        raise MeasureError(f"{path}:{number}: scale column '{names[0]}' does not strictly increase")
    return OrderedDict((key, table[:, index].copy()) for index, key in enumerate(keys))


# Argument checks

def _series(name, values, minimum=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a list of numbers") from None
    if array.ndim != 1 or array.size < minimum:
        raise MeasureError(f"{name}: at least {minimum} values are needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: non-finite value")
    return array


def _scale(name, values, minimum=2):
    array = _series(name, values, minimum)
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name}: does not strictly increase")
    return array


def _matching(name, values, scale):
    array = _series(name, values, 1)
    if array.size != scale.size:
        raise MeasureError(f"{name}: {array.size} values against {scale.size} scale points")
    return array


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a number") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name}: not finite")
    return number


def _positive(name, value):
    number = _finite(name, value)
    if number <= 0:
        raise MeasureError(f"{name}: must be positive, got {number:g}")
    return number


def _whole(name, value, minimum):
    number = _finite(name, value)
    if number != int(number) or number < minimum:
        raise MeasureError(f"{name}: must be a whole number of at least {minimum}, got {number:g}")
    return int(number)


# Carrier analysis

def _points_per_period(t, freq, start, stop):
    inside = np.count_nonzero((t >= start) & (t <= stop))
    density = inside / ((stop - start) * freq)
    return int(min(MAX_POINTS_PER_PERIOD, max(MIN_POINTS_PER_PERIOD, 2 * math.ceil(density))))


def _phasors(t, v, freq, starts, cycles, points):
    """Complex amplitude A exp(j phi) at freq over windows of whole periods."""
    steps = np.arange(cycles * points + 1)
    offsets = steps / (points * freq)
    weights = np.ones(steps.size)
    weights[[0, -1]] = 0.5
    weights /= cycles * points

    # Carry the carrier phase in turns so that late windows keep their precision
    result = np.empty(starts.size, dtype=complex)
    block = max(1, GRID_BUDGET // steps.size)
    for first in range(0, starts.size, block):
        chunk = starts[first:first + block]
        samples = np.interp(chunk[:, None] + offsets, t, v)
        turns = np.mod(chunk * freq, 1.0)[:, None] + steps / points
        result[first:first + block] = 2 * np.sum(samples * np.exp(-2j * np.pi * turns) * weights, axis=1)
    return result


def _waveform(t, v):
    t = _scale("time", t)
    return t, _matching("voltage", v, t)


def _window(t, freq, cycles, before=0):
    """Start and end of `cycles` whole periods that end `before` periods before the record's end."""
    end = t[-1] - before / freq
    start = end - cycles / freq
    if start < t[0] - 1e-6 / freq:
        raise MeasureError(f"record holds {(t[-1] - t[0]) * freq:.3f} periods, fewer than the "
                           f"{cycles + before} asked for")
    return start, end


def fundamental(t, v, freq, cycles, before=0):
    """Amplitude and phase (deg, against cos 2 pi f t) over whole periods at the record's end.

    The window is the last `cycles` periods, or with `before` it ends that many periods earlier."""
    t, v = _waveform(t, v)
    freq = _positive("freq", freq)
    cycles = _whole("cycles", cycles, 1)
    before = _whole("before", before, 0)

    start, end = _window(t, freq, cycles, before)

    points = _points_per_period(t, freq, start, end)
    phasor = _phasors(t, v, freq, np.array([start]), cycles, points)[0]
    phase = math.degrees(math.atan2(phasor.imag, phasor.real))
    if phase <= -180.0:
        phase += 360.0
    return abs(phasor), phase


def harmonics(t, v, freq, cycles, count, least_points=10):
    """Amplitudes of harmonics 2 to `count` against the fundamental (dBc), over the window that
    fundamental uses."""
    t, v = _waveform(t, v)
    freq = _positive("freq", freq)
    cycles = _whole("cycles", cycles, 1)
    count = _whole("harmonics", count, 2)

    start, end = _window(t, freq, cycles)
    # Interpolating between the record's own points loses a harmonic that they do not resolve
    density = np.count_nonzero((t >= start) & (t <= end)) / (cycles * count)
    if density < least_points:
        raise MeasureError(f"the record has {density:.1f} points a period of harmonic {count}, fewer than "
                           f"the {least_points} needed")

    amplitudes = []
    for order in range(1, count + 1):
        points = _points_per_period(t, order * freq, start, end)
        phasor = _phasors(t, v, order * freq, np.array([start]), order * cycles, points)[0]
        amplitudes.append(abs(phasor))
    if not amplitudes[0] > 0:
        raise MeasureError(f"no signal at {freq:g} Hz to hold the harmonics against")
    levels = []
    for order, amplitude in enumerate(amplitudes[1:], 2):
        if not amplitude > 0:
            raise MeasureError(f"harmonic {order} is exactly zero, which has no level in dBc")
        levels.append(20 * math.log10(amplitude / amplitudes[0]))
    return levels


def mean_over(t, v, freq, cycles):
    """Mean of a waveform over the last whole carrier periods, the window that fundamental uses."""
    t, v = _waveform(t, v)
    freq = _positive("freq", freq)
    cycles = _whole("cycles", cycles, 1)

    start, end = _window(t, freq, cycles)
    points = _points_per_period(t, freq, start, end)
    grid = start + np.arange(cycles * points + 1) / (points * freq)
    samples = np.interp(grid, t, v)
    return float((np.sum(samples) - 0.5 * (samples[0] + samples[-1])) / (cycles * points))


def supply_power(t, current, vdd, freq, cycles):
    """Power that the supply delivers over the last whole periods, from its source's current."""
    # ngspice gives a source's current flowing in at its plus node, so a supply delivers a negative current
    supply = -vdd * mean_over(t, current, freq, cycles)
    if supply <= 0:
        raise MeasureError(f"the supply delivers no power ({supply:.4g} W); is the current i(vdd)?")
    return supply


def conduction_deg(t, current, freq, cycles, share=0.05):
    """Conduction angle (deg): the part of each period in which a pulse train exceeds `share` of its peak,
    over the last whole periods."""
    t, current = _waveform(t, current)
    freq = _positive("freq", freq)
    cycles = _whole("cycles", cycles, 1)
    if not 0 < share < 1:
        raise MeasureError(f"share must lie between 0 and 1, got {share:g}")

    start, end = _window(t, freq, cycles)
    # A fine grid, so the angle resolves to a quarter of a degree
    points = max(1440, _points_per_period(t, freq, start, end))
    grid = start + (np.arange(cycles * points) + 0.5) / (points * freq)
    samples = np.interp(grid, t, current)
    peak = np.max(samples)
    if not peak > 0:
        raise MeasureError(f"the current never turns positive (peak {peak:.4g})")
    return float(360.0 * np.count_nonzero(samples > share * peak) / samples.size)


def envelope(t, v, freq):
    """Fundamental amplitude of every whole carrier period from t[0], with each period's end."""
    t_end, phasor = cycle_phasors(t, v, freq)
    return t_end, np.abs(phasor)


# Static figures

def inl_lsb(amplitudes):
    """INL in LSB, LSB and residuals after a least-squares line over codes 0..n-1."""
    amplitude = _series("amplitudes", amplitudes, 3)
    codes = np.arange(amplitude.size, dtype=float)
    slope, offset = np.polyfit(codes, amplitude, 1)
    if not slope > 0:
        raise MeasureError(f"amplitude does not rise with code (best-fit slope {slope:.4g})")
    residuals = amplitude - (slope * codes + offset)
    return float(np.max(np.abs(residuals)) / slope), float(slope), residuals


def ampm_spread(phases_deg):
    """Spread (deg) of a list of phases after unwrapping along the list."""
    phases = _series("phases", phases_deg, 2)
    unwrapped = np.unwrap(phases, period=360.0)
    return float(np.max(unwrapped) - np.min(unwrapped))


# Small-signal figures

def phase_margin(freq, re, im):
    """Phase margin (deg) and crossover frequency of a return ratio T = re + j im."""
    freq = _scale("frequency", freq)
    if freq[0] <= 0:
        raise MeasureError("frequency: must be positive for a log scale")
    gain = _matching("re", re, freq) + 1j * _matching("im", im, freq)
    magnitude = np.abs(gain)

    if not magnitude[0] > 1:
        raise MeasureError(f"|T| is {magnitude[0]:.4g} at the lowest frequency, not above 1")
    if gain[0].real < 0:
        raise MeasureError("T has a negative real part at the lowest frequency, so the loop sign in the data "
                           "is inverted (T must be the return ratio, positive at low frequency)")
    below = np.flatnonzero(magnitude <= 1)
    if not below.size:
        raise MeasureError(f"|T| never falls to 1 (still {magnitude[-1]:.4g} at {freq[-1]:.4g} Hz)")

    # Interpolate in log f and dB between the points around the crossing
    upper = below[0]
    lower = upper - 1
    log_freq = np.log10(freq)
    decibel = 20 * np.log10(np.maximum(magnitude, 1e-300))
    fraction = decibel[lower] / (decibel[lower] - decibel[upper])
    crossover = 10 ** (log_freq[lower] + fraction * (log_freq[upper] - log_freq[lower]))

    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase_cross = phase[lower] + fraction * (phase[upper] - phase[lower])
    return float(180.0 + phase_cross), float(crossover)


def bandwidth_3db(freq, mag):
    """First frequency where a magnitude response falls below mag[0]/sqrt(2)."""
    freq = _scale("frequency", freq)
    if freq[0] <= 0:
        raise MeasureError("frequency: must be positive for a log scale")
    magnitude = _matching("magnitude", mag, freq)
    if not magnitude[0] > 0:
        raise MeasureError(f"magnitude at the lowest frequency is {magnitude[0]:.4g}, not positive")
    if np.any(magnitude < 0):
        raise MeasureError("negative magnitude, so the column is probably dB or a real part")

    threshold = magnitude[0] / math.sqrt(2)
    below = np.flatnonzero(magnitude < threshold)
    if not below.size:
        raise MeasureError(f"response never falls 3 dB (lowest {magnitude.min() / magnitude[0]:.4g} of the start)")

    upper = below[0]
    lower = upper - 1
    log_freq = np.log10(freq)
    fraction = (magnitude[lower] - threshold) / (magnitude[lower] - magnitude[upper])
    return float(10 ** (log_freq[lower] + fraction * (log_freq[upper] - log_freq[lower])))


# Envelope walk

def settled_levels(t_end, amplitude, t0, period, count, tail):
    """Mean per-cycle amplitude over the last `tail` seconds of each of `count` samples."""
    t_end = _scale("t_end", t_end, 1)
    amplitude = _matching("amplitude", amplitude, t_end)
    return [float(np.mean(amplitude[inside])) for inside in _sample_tails(t_end, t0, period, count, tail)]


def _sample_tails(t_end, t0, period, count, tail):
    """For each of `count` samples, which cycles end in its last `tail` seconds."""
    t0 = _finite("t0", t0)
    period = _positive("period", period)
    count = _whole("count", count, 1)
    tail = _positive("tail", tail)
    if tail > period:
        raise MeasureError(f"tail {tail:.4g} s is longer than the sample period {period:.4g} s")

    # Widen the edges by a hair so that a cycle ending on a sample edge lands in that sample
    guard = 1e-9 * period
    tails = []
    for index in range(count):
        stop = t0 + (index + 1) * period
        inside = (t_end > stop - tail + guard) & (t_end <= stop + guard)
        if not inside.any():
            raise MeasureError(f"sample {index} has no whole carrier cycle ending in its last {tail:.4g} s")
        tails.append(inside)
    return tails


def steps_up(levels, lsb, first, last):
    """Count of ramp increments first..last that raise the level by at least half an LSB."""
    levels = _series("levels", levels, 2)
    lsb = _positive("lsb", lsb)
    first = _whole("first", first, 0)
    last = _whole("last", last, 0)
    if not first < last < levels.size:
        raise MeasureError(f"ramp samples {first}..{last} do not fit in {levels.size} levels")
    rises = np.diff(levels[first:last + 1])
    return int(np.count_nonzero(rises >= 0.5 * lsb))


def steps_mid(levels, sequence, lsb, after):
    """Count of single-code steps past sample `after` that move the level by half an LSB the code's way."""
    levels = _series("levels", levels, 2)
    lsb = _positive("lsb", lsb)
    after = _whole("after", after, 0)
    if len(sequence) != levels.size:
        raise MeasureError(f"{len(sequence)} codes for {levels.size} levels")
    count = 0
    for index in range(after + 1, levels.size):
        move = sequence[index] - sequence[index - 1]
        if abs(move) == 1 and move * (levels[index] - levels[index - 1]) >= 0.5 * lsb:
            count += 1
    return count


def settling_time(t_end, amplitude, t_step, final, tolerance):
    """Time from t_step to the end of the last cycle outside final +/- tolerance."""
    t_end = _scale("t_end", t_end, 1)
    amplitude = _matching("amplitude", amplitude, t_end)
    t_step = _finite("t_step", t_step)
    final = _finite("final", final)
    tolerance = _positive("tolerance", tolerance)

    after = t_end > t_step
    if not after.any():
        raise MeasureError(f"no carrier cycle ends after the step at {t_step:.4g} s")
    outside = np.flatnonzero(after & (np.abs(amplitude - final) > tolerance))
    if not outside.size:
        return 0.0
    return float(t_end[outside[-1]] - t_step)


def cycle_phasors(t, v, freq):
    """Phasor of every whole carrier period from t[0], with each period's end. Its magnitude is the
    envelope, and its angle the phase (deg) against cos 2 pi f t."""
    t, v = _waveform(t, v)
    freq = _positive("freq", freq)

    count = int(math.floor((t[-1] - t[0]) * freq + 1e-6))
    if count < 1:
        raise MeasureError("record is shorter than one carrier period")

    starts = t[0] + np.arange(count) / freq
    points = _points_per_period(t, freq, t[0], t[0] + count / freq)
    return starts + 1.0 / freq, _phasors(t, v, freq, starts, 1, points)


def wrapped_deg(angle):
    """Angles folded into (-180, 180] deg."""
    return 180.0 - np.mod(180.0 - np.asarray(angle, dtype=float), 360.0)


def settled_phases(t_end, phasor, t0, period, count, tail):
    """Mean phase (deg) of the per-cycle phasors over the last `tail` seconds of each of `count` samples."""
    t_end = _scale("t_end", t_end, 1)
    phasor = np.asarray(phasor, dtype=complex)
    if phasor.shape != t_end.shape or not np.all(np.isfinite(phasor)):
        raise MeasureError("phasor: one finite value is needed for every cycle end")
    phases = []
    for index, inside in enumerate(_sample_tails(t_end, t0, period, count, tail)):
        magnitude = np.abs(phasor[inside])
        if not np.all(magnitude > 0):
            raise MeasureError(f"sample {index} has a cycle with no carrier, so its phase is undefined")
        # Unit phasors, so that a phase near +/-180 deg averages without a wrap
        phases.append(math.degrees(np.angle(np.mean(phasor[inside] / magnitude))))
    return phases


def phase_error(t_end, phase_deg, t_from, t_stop, reference_deg):
    """Largest phase difference (deg) from reference_deg over the cycles that end after t_from and
    by t_stop. Where no cycle ends in between, the last cycle by t_stop is taken."""
    t_end = _scale("t_end", t_end, 1)
    phase_deg = _matching("phase", phase_deg, t_end)
    t_from = _finite("t_from", t_from)
    t_stop = _finite("t_stop", t_stop)
    reference_deg = _finite("reference", reference_deg)

    inside = (t_end > t_from) & (t_end <= t_stop)
    if not inside.any():
        before = np.flatnonzero(t_end <= t_stop)
        if not before.size:
            raise MeasureError(f"no carrier cycle ends by {t_stop:.4g} s")
        inside = np.zeros(t_end.size, dtype=bool)
        inside[before[-1]] = True
    return float(np.max(np.abs(wrapped_deg(phase_deg[inside] - reference_deg))))


def startup_settling(t, signal, target, start, tolerance):
    """Time from start until signal last leaves target +/- tolerance*|target|.

    target is the operating point of the same circuit, so a record that settles to a wrong level
    never enters the band; a record that ends outside it has no settling time."""
    t, signal = _waveform(t, signal)
    target = _matching("target", target, t)
    tolerance = _positive("tolerance", tolerance)
    if not t[0] <= start < t[-1]:
        raise MeasureError(f"start {start:.4g} s lies outside the record {t[0]:.4g}..{t[-1]:.4g} s")
    level = float(target[-1])
    if np.ptp(target) > 1e-9 * max(abs(level), 1.0):
        raise MeasureError("the operating-point column is not constant")
    band = tolerance * abs(level)
    if band <= 0:
        raise MeasureError("the operating point is zero, so a relative band has no width")
    if abs(signal[-1] - level) > band:
        raise MeasureError(f"the record ends at {signal[-1]:.4g}, outside {level:.4g} +/- {band:.3g}")
    after = t >= start
    outside = np.nonzero(np.abs(signal[after] - level) > band)[0]
    if outside.size == 0:
        return 0.0
    return float(t[after][outside[-1]] - start)


# Command line

def _load_waveform(path, repeated_times=False):
    table = read_table(path, repeated_times)
    if len(table) != 2:
        raise MeasureError(f"{path}: expected time and one voltage column, found {' '.join(table)}")
    t, v = table.values()
    return t, v


def _load_applied(path):
    """Time, the load voltage and the carrier's applied phase (deg, one value for the whole record)."""
    table = read_table(path)
    if len(table) != 3:
        raise MeasureError(f"{path}: expected time, the load voltage and the applied carrier phase, "
                           f"found {' '.join(table)}")
    t, v, offset = table.values()
    if np.ptp(offset) > 1e-6:
        raise MeasureError(f"{path}: the applied carrier phase moves by {np.ptp(offset):.3g} deg in the record")
    return t, v, float(offset[0])


def _load_response(path, columns):
    table = read_table(path)
    if len(table) not in columns:
        raise MeasureError(f"{path}: expected frequency and {' or '.join(str(n - 1) for n in columns)} "
                           f"value columns, found {' '.join(table)}")
    return list(table.values())


def _in_file(path, function, *args):
    try:
        return function(*args)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def _expected_files(pattern, codes):
    """(label, path) for each code named, or the one file of a pattern without {code}."""
    if "{code}" in pattern:
        if codes is None:
            raise UsageError("a file pattern with {code} needs --codes")
        return [(code, pattern.replace("{code}", str(code))) for code in codes]
    if codes is not None:
        raise UsageError("--codes needs a file pattern with {code}")
    return [(0, pattern)]


def run_pout(args):
    if args.vdd is None:
        t, v = _load_waveform(args.file)
    else:
        table = read_table(args.file)
        if len(table) != 3:
            raise MeasureError(f"{args.file}: expected time, the load voltage and the supply current, found {' '.join(table)}")
        t, v, current = table.values()
    amplitude, phase = _in_file(args.file, fundamental, t, v, args.freq, args.cycles)
    if amplitude <= 0:
        raise MeasureError(f"{args.file}: no signal at {args.freq:g} Hz")
    power = amplitude ** 2 / (2 * args.load)
    figures = [("pout_dbm", 10 * math.log10(power / 1e-3)), ("amp_mv", amplitude * 1e3), ("phase_deg", phase)]
    if args.vdd is not None:
        supply = _in_file(args.file, supply_power, t, current, args.vdd, args.freq, args.cycles)
        figures += [("ptot_mw", supply * 1e3), ("eff_pct", 100 * power / supply)]
    if args.drain:
        figures += drain_figures(args.drain, args.freq, args.cycles)
    if args.harmonics:
        levels = _in_file(args.file, harmonics, t, v, args.freq, args.cycles, args.harmonics)
        figures += [(f"h{order}_dbc", level) for order, level in enumerate(levels, 2)]
    return figures


def drain_figures(path, freq, cycles):
    """Pulse peak, DC and delivered carrier power of a device from its drain voltage and current."""
    table = read_table(path)
    if len(table) != 3:
        raise MeasureError(f"{path}: expected time, the drain voltage and the drain current, found {' '.join(table)}")
    t, voltage, current = table.values()
    volts, volts_phase = _in_file(path, fundamental, t, voltage, freq, cycles)
    amps, amps_phase = _in_file(path, fundamental, t, current, freq, cycles)
    # The device delivers power where its current peaks at the drain's voltage minimum
    delivered = -0.5 * volts * amps * math.cos(math.radians(volts_phase - amps_phase))
    window = t >= t[-1] - cycles / freq
    return [("pulse_ma", float(np.max(current[window])) * 1e3),
            ("drain_dc_ma", _in_file(path, mean_over, t, current, freq, cycles) * 1e3),
            ("drain_mw", delivered * 1e3),
            ("conduction_deg", _in_file(path, conduction_deg, t, current, freq, cycles))]


def _startup_pairs(path):
    """time and (name, signal, operating point) for each signal column followed by its <name>_op column."""
    table = read_table(path)
    names = list(table)
    if len(names) < 3 or len(names) % 2 == 0:
        raise MeasureError(f"{path}: expected time and pairs of signal and operating-point columns, "
                           f"found {' '.join(names)}")
    pairs = []
    for index in range(1, len(names), 2):
        signal, target = names[index], names[index + 1]
        if not target.endswith("_op") or signal.endswith("_op"):
            raise MeasureError(f"{path}: column '{signal}' must be followed by its operating point "
                               f"(a name ending in _op), found '{target}'")
        pairs.append((signal, table[signal], table[target]))
    return table[names[0]], pairs


def run_startup(args):
    files = _expected_files(args.pattern, args.codes)
    if len(files) < 2:
        raise UsageError("the LSB needs at least two codes")
    records = {code: _startup_pairs(path) for code, path in files}

    widths = {len(pairs) for _, pairs in records.values()}
    if len(widths) != 1:
        raise MeasureError("the files hold different numbers of signals")
    def first_operating_point(code):
        _, pairs = records[code]
        return pairs[0][2][-1]

    low, high = min(records), max(records)
    lsb = (first_operating_point(high) - first_operating_point(low)) / (high - low)
    if lsb == 0:
        raise MeasureError(f"the first signal's operating point is the same at codes {low} and {high}")

    settles, errors = {}, {}
    for code, path in files:
        t, pairs = records[code]
        settles[code] = max(_in_file(f"{path} ({name})", startup_settling, t, signal, target, args.start,
                                     args.tolerance) for name, signal, target in pairs) / args.unit
        _, signal, target = pairs[0]
        errors[code] = abs(signal[-1] - target[-1]) / abs(lsb)
    figures = [(args.name, max(settles.values())), ("op_error_lsb", max(errors.values())), ("lsb_mv", abs(lsb) * 1e3)]
    for code in settles:
        figures += [(f"{args.name}_{code}", settles[code]), (f"op_error_lsb_{code}", errors[code])]
    return figures


def run_codes(args):
    if "{code}" not in args.pattern:
        raise UsageError("the file pattern must contain {code}")
    if args.codes < 3:
        raise UsageError("--codes must be at least 3")
    if not 0 <= args.ampm_from <= args.codes - 2:
        raise UsageError(f"--ampm-from must leave at least two codes below {args.codes}")
    beyond = args.pattern.replace("{code}", str(args.codes))
    if Path(beyond).exists():
        raise UsageError(f"{beyond} exists, but --codes is {args.codes}")

    amplitudes = []
    earlier = []
    phases = []
    applied = []
    paths = []
    for code in range(args.codes):
        path = args.pattern.replace("{code}", str(code))
        if args.applied_phase:
            t, v, offset = _load_applied(path)
            applied.append(offset)
        else:
            t, v = _load_waveform(path)
        amplitude, phase = _in_file(path, fundamental, t, v, args.freq, args.cycles)
        previous, _ = _in_file(path, fundamental, t, v, args.freq, args.cycles, args.cycles)
        amplitudes.append(amplitude)
        earlier.append(previous)
        phases.append(phase)
        paths.append(path)

    inl, lsb, _ = inl_lsb(amplitudes)

    # A record still moving at its end gives a window-dependent amplitude, not a code's level
    for path, amplitude, previous in zip(paths, amplitudes, earlier):
        drift = abs(amplitude - previous) / lsb
        if drift > args.settled_lsb:
            raise MeasureError(f"{path}: the last two windows of {args.cycles} periods differ by {drift:.3g} LSB "
                               f"(at most {args.settled_lsb:g}), so the record ends before the amplitude settles")
    figures = []
    for code, (amplitude, phase) in enumerate(zip(amplitudes, phases)):
        figures += [(f"amp_mv_{code}", amplitude * 1e3), (f"phase_deg_{code}", phase)]
    figures += [("lsb_mv", lsb * 1e3), ("inl_lsb", inl)]
    if not args.applied_phase:
        return figures + [("ampm_spread_deg", ampm_spread(phases[args.ampm_from:]))]

    # The stage's own AM-PM is the phase at rfout less the phase that the carrier was given
    own = [phase - offset for phase, offset in zip(phases, applied)]
    for code, (offset, phase) in enumerate(zip(applied, own)):
        figures += [(f"pd_deg_{code}", offset), (f"phase_nopd_deg_{code}", phase)]
    figures += [("ampm_spread_deg", ampm_spread(own[args.ampm_from:])), ("ampm_pd_deg", ampm_spread(phases))]
    return figures


def run_loop(args):
    figures = []
    margins = []
    for label, path in _expected_files(args.pattern, args.codes):
        freq, re_part, im_part = _load_response(path, (3,))
        margin, crossover = _in_file(path, phase_margin, freq, re_part, im_part)
        margins.append(margin)
        figures += [(f"{args.name}_pm_deg_{label}", margin), (f"{args.name}_fc_mhz_{label}", crossover / 1e6)]
    figures.append((args.min_name or f"{args.name}_pm_min_deg", min(margins)))
    return figures


def run_envbw(args):
    figures = []
    bandwidths = []
    for label, path in _expected_files(args.pattern, args.codes):
        columns = _load_response(path, (2, 3))
        freq = columns[0]
        magnitude = columns[1] if len(columns) == 2 else np.hypot(columns[1], columns[2])
        bandwidth = _in_file(path, bandwidth_3db, freq, magnitude)
        bandwidths.append(bandwidth)
        figures.append((f"{args.name}_mhz_{label}", bandwidth / 1e6))
    figures.append((args.min_name or f"{args.name}_min_mhz", min(bandwidths) / 1e6))
    return figures


def run_walk(args):
    sequence = args.sequence
    count = len(sequence)
    if not 0 <= args.first < args.last < count:
        raise UsageError(f"the ramp {args.first}..{args.last} does not fit in a sequence of {count} samples")
    ramp = sequence[args.first:args.last + 1]
    if any(after - before != 1 for before, after in zip(ramp, ramp[1:])):
        raise UsageError("the codes of samples --first..--last must rise by one per sample")
    if args.tail > args.period:
        raise UsageError("--tail is longer than --period")

    # The walk runs env_if in d_cosim, whose events repeat time points
    t, v = _load_waveform(args.file, repeated_times=True)
    stop = args.t0 + count * args.period
    if args.t0 < t[0] or t[-1] < stop - 1e-6 * args.period:
        raise MeasureError(f"{args.file}: record {t[0]:.4g}..{t[-1]:.4g} s does not cover the "
                           f"{count} samples from {args.t0:.4g} to {stop:.4g} s")
    t_end, phasor = _in_file(args.file, cycle_phasors, t, v, args.freq)
    amplitude = np.abs(phasor)
    levels = _in_file(args.file, settled_levels, t_end, amplitude, args.t0, args.period, count, args.tail)
    try:
        _, lsb, _ = inl_lsb(levels[args.first:args.last + 1])
    except MeasureError as error:
        raise MeasureError(f"{args.file}: ramp: {error}") from None

    single = [index for index in range(args.last + 1, count) if abs(sequence[index] - sequence[index - 1]) == 1]
    large = [index for index in range(1, count) if abs(sequence[index] - sequence[index - 1]) > 1]
    if not single or not large:
        raise UsageError("the sequence needs single-code steps after the ramp and steps of more than one code")
    figures = [("steps_up", steps_up(levels, lsb, args.first, args.last)),
               ("steps_mid", steps_mid(levels, sequence, lsb, args.last)),
               ("steps_mid_of", len(single)), ("lsb_mv", lsb * 1e3)]
    figures += [(f"level_mv_{index}", level * 1e3) for index, level in enumerate(levels)]

    # Each large step settles to the ramp's level for the same code, not to its own tail, so a step
    # still moving at the end of its sample is caught. Only cycles inside the sample count, so the next
    # sample's step is never seen as ringing; the guard keeps a cycle that ends on the sample edge with
    # the sample before it.
    ramp_level = {code: levels[args.first + position] for position, code in enumerate(ramp)}
    guard = 1e-9 * args.period
    settles = {}
    for index in large:
        code = sequence[index]
        if code not in ramp_level:
            raise UsageError(f"sample {index} steps to code {code}, which the ramp --first..--last does not hold")
        t_step = args.t0 + index * args.period
        window = (t_end > t_step + guard) & (t_end <= t_step + args.period + guard)
        final = ramp_level[code]
        settle = _in_file(args.file, settling_time, t_end[window], amplitude[window], t_step, final, 0.5 * lsb)
        if abs(amplitude[window][-1] - final) > 0.5 * lsb:
            # Unsettled at the sample's end: the step takes the whole sample and more
            settle = args.period
        figures.append((f"settle_ns_{index}", settle * 1e9))
        settles[index] = settle
    figures.append(("settle_max_ns", max(settles.values()) * 1e9))
    if args.phase_ref is None:
        return figures

    # Phase after each large step, from its settle time to the sample's end, against the ramp's
    # settled phase at the reference code. A step that never settles is judged on its last cycle.
    if args.phase_ref not in ramp:
        raise UsageError(f"--phase-ref {args.phase_ref} is not a code of the ramp --first..--last")
    phases = _in_file(args.file, settled_phases, t_end, phasor, args.t0, args.period, count, args.tail)
    ramp_phases = phases[args.first:args.last + 1]
    reference = ramp_phases[ramp.index(args.phase_ref)]
    cycle_phase = np.degrees(np.angle(phasor))
    errors = []
    for index, settle in settles.items():
        t_step = args.t0 + index * args.period
        error = _in_file(args.file, phase_error, t_end, cycle_phase, t_step + settle + guard,
                         t_step + args.period + guard, reference)
        figures.append((f"phase_err_deg_{index}", error))
        errors.append(error)
    figures += [("phase_err_max_deg", max(errors)), ("phase_spread_deg", ampm_spread(ramp_phases))]
    return figures


def _real(least, strict, rule):
    def parse(text):
        try:
            number = float(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
        if not (math.isfinite(number) and (number > least if strict else number >= least)):
            raise argparse.ArgumentTypeError(f"'{text}' {rule}")
        return number
    return parse


def _whole_number(least, rule):
    def parse(text):
        try:
            number = int(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"'{text}' is not a whole number") from None
        if number < least:
            raise argparse.ArgumentTypeError(f"'{text}' {rule}")
        return number
    return parse


_positive_number = _real(0, True, "must be a positive number")
_time = _real(0, False, "must be a time of zero or more")
_count = _whole_number(1, "must be at least 1")
_index = _whole_number(0, "must not be negative")


def _codes(text):
    try:
        return [int(field) for field in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a comma-separated list of codes") from None


def _code_set(text):
    """Codes as a list such as 0-15 or 1,2,4-7, each code once and rising."""
    codes = []
    try:
        for field in text.split(","):
            first, dash, last = field.partition("-")
            codes += list(range(int(first), int(last) + 1)) if dash else [int(first)]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of codes such as 0-15 or 1,3,5") from None
    if not codes or any(code < 0 for code in codes) or any(b <= a for a, b in zip(codes, codes[1:])):
        raise argparse.ArgumentTypeError(f"'{text}' must name codes of 0 or more, each once, rising")
    return codes


def _figure_name(text):
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", text):
        raise argparse.ArgumentTypeError(f"'{text}' is not a figure name (letters, digits, underscores)")
    return text


PATTERN_RULE = ("FILE_PATTERN holds {code}, which is replaced by each code that --codes names; every one of "
                "those files must exist, and <i> is its code. A pattern without {code} is one file, labelled 0, "
                "and takes no --codes.")


def build_parser():
    parser = argparse.ArgumentParser(
        prog="polar_meas.py",
        description="Compute polar_pa figures from ngspice wrdata files (wr_singlescale, wr_vecnames) "
                    "and print them as 'name = value' lines.")
    commands = parser.add_subparsers(dest="command", required=True, metavar="SUBCOMMAND")

    pout = commands.add_parser("pout", help="output power, amplitude and phase at the carrier",
                               description="FILE holds time and the load voltage. Prints pout_dbm, amp_mv "
                                           "and phase_deg (against cos 2 pi f t at t = 0) over the last "
                                           "CYCLES carrier periods.")
    pout.add_argument("file", metavar="FILE")
    pout.add_argument("--freq", type=_positive_number, required=True, help="carrier frequency (Hz)")
    pout.add_argument("--cycles", type=_count, required=True, help="whole periods at the end of the record")
    pout.add_argument("--load", type=_positive_number, default=50.0, help="load resistance (ohm), 50 by default")
    pout.add_argument("--vdd", type=_positive_number,
                      help="supply voltage (V); FILE then also holds i(vdd), and ptot_mw and eff_pct are printed")
    pout.add_argument("--drain", metavar="DRAIN_FILE",
                      help="time, drain voltage and drain current of the output device; prints pulse_ma, "
                           "drain_dc_ma, drain_mw (carrier power the device delivers) and conduction_deg "
                           "(the part of the period with the current above 5% of its peak)")
    pout.add_argument("--harmonics", type=_whole_number(2, "must be a harmonic of 2 or more"), metavar="N",
                      help="prints h2_dbc to hN_dbc, each harmonic's amplitude in the load voltage over the "
                           "same CYCLES periods, in dB against the fundamental; the record must hold 10 "
                           "points a period of harmonic N")
    pout.set_defaults(run=run_pout)

    startup = commands.add_parser("startup", help="start-up of DC signals against their operating points",
                                  description="Each file holds time and, for one code, pairs of a signal and "
                                              "its operating point at the same corner (a column named "
                                              "<name>_op). Prints, under NAME, the longest time from START "
                                              "until a signal last leaves its operating point +/- TOLERANCE "
                                              "(relative), in UNIT seconds, NAME_<code> per code, and "
                                              "op_error_lsb, the largest difference between the first "
                                              "signal's last value and its operating point, in LSB of that "
                                              "signal's operating points between the lowest and highest "
                                              "code given. A record that ends outside the band fails.")
    startup.add_argument("pattern", metavar="FILE_PATTERN", help="file name with {code}, e.g. run/startup_{code}.txt")
    startup.add_argument("--codes", type=_code_set, required=True, help="codes whose files must all be there, e.g. 0,15")
    startup.add_argument("--start", type=_time, required=True, help="time from which settling counts (s)")
    startup.add_argument("--tolerance", type=_positive_number, default=0.01, help="relative band, 0.01 by default")
    startup.add_argument("--name", type=_figure_name, required=True, help="exact figure name")
    startup.add_argument("--unit", type=_positive_number, default=1e-6, help="unit of the figure (s), 1e-6 by default")
    startup.set_defaults(run=run_startup)

    codes = commands.add_parser("codes", help="amplitude, INL and AM-PM over the amplitude codes",
                                description="Each file holds time and the load voltage for one code, and "
                                            "with --applied-phase the carrier's phase too. Prints "
                                            "amp_mv_<code>, phase_deg_<code>, lsb_mv, inl_lsb and "
                                            "ampm_spread_deg (codes AMPM_FROM to the last). Each record must "
                                            "hold twice CYCLES periods, and its amplitude over the last CYCLES "
                                            "must agree with the CYCLES before within SETTLED_LSB.")
    codes.add_argument("pattern", metavar="FILE_PATTERN", help="file name with {code}, e.g. run/code_{code}.txt")
    codes.add_argument("--freq", type=_positive_number, required=True, help="carrier frequency (Hz)")
    codes.add_argument("--cycles", type=_count, required=True, help="whole periods at the end of each record")
    codes.add_argument("--codes", type=_count, default=16, help="number of codes, 16 by default")
    codes.add_argument("--ampm-from", type=_index, default=4, help="first code of the AM-PM spread, 4 by default")
    codes.add_argument("--applied-phase", action="store_true",
                       help="each record holds a third column, the phase (deg) that the carrier was given; "
                            "then pd_deg_<code> and phase_nopd_deg_<code> (the phase at rfout less that) are "
                            "printed too, ampm_spread_deg is taken from the latter, and ampm_pd_deg is the "
                            "spread of the phase at rfout over every code")
    codes.add_argument("--settled-lsb", type=_positive_number, default=0.1,
                       help="largest change of a code's amplitude between the last two windows of CYCLES "
                            "periods, in LSB, 0.1 by default; a larger change fails")
    codes.set_defaults(run=run_codes)

    loop = commands.add_parser("loop", help="phase margin of loop-gain sweeps",
                               description="Each file holds frequency, re and im of the return ratio T "
                                           "(positive at low frequency). Prints <NAME>_pm_deg_<i>, "
                                           "<NAME>_fc_mhz_<i> and the lowest margin as <NAME>_pm_min_deg "
                                           "or MIN_NAME.",
                               epilog=PATTERN_RULE)
    loop.add_argument("pattern", metavar="FILE_PATTERN")
    loop.add_argument("--codes", type=_code_set, help="codes whose files must all be there, e.g. 0-15")
    loop.add_argument("--name", type=_figure_name, required=True, help="prefix of the figure names")
    loop.add_argument("--min-name", type=_figure_name, help="exact name of the lowest margin")
    loop.set_defaults(run=run_loop)

    envbw = commands.add_parser("envbw", help="-3 dB bandwidth of envelope-path sweeps",
                                description="Each file holds frequency and a magnitude (not dB), or "
                                            "frequency, re and im. Prints <NAME>_mhz_<i> and the lowest "
                                            "bandwidth (MHz) as <NAME>_min_mhz or MIN_NAME.",
                                epilog=PATTERN_RULE)
    envbw.add_argument("pattern", metavar="FILE_PATTERN")
    envbw.add_argument("--codes", type=_code_set, help="codes whose files must all be there, e.g. 1-15")
    envbw.add_argument("--name", type=_figure_name, default="bw", help="prefix of the figure names, bw by default")
    envbw.add_argument("--min-name", type=_figure_name, help="exact name of the lowest bandwidth")
    envbw.set_defaults(run=run_envbw)

    walk = commands.add_parser("walk", help="envelope walk through a code sequence",
                               description="FILE holds time and the load voltage while the code steps "
                                           "through SEQUENCE, one sample every PERIOD from T0. Prints "
                                           "steps_up (ramp increments --first..--last that raise the level by "
                                           "half an LSB), steps_mid (later single-code steps that move it half "
                                           "an LSB the code's way) out of steps_mid_of, lsb_mv, level_mv_<i> "
                                           "per sample, settle_ns_<i> for every sample whose code differs from "
                                           "the previous one by more than one, to within half an LSB of the "
                                           "ramp's level for the same code (PERIOD where the sample ends "
                                           "outside that band), and settle_max_ns, the longest of them.")
    walk.add_argument("file", metavar="FILE")
    walk.add_argument("--freq", type=_positive_number, required=True, help="carrier frequency (Hz)")
    walk.add_argument("--t0", type=_time, required=True, help="start of the first sample (s)")
    walk.add_argument("--period", type=_positive_number, required=True, help="sample period (s)")
    walk.add_argument("--sequence", type=_codes, required=True, help="codes of the samples, e.g. 0,1,2,...,15,0,15")
    walk.add_argument("--first", type=_index, default=0, help="first sample of the ramp, 0 by default")
    walk.add_argument("--last", type=_index, default=15, help="last sample of the ramp, 15 by default")
    walk.add_argument("--tail", type=_positive_number, required=True,
                      help="end part of each sample that is averaged into its settled level (s)")
    walk.add_argument("--phase-ref", type=_index, metavar="CODE",
                      help="ramp code whose settled phase is the reference; then phase_err_deg_<i> (the "
                           "largest phase difference from it over the cycles from settle_ns_<i> to the "
                           "sample's end, or over its last cycle where the step never settles), "
                           "phase_err_max_deg and phase_spread_deg (spread of the ramp's settled phases) "
                           "are printed too")
    walk.set_defaults(run=run_walk)
    return parser


def _format(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{float(value):.6g}"


def main(argv=None):
    parser = build_parser()
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code if isinstance(stop.code, int) else 2

    try:
        figures = args.run(args)
    except UsageError as error:
        print(f"polar_meas.py {args.command}: error: {error}", file=sys.stderr)
        return 2
    except MeasureError as error:
        print(f"polar_meas.py {args.command}: {' '.join(str(error).split())}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {_format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
