"""Results and mode tables and plots of the datasheet, written from one signoff run folder and those of the drawn blocks."""

import argparse
import csv
import itertools
import math
import re
import shlex
import sys
import tomllib
from pathlib import Path

import numpy as np

from varislope import measure
from varislope.search import SPOT_HZ

CODES = range(16)
GAIN_WINDOW_HZ = (1e5, 2e9)
MODEL_WINDOW_HZ = (1e6, 1e9)
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
LAYOUT_PICTURE = "vari_slope_layout.png"
BLOCKS = ("vs_input", "vs_core", "vs_buffer", "vs_bias")   # the leaves of vari_slope
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
COMPARE_HEADER = ["frequency_hz", "model_db", "transistor_db"]
EYE_HEADER = ["phase_ui", "volts"]

# The Verilog-A model is loaded for every simulation of a run, so its benches cannot be told
# from their cells.spice. These benches take their figures from the model.
MODEL_BENCHES = ("model", "eye")

PASSIVES = {"wcs": "worst-case passives", "bcs": "best-case passives"}
FIGURE_SIZE = (8, 5)
DPI = 100
COLORS = ("tab:blue", "tab:red", "tab:green", "tab:purple", "tab:orange")

PLOTS = {
    "gain": "datasheet_gain.png",
    "shape_codes": "datasheet_shape_codes.png",
    "noise": "datasheet_noise.png",
    "model": "datasheet_model.png",
    "eye": "datasheet_eye.png",
    "reach": "datasheet_reach.png",
}


class DatasheetError(ValueError):
    """Raised where a run folder cannot give the datasheet."""


# CONFIGURATION

def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error


def load_config(path):
    """Corners and [[spec]] rows of a configuration and its included limits, in file order.

    Includes are relative to the project's root, which is the working folder, as for signoff.
    Rows of the configuration itself are the project's, rows of an included file the
    specification's.
    """
    top = read_toml(path)
    includes = top.get("include", [])
    includes = [includes] if isinstance(includes, str) else list(includes)
    corners, rows = [], []
    for source, data in [(name, read_toml(name)) for name in includes] + [(path, top)]:
        corners += data.get("corner", [])
        for row in data.get("spec", []):
            for key in ("name", "figure"):
                if key not in row:
                    raise DatasheetError(f"{source}: a [[spec]] row has no {key}")
            if "min" not in row and "max" not in row:
                raise DatasheetError(f"{source}: row {row['name']} has neither min nor max")
            rows.append(dict(row, project=data is top))
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]] in the configuration or its includes")
    if not rows:
        raise DatasheetError(f"{path}: no [[spec]] rows")
    names = [row["name"] for row in rows]
    if len(set(names)) != len(names):
        raise DatasheetError(f"{path}: a row name appears twice")
    return corners, rows


def row_with_figure(rows, figure):
    for row in rows:
        if row["figure"] == figure:
            return row
    raise DatasheetError(f"no row judges {figure}")


# RUN FILES

def read_values(run):
    """Records of spec/values.csv by row name: (where, value, unit)."""
    path = Path(run) / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")

    records, seen = {}, set()
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER) or not all(field.strip() for field in fields):
            raise DatasheetError(f"{path}:{number}: expected 5 filled fields: {','.join(fields)}")
        row, where, text, unit, _ = fields
        try:
            value = float(text)
        except ValueError as error:
            raise DatasheetError(f"{path}:{number}: not a number: {text}") from error
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value is not finite")
        if (row, where) in seen:
            raise DatasheetError(f"{path}:{number}: {row} at {where} appears twice")
        seen.add((row, where))
        records.setdefault(row, []).append((where, value, unit))
    if not records:
        raise DatasheetError(f"{path}: no values")
    return records


def read_log(path, names):
    """Named figures of a bench log, from its lines "name = value"."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise DatasheetError(f"{path}: {match.group(1)} is printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise DatasheetError(f"{path}: {match.group(1)} is not a number: {match.group(2)}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    if not all(math.isfinite(value) for value in found.values()):
        raise DatasheetError(f"{path}: a figure is not finite")
    return found


def read_table(path, names, minimum=2):
    """Columns of a text file whose first line names them.

    The header may start with "#" and may end in a remark after the names, as numpy.savetxt
    and the eye bench write it.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    if not lines or lines[0].lstrip("#").replace(",", " ").split()[:len(names)] != names:
        raise DatasheetError(f"{path}: the header is not {' '.join(names)}")

    try:
        return measure.parse_rows(path, [line.replace(",", " ") for line in lines[1:]], len(names), minimum, 2)
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from error


