#!/usr/bin/env python3
"""Results table, plots and model tables of doc/datasheet.md from one signoff run of polar_pa."""

import argparse
import csv
import math
import re
import sys
import tomllib
from collections import OrderedDict
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402
import polar_meas  # noqa: E402

FREQ = 2.44e9
CYCLES = 10
LOAD = 50.0
CODES = 16
REFERENCE_CODE = 15
TYPICAL = "tt"

VIEW_OF_BENCH = {"model": "model", "model_codes": "model", "logic": "RTL", "flow": "flow"}
PLOTS = {"codes": "datasheet_codes.png", "ampm": "datasheet_ampm.png",
         "walk": "datasheet_walk.png", "margin": "datasheet_margin.png"}
BLOCKS = ("results", "predistortion", "harmonics", "stress", "package", "plots", "model")

# Per-corner tables: (column, source), a source being ("row", NAME) from values.csv,
# ("figure", BENCH, NAME) from what that bench printed at the corner, or ("records", NAME), a figure
# that the datasheet takes from the records itself
PREDISTORTION_COLUMNS = [
    ("AM-PM, codes 0 to 15, no predistortion (deg)", ("records", "ampm_nopd_all")),
    ("ampm, codes 4 to 15, no predistortion (deg)", ("row", "ampm")),
    ("ampm_pd, codes 0 to 15, default words (deg)", ("row", "ampm_pd")),
    ("walk, largest phase error after a large step (deg)", ("figure", "walk", "phase_err_max_deg")),
    ("model EVM, default words (%)", ("row", "model_evm")),
    ("model EVM, no predistortion (%)", ("figure", "model", "evm_nopd_pct")),
    ("model against transistors, worst code (dB)", ("row", "model_codes")),
    ("model against transistors, 0-to-15 settling (ns)", ("row", "model_step")),
]
HARMONIC_COLUMNS = [
    ("H2, ideal rails (dBc)", ("figure", "pout", "h2_dbc")),
    ("H3, ideal rails (dBc)", ("figure", "pout", "h3_dbc")),
    ("H2, package rails (dBc)", ("figure", "pout_package", "h2_dbc")),
    ("H3, package rails (dBc)", ("figure", "pout_package", "h3_dbc")),
]
PACKAGE_COLUMNS = [
    ("pout, ideal rails (dBm)", ("figure", "pout", "pout_dbm")),
    ("pout_package (dBm)", ("figure", "pout_package", "pout_dbm")),
    ("die rail ripple (mV peak to peak)", ("figure", "pout_package", "rail_ripple_mv")),
    ("stress_package (V)", ("figure", "pout_package", "stress_max_v")),
]
# Device stress: (device, figure prefix) with V_GS, V_GD and V_DS peaks printed as PREFIX_max_v
STRESS_DEVICES = [("preamplifier NMOS", "_pn"), ("preamplifier PMOS", "_pp"), ("M_O1", "1"), ("M_O2", "2")]
STRESS_BENCHES = (("pout", ""), ("pout_package", ", package"))


class DatasheetError(Exception):
    """A run, configuration or document that cannot give the datasheet."""


# Configuration

def _read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_config(path, root="."):
    """Corners, rows (included file first, in file order) and drawn leaves of a signoff configuration.

    Paths in the configuration are relative to the project's root, as signoff takes them."""
    path = Path(root) / path
    main = _read_toml(path)
    included = _read_toml(Path(root) / main["include"]) if "include" in main else {}

    corners = OrderedDict()
    for corner in included.get("corner", []) + main.get("corner", []):
        corners[corner["name"]] = corner
    if TYPICAL not in corners:
        raise DatasheetError(f"{path}: no corner named {TYPICAL}")

    rows = []
    for source, table in (("specification", included), ("project", main)):
        for spec in table.get("spec", []):
            if "." not in spec.get("figure", ""):
                raise DatasheetError(f"{path}: row {spec.get('name')} has no BENCH.NAME figure")
            rows.append(dict(spec, source=source))
    leaves = [cell["name"] for cell in main.get("cell", []) if "extracted" in cell]
    return corners, rows, leaves


# Values of the run

WHERE = re.compile(r"(?P<corner>[A-Za-z0-9_]+)(?: sample (?P<sample>[1-9][0-9]*))?")


