#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet_tables.py    datasheet performance tables from a sign-off run
# ------------------------------------------------------------------------------
"""Write the datasheet's performance tables (reStructuredText) from the
spec/values.csv and report.json that signoff leaves for firstcascade and
integrator1. Labels and limits are the rows' about, min and max in the
sign-off configurations."""

import argparse
import csv
import json
import math
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass, field
from fnmatch import fnmatch
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COMMAND = "python3 tools/datasheet_tables.py"
COLUMNS = ("row", "where", "value", "unit", "netlist")

FIRSTCASCADE_CONFIG = "signoff/firstcascade.toml"
INTEGRATOR1_CONFIG = "signoff/integrator1.toml"

# Rows are placed in the first group with a matching pattern, in pattern
# order, so a name must not be caught by an earlier group's wildcard.
GROUPS = (
    ("conversion", "Conversion", "conversion figures",
     ("sndr_h", "sndr_h_typical", "sndr_l", "dr_h", "dr_l", "*peak*", "sndr_*_stretch",
      "dr_*_stretch", "noise_model_*", "agree_*", "convert_*")),
    ("noise", "Noise and offsets", "noise and offset figures",
     ("noise_h", "noise_l", "ota1_offset", "ota2_offset", "comp_offset", "offset_step")),
    ("amplifiers", "Amplifiers", "amplifier figures",
     ("gain_ota1", "gain_ota1_l", "gain_ota2", "pm_ota1", "pm_ota1_l", "pm_ota2", "pm_ota2_l",
      "cm_pm_ota1", "cm_pm_ota1_l", "cm_pm_ota2", "cm_pm_ota2_l", "pm_*_p1", "cm_pm_*_p1",
      "ota_headroom", "settle_*")),
    ("e1", "E1 weight", "E1 weight figures",
     ("interstage_gain", "interstage_gain_l", "e1_match", "e1_match_l",
      "interstage_mismatch", "sndr_h_mismatch")),
    ("power", "Power and start-up", "power and start-up figures",
     ("power_h", "power_l", "startup")),
    ("support", "Clocks, comparators, reference drive and logic",
     "clock, comparator, reference drive and logic figures",
     ("clock_*", "comp_decide", "comp_range", "y2_follows", "reset_ref", "dac_delay",
      "switch_ron", "code_algebra", "cancel_cosim", "logic_*")),
)

NETLISTS = {
    "schematic": "the transistor netlists (schematic, with the first integrator's extraction in every bench that holds OTA1 or its network)",
    "layout": "the extracted layout",
    "configured": "the project's own commands (no netlist)",
}

# Figures that the model bench prints beside its rows, read from its log at
# each corner and sample: name, label, unit
BENCH = "model"
BENCH_FIGURES = (
    ("sndr_h_clean_db", "SNDR, mode H, -6 dBFS, without circuit noise", "dB"),
    ("sndr_l_clean_db", "SNDR, mode L, -6 dBFS, without circuit noise", "dB"),
    ("sndr_h_peak_db", "Peak SNDR over the level sweep, mode H", "dB"),
    ("sndr_h_0dbfs_db", "SNDR at 0 dBFS, mode H", "dB"),
    ("circuit_noise_h_uv", "Input-referred circuit noise, mode H, 8 kHz band, model", "uV"),
    ("noise_estimate_h_uv", "Its .noise-based estimate at the corner's temperature, mode H", "uV"),
    ("circuit_noise_l_uv", "Input-referred circuit noise, mode L, 500 Hz band, model", "uV"),
    ("noise_estimate_l_uv", "Its .noise-based estimate at the corner's temperature, mode L", "uV"),
    ("c_v", "E1 weight c_v, stage 2's weight on V1 against its weight on Y2", ""),
    ("cmp1_offset_mv", "Stage-1 comparator offset from the block run, untrimmed", "mV"),
)
FIGURE_LINE = re.compile(r"^(?P<name>[A-Za-z_][A-Za-z0-9_]*) = (?P<value>\S+)$")
SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<index>\d+)$")

FIXED_DECIMALS = {"dB": 2, "deg": 1}
SIGNIFICANT = 4