def corner_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no run of bench {bench} at corner {corner}")
    return folder


# SOURCE

def netlist_source(path):
    """What a bench simulated, from the cell headers of its cells.spice."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    headers = re.findall(r"^\* (\w+)(, extracted by Magic)?\s*$", text, flags=re.MULTILINE)
    if not headers:
        # A bench of the kit's devices alone, such as the reach switches at .op, gets the
        # heading and nothing else.
        if re.fullmatch(r"\* The cells of bench \w+\s*", text):
            return "kit devices"
        raise DatasheetError(f"{path}: names no cell")
    extracted = sorted(cell for cell, mark in headers if mark)
    if not extracted:
        return "schematic"
    if extracted == ["vs_core"]:
        return "extracted core"
    if extracted == sorted(BLOCKS):
        return "extracted blocks"
    if extracted == ["vari_slope"]:
        return "extracted macro"
    return "extracted " + ", ".join(extracted)


def bench_source(run, bench):
    """The source of a bench's figures, which every one of its run folders must share."""
    if bench in MODEL_BENCHES:
        return "model"
    folder = Path(run) / "spec" / bench
    runs = sorted(path for path in folder.glob("*") if path.is_dir())
    if not runs:
        raise DatasheetError(f"{folder}: no run folders")
    sources = {netlist_source(path / "cells.spice") for path in runs}
    if len(sources) != 1:
        raise DatasheetError(f"{folder}: its runs simulated different netlists ({', '.join(sorted(sources))})")
    return sources.pop()


# RESULTS TABLE