def parse_where(text, corners):
    """Corner and mismatch sample (None for a corner run) of a values.csv 'where' field."""
    match = WHERE.fullmatch(text)
    if not match:
        raise DatasheetError(f"'{text}' is neither a corner nor 'CORNER sample N'")
    if match["corner"] not in corners:
        raise DatasheetError(f"'{text}' names no corner of the configuration")
    return match["corner"], int(match["sample"]) if match["sample"] else None


def run_folder(where, corners):
    corner, sample = parse_where(where, corners)
    return corner if sample is None else f"{corner}_sample_{sample}"


def read_values(path, corners):
    """Row name to a list of (where, value, unit) from spec/values.csv, in file order."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file; is the folder a signoff run?") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}:1: header is not row,where,value,unit,netlist")

    values = OrderedDict()
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != 5:
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields where the header has 5")
        row, where, text_value, unit, _ = fields
        try:
            value = float(text_value)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: '{text_value}' is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value '{text_value}' is not finite")
        try:
            parse_where(where, corners)
        except DatasheetError as error:
            raise DatasheetError(f"{path}:{number}: {error}") from None
        values.setdefault(row, []).append((where, value, unit))
    return values


FIGURE_LINE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*) = (\S+)")


def printed_figures(folder):
    """Figures that a bench printed as 'name = number' in one run folder's logs."""
    folder = Path(folder)
    logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).exists()]
    if not logs:
        raise DatasheetError(f"{folder}: no run.log, post.log or command.log")
    figures = {}
    for log in logs:
        for line in log.read_text(encoding="utf-8", errors="replace").splitlines():
            match = FIGURE_LINE.fullmatch(line.strip())
            if match:
                try:
                    figures[match[1]] = float(match[2])
                except ValueError:
                    continue
    return figures


# Picking figures

def worst(entries, row):
    """Least favourable value of (where, value) entries under the row's limit, and every place it occurs."""
    if not entries:
        raise DatasheetError(f"row {row['name']}: no values to pick from")
    if "min" in row and "max" in row:
        raise DatasheetError(f"row {row['name']}: a row with both min and max has no single worst side")
    if "min" in row:
        value = min(value for _, value in entries)
    elif "max" in row:
        value = max(value for _, value in entries)
    else:
        raise DatasheetError(f"row {row['name']}: neither min nor max")
    return value, [where for where, other in entries if other == value]


def significant(value):
    """Three significant digits, trailing zeros kept."""
    if value == 0:
        return "0"
    decimals = max(0, 2 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{decimals}f}"


def format_figure(value, unit=""):
    """A figure with its unit; a whole number without a unit is a count."""
    text = str(int(value)) if not unit and float(value).is_integer() else significant(value)
    if unit == "%":
        return text + "%"
    return f"{text} {unit}".strip()


def limit_text(row, corners):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f">= {format_limit(row['min'])}")
    if "max" in row:
        parts.append(f"<= {format_limit(row['max'])}")
    text = " and ".join(parts) + (f" {unit}" if unit and unit != "%" else unit)
    if row.get("corners") and list(row["corners"]) != list(corners):
        text += ", " + ", ".join(row["corners"]) + " only"
    return text


def format_limit(value):
    return str(int(value)) if float(value).is_integer() else f"{value:g}"


def where_text(places, count):
    if len(places) == count > 1:
        return "all"
    return ", ".join(place.replace(" sample ", ", mismatch sample ") for place in places)


# Views

EXTRACTED = re.compile(r"\* (\S+), extracted by the project")


def view_of(bench, folders, leaves):
    """'extracted' when every drawn leaf ran as its extraction in every folder, 'schematic' when none did."""
    if bench in VIEW_OF_BENCH:
        return VIEW_OF_BENCH[bench]
    if not leaves:
        return "schematic"
    found = set()
    for folder in folders:
        cells = Path(folder) / "cells.spice"
        try:
            text = cells.read_text(encoding="utf-8")
        except FileNotFoundError:
            raise DatasheetError(f"{cells}: no such file, so the view of bench {bench} is unknown") from None
        extracted = set(EXTRACTED.findall(text))
        found.add(tuple(leaf in extracted for leaf in leaves))
    if found == {tuple(True for _ in leaves)}:
        return "extracted"
    if found == {tuple(False for _ in leaves)}:
        return "schematic"
    return "partly extracted"


# Results table