STATISTIC = re.compile(r"^(?P<statistic>\S+) of (?P<count>\d+) samples$")
SIGMA = re.compile(r"^(\d+)sigma$")


class TableError(Exception):
    pass


# ==============================================================================
# Inputs
# ==============================================================================

@dataclass
class Config:
    path: Path
    corners: list
    rows: dict


@dataclass
class Entry:
    row: str
    where: str
    value: float
    unit: str
    netlist: str
    line: int


def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from error


def read_config(path, root=ROOT):
    """Corners and rows of a configuration and of the files it includes."""
    path = Path(root, path)
    corners, rows, seen = [], {}, set()

    def take(file):
        if file.resolve() in seen:
            raise TableError(f"{file} is included twice")
        seen.add(file.resolve())
        data = load_toml(file)
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            take(Path(root, name))
        corners.extend(data.get("corner", []))
        for spec in data.get("spec", []):
            name = spec.get("name")
            if not name:
                raise TableError(f"{file}: a [[spec]] has no name")
            if name in rows:
                raise TableError(f"{file}: row {name} is given twice")
            for key in ("min", "max"):
                if key in spec and not isinstance(spec[key], (int, float)):
                    raise TableError(f"{file}: row {name} has {key} = {spec[key]!r}")
            rows[name] = spec

    take(path)
    names = [corner.get("name") for corner in corners]
    if not names or None in names or len(set(names)) != len(names):
        raise TableError(f"{path}: corners missing, unnamed or given twice")
    return Config(path, corners, rows)


def read_values(folder):
    """Every line of spec/values.csv, in file order."""
    path = Path(folder, "spec", "values.csv")
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
            if missing:
                raise TableError(f"{path}: no column {', '.join(missing)}")
            entries = [parse_entry(path, reader.line_num, record) for record in reader]
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from error
    except csv.Error as error:
        raise TableError(f"{path}: {error}") from error
    if not entries:
        raise TableError(f"{path} holds no rows")
    return entries


def parse_entry(path, line, record):
    if None in record or any(record[name] is None for name in COLUMNS):
        raise TableError(f"{path}, line {line}: {len(COLUMNS)} fields expected")
    text = record["value"].strip()
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise TableError(f"{path}, line {line}: value {text!r} of {record['row']} is not a number")
    if not record["row"].strip() or not record["where"].strip():
        raise TableError(f"{path}, line {line}: empty row or where")
    if not record["netlist"].strip():
        raise TableError(f"{path}, line {line}: empty netlist")
    return Entry(record["row"].strip(), record["where"].strip(), value,
                 record["unit"].strip(), record["netlist"].strip(), line)


def read_report(folder, name):
    path = Path(folder, "report.json")
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: {error}") from error
    if not isinstance(report, dict) or "verdict" not in report:
        raise TableError(f"{path}: no verdict")
    if report.get("name") != name:
        raise TableError(f"{path} is of {report.get('name')!r}, not {name}")
    return report


# ==============================================================================
# Placing the values
# ==============================================================================

@dataclass
class Place:
    corner: str
    conditions: tuple
    sample: int = None
    statistic: str = None
    count: int = None


@dataclass
class Line:
    name: str
    spec: dict
    conditions: tuple
    kind: str
    statistic: str = None
    count: int = None
    cells: dict = field(default_factory=dict)
    netlists: set = field(default_factory=set)
    entries: list = field(default_factory=list)

    @property
    def model(self):
        return str(self.spec.get("figure", "")).startswith("model.")


def parse_where(text):
    """Corner, conditions and sample of a where; None for a form not known."""
    head, _, tail = text.partition(",")
    statistic = count = None
    if tail:
        match = STATISTIC.match(tail.strip())
        if not match:
            return None
        statistic, count = match["statistic"], int(match["count"])
    tokens = head.split()
    if not tokens or "=" in tokens[0]:
        return None
    sample, conditions, index = None, [], 1
    while index < len(tokens):
        token = tokens[index]
        if token == "sample" and index + 1 < len(tokens) and tokens[index + 1].isdigit() and sample is None:
            sample = int(tokens[index + 1])
            index += 2
        elif re.fullmatch(r"[A-Za-z_]\w*=\S+", token):
            conditions.append(token)
            index += 1
        else:
            return None
    if sample is not None and statistic is not None:
        return None
    return Place(tokens[0], tuple(conditions), sample, statistic, count)