def not_built(path, config):
    """Rows of one configuration that the pending list gives as not built yet."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    rows = set()
    for line in lines:
        key, _, reason = line.strip().partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[:2] == [config, "spec"] and reason.strip().startswith("not built yet"):
            rows.add(parts[2])
    return rows


def margin(row, value):
    margins = []
    if "max" in row:
        margins.append(row["max"] - value)
    if "min" in row:
        margins.append(value - row["min"])
    return min(margins)


def corner_of(where, corner_names, row):
    corner = where.split()[0].rstrip(",")
    if corner not in corner_names:
        raise DatasheetError(f"row {row}: {where} starts with no known corner")
    return corner


def number_or_text(value):
    try:
        return float(value)
    except (TypeError, ValueError):
        return str(value)


def point_of(where, corner_names, row):
    """Corner and conditions of a value's place as signoff writes it ("tt code=15 reach=1").

    A mismatch figure ends in " sample N" or in ", sigma of N samples", which are no conditions.
    """
    corner = corner_of(where, corner_names, row)
    words = where.partition(",")[0].split()[1:]
    conditions = {}
    while words:
        name, equals, value = words.pop(0).partition("=")
        if equals and name and value:
            conditions[name.lower()] = number_or_text(value)
        elif name == "sample" and words:
            words.pop(0)
        else:
            raise DatasheetError(f"row {row}: cannot read the conditions of {where}")
    return corner, conditions


def row_points(row, corners):
    """Corner and conditions of every point that a row runs: each combination of its at values."""
    at = {name.lower(): values if isinstance(values, list) else [values]
          for name, values in sorted(row.get("at", {}).items())}
    combinations = [dict(zip(at, values)) for values in itertools.product(*at.values())]
    return [(corner, {name: number_or_text(value) for name, value in combination.items()})
            for corner in row_corners(row, corners) for combination in combinations]


def point_text(corner, conditions):
    return " ".join([corner] + [f"{name}={value:g}" if isinstance(value, float) else f"{name}={value}"
                                for name, value in conditions.items()])


def row_corners(row, corners):
    """The corners that a row runs at. Mismatch samples run at the typical corners only."""
    if "corners" in row:
        return list(row["corners"])
    if "samples" in row:
        return [corner["name"] for corner in corners if corner.get("process") == "tt"]
    return [corner["name"] for corner in corners]


def judge(row, records, corners):
    """Worst record of a row over its corners and conditions, and whether the row holds there."""
    name = row["name"]
    corner_names = [corner["name"] for corner in corners]
    if not records:
        raise DatasheetError(f"row {name} has no value in the run")
    for where, _, unit in records:
        if unit != row.get("unit", unit):
            raise DatasheetError(f"row {name} at {where}: unit {unit}, the row is in {row['unit']}")

    # Every point must have its value, so a reach or code that failed to run is never judged
    # from the others.
    found = [point_of(where, corner_names, name) for where, _, _ in records]
    missing = [point_text(corner, conditions) for corner, conditions in row_points(row, corners)
               if not any(corner == place and conditions.items() <= held.items() for place, held in found)]
    if missing:
        raise DatasheetError(f"row {name} has no value at {', '.join(missing)}")

    # Ties go to the first corner in the configuration's order, so the input order never matters.
    ordered = sorted(records, key=lambda record: (margin(row, record[1]),
                                                  corner_names.index(corner_of(record[0], corner_names, name)),
                                                  record[0]))
    where, value, _ = ordered[0]
    if len(records) > 1 and all(record[1] == value for record in records):
        where = "all"
    status = "met" if margin(row, value) >= 0 else "missed"
    if row.get("stretch"):
        status += " (stretch)"
    return where, value, status


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "max" in row:
        return f"at most {row['max']:g} {unit}".strip()
    return f"at least {row['min']:g} {unit}".strip()


def result_rows(run, rows, corners, label, unbuilt=()):
    """One table entry a row. A row with no value in the run must be listed as not built."""
    values = read_values(run)
    names = {row["name"] for row in rows}
    unknown = sorted(set(values) - names)
    if unknown:
        raise DatasheetError(f"{run}: values of rows in no configuration: {', '.join(unknown)}")

    table = []
    for row in rows:
        entry = {
            "name": row["name"],
            "row": row["name"] + (" (project row)" if row["project"] else ""),
            "limit": limit_text(row),
            "run": label,
            "about": row.get("about", ""),
        }
        if row["name"] in unbuilt and not values.get(row["name"]):
            entry.update(figure="none", where="", source="not built", status="not built, listed")
        else:
            where, value, status = judge(row, values.get(row["name"], []), corners)
            entry.update(figure=f"{value:.4g} {row.get('unit', '')}".strip(), where=where,
                         source=bench_source(run, row["figure"].partition(".")[0]), status=status)
        table.append(entry)
    return table


# REACH AND POWER-DOWN MODES

REACHES = sorted(measure.REACH_SHELVES)
REACH_CORNER = "tt"                     # the corner of the reach plot
FREE_CONDITIONS = {"code"}              # a mode entry takes its worst over these
DEFAULT_CONDITIONS = {"reach": 0.0}     # what a run that does not set the pin holds

# Heading, figure and fixed conditions of each entry of the reach table and of the corner table
REACH_ENTRIES = (
    ("Shape error", "shape.err_db", {}),
    ("Nyquist gap", "shape.gap500_db", {}),
    ("eye_ac", "shape.eye_ac_pct", {}),
    ("HD3, code 15", "hd3.hd3_dbc", {"code": 15.0}),
)
CORNER_ENTRIES = (
    ("Power-down current", "modes.pd_current_ua", {}),
    ("Wake", "modes.wake_us", {}),
    ("Reach settling", "modes.reach_settle_us", {}),
)


def at_point(place, held, corner, wanted):
    """Whether a value's place is one corner at the wanted conditions, with any trim code.

    A supply or temperature off the corner's own, as in a crossing row, is another place.
    """
    if place != corner or not set(held) <= set(wanted) | FREE_CONDITIONS:
        return False
    return all(held.get(name, DEFAULT_CONDITIONS.get(name)) == value for name, value in wanted.items())


def mode_rows(rows, figure):
    return [row for row in rows if row["figure"] == figure and "samples" not in row]


def mode_value(rows, values, corners, figure, corner, wanted):
    """Worst value of the rows of one figure at one corner and conditions, over the trim codes.

    Returns (value, unit, where), or None where no row of the configuration runs there and the
    run holds no value either.
    """
    corner_names = [entry["name"] for entry in corners]
    chosen = mode_rows(rows, figure)
    expected = any(at_point(place, held, corner, wanted)
                   for row in chosen for place, held in row_points(row, corners))
    records = []
    for order, row in enumerate(chosen):
        for where, value, unit in values.get(row["name"], []):
            if at_point(*point_of(where, corner_names, row["name"]), corner, wanted):
                records.append((margin(row, value), order, where, value, unit))
    if not records:
        if expected:
            raise DatasheetError(f"{figure} has no value at {point_text(corner, wanted)}")
        return None
    if len({record[4] for record in records}) != 1:
        raise DatasheetError(f"{figure} at {point_text(corner, wanted)} comes in more than one unit")
    _, _, where, value, unit = min(records)
    return value, unit, where


def shape_folders(run, rows, values, corners, corner, reach):
    """The shape bench's run folders at one corner and reach, from the places of its rows' values."""
    corner_names = [entry["name"] for entry in corners]
    places = set()
    for row in rows:
        if row["figure"].partition(".")[0] != "shape" or "samples" in row:
            continue
        for where, _, _ in values.get(row["name"], []):
            if at_point(*point_of(where, corner_names, row["name"]), corner, {"reach": float(reach)}):
                places.add(where)
    folders = []
    for where in sorted(places):
        folder = Path(run) / "spec" / "shape" / re.sub(r"[^\w.+-]", "_", where)
        if not folder.is_dir():
            raise DatasheetError(f"{folder}: no run of bench shape at {where}")
        folders.append(folder)
    return folders


def shape_run(run, rows, values, corners, corner, reach):
    """Best code and eye_ac of the shape search at one corner and reach, or None where it did not run.

    Where two runs hold the same point (a row with no reach and one at reach 0) they must agree.
    """
    folders = shape_folders(run, rows, values, corners, corner, reach)
    if not folders:
        return None
    logs = [read_log(folder / "command.log", ["code", "reach", "eye_ac_pct"]) for folder in folders]
    for folder, log in zip(folders, logs):
        if log["reach"] != reach:
            raise DatasheetError(f"{folder}/command.log: reach {log['reach']:g}, its place says {reach}")
        if log["code"] not in CODES:
            raise DatasheetError(f"{folder}/command.log: code {log['code']:g} is no trim code")
    if len({log["code"] for log in logs}) != 1:
        raise DatasheetError(f"the shape runs at {corner} reach {reach} kept different codes: "
                             + ", ".join(f"{log['code']:g} in {folder}" for folder, log in zip(folders, logs)))
    return {"folder": folders[0], "code": int(logs[0]["code"]), "eye_ac_pct": logs[0]["eye_ac_pct"]}


def modes_table(run, rows, corners):
    """The entries of the reach table, by (reach, corner), and of the corner table, by corner.

    Where no row holds eye_ac at a reach, the entry is the shape bench's own figure from the
    run's log, and says so.
    """
    values = read_values(run)
    names = [corner["name"] for corner in corners]
    reaches = {}
    for reach in REACHES:
        for corner in names:
            entry = {heading: mode_value(rows, values, corners, figure, corner, dict(wanted, reach=float(reach)))
                     for heading, figure, wanted in REACH_ENTRIES}
            search = shape_run(run, rows, values, corners, corner, reach)
            if search and entry["eye_ac"] is None:
                entry["eye_ac"] = (search["eye_ac_pct"], "%", "log")
            entry["search"] = search
            reaches[reach, corner] = entry
    by_corner = {corner: {heading: mode_value(rows, values, corners, figure, corner, wanted)
                          for heading, figure, wanted in CORNER_ENTRIES} for corner in names}
    return {"reaches": reaches, "corners": by_corner}


def reach_curves(run, modes):
    """Gain at each reach's best code at the typical corner, checked against its search."""
    curves = {}
    for reach in REACHES:
        search = modes["reaches"].get((reach, REACH_CORNER), {}).get("search")
        if not search:
            continue
        folder, code = search["folder"], search["code"]
        fz, fp = measure.reach_shelf(reach)
        traces, errors = {}, {}
        for each in CODES:
            frequency, (gain,) = measure.read_complex(folder / f"gain_{each}.txt", 1)
            traces[each] = (frequency, gain)
            errors[each] = measure.shape_error_db(frequency, 20 * np.log10(np.abs(gain)), fz=fz, fp=fp)
        if measure.best_code(errors) != code:
            raise DatasheetError(f"{folder}: the search kept code {code}, the traces give {measure.best_code(errors)}")
        frequency, gain = traces[code]
        if frequency[0] > GAIN_WINDOW_HZ[0] * (1 + 1e-9) or frequency[-1] < GAIN_WINDOW_HZ[1] * (1 - 1e-9):
            raise DatasheetError(f"{folder}/gain_{code}.txt does not cover 100 kHz to 2 GHz")
        flat = measure.flat_gain_db(frequency, 20 * np.log10(np.abs(gain)), fz=fz, fp=fp)
        curves[reach] = {"code": code, "fz": fz, "fp": fp, "flat_db": flat, "frequency": frequency, "gain": gain}
    if not curves:
        raise DatasheetError(f"no shape run at {REACH_CORNER} for the reach plot")
    return curves