def results_rows(run, config):
    """(row label, limit, typical, worst, where, view) for every row of the configuration."""
    corners, rows, leaves = config
    spec = Path(run) / "spec"
    values = read_values(spec / "values.csv", corners)
    unknown = [name for name in values if name not in {row["name"] for row in rows}]
    if unknown:
        raise DatasheetError(f"{spec / 'values.csv'}: rows {', '.join(unknown)} are not in the configuration")

    table = []
    for row in rows:
        label = row["name"]
        if row.get("stretch"):
            label += " (stretch)"
        elif row["source"] == "project":
            label += " (project)"
        bench, figure = row["figure"].split(".", 1)
        unit = row.get("unit", "")
        entries = [(where, value) for where, value, _ in values.get(row["name"], [])]
        if not entries:
            view = VIEW_OF_BENCH.get(bench, "not measured")
            table.append((label, limit_text(row, corners), "not measured", "not measured", "not measured", view))
            continue

        folders = [spec / bench / run_folder(where, corners) for where, _ in entries]
        view = view_of(bench, folders, leaves)

        value, places = worst(entries, row)
        expected = row.get("samples") or len(row.get("corners") or corners)
        where = where_text(places, len(entries))
        if len(entries) < expected:
            where += f" ({len(entries)} of {expected} measured)"

        # A mismatch row has no tt entry of its own; its bench's run at tt gives the figure without mismatch
        typical = dict(entries).get(TYPICAL)
        note = ""
        if typical is None and row.get("samples"):
            figures = printed_figures(spec / bench / TYPICAL) if (spec / bench / TYPICAL).is_dir() else {}
            typical = figures.get(figure)
            note = " (no mismatch)"
        typical_text = "not measured" if typical is None else format_figure(typical, unit) + note
        table.append((label, limit_text(row, corners), typical_text, format_figure(value, unit), where, view))
    return table


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


# Per-corner tables

def corner_values(run, config, columns, records=None):
    """A table with a line per corner and a column per source; a source whose bench did not run at a corner
    is 'not measured' there, and one whose bench ran but printed no such figure fails."""
    corners, rows, _ = config
    spec = Path(run) / "spec"
    values = read_values(spec / "values.csv", corners)
    known = {row["name"]: row for row in rows}
    records = records or {}
    table = []
    for corner in corners:
        line = [corner]
        for label, source in columns:
            if source[0] == "records":
                if source[1] not in records:
                    raise DatasheetError(f"column '{label}': no figure {source[1]} was taken from the records")
                found = records[source[1]].get(corner)
                line.append("not measured" if found is None else significant(found))
                continue
            if source[0] == "row":
                if source[1] not in known:
                    raise DatasheetError(f"column '{label}': row {source[1]} is not in the configuration")
                found = [value for where, value, _ in values.get(source[1], []) if where == corner]
                line.append(significant(found[0]) if found else "not measured")
                continue
            _, bench, name = source
            folder = spec / bench / corner
            if not folder.is_dir():
                line.append("not measured")
                continue
            figures = printed_figures(folder)
            if name not in figures:
                raise DatasheetError(f"{folder}: bench {bench} printed no {name}")
            line.append(significant(figures[name]))
        table.append(line)
    return markdown_table(["corner"] + [label for label, _ in columns], table)


def ampm_nopd_all(run, corners):
    """The stage's own AM-PM spread over every code, from each corner's codes records."""
    spec = Path(run) / "spec" / "codes"
    found = {}
    for corner in corners:
        folder = spec / corner
        if folder.is_dir():
            _, phase, applied, _ = code_sweep(folder, corners[corner]["vdd"])
            found[corner] = float(np.ptp(relative_phase(phase - applied)))
    return found


def predistortion_lines(run, config):
    return corner_values(run, config, PREDISTORTION_COLUMNS, {"ampm_nopd_all": ampm_nopd_all(run, config[0])})