def arrange(entries, config):
    """Table lines keyed by row, conditions and kind, and the entries left over."""
    corners = {corner["name"] for corner in config.corners}
    lines, other = {}, []
    for entry in entries:
        spec = config.rows.get(entry.row)
        place = parse_where(entry.where)
        if spec is None or place is None or place.corner not in corners:
            other.append(entry)
            continue
        if place.statistic:
            kind = "statistic"
        elif place.sample is not None:
            kind = "samples"
        else:
            kind = "single"
        key = (entry.row, place.conditions, kind, place.statistic, place.count)
        line = lines.get(key)
        if line is None:
            line = lines[key] = Line(entry.row, spec, place.conditions, kind, place.statistic, place.count)
        add(line, place, entry)
    return list(lines.values()), other


def add(line, place, entry):
    where = f"values.csv line {entry.line}"
    unit = str(line.spec.get("unit", ""))
    if entry.unit != unit:
        raise TableError(f"{where}: {entry.row} is in {entry.unit!r}, its configuration says {unit!r}")
    cell = line.cells.setdefault(place.corner, {})
    if line.kind == "single" and cell:
        raise TableError(f"{where}: a second value of {entry.row} at {entry.where}")
    if line.kind == "samples" and place.sample in cell:
        raise TableError(f"{where}: a second value of {entry.row} at {entry.where}")
    cell[place.sample if line.kind == "samples" else len(cell)] = entry.value
    line.netlists.add(entry.netlist)
    line.entries.append(entry)


def group_of(name):
    for key, _, _, patterns in GROUPS:
        for rank, pattern in enumerate(patterns):
            if fnmatch(name, pattern):
                return key, rank
    return None, None


def read_bench_figures(folder, bench=BENCH):
    """name = value lines of a command bench's log, for each corner and sample folder."""
    base = Path(folder, "spec", bench)
    if not base.is_dir():
        raise TableError(f"{base} is missing")
    figures = {}
    for run in sorted(path for path in base.iterdir() if path.is_dir()):
        log = run / "command.log"
        try:
            lines = log.read_text().splitlines()
        except OSError as error:
            raise TableError(f"{log}: {error.strerror}") from error
        values = {}
        for number, text in enumerate(lines, 1):
            if not text.strip():
                continue
            match = FIGURE_LINE.match(text.strip())
            if not match:
                raise TableError(f"{log}, line {number}: not a 'name = value' line: {text.strip()[:60]!r}")
            try:
                value = float(match["value"])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise TableError(f"{log}, line {number}: {match['name']} is not a number")
            if match["name"] in values:
                raise TableError(f"{log}, line {number}: {match['name']} is printed twice")
            values[match["name"]] = value
        if not values:
            raise TableError(f"{log} holds no figures")
        figures[run.name] = values
    if not figures:
        raise TableError(f"{base} holds no runs")
    return figures


def bench_rows(figures, corners):
    """Rows of BENCH_FIGURES: a cell per corner, then the least and greatest over the samples."""
    samples = sorted(name for name in figures if SAMPLE_FOLDER.match(name))
    unknown = [name for name in figures if name not in corners and name not in samples]
    if unknown:
        raise TableError(f"bench runs at unknown corners: {', '.join(sorted(unknown))}")
    held = [corner for corner in corners if corner in figures]
    rows = []
    for name, label, unit in BENCH_FIGURES:
        cells = [format_value(figures[corner][name], unit) if name in figures[corner] else ""
                 for corner in held]
        spread = [figures[sample][name] for sample in samples if name in figures[sample]]
        if spread:
            cells.append(f"{format_value(min(spread), unit)} to {format_value(max(spread), unit)}"
                         f" ({len(spread)} samples)")
        elif samples:
            cells.append("")
        if any(cells):
            rows.append([f"``{name}``", escape(label)] + cells + [escape(unit)])
    return held, bool(samples), rows