# CURVES

def shape_curves(run, corners):
    """Gain traces and shape errors of every code, and the search's best code, at each corner."""
    curves = {}
    for corner in corners:
        folder = corner_folder(run, "shape", corner)
        log = read_log(folder / "command.log", ["code", "boost_db"])
        traces, errors = {}, {}
        for code in CODES:
            frequency, (gain,) = measure.read_complex(folder / f"gain_{code}.txt", 1)
            traces[code] = (frequency, gain)
            errors[code] = measure.shape_error_db(frequency, 20 * np.log10(np.abs(gain)))
        code = int(log["code"])
        if code != log["code"] or code not in CODES:
            raise DatasheetError(f"{folder}/command.log: code {log['code']:g} is no trim code")
        if measure.best_code(errors) != code:
            raise DatasheetError(f"{folder}: the search kept code {code}, the traces give {measure.best_code(errors)}")
        frequency, gain = traces[code]
        if frequency[0] > GAIN_WINDOW_HZ[0] * (1 + 1e-9) or frequency[-1] < GAIN_WINDOW_HZ[1] * (1 - 1e-9):
            raise DatasheetError(f"{folder}/gain_{code}.txt does not cover 100 kHz to 2 GHz")
        curves[corner] = {"code": code, "boost_db": log["boost_db"], "errors": errors,
                          "frequency": frequency, "gain": gain}
    return curves