def stress_lines(run, config):
    """Highest V_GS, V_GD and V_DS of each carrier-path device over the corners, ideal and package rails."""
    corners = config[0]
    spec = Path(run) / "spec"
    peaks = {}
    for bench, note in STRESS_BENCHES:
        for corner in corners:
            folder = spec / bench / corner
            if not folder.is_dir():
                continue
            figures = printed_figures(folder)
            for _, prefix in STRESS_DEVICES:
                for pair in ("gs", "gd", "ds"):
                    name = f"v{pair}{prefix}_max_v"
                    if name not in figures:
                        raise DatasheetError(f"{folder}: bench {bench} printed no {name}")
                    key = (prefix, pair)
                    if key not in peaks or figures[name] > peaks[key][0]:
                        peaks[key] = (figures[name], corner + note)
            if "vdb_max_v" in figures:
                key = ("vdb", bench)
                if key not in peaks or figures["vdb_max_v"] > peaks[key][0]:
                    peaks[key] = (figures["vdb_max_v"], corner)
    if not peaks:
        raise DatasheetError(f"{spec}: no pout or pout_package run folder")
    rows = []
    for device, prefix in STRESS_DEVICES:
        cells = [device]
        for pair in ("gs", "gd", "ds"):
            value, where = peaks.get((prefix, pair), (None, None))
            cells.append("not measured" if value is None else f"{value:.3f} V ({where})")
        rows.append(cells)
    lines = markdown_table(["device", "V_GS", "V_GD", "V_DS"], rows)
    vdb = [f"{peaks[('vdb', bench)][0]:.3f} V at {peaks[('vdb', bench)][1]} on {label}"
           for bench, label in (("pout", "ideal rails"), ("pout_package", "package rails"))
           if ("vdb", bench) in peaks]
    if vdb:
        lines += ["", "V_DB of M_O2 peaks at " + " and ".join(vdb) + "."]
    return lines


# Measurements on the run's records

def _load(path, count, repeated_times=False):
    try:
        table = polar_meas.read_table(path, repeated_times)
    except polar_meas.MeasureError as error:
        raise DatasheetError(str(error)) from None
    if len(table) != count:
        raise DatasheetError(f"{path}: expected {count} columns, found {' '.join(table)}")
    return list(table.values())


def _measure(path, function, *args):
    try:
        return function(*args)
    except polar_meas.MeasureError as error:
        raise DatasheetError(f"{path}: {error}") from None


def efficiency_pct(t, v, current, vdd, load=LOAD, freq=FREQ, cycles=CYCLES):
    """Carrier power into the load over supply power, both over the same last whole periods."""
    amplitude, _ = polar_meas.fundamental(t, v, freq, cycles)
    power = amplitude ** 2 / (2 * load)
    return 100 * power / polar_meas.supply_power(t, current, vdd, freq, cycles)


def relative_phase(phases, reference=REFERENCE_CODE):
    """Phase of each code less the reference code's, wrapped into (-180, 180] deg."""
    phases = np.asarray(phases, dtype=float)
    return polar_meas.wrapped_deg(phases - phases[reference])


def code_sweep(folder, vdd):
    """Amplitude (mV), phase at rfout (deg), the phase that the carrier was given (deg) and efficiency
    (%, None without supply records) of codes 0..15."""
    folder = Path(folder)
    amplitudes, phases, applied, efficiencies = [], [], [], []
    for code in range(CODES):
        path = folder / f"code_{code}.txt"
        t, v, offset = _load(path, 3)
        if np.ptp(offset) > 1e-6:
            raise DatasheetError(f"{path}: the applied carrier phase moves within the record")
        amplitude, phase = _measure(path, polar_meas.fundamental, t, v, FREQ, CYCLES)
        amplitudes.append(amplitude * 1e3)
        phases.append(phase)
        applied.append(float(offset[0]))

        supply = folder / f"supply_{code}.txt"
        if supply.exists():
            t_supply, current = _load(supply, 2)
            if t_supply.size != t.size or np.any(t_supply != t):
                raise DatasheetError(f"{supply}: time points differ from {path.name}")
            efficiencies.append(_measure(supply, efficiency_pct, t, v, current, vdd))
        elif efficiencies:
            raise DatasheetError(f"{supply}: no such file, though earlier codes have one")
    if efficiencies and len(efficiencies) != CODES:
        raise DatasheetError(f"{folder}: supply_0.txt is missing while later codes have supply records")
    return (np.array(amplitudes), np.array(phases), np.array(applied),
            np.array(efficiencies) if efficiencies else None)


def walk_envelope(path):
    """End time (ns) and amplitude (mV) of every carrier cycle of the walk."""
    # d_cosim's events repeat time points in the walk, as polar_meas.py walk reads them
    t, v = _load(path, 2, repeated_times=True)
    t_end, amplitude = _measure(path, polar_meas.envelope, t, v, FREQ)
    return t_end * 1e9, amplitude * 1e3