def corners_held(config, lines):
    held = {corner for line in lines for corner in line.cells}
    return [corner["name"] for corner in config.corners if corner["name"] in held]


# ==============================================================================
# Formatting
# ==============================================================================

def format_value(value, unit=""):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    if unit in FIXED_DECIMALS:
        return f"{value:.{FIXED_DECIMALS[unit]}f}"
    size = abs(value)
    if size < 1e-4 or size >= 1e6:
        return f"{value:.{SIGNIFICANT - 1}e}"

    # 0.99999 rounds to 1.000, so the decimals follow the rounded value
    rounded = abs(float(f"{value:.{SIGNIFICANT - 1}e}"))
    decimals = max(0, SIGNIFICANT - 1 - math.floor(math.log10(rounded)))
    return f"{value:.{decimals}f}"


def format_limit(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"≥ {low:g}"
    elif high is not None:
        text = f"≤ {high:g}"
    else:
        text = ""
    if text and spec.get("stretch"):
        text += " (stretch)"
    return text


def outside(spec, values):
    low, high = spec.get("min"), spec.get("max")
    return any((low is not None and value < low) or (high is not None and value > high)
               for value in values)


def describe_statistic(statistic, count):
    match = SIGMA.match(statistic)
    spread = f"±{match[1]} sigma" if match else statistic
    return f"{spread}, {count} samples"


def cell_text(line, corner):
    """A corner's value, or the least and greatest of its samples."""
    cell = line.cells.get(corner)
    if not cell:
        return ""
    unit = str(line.spec.get("unit", ""))
    values = list(cell.values())
    mark = "\\*" if outside(line.spec, values) else ""
    if line.kind == "single":
        return format_value(values[0], unit) + mark
    span = f"{format_value(min(values), unit)} to {format_value(max(values), unit)}{mark}"
    if line.kind == "samples":
        return f"{span} ({len(values)} samples)"
    return f"{span} ({describe_statistic(line.statistic, line.count)})"


def escape(text):
    text = re.sub(r"([\\`*_|])", r"\\\1", text)

    # a cell of punctuation alone (a unit of %) reads as a section underline
    if re.fullmatch(r"[^\w\s\\]+", text):
        text = "\\" + text
    return text


def label(line):
    text = escape(str(line.spec.get("about") or line.name))
    if line.conditions:
        text += f" ({', '.join(line.conditions)})"
    return text


def names(items):
    items = list(dict.fromkeys(items))
    if len(items) < 2:
        return "".join(items)
    return f"{', '.join(items[:-1])} and {items[-1]}"


def clauses_joined(clauses):
    if len(clauses) < 2:
        return "".join(clauses)
    return f"{', '.join(clauses[:-1])}, and {clauses[-1]}"


def netlist_phrase(netlists):
    return names(NETLISTS.get(netlist, f"netlist {netlist}") for netlist in sorted(netlists))


def model_kind(name):
    if name.startswith("sndr"):
        return "SNDR"
    if name.startswith("dr_"):
        return "dynamic range"
    if name.startswith("noise_model"):
        return "noise-model"
    return f"``{name}``"


def source_sentence(subject, run, lines):
    """One sentence naming the run and where the table's figures come from."""
    model = [line for line in lines if line.model]
    plain = {}
    for line in lines:
        if not line.model:
            plain.setdefault(netlist_phrase(line.netlists), []).append(line)

    if not model and len(plain) == 1:
        return f"The {subject} below come from {next(iter(plain))} in {run}."

    clauses = []
    if model:
        several = len(model) > 1
        sampled = any(line.kind == "samples" for line in model)
        at = "at the same corner and mismatch sample" if sampled else "at the same corner"
        clauses.append(
            f"the {names(model_kind(line.name) for line in model)} {'rows are figures' if several else 'row is a figure'}"
            f" of the real-number model with parameters from block simulations on"
            f" {netlist_phrase(set().union(*(line.netlists for line in model)))} {at}")
    ordered = sorted(plain.items(), key=lambda item: len(item[1]))
    for index, (phrase, members) in enumerate(ordered):
        if index == len(ordered) - 1:
            clauses.append(f"the other rows come from {phrase}")
        else:
            rows = names(f"``{line.name}``" for line in members)
            clauses.append(f"the rows {rows} come from {phrase}")
    return f"The {subject} below come from {run}, where {clauses_joined(clauses)}."


# ==============================================================================
# Document
# ==============================================================================

def list_table(header, rows, widths):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        for index, cell in enumerate(row):
            bullet = "   * -" if index == 0 else "     -"
            text.append(f"{bullet} {cell}".rstrip())
    return text + [""]


def line_table(lines, corners):
    header = ["Row", "Parameter"] + corners + ["Limit", "Unit"]
    rows = [[f"``{line.name}``", label(line)] + [cell_text(line, corner) for corner in corners]
            + [format_limit(line.spec), escape(str(line.spec.get("unit", "")))] for line in lines]
    return list_table(header, rows, [14, 40] + [10] * len(corners) + [10, 6])


def heading(text, mark):
    return [text, mark * len(text), ""]


def corner_table(configurations):
    """Corners of both configurations, one line for each distinct definition."""
    corners = {}
    for name, config in configurations:
        for corner in config.corners:
            key = tuple(sorted((key, str(value)) for key, value in corner.items()))
            corners.setdefault(key, (corner, []))[1].append(name)
    rows = []
    for corner, users in corners.values():
        passives = names(sorted({str(corner[key]) for key in ("res", "cap", "hbt") if key in corner}))
        rows.append([corner["name"], str(corner.get("process", "")), str(corner.get("vdd", "")),
                     str(corner.get("temp", "")), passives or "typical", names(users)])
    return list_table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Passives", "Configurations"],
                      rows, [14, 12, 12, 16, 14, 32])