def noise_curves(run, corners):
    """Input-referred noise density at each corner: output density over the gain from the pins."""
    curves = {}
    for corner in corners:
        folder = corner_folder(run, "noise", corner)
        frequency, (density,) = measure.read_real(folder / "spot_noise.txt", 1)
        gain_frequency, (pins, _) = measure.read_complex(folder / "spot_gain.txt", 2)
        if frequency.shape != gain_frequency.shape or not np.allclose(frequency, gain_frequency, rtol=1e-6):
            raise DatasheetError(f"{folder}: noise and gain have different frequency axes")
        if np.any(pins == 0) or np.any(density < 0):
            raise DatasheetError(f"{folder}: zero gain or negative noise density")
        if not frequency[0] <= SPOT_HZ <= frequency[-1]:
            raise DatasheetError(f"{folder}: the noise sweep misses {SPOT_HZ:g} Hz")
        curves[corner] = {"frequency": frequency, "density": density / np.abs(pins)}
    return curves


def model_curves(run, corners):
    curves = {}
    for corner in corners:
        folder = corner_folder(run, "model", corner)
        log = read_log(folder / "command.log", ["boost_err_db", "fit_err_db", "code"])
        data = read_table(folder / "compare.txt", COMPARE_HEADER, minimum=10)
        frequency = data[:, 0]
        if np.any(np.diff(frequency) <= 0):
            raise DatasheetError(f"{folder}/compare.txt: frequency is not increasing")
        if frequency[0] > MODEL_WINDOW_HZ[0] * (1 + 1e-9) or frequency[-1] < MODEL_WINDOW_HZ[1] * (1 - 1e-9):
            raise DatasheetError(f"{folder}/compare.txt does not cover 1 MHz to 1 GHz")
        curves[corner] = dict(log, frequency=frequency, model_db=data[:, 1], transistor_db=data[:, 2])
    return curves


def eye_curves(run, corners):
    """Folded eye traces at each corner, split where the phase starts again."""
    curves = {}
    for corner in corners:
        folder = corner_folder(run, "eye", corner)
        log = read_log(folder / "command.log", ["ratio_pct", "width_ps", "eye_ac_pct"])
        data = read_table(folder / "eye_fold.txt", EYE_HEADER, minimum=10)
        phase, volts = data[:, 0], data[:, 1]
        if phase.min() < -1e-9 or phase.max() > 2 + 1e-9:
            raise DatasheetError(f"{folder}/eye_fold.txt: phase outside 0 to 2 UI")
        starts = np.nonzero(np.diff(phase) < 0)[0] + 1
        segments = [(p, v) for p, v in zip(np.split(phase, starts), np.split(volts, starts)) if p.size > 1]
        if not segments:
            raise DatasheetError(f"{folder}/eye_fold.txt: no trace of two points or more")
        curves[corner] = dict(log, segments=segments)
    return curves