def loop_margins(folder):
    """Level-shifter phase margin (deg) of codes 0..15."""
    margins = []
    for code in range(CODES):
        path = Path(folder) / f"ls_{code}.txt"
        freq, real, imaginary = _load(path, 3)
        margin, _ = _measure(path, polar_meas.phase_margin, freq, real, imaginary)
        margins.append(margin)
    return np.array(margins)


# Model tables

def read_tables(path):
    """pole_ns, slew_v_per_us, vg per code and (vg, amplitude, phase) points, read by the model bench's rules."""
    try:
        tables = model_bench.read_tables(path)
    except model_bench.BenchError as error:
        raise DatasheetError(str(error)) from None
    return {"pole_ns": tables.pole_ns, "slew_v_per_us": tables.slew_v_per_us, "vg": list(tables.code_vg),
            "points": [tuple(point) for point in tables.points]}


def model_lines(run, corners):
    folder = Path(run) / "spec" / "model"
    if not folder.is_dir():
        return ["The run has no model bench, so the model's tables are not measured in it."]
    tables = OrderedDict()
    for corner in corners:
        if (folder / corner).is_dir():
            tables[corner] = read_tables(folder / corner / "tables.txt")
    if not tables:
        raise DatasheetError(f"{folder}: no run folder of any corner")
    absent = [corner for corner in corners if corner not in tables]

    lines = []
    if absent:
        lines += [f"Not measured at {', '.join(absent)}, where the run has no model folder.", ""]
    lines += ["Envelope pole and slew limit:", ""]
    lines += markdown_table(["corner", "pole (ns)", "slew (V/us)"],
                            [(corner, significant(table["pole_ns"]), significant(table["slew_v_per_us"]))
                             for corner, table in tables.items()])
    lines += ["", "Cascode gate vg (V) for each code:", ""]
    lines += markdown_table(["code"] + list(tables),
                            [[code] + [f"{table['vg'][code]:.3f}" for table in tables.values()]
                             for code in range(CODES)])
    for corner, table in tables.items():
        lines += ["", f"Amplitude at rfout and phase against vg at {corner}:", ""]
        lines += markdown_table(["vg (V)", "amplitude (mV peak)", "phase (deg)"],
                                [(f"{vg:.3f}", f"{amplitude * 1e3:.1f}", f"{phase:.1f}")
                                 for vg, amplitude, phase in table["points"]])
    return lines


# Plots

def _pyplot():
    # Imported here, so that the tests of the figures run without matplotlib
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("the plots need matplotlib (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.2,
                            "savefig.dpi": 100})
    return pyplot


def _save(pyplot, figure, path):
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def plot_codes(path, sweeps):
    """Amplitude against code, and efficiency beside it for the corners whose records have it."""
    pyplot = _pyplot()
    with_efficiency = [corner for corner, sweep in sweeps.items() if sweep[3] is not None]
    figure, axes = pyplot.subplots(1, 2 if with_efficiency else 1, figsize=(7.2 if with_efficiency else 4.8, 3.0))
    axes = np.atleast_1d(axes)
    codes = np.arange(CODES)
    for index, (corner, (amplitude, _, _, efficiency)) in enumerate(sweeps.items()):
        color = f"C{index}"
        axes[0].plot(codes, amplitude, marker="o", markersize=2.5, color=color, label=corner)
        if efficiency is not None:
            axes[1].plot(codes, efficiency, marker="o", markersize=2.5, color=color, label=corner)
    axes[0].set(xlabel="code", ylabel="output amplitude (mV peak)")
    if with_efficiency:
        axes[1].set(xlabel="code", ylabel="overall efficiency (%)")
    axes[0].legend(fontsize=8)
    for axis in axes:
        axis.set_xticks(range(0, CODES, 3))
    _save(pyplot, figure, path)
    return with_efficiency