def other_table(other):
    rows = []
    for configuration, entry, spec in other:
        rows.append([configuration, f"``{entry.row}``", escape(entry.where),
                     format_value(entry.value, entry.unit), escape(entry.unit), escape(entry.netlist),
                     format_limit(spec) if spec else ""])
    return list_table(["Configuration", "Row", "Where", "Value", "Unit", "Netlist", "Limit"], rows,
                      [16, 18, 22, 12, 8, 12, 12])


@dataclass
class Layout:
    groups: dict
    corners: list
    integrator: list
    integrator_corners: list
    other: list


def tables(first, integrator):
    """Lines of every group table, of integrator1's table and of Other rows."""
    groups = {key: [] for key, _, _, _ in GROUPS}
    other = []
    first_lines, first_other = arrange(first["entries"], first["config"])
    for entry in first_other:
        other.append(("firstcascade", entry, first["config"].rows.get(entry.row)))
    for line in first_lines:
        key, rank = group_of(line.name)
        if key is None:
            other.extend(("firstcascade", entry, line.spec) for entry in line.entries)
        else:
            groups[key].append((rank, line))
    for key in groups:
        groups[key] = [line for _, line in sorted(groups[key], key=lambda item: item[0])]

    integrator_lines, integrator_other = arrange(integrator["entries"], integrator["config"])
    for entry in integrator_other:
        other.append(("integrator1", entry, integrator["config"].rows.get(entry.row)))
    other.sort(key=lambda item: (item[0] != "firstcascade", item[1].line))
    return Layout(groups, corners_held(first["config"], first_lines), integrator_lines,
                  corners_held(integrator["config"], integrator_lines), other)


