"""Table of the crossing runs, written from one `signoff sim` run folder."""

import argparse
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

FIGURE = re.compile(r"\w+ = [-+0-9.eE]+(inf|nan)?")
CODE = re.compile(r"_code_([-+0-9.eE]+)$")
CONFIGS = ("signoff/vari_slope.limits.toml", "signoff/vari_slope.toml")


class CrossingError(ValueError):
    pass


def rows_of(configs):
    """Every [[spec]] row of the configurations by name: figure, bounds and unit."""
    rows = {}
    for path in configs:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CrossingError(f"cannot read {path}: {error}") from error
        for row in data.get("spec", []):
            rows[row["name"]] = row
    if not rows:
        raise CrossingError("no [[spec]] rows found")
    return rows


def netlists(folder):
    """The netlist kinds that signoff names in the run's values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise CrossingError(f"cannot read {path}: {error}") from error
    kinds = {record.get("netlist") for record in records}
    if not kinds or None in kinds:
        raise CrossingError(f"{path}: no netlist column or no rows")
    return ", ".join(sorted(kinds))


def covers(row, run):
    """Whether a row judges a run folder: a row held at some trim codes skips the other codes
    that its bench ran for other rows."""
    codes = row.get("at", {}).get("code")
    if codes is None:
        return True
    codes = codes if isinstance(codes, list) else [codes]
    match = CODE.search(run)
    if match is None:
        raise CrossingError(f"row {row['name']} is held at codes {codes}, and run {run} names no code")
    return float(match.group(1)) in [float(code) for code in codes]


def read_runs(folder, rows):
    """Figures of every run folder, matched to rows by bench and name, and the runs with none."""
    records, failures = [], []
    benches = sorted(path for path in (Path(folder) / "spec").glob("*") if path.is_dir())
    if not benches:
        raise CrossingError(f"{folder}: no bench folders")
    for bench in benches:
        for run in sorted(path for path in bench.glob("*") if path.is_dir()):
            logs = [run / name for name in ("post.log", "command.log") if (run / name).is_file()]
            text = logs[0].read_text(errors="replace").strip() if logs else ""
            figures = {}
            for line in text.splitlines():
                if FIGURE.fullmatch(line.strip()):
                    name, value = line.split("=")
                    figures[name.strip()] = float(value)
            if not figures:
                failures.append((bench.name, run.name, text.splitlines()[0] if text else "no log"))
            for row in rows.values():
                figure_bench, _, figure_name = row["figure"].partition(".")
                if figure_bench == bench.name and figure_name in figures and covers(row, run.name):
                    records.append({"row": row["name"], "where": run.name.replace("_code_", " code="),
                                    "value": figures[figure_name], "unit": row.get("unit", "")})
    return records, failures


def verdict(row, value):
    if "min" in row and value < row["min"]:
        return "missed"
    if "max" in row and value > row["max"]:
        return "missed"
    return "met"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def table(records, rows, failures, netlist):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Crossing",
        "     - Figure",
        "     - Limit",
        "     - Status",
    ]
    for record in sorted(records, key=lambda item: (item["row"], item["where"])):
        row = rows.get(record["row"])
        if row is None:
            raise CrossingError(f"row {record['row']} is in no configuration")
        status = verdict(row, record["value"]) + (" (stretch)" if row.get("stretch") else "")
        lines += [
            f"   * - {record['row']}",
            f"     - {record['where']}",
            f"     - {record['value']:.4g} {record['unit']}",
            f"     - {limit_text(row)}",
            f"     - {status}, {netlist}",
        ]
    for bench, run, message in failures:
        lines += [
            f"   * - {bench}",
            f"     - {run.replace('_code_', ' code=')}",
            "     - none",
            "     - ",
            f"     - no figure: {message}",
        ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="varislope.crossings")
    parser.add_argument("folder", type=Path, help="the --out folder of the crossing run")
    parser.add_argument("--command", required=True, help="the command that made the run")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        rows = rows_of(CONFIGS)
        records, failures = read_runs(args.folder, rows)
        if not records:
            raise CrossingError("the run holds no figure")
        body = table(records, rows, failures, netlists(args.folder))
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                           text=True).stdout.strip()
    made = f"commit {commit or 'unknown'}" + (" with uncommitted changes" if dirty else "")
    text = "\n".join([
        "..",
        "   Generated by python3 -m varislope.crossings from the run of `make crossings`.",
        "",
        f"The run was made at {made} by::",
        "",
        f"    {args.command}",
        "",
        *body,
        "",
    ])
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