def plot_ampm(path, sweeps):
    """The stage's own AM-PM and the residual with the default words, on one scale."""
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(1, 2, figsize=(7.2, 3.0), sharey=True)
    for index, (corner, (_, phase, applied, _)) in enumerate(sweeps.items()):
        color = f"C{index}"
        axes[0].plot(np.arange(CODES), relative_phase(phase - applied), marker="o", markersize=2.5,
                     color=color, label=corner)
        axes[1].plot(np.arange(CODES), relative_phase(phase), marker="o", markersize=2.5, color=color,
                     label=corner)
    axes[0].set(xlabel="code", ylabel=f"output phase from code {REFERENCE_CODE} (deg)",
                title="without predistortion")
    axes[1].set(xlabel="code", title="with the default phase words")
    for axis in axes:
        axis.set_xticks(range(0, CODES, 3))
        axis.title.set_fontsize(9)
    axes[0].legend(fontsize=8)
    _save(pyplot, figure, path)


def plot_walk(path, walks):
    pyplot = _pyplot()
    figure, axis = pyplot.subplots(figsize=(7.2, 3.0))
    for corner, (t_end, amplitude) in walks.items():
        axis.plot(t_end / 1e3, amplitude, linewidth=0.8, label=corner)
    axis.set(xlabel="time (us)", ylabel="amplitude per carrier cycle (mV peak)")
    axis.legend(fontsize=8, ncol=len(walks), loc="upper left")
    _save(pyplot, figure, path)


def plot_margin(path, margins, limit):
    pyplot = _pyplot()
    figure, axis = pyplot.subplots(figsize=(4.8, 3.0))
    for corner, margin in margins.items():
        axis.plot(np.arange(CODES), margin, marker="o", markersize=2.5, label=corner)
    if limit is not None:
        axis.axhline(limit, color="black", linestyle="--", linewidth=0.8, label="limit")
    axis.set(xlabel="code", ylabel="level-shifter phase margin (deg)")
    axis.set_xticks(range(0, CODES, 3))
    axis.legend(fontsize=8)
    _save(pyplot, figure, path)


def plot_lines(run, config, out, source):
    """Write the plots into out and return the datasheet lines that show them."""
    corners, rows, leaves = config
    spec = Path(run) / "spec"
    out = Path(out)

    def folders(bench):
        found = OrderedDict((corner, spec / bench / corner) for corner in corners if (spec / bench / corner).is_dir())
        if not found:
            raise DatasheetError(f"{spec / bench}: no run folder of any corner")
        return found

    def corner_note(found):
        absent = [corner for corner in corners if corner not in found]
        return f" Not measured at {', '.join(absent)}." if absent else ""

    lines = []

    found = folders("codes")
    sweeps = OrderedDict((corner, code_sweep(folder, corners[corner]["vdd"])) for corner, folder in found.items())
    view = view_of("codes", found.values(), leaves)
    with_efficiency = plot_codes(out / PLOTS["codes"], sweeps)
    caption = (f"Output amplitude at the carrier into 50 ohm against the code, over the last {CYCLES} periods of "
               f"each code's record")
    if with_efficiency:
        caption += (", and overall efficiency, the carrier power over the supply power from i(vdd) over the "
                    "same periods (preamplifier and bias included)")
    without = [corner for corner in sweeps if corner not in with_efficiency]
    if not with_efficiency:
        caption += ". The run's codes bench kept no supply current, so efficiency per code is not measured in it"
    elif without:
        caption += (f". The run's codes bench kept no supply current at {', '.join(without)}, so efficiency "
                    f"per code is not measured there")
    title = "Amplitude and efficiency" if with_efficiency else "Amplitude"
    lines += [f"![{title} against code]({PLOTS['codes']})", "",
              f"{caption}. Codes bench, {view}, from {source}.{corner_note(found)}", ""]

    plot_ampm(out / PLOTS["ampm"], sweeps)
    lines += [f"![AM-PM before and after predistortion]({PLOTS['ampm']})", "",
              f"Output phase of each code less that of code {REFERENCE_CODE}, same records. On the left the "
              f"stage's own AM-PM (the phase at rfout less the phase word that the carrier was given), whose "
              f"spread over codes 4 to 15 is the ampm row. On the right the phase at rfout with every code's "
              f"default word applied to the carrier, whose spread over all sixteen codes is the ampm_pd row. "
              f"Codes bench, {view}, from {source}.{corner_note(found)}", ""]

    found = folders("walk")
    walks = OrderedDict((corner, walk_envelope(folder / "walk.txt")) for corner, folder in found.items())
    view = view_of("walk", found.values(), leaves)
    plot_walk(out / PLOTS["walk"], walks)
    lines += [f"![Envelope walk]({PLOTS['walk']})", "",
              f"Amplitude of every carrier cycle through the walk bench's code sequence. "
              f"Walk bench, {view}, from {source}.{corner_note(found)}", ""]

    found = folders("loop")
    margins = OrderedDict((corner, loop_margins(folder)) for corner, folder in found.items())
    view = view_of("loop", found.values(), leaves)
    limit = next((row.get("min") for row in rows if row["figure"] == "loop.ls_pm_min_deg"), None)
    plot_margin(out / PLOTS["margin"], margins, limit)
    lines += [f"![Level-shifter phase margin]({PLOTS['margin']})", "",
              f"Phase margin of the level-shifter loop against the code, from the Tian probe's return ratio. "
              f"The dashed line is the specification's limit. Loop bench, {view}, from {source}."
              f"{corner_note(found)}", ""]

    lines += ["![The drawn leaves](layout.png)", "",
              "From left: env_dac, fb_pair, lvl_shift, pa_cascode, preamp, out_match and decap, drawn from the "
              "built GDS by `make picture`."]
    return lines