def build(run, command, first, integrator, section=5):
    """The whole document as a list of lines."""
    run = re.sub(r"^the\s+", "", run.strip(), flags=re.IGNORECASE)
    if not run:
        raise TableError("the run has no name")

    layout = tables(first, integrator)
    version = f" {first['report']['version']}" if first["report"].get("version") else ""
    text = [
        ".. " + "-" * 78,
        ".. datasheet_tables.rst    performance tables from a sign-off run",
        ".. " + "-" * 78,
        f".. Generated from the {run} by",
        f"..   {command}",
        ".. Run the command again to change this file.",
        "",
    ]
    # The file is included as section SECTION of the datasheet, so its own
    # headings are subsections.
    text += heading(f"{section}.1 Conditions", "-")
    text += [
        "firstcascade is a second-order 1-1 cascaded switched-capacitor delta-sigma modulator in"
        " IHP SG13G2 at 1.2 V with an oversampling ratio of 128. Mode H is clocked at 2.048 MHz"
        " for an 8 kHz band and mode L at 128 kHz for a 500 Hz band. The integrator1 configuration"
        " signs off the drawn first integrator on its own.",
        "",
        f"In the {run}, signoff{version} gave firstcascade the verdict"
        f" {first['report']['verdict']} and integrator1 the verdict {integrator['report']['verdict']}."
        " The corners of the run are listed below.",
        "",
    ]
    text += corner_table([("firstcascade", first["config"]), ("integrator1", integrator["config"])])
    text += [
        "Each table has one column for each corner that the run holds. A blank cell is a corner at"
        " which the row is not run, a figure outside its limit is marked with an asterisk, and a"
        " stretch limit is a goal beyond the specification. Mismatch samples are given as their"
        " least and greatest value with the number of samples.",
        "",
    ]

    number = 1
    for key, title, subject, _ in GROUPS:
        number += 1
        lines = layout.groups[key]
        text += heading(f"{section}.{number} {title}", "-")
        if not lines:
            text += [f"The {run} holds none of the {subject}.", ""]
            continue
        text += [source_sentence(subject, f"the firstcascade configuration of the {run}", lines), ""]
        text += line_table(lines, layout.corners)

    number += 1
    text += heading(f"{section}.{number} Further model figures", "-")
    held, sampled, rows = bench_rows(first["bench"], [corner["name"] for corner in first["config"].corners])
    text += [f"The figures below are printed by the model bench beside its rows in the firstcascade"
             f" configuration of the {run}. They are figures of the real-number model with parameters"
             f" from block simulations on {NETLISTS['schematic']} at the same corner"
             + (" and mismatch sample." if sampled else "."), ""]
    header = ["Figure", "Parameter"] + held + (["Mismatch samples"] if sampled else []) + ["Unit"]
    text += list_table(header, rows, [14, 40] + [10] * len(held) + ([16] if sampled else []) + [6])

    number += 1
    text += heading(f"{section}.{number} First integrator, extracted layout", "-")
    if layout.integrator:
        text += [source_sentence("first-integrator figures", f"the integrator1 configuration of the {run}",
                                 layout.integrator), ""]
        text += line_table(layout.integrator, layout.integrator_corners)
    else:
        text += [f"The {run} holds no first-integrator figures.", ""]

    number += 1
    text += heading(f"{section}.{number} Other rows", "-")
    if layout.other:
        text += [f"The rows below of the {run} are placed in none of the tables above, because"
                 " their row, corner or form of condition is not one that the tables know.", ""]
        text += other_table(layout.other)
    else:
        text += [f"Every row of the {run} is placed in a table above.", ""]
    return text


def load(folder, name, config_path, root):
    loaded = {"entries": read_values(folder), "report": read_report(folder, name),
              "config": read_config(config_path, root)}
    if name == "firstcascade":
        loaded["bench"] = read_bench_figures(folder)
    return loaded


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--firstcascade", required=True, help="signoff output folder of firstcascade")
    parser.add_argument("--integrator1", required=True, help="signoff output folder of integrator1")
    parser.add_argument("--run", required=True, help="name of the run, e.g. \"clean-clone CI run of f9c43cf\"")
    parser.add_argument("--out", required=True, help="reStructuredText file to write")
    parser.add_argument("--section", type=int, default=5, help="datasheet section that includes the tables")
    parser.add_argument("--root", default=str(ROOT), help="project root, for the configurations")
    parser.add_argument("--firstcascade-config", default=FIRSTCASCADE_CONFIG)
    parser.add_argument("--integrator1-config", default=INTEGRATOR1_CONFIG)
    args = parser.parse_args(argv)
    command = f"{COMMAND} {shlex.join(argv)}"
    try:
        first = load(args.firstcascade, "firstcascade", args.firstcascade_config, args.root)
        integrator = load(args.integrator1, "integrator1", args.integrator1_config, args.root)
        text = "\n".join(build(args.run, command, first, integrator, args.section)).rstrip() + "\n"
        Path(args.out).write_text(text, encoding="utf-8")
    except (TableError, OSError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