# PLOTS

def new_figure(plt, columns=1):
    return plt.subplots(1, columns, figsize=FIGURE_SIZE, dpi=DPI, sharey=True, squeeze=False)


def save(figure, path, command, title):
    figure.tight_layout()
    figure.savefig(path, metadata={"Title": title, "Software": f"generated by {command}"})


def gain_axis(axis, title):
    """Axes of a gain plot: the shape window shaded and the Nyquist frequency marked."""
    axis.axvspan(1e6, 100e6, color="0.92", zorder=0)
    axis.axvline(500e6, color="0.6", linewidth=0.8)
    axis.set_xlim(*GAIN_WINDOW_HZ)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain V(outp,outn)/V(inp,inn) (dB)")
    axis.set_title(title)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="lower right", fontsize="small", ncol=2)


def plot_gain(plt, shape, label, path, command):
    figure, ((axis,),) = new_figure(plt)
    for color, (corner, curve) in zip(COLORS, shape.items()):
        frequency, gain = curve["frequency"], curve["gain"]
        inside = (frequency >= GAIN_WINDOW_HZ[0] * (1 - 1e-9)) & (frequency <= GAIN_WINDOW_HZ[1] * (1 + 1e-9))
        gain_db = 20 * np.log10(np.abs(gain))
        flat = measure.flat_gain_db(frequency, gain_db)
        axis.semilogx(frequency[inside], gain_db[inside], color=color, label=f"{corner}, code {curve['code']}")
        axis.semilogx(frequency[inside], measure.shelf_db(frequency[inside]) + flat, "--", color=color,
                      linewidth=0.9, label=f"{corner}, shelf plus flat gain")
    gain_axis(axis, f"Gain at the best trim code, {label}")
    save(figure, path, command, "vari-slope gain at each corner")


def plot_reach(plt, reach, label, path, command):
    figure, ((axis,),) = new_figure(plt)
    for color, (setting, curve) in zip(COLORS, reach.items()):
        frequency, gain = curve["frequency"], curve["gain"]
        inside = (frequency >= GAIN_WINDOW_HZ[0] * (1 - 1e-9)) & (frequency <= GAIN_WINDOW_HZ[1] * (1 + 1e-9))
        gain_db = 20 * np.log10(np.abs(gain))
        axis.semilogx(frequency[inside], gain_db[inside], color=color, label=f"reach {setting}, code {curve['code']}")
        axis.semilogx(frequency[inside], measure.shelf_db(frequency[inside], curve["fz"], curve["fp"]) + curve["flat_db"], "--",
                      color=color, linewidth=0.9, label=f"reach {setting}, shelf plus flat gain")
    gain_axis(axis, f"Gain at each reach's best trim code, {REACH_CORNER}, {label}")
    save(figure, path, command, f"vari-slope gain at each reach, {REACH_CORNER}")


def plot_shape_codes(plt, shape, limit, label, path, command):
    figure, ((axis,),) = new_figure(plt)
    for color, (corner, curve) in zip(COLORS, shape.items()):
        codes = list(curve["errors"])
        axis.plot(codes, [curve["errors"][code] for code in codes], "o-", color=color, markersize=4, label=corner)
        axis.plot(curve["code"], curve["errors"][curve["code"]], "s", color=color, markersize=10,
                  markerfacecolor="none")
    axis.axhline(limit, color="0.4", linestyle=":", label="limit")
    axis.set_xticks(list(CODES))
    axis.set_xlabel("trim code")
    axis.set_ylabel("shape error, 1 to 100 MHz (dB)")
    axis.set_title(f"Shape error against trim code, best code boxed, {label}")
    axis.set_ylim(bottom=0)
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper left", fontsize="small")
    save(figure, path, command, "vari-slope shape error against trim code")


def plot_noise(plt, noise, limit, label, path, command):
    figure, ((axis,),) = new_figure(plt)
    for color, (corner, curve) in zip(COLORS, noise.items()):
        axis.semilogx(curve["frequency"], 1e9 * curve["density"], color=color, label=corner)
    axis.plot(SPOT_HZ, limit, "kx", markersize=9, label="limit at 10 MHz")
    axis.axvline(SPOT_HZ, color="0.6", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise, pins (nV/rtHz)")
    axis.set_title(f"Noise referred to V(inp,inn) at the best code, {label}")
    axis.set_ylim(bottom=0)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="upper right", fontsize="small")
    save(figure, path, command, "vari-slope input-referred noise")