# The document

def replace_block(text, name, lines, path):
    begin = f"<!-- generated: {name} -->"
    end = f"<!-- end generated: {name} -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise DatasheetError(f"{path}: needs one '{begin}' followed by one '{end}'")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + "\n".join(lines) + "\n" + end + tail


def project_path(run):
    """The run folder as the project names it, without the machine's own path to the checkout."""
    parts = Path(run).resolve().parts
    if "build" not in parts:
        return str(run)
    return str(Path(*parts[len(parts) - 1 - parts[::-1].index("build"):]))


def run_name(run, commit, config):
    """The command that made the run: a whole run leaves report.json, signoff sim does not."""
    if (Path(run) / "report.json").exists():
        return f"`signoff run {config}` on commit {commit}"
    return f"`signoff sim {config}` on commit {commit} (a partial run without report.json)"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the generated parts and plots of the polar_pa datasheet "
                                                 "from one signoff run's folder.")
    parser.add_argument("run", nargs="?", default="build/signoff/polar_pa",
                        help="the run's folder, build/signoff/polar_pa by default")
    parser.add_argument("--commit", required=True, help="commit that the run was made on")
    parser.add_argument("--config", default="signoff/polar_pa.toml", help="configuration of the run")
    parser.add_argument("--doc", default="doc/datasheet.md", help="datasheet to fill in")
    parser.add_argument("--plots", default="doc", help="folder for the plots, doc by default")
    args = parser.parse_args(argv)

    try:
        if not re.fullmatch(r"[0-9a-f]{7,40}", args.commit):
            raise DatasheetError(f"--commit '{args.commit}' is not an abbreviated or full commit hash")
        if not Path(args.run).is_dir():
            raise DatasheetError(f"{args.run}: no such run folder")
        doc = Path(args.doc)
        try:
            text = doc.read_text(encoding="utf-8")
        except FileNotFoundError:
            raise DatasheetError(f"{doc}: no such file") from None
        for name in BLOCKS:
            replace_block(text, name, [], doc)

        config = load_config(args.config)
        name = run_name(args.run, args.commit, args.config)
        stamp = (f"Generated by `make datasheet RUN=... COMMIT={args.commit}` (tools/datasheet.py) "
                 f"from the run of {name}, in {project_path(args.run)} of that checkout.")
        results = [stamp, ""] + markdown_table(["row", "limit", "tt", "worst", "at", "view"],
                                              results_rows(args.run, config))
        model = [stamp, ""] + model_lines(args.run, config[0])
        predistortion = [stamp, ""] + predistortion_lines(args.run, config)
        harmonics = [stamp, ""] + corner_values(args.run, config, HARMONIC_COLUMNS)
        stress = [stamp, ""] + stress_lines(args.run, config)
        package = [stamp, ""] + corner_values(args.run, config, PACKAGE_COLUMNS)
        plots = [stamp, ""] + plot_lines(args.run, config, args.plots, name)

        blocks = {"results": results, "predistortion": predistortion, "harmonics": harmonics,
                  "stress": stress, "package": package, "plots": plots, "model": model}
        for block in BLOCKS:
            text = replace_block(text, block, blocks[block], doc)
        doc.write_text(text, encoding="utf-8")
    except DatasheetError as error:
        print(f"datasheet.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