def plot_model(plt, model, label, path, command):
    figure, (gain_axis, difference_axis) = plt.subplots(2, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=True,
                                                        gridspec_kw={"height_ratios": [3, 1.3]})
    for color, (corner, curve) in zip(COLORS, model.items()):
        frequency = curve["frequency"]
        gain_axis.semilogx(frequency, curve["model_db"], color=color, label=f"{corner}, model, code {curve['code']:.0f}")
        gain_axis.semilogx(frequency, curve["transistor_db"], "--", color=color, linewidth=0.9,
                           label=f"{corner}, transistors")
        difference_axis.semilogx(frequency, curve["model_db"] - curve["transistor_db"], color=color)
    gain_axis.set_xlim(*MODEL_WINDOW_HZ)
    gain_axis.set_ylabel("gain (dB)")
    gain_axis.set_title(f"Verilog-A model against the transistors, {label}")
    gain_axis.legend(loc="lower right", fontsize="small", ncol=2)
    difference_axis.axhline(0, color="0.4", linewidth=0.8)
    difference_axis.set_xlabel("frequency (Hz)")
    difference_axis.set_ylabel("model less\ntransistors (dB)")
    for axis in (gain_axis, difference_axis):
        axis.grid(True, which="both", alpha=0.3)
    save(figure, path, command, "vari-slope model against transistors")


def plot_eye(plt, eye, label, path, command):
    figure, axes = new_figure(plt, len(eye))
    for axis, color, (corner, curve) in zip(axes[0], COLORS, eye.items()):
        for phase, volts in curve["segments"]:
            axis.plot(phase, 1e3 * volts, color=color, linewidth=0.5, alpha=0.6)
        axis.axvline(1.0, color="0.4", linewidth=0.8)
        axis.set_xlim(0, 2)
        axis.set_xlabel("phase (UI)")
        axis.set_title(f"{corner}, eye {curve['ratio_pct']:.0f}% and {curve['width_ps']:.0f} ps\n"
                       f"transistors' .ac eye {curve['eye_ac_pct']:.0f}%", fontsize="medium")
        axis.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("V(outp,outn), flat gain divided out (mV)")
    figure.suptitle(f"Model eye, PRBS7 at 1 Gb/s through the trace, {label}")
    save(figure, path, command, "vari-slope model eye")


# RESTRUCTUREDTEXT

def list_table(title, header, lines):
    text = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" for cell in cells[1:]]
    return text + [""]


def corner_text(corner):
    parts = [corner.get("process", ""), f"{corner['vdd']:g} V" if "vdd" in corner else "",
             f"{corner['temp']:g} C" if "temp" in corner else "",
             PASSIVES.get(corner.get("res"), "typical passives")]
    return ", ".join(part for part in parts if part)


def results_text(table, corners, shape, label, command):
    header = ["Row", "Limit", "Figure", "Worst corner", "Source", "Run", "Status"]
    lines = [[entry["row"], entry["limit"], entry["figure"], entry["where"], entry["source"], entry["run"],
              entry["status"]] for entry in table]
    codes = [[corner["name"], corner_text(corner), str(shape[corner["name"]]["code"]),
              f"{shape[corner['name']]['boost_db']:.2f} dB"] for corner in corners]
    text = [
        "..",
        f"   Generated by {command}",
        "   Do not edit. The generator rewrites this file and the datasheet plots.",
        "",
        f".. |run| replace:: {label}",
        "",
    ]
    text += list_table("Results", header, lines)
    text += list_table("Best trim code", ["Corner", "Conditions", "Best code", "Boost, 1 to 100 MHz"], codes)
    text += ["The rows judge these figures:", ""]
    for entry in table:
        text += [f"``{entry['name']}``", f"   {entry['about']}", ""]
    return "\n".join(text)


def entry_text(entry):
    if entry is None:
        return "not run"
    value, unit, _ = entry
    return f"{value:.4g} {unit}".strip()


def modes_text(modes, corners, command):
    names = [corner["name"] for corner in corners]
    headings = [heading for heading, _, _ in REACH_ENTRIES]
    lines = []
    for reach in REACHES:
        fz, fp = measure.reach_shelf(reach)
        for corner in names:
            entry = modes["reaches"][reach, corner]
            code = str(entry["search"]["code"]) if entry["search"] else "not run"
            lines.append([str(reach), f"{fz / 1e6:g} MHz, {fp / 1e6:g} MHz", corner, code]
                         + [entry_text(entry[heading]) for heading in headings])
    corner_lines = [[corner] + [entry_text(modes["corners"][corner][heading]) for heading, _, _ in CORNER_ENTRIES]
                    for corner in names]
    logged = sorted({reach for (reach, _), entry in modes["reaches"].items()
                     if entry["eye_ac"] and entry["eye_ac"][2] == "log"})

    text = [
        "..",
        f"   Generated by {command}",
        "   Do not edit. The generator rewrites this file and the datasheet plots.",
        "",
    ]
    text += list_table("Reach settings", ["Reach", "Shelf fz, fp", "Corner", "Best code"] + headings, lines)
    if logged:
        text += [f"eye_ac at reach {', '.join(map(str, logged))} is the shape bench's own figure, which no row judges.", ""]
    text += list_table("Power-down and mode changes", ["Corner"] + [heading for heading, _, _ in CORNER_ENTRIES],
                       corner_lines)
    return "\n".join(text)


# MAIN

def gather(args):
    corners, rows = load_config(args.config or f"signoff/{Path(args.run).name}.toml")
    names = [corner["name"] for corner in corners]
    blocks = []
    for folder in args.block:
        block_corners, block_rows = load_config(f"signoff/{Path(folder).name}.toml")
        if [corner["name"] for corner in block_corners] != names:
            raise DatasheetError(f"the run and the run of {folder} have different corners")
        blocks.append((folder, block_rows, block_corners))

    picture = Path(args.out) / LAYOUT_PICTURE
    try:
        if picture.read_bytes()[:8] != PNG_SIGNATURE:
            raise DatasheetError(f"{picture} is not a PNG")
    except OSError as error:
        raise DatasheetError(f"cannot read {picture} (make picture): {error}") from error

    table = result_rows(args.run, rows, corners, args.label, not_built(args.pending, Path(args.run).name))
    for folder, block_rows, block_corners in blocks:
        table += result_rows(folder, block_rows, block_corners, args.label, not_built(args.pending, Path(folder).name))
    modes = modes_table(args.run, rows, corners)
    return {
        "corners": corners,
        "table": table,
        "modes": modes,
        "reach": reach_curves(args.run, modes),
        "shape_limit": row_with_figure(rows, "shape.err_db")["max"],
        "noise_limit": row_with_figure(rows, "noise.in_nv")["max"],
        "shape": shape_curves(args.run, names),
        "noise": noise_curves(args.run, names),
        "model": model_curves(args.run, names),
        "eye": eye_curves(args.run, names),
    }


def write(data, args, command):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = Path(args.out)
    paths = {name: out / file for name, file in PLOTS.items()}
    plot_gain(plt, data["shape"], args.label, paths["gain"], command)
    plot_shape_codes(plt, data["shape"], data["shape_limit"], args.label, paths["shape_codes"], command)
    plot_noise(plt, data["noise"], data["noise_limit"], args.label, paths["noise"], command)
    plot_model(plt, data["model"], args.label, paths["model"], command)
    plot_eye(plt, data["eye"], args.label, paths["eye"], command)
    plot_reach(plt, data["reach"], args.label, paths["reach"], command)
    plt.close("all")

    results = out / "datasheet_results.rst"
    results.write_text(results_text(data["table"], data["corners"], data["shape"], args.label, command) + "\n")
    modes = out / "datasheet_modes.rst"
    modes.write_text(modes_text(data["modes"], data["corners"], command) + "\n")
    return [results, modes] + list(paths.values())


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m varislope.datasheet")
    parser.add_argument("--run", required=True, help="signoff run folder of the equalizer")
    parser.add_argument("--block", action="append", required=True,
                        help="signoff run folder of a drawn block or of the macro, its configuration signoff/<folder name>.toml; repeatable")
    parser.add_argument("--label", required=True, help="name of the run in the table and the plots")
    parser.add_argument("--out", required=True, help="folder of the results table and the plots")
    parser.add_argument("--config", help="configuration of --run (default signoff/<run folder name>.toml)")
    parser.add_argument("--pending", default="signoff/pending", help="pending list that names the rows not built")
    args = parser.parse_args(argv)
    command = "python3 -m varislope.datasheet " + shlex.join(argv)

    try:
        if not args.label.strip():
            raise DatasheetError("the run label is empty")
        data = gather(args)
    except (DatasheetError, measure.MeasureError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    for path in write(data, args, command):
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
