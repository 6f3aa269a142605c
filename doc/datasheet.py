#!/usr/bin/env python3
"""Receiver datasheet from the sign-off runs, the model records and the runs outside CI in build/."""

import argparse
import csv
import json
import math
import os
import re
import statistics
import sys
import textwrap
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import tables  # noqa: E402
from tables import wrap  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

PINS = [
    (["vdd", "vss"], "supply", "Supply and ground, 1.62 to 1.98 V"),
    (["in_p", "in_n"], "analog in", "Photodiode anode and cathode. The DC leaves the anode into in_p."),
    (["ref"], "digital in", "Reference clock, 100 Hz to 2 kHz, 50% duty"),
    (["out_p", "out_n"], "analog out", "Demodulated differential output, common mode at vdd/2. It is positive "
                                       "when ref is high while the tone flows into in_p. Drive only a capacitive "
                                       "or high-impedance input with no DC path (the comparator is already on "
                                       "them); a resistive load, even of megohms, lowers the conversion gain."),
    ([f"gain_trim{bit}" for bit in range(5)], "digital in",
     "Gain code, static. Code 14 is nominal at tt and a step is drawn as 1.25% of the gain there, so the "
     "range is -17.5% to +21.25%. {steps}"),
    (["cmp_out"], "digital out", "Comparator decision, latched on the rising ref edge, to the offset-trim logic"),
    (["cmp_en"], "digital in", "Comparator clock enable from the offset-trim logic. While it is low the comparator "
                               "is not clocked and cmp_out is low."),
    ([f"dac{bit}" for bit in range(5)] + ["dac_half"], "digital in",
     "Offset code and half step from the offset-trim logic. A higher code lowers out_p - out_n by about "
     "2.0 mV at 27 C."),
]

CONDITIONS = [
    ("Supply", "1.62", "1.8", "1.98", "V"),
    ("Temperature", "-20", "27", "85", "C"),
    ("Tone and reference frequency", "100", "1000", "2000", "Hz"),
    ("Tone amplitude, peak", "", "1", "5", "uA"),
    ("Photodiode DC", "0", "10", "10", "uA"),
    ("Photodiode capacitance", "", "20", "", "pF"),
    ("Reference duty cycle", "", "50", "", "%"),
]

# tags of the benches that simulate no analog netlist
BENCH_TAGS = {"model": "model", "trim_rtl": "schematic (RTL)", "trim_flow": "extracted (routed)"}

GAIN_TRIM_FIGURES = ("gain_code", "min_step_pct", "max_step_pct")

RECORD_CURVES = {
    "gain_vs_frequency": ("tone_hz", ["gain_kohm"]),
    "gain_vs_temperature": ("temp_c", ["gain_kohm"]),
    "linearity": ("tone_ua", ["vout_mv", "error_pct"]),
    "noise": ("freq_hz", ["in_pa"]),
    "transient": ("time_ms", ["tia_mv", "out_mv"]),
}
RECORD_NUMBERS = ["vdd", "temp", "gain_code", "gain_error_pct", "linearity_pct"]
CHECK_KEYS = ["record", "run", "x", "model", "transistor", "unit"]
TABLE_POINTS = 7
TRANSIENT_TAIL_MS = 5.0

IMAGES = {
    "linearity": ("datasheet_linearity.png",
                  "Demodulated output against tone amplitude, the model as lines and the transistor runs as points."),
    "gain_vs_frequency": ("datasheet_gain_frequency.png",
                          "Conversion gain against tone frequency at the three corners, the model as lines and "
                          "the transistor runs as points."),
    "noise": ("datasheet_noise.png",
              "Input-referred noise spectrum of the TIA and servo core, with the model's value as a point. The "
              "spectrum is a .noise estimate, because ngspice has no periodic noise analysis."),
    "transient": ("datasheet_transient.png",
                  "Whole receiver at {corner} as the model bench recorded it. The TIA output (tia_p - tia_n) "
                  "is shown over the last 5 ms of the run, above the demodulated output (out_p - out_n) over "
                  "the whole run."),
}

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# make targets outside CI whose runs the datasheet reads
OUTSIDE_CI = ["mismatch", "recovery", "powerup"]
HELD_FIGURES = [("trimmed_signed_mv", "trim deck"), ("held_100hz_mv", "held at 100 Hz"),
                ("held_1000hz_mv", "held at 1 kHz"), ("held_2000hz_mv", "held at 2 kHz")]
STARTUP_FIGURE = re.compile(r"^t_(\w+)_us$")
NOISE_FIGURE = "noise.in_pa"
NOISE_POINTS = [("in_100_pa", "100 Hz"), ("in_pa", "1 kHz"), ("in_2k_pa", "2 kHz")]
MODEL_NOISE_FIGURE = "model.noise_error_pct"
MODEL_NOISE_PARTS = [("tia", "TIA"), ("loads", "Loads"), ("servo", "Servo"), ("bias", "Bias")]
PULSE_FIGURE = "recovery_pulse.pulse_recovery_ms"


class DatasheetError(Exception):
    pass


def need(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{what} is missing: {path}")
    return path


def read_toml(path, what):
    try:
        return tomllib.loads(need(path, what).read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error


def read_json(path, what):
    try:
        return json.loads(need(path, what).read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error


def finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{where}: {value!r} is not a finite number")
    return float(value)


# Configurations and their runs

def instantiated(deck, seen=None):
    """Subcircuit names that a deck and its .include files instantiate."""
    top = seen is None
    seen = set() if top else seen
    if deck in seen:
        return set()
    seen.add(deck)
    lines = []
    # the first line of a deck is its title
    for line in need(deck, "a deck").read_text().splitlines()[1 if top else 0:]:
        line = re.split(r"\s\$|;", line)[0]
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    names = set()
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() in (".include", ".inc") and len(words) > 1:
            names |= instantiated((deck.parent / words[1].strip("'\"")).resolve(), seen)
        elif words[0][0] in "xX":
            nodes = [word for word in words[1:] if "=" not in word]
            if nodes:
                names.add(nodes[-1])
    return names


class Configuration:
    def __init__(self, root, build, path):
        self.root = root
        self.path = path
        self.config = read_toml(path, "the configuration")
        self.name = self.config.get("name", path.stem)
        includes = self.config.get("include", [])
        self.limits = {}
        for include in [includes] if isinstance(includes, str) else includes:
            self.limits.update(read_toml(root / include, "the included limits"))
        # signoff judges the configuration's own rows with the locked ones
        self.rows = self.limits.get("spec", []) + self.config.get("spec", [])
        self.corners = [corner["name"] for corner in self.limits.get("corner", [])]
        self.benches = {bench["name"]: bench for bench in self.config.get("bench", [])}

        library = self.config.get("library", {})
        self.cells = set(library.get("cells", []))
        self.drawn = {cell["name"] for cell in self.config.get("cell", []) if cell.get("layout")}
        if library.get("layout"):
            self.drawn |= self.cells

        self.run = build / "signoff" / self.name
        commit = need(build / f"signoff-{self.name}.commit", f"the commit of the {self.name} sign-off run")
        self.commit = commit.read_text().strip()
        if not self.commit:
            raise DatasheetError(f"{commit} is empty")
        self.report = read_json(self.run / "report.json", f"the {self.name} sign-off report")
        if "verdict" not in self.report:
            raise DatasheetError(f"{self.run / 'report.json'} has no verdict")
        self.status = read_statuses(self.run / "spec" / "table.md", self.rows)
        self.values = read_values(self.run / "spec" / "values.csv", self.rows)

    def held(self, bench_name):
        """The library cells that a bench simulates: a command's cell list, or the cells its deck instantiates."""
        bench = self.benches.get(bench_name)
        if bench is None:
            return set()
        if "cell" in bench:
            cells = bench["cell"]
            return set([cells] if isinstance(cells, str) else cells)
        if "deck" in bench:
            return instantiated((self.root / bench["deck"]).resolve()) & self.cells
        return set()

    def tag(self, row):
        bench = row["figure"].split(".")[0]
        if bench in BENCH_TAGS:
            return BENCH_TAGS[bench]
        if bench not in self.benches and bench in self.drawn:
            return "extracted"
        extracted = [cell for cell in self.held(bench) & self.drawn
                     if (self.run / "netlists" / f"{cell}.spice").is_file()]
        return "extracted" if extracted else "schematic"


def configurations(root, build):
    paths = [path for path in sorted((root / "signoff").glob("*.toml")) if not path.name.endswith(".limits.toml")]
    if not paths:
        raise DatasheetError(f"no configuration in {root / 'signoff'}")
    found = [Configuration(root, build, path) for path in paths]
    # the whole receiver first, then the drawn blocks
    return sorted(found, key=lambda config: (-len(config.cells), config.name))


def read_statuses(path, rows):
    """Each row's status in signoff's own words, from its table.md."""
    lines = [line.strip() for line in need(path, "the sign-off table").read_text().splitlines()
             if line.strip().startswith("|")]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Row" not in header or "Status" not in header:
        raise DatasheetError(f"{path}: the table has no Row or Status column")
    found = {}
    for number, line in enumerate(lines[2:], 3):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: table line {number} has {len(cells)} cells, not {len(header)}")
        found.setdefault(cells[header.index("Row")], cells[header.index("Status")])
    statuses = {}
    for row in rows:
        label = row.get("about", row["name"])
        if label not in found:
            raise DatasheetError(f"{path}: no line for the row {row['name']}")
        # signoff names the netlist in the status; the tag column says it instead
        statuses[row["name"]] = re.sub(r" on the [\w -]+?(?=\s*\(|$)", "", found[label])
    return statuses


def read_values(path, rows):
    """Each row's values as (where, value), from values.csv."""
    units = {row["name"]: row.get("unit", "") for row in rows}
    values = {name: [] for name in units}
    with need(path, "the sign-off values").open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}: the header is {header}, not {VALUES_HEADER}")
        for fields in reader:
            line = f"{path}:{reader.line_num}"
            if len(fields) != len(VALUES_HEADER):
                raise DatasheetError(f"{line}: {len(fields)} columns, not {len(VALUES_HEADER)}")
            name, where, value, unit, _ = fields
            if name not in units:
                raise DatasheetError(f"{line}: no row is named {name!r}")
            if not where:
                raise DatasheetError(f"{line}: the row {name} has no corner")
            try:
                number = float(value)
            except ValueError:
                raise DatasheetError(f"{line}: {value!r} is not a number") from None
            if not math.isfinite(number):
                raise DatasheetError(f"{line}: {value!r} is not a finite number")
            if unit != units[name]:
                raise DatasheetError(f"{line}: unit {unit!r}, but the row {name} is in {units[name]!r}")
            values[name].append((where, number))
    return values


def read_pending(path):
    reasons = {}
    for line in need(path, "the list of open items").read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, *reason = line.split(None, 1)
        reasons[key] = reason[0] if reason else ""
    return reasons


# Rows

def worst(values, low, high):
    """The (where, value) with the least margin to the limits; the first one wins a tie."""
    def margin(item):
        margins = []
        if low is not None:
            margins.append(item[1] - low)
        if high is not None:
            margins.append(high - item[1])
        return min(margins)
    return min(values, key=margin)


def number(value):
    return f"{value:.5g}"


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "reported"


def row_line(config, row, pending, notes):
    name = row["name"]
    low, high = row.get("min"), row.get("max")
    values = config.values[name]
    status = config.status[name]
    if not values:
        figure, where = "", ""
    elif low is None and high is None:
        least = min(values, key=lambda item: item[1])
        greatest = max(values, key=lambda item: item[1])
        figure = f"{number(least[1])} to {number(greatest[1])}"
        where = f"{least[0]}, {greatest[0]}"
    else:
        where, value = worst(values, low, high)
        figure = number(value)

    bench = row["figure"].split(".")[0]
    reason = pending.get(f"{config.name}:spec:{name}") or pending.get(bench)
    if reason:
        status += ", pending"
        notes.append(f"{row.get('about', name)} ({name}): {reason}.")
    elif not values:
        raise DatasheetError(f"the row {config.name}:{name} has no value and no reason in the open items")
    return [row.get("about", name), limit_text(low, high), figure, row.get("unit", ""), where,
            config.tag(row), status, f"{config.name}, {config.commit}"]


def results(configs, pending):
    text = ""
    for config in configs:
        notes = []
        rows = [row_line(config, row, pending, notes) for row in config.rows]
        title = "Whole receiver" if len(config.cells) > 1 else "Drawn " + ", ".join(sorted(config.cells))
        text += heading(f"{title} ({config.name})", "~")
        text += f"The sign-off of {config.name} ended {config.report['verdict']}.\n\n"
        text += table(["Row", "Limit", "Worst", "Unit", "Where", "Tag", "Status", "Run"], rows)
        if notes:
            text += "\nNot measured or pending:\n\n" + "".join(f"- {note}\n" for note in notes)
        text += "\n"
    return text


# Model records

def read_records(build, corners):
    folder = build / "model" / "run"
    commit = need(build / "model" / "run.commit", "the commit of the make model run").read_text().strip()
    if not commit:
        raise DatasheetError(f"{build / 'model' / 'run.commit'} is empty")
    records = {}
    runs = folder / "spec" / "model"
    for corner in corners:
        # make model runs with records=1, which signoff adds to the folder's name
        found = sorted(path for path in runs.glob(f"{corner}*")
                       if path.name == corner or path.name.startswith(corner + "_records"))
        if len(found) != 1:
            raise DatasheetError(f"{runs}: {len(found)} run folders for corner {corner}, expected one")
        path = found[0] / "model_records.json"
        records[corner] = check_record(read_json(path, f"the model records at {corner}"), corner, path)
    return commit, records


def check_record(record, corner, path):
    keys = ["corner", "process", "parameters", "checks"] + RECORD_NUMBERS + list(RECORD_CURVES)
    missing = [key for key in keys if key not in record]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    if record["corner"] != corner:
        raise DatasheetError(f"{path}: the record is of corner {record['corner']!r}, not {corner}")
    for key in RECORD_NUMBERS:
        finite(record[key], f"{path}: {key}")
    if not isinstance(record["parameters"], dict):
        raise DatasheetError(f"{path}: parameters is not a table")
    for name, value in record["parameters"].items():
        finite(value, f"{path}: parameter {name}")

    for curve, (axis, columns) in RECORD_CURVES.items():
        data = record[curve]
        absent = [key for key in [axis] + columns if key not in data]
        if absent:
            raise DatasheetError(f"{path}: {curve} has no {', '.join(absent)}")
        lengths = {len(data[key]) for key in [axis] + columns}
        if len(lengths) != 1 or not lengths.pop():
            raise DatasheetError(f"{path}: the lists of {curve} are empty or of unequal length")
        for key in [axis] + columns:
            for value in data[key]:
                finite(value, f"{path}: {curve}.{key}")

    for index, check in enumerate(record["checks"]):
        absent = [key for key in CHECK_KEYS if key not in check]
        if absent:
            raise DatasheetError(f"{path}: check {index + 1} has no {', '.join(absent)}")
        if check["record"] not in RECORD_CURVES:
            raise DatasheetError(f"{path}: check {index + 1} is of an unknown record {check['record']!r}")
        # a transistor run that failed is kept, with its reason, as a failed check
        failed = check.get("failed")
        if failed is not None and (check["transistor"] is not None or not str(failed).strip()):
            raise DatasheetError(f"{path}: check {index + 1} is marked failed but has a figure or no reason")
        for key in ("x", "model") if failed is not None else ("x", "model", "transistor"):
            finite(check[key], f"{path}: check {index + 1} {key}")
    noise = [check for check in record["checks"] if check["record"] == "noise"]
    if len(noise) != 1:
        raise DatasheetError(f"{path}: {len(noise)} checks of the model's noise, expected one")
    parts = noise[0].get("parts_pa")
    if not isinstance(parts, dict) or sorted(parts) != sorted(name for name, _ in MODEL_NOISE_PARTS):
        raise DatasheetError(f"{path}: the noise check's parts_pa are not "
                             + ", ".join(name for name, _ in MODEL_NOISE_PARTS))
    for name, value in parts.items():
        finite(value, f"{path}: noise part {name}")
    return record


def picked(count):
    if count <= TABLE_POINTS:
        return list(range(count))
    return sorted({round(step * (count - 1) / (TABLE_POINTS - 1)) for step in range(TABLE_POINTS)})


def curve_table(records, curve, axis_label, columns):
    """Points of one record at every corner, thinned to a few rows; columns are (key, label)."""
    axis = RECORD_CURVES[curve][0]
    points = set()
    for record in records.values():
        data = record[curve][axis]
        points |= {data[index] for index in picked(len(data))}
    header = [axis_label] + [f"{label}, {corner}" for corner in records for _, label in columns]
    rows = []
    for point in sorted(points):
        row = [f"{point:g}"]
        for record in records.values():
            data = record[curve]
            index = next((i for i, x in enumerate(data[axis]) if math.isclose(x, point, rel_tol=1e-9)), None)
            row += ["" if index is None else number(data[key][index]) for key, _ in columns]
        rows.append(row)
    total = max(len(record[curve][axis]) for record in records.values())
    shown = f"{len(points)} of the {total} points are shown.\n\n" if len(points) < total else ""
    return table(header, rows), shown


def checks_table(records, curve, axis_label):
    rows = []
    for corner, record in records.items():
        for check in record["checks"]:
            if check["record"] != curve:
                continue
            difference = ""
            if check.get("failed") is not None:
                transistor, difference = "failed", check["failed"]
            else:
                transistor = number(check["transistor"])
                if check["transistor"] != 0:
                    difference = f"{100 * (check['model'] - check['transistor']) / check['transistor']:+.2f}"
            rows.append([corner, check["run"], f"{check['x']:g}", number(check["model"]),
                         transistor, check["unit"], difference])
    if not rows:
        return "No transistor run is recorded against this record.\n"
    return ("Checked against the transistors:\n\n"
            + table(["Corner", "Transistor run", axis_label, "Model", "Transistors", "Unit", "Difference (%)"], rows))


def model_noise_text(records, row):
    """The model's noise at 1 kHz, part by part, against the whole core's noise run."""
    text = heading("Noise built from the blocks", "~")
    text += ("The model's input noise at 1 kHz is the root sum of separate .noise runs, each at the "
             "core's working point and each counting its own devices only. The TIA runs alone with the "
             "photodiode model and its mixer and filter load, with ideal DC sources in place of the servo, "
             "and the loads part holds the photodiode's resistors, the mixer, the filter and the logic "
             "inputs of that run. The servo "
             "runs with its inputs held by voltage sources, and its noise is the difference of their "
             "currents. The bias runs with its outputs held, and the noise currents of ib_servo and ib_tia "
             "are taken to the input through the transfers that the servo and TIA runs measure. The sum is "
             "checked against the .noise total of the whole core, which none of these runs took part in, "
             f"and the row {row['name']} holds the difference to at most {row['max']:g} %.\n\n")
    rows = []
    for corner, record in records.items():
        check = next(check for check in record["checks"] if check["record"] == "noise")
        rows.append([corner] + [number(check["parts_pa"][name]) for name, _ in MODEL_NOISE_PARTS]
                    + [number(check["model"]), number(check["transistor"]),
                       f"{100 * (check['model'] - check['transistor']) / check['transistor']:+.2f}"])
    return text + table(["Corner"] + [f"{label} (pA/rtHz)" for _, label in MODEL_NOISE_PARTS]
                        + ["Model (pA/rtHz)", "Whole core (pA/rtHz)", "Difference (%)"], rows)


def model_section(commit, records, plots, row):
    text = heading("Model", "-")
    text += (f"The error-and-noise model takes its parameters from block simulations at each corner and is "
             f"checked against transistor runs at the same corner. The records come from ``make model`` on "
             f"commit {commit}. Its gain error and linearity rows are judged with the results above.\n\n")
    rows = [[corner, record["process"], f"{record['vdd']:g}", f"{record['temp']:g}", f"{record['gain_code']:g}",
             number(record["gain_error_pct"]), number(record["linearity_pct"])]
            for corner, record in records.items()]
    text += table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Gain code", "Gain error (%)",
                   "Linearity (%)"], rows)
    names = sorted({name for record in records.values() for name in record["parameters"]})
    if names:
        rows = [[name] + [number(record["parameters"][name]) if name in record["parameters"] else ""
                          for record in records.values()] for name in names]
        text += "\nFitted parameters:\n\n" + table(["Parameter"] + list(records), rows)

    sections = [
        ("gain_vs_frequency", "Gain against tone frequency", "Tone (Hz)", [("gain_kohm", "kOhm")],
         "The gain is the demodulated output over the tone's peak amplitude, with the reference in phase."),
        ("gain_vs_temperature", "Gain against temperature", "Temperature (C)", [("gain_kohm", "kOhm")],
         "The gain code stays at the value found at 27 C and 1.8 V for the corner's process."),
        ("linearity", "Linearity", "Tone (uA)", [("vout_mv", "mV"), ("error_pct", "error %")],
         "The output and the model's linearity error are given up to the 5 uA full scale."),
        ("noise", "Input noise", "Frequency (Hz)", [("in_pa", "pA/rtHz")],
         "The spectrum is referred to the input of the TIA and servo core. It is a .noise estimate, "
         "because ngspice has no periodic noise analysis."),
    ]
    for curve, title, axis_label, columns, sentence in sections:
        text += "\n" + heading(title, "~") + sentence + "\n\n"
        body, shown = curve_table(records, curve, axis_label, columns)
        text += body + "\n" + shown + checks_table(records, curve, axis_label.split(" (")[0])
        if plots and curve in IMAGES:
            text += "\n" + figure_text(*IMAGES[curve])
    text += "\n" + model_noise_text(records, row)
    if plots:
        name, caption = IMAGES["transient"]
        text += "\n" + heading("Whole-receiver transient", "~")
        text += figure_text(name, caption.format(corner=next(iter(records))))
    return text


# Runs outside CI

def outside_run(folder, bench, what):
    """A run of a make target with its commit file; tables.Run would take a missing commit as 'unknown'."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{what} is missing: {folder}")
    commit = need(folder.with_suffix(".commit"), f"the commit of {what}")
    if not commit.read_text().strip():
        raise DatasheetError(f"{commit} is empty")
    return tables.Run(folder, bench)


def case_figures(run, case, names):
    folder = run.folder / "spec" / run.bench / case
    if not folder.is_dir():
        raise DatasheetError(f"the {run.bench} case {case} is missing: {folder}")
    if not any((folder / name).is_file() for name in ("command.log", "run.log")):
        raise DatasheetError(f"the log of {run.bench} at {case} is missing: {folder}")
    failure = run.failure(case)
    if failure:
        raise DatasheetError(f"{run.bench} at {case} failed ({failure}): {folder}")
    found = run.figures(case)
    absent = [name for name in names if name not in found]
    if absent:
        raise DatasheetError(f"{folder}: the log has no {', '.join(absent)}")
    return found


def made_by(command, runs):
    """'``make X`` on commit C', with the folders of each commit when the runs differ."""
    folders = {}
    for run in runs:
        folders.setdefault(run.commit, []).append(run.folder.name)
    if len(folders) == 1:
        return f"``{command}`` on commit {next(iter(folders))}"
    return f"``{command}`` on commits " + "; ".join(
        f"{commit} ({', '.join(names)})" for commit, names in folders.items())


def row_named(config, name):
    row = next((row for row in config.rows if row["name"] == name), None)
    if row is None:
        raise DatasheetError(f"the configuration {config.path} has no row {name}")
    return row


def left_out(title, command):
    return (heading(title, "-") + f"The runs of ``{command}`` were left out of this build, so this section is "
            "missing. This is not a datasheet to release.\n\n")


def dac_step(run, corner):
    try:
        return tables.dac_step(run, corner)
    except ValueError as error:
        raise DatasheetError(f"{error} ({run.folder / 'spec' / run.bench / corner})") from None


def trimmed_corner(folder, corner, limit):
    """One corner's row of the mismatch table, and its three runs."""
    untrimmed = outside_run(folder / f"untrimmed_{corner}", "offset_untrimmed", f"the untrimmed runs at {corner}")
    step_run = outside_run(folder / f"step_{corner}", "lpf_gain", f"the DAC step at {corner}")
    held = outside_run(folder / f"held_{corner}", "offset_held", f"the trims at {corner}")

    cases = untrimmed.cases()
    if not cases:
        raise DatasheetError(f"{untrimmed.folder}: no untrimmed seed ran")
    offsets = tables.untrimmed_offsets(untrimmed)
    for case in cases:
        if tables.sample_number(case) not in offsets:
            case_figures(untrimmed, case, ["untrimmed_mv"])
    step, _ = dac_step(step_run, corner)
    try:
        picked, _ = tables.picked_seeds(offsets, step)
    except ValueError as error:
        raise DatasheetError(f"{untrimmed.folder}: {error}") from None

    # seeds that make mismatch did not pick print seed_chosen = 0 and nothing else
    names = [name for name, _ in HELD_FIGURES]
    trimmed = {}
    for seed in picked:
        case = f"{corner}_sample_{seed}"
        if held.figures(case).get("seed_chosen") == 0:
            raise DatasheetError(f"seed {seed} was picked at {corner} but not trimmed (seed_chosen = 0): "
                                 f"{held.folder / 'spec' / held.bench / case}")
        trimmed[seed] = case_figures(held, case, names)
    for case in held.cases():
        seed = tables.sample_number(case)
        if seed not in trimmed and held.figures(case).get("seed_chosen") != 0:
            trimmed[seed] = case_figures(held, case, names)

    value, seed, label = max(((found[name], seed, label) for seed, found in sorted(trimmed.items())
                              for name, label in HELD_FIGURES), key=lambda item: abs(item[0]))
    values = list(offsets.values())
    row = [corner, f"{step:.3f}", f"{min(values):.2f} to {max(values):.2f}", f"{statistics.stdev(values):.2f}",
           f"{len(values)}", f"{len(trimmed)}", f"{value:.3f}", f"seed {seed}, {label}",
           "met" if abs(value) <= limit else "missed"]
    return row, [untrimmed, step_run, held]


def mismatch_section(build, receiver):
    folder = build / "mismatch"
    row = row_named(receiver, "offset_mismatch")
    limit = row["max"]
    rows, runs = [], []
    for corner in tables.MISMATCH_CORNERS:
        found, corner_runs = trimmed_corner(folder, corner, limit)
        rows.append(found)
        runs += corner_runs
    step_tt = outside_run(folder / "step_tt", "lpf_gain", "the DAC step at tt")
    runs.append(step_tt)
    tt_step, _ = dac_step(step_tt, "tt")
    values = receiver.values[row["name"]]
    if not values:
        raise DatasheetError(f"the {receiver.name} sign-off has no value of {row['name']}")
    where, worst_tt = worst(values, row.get("min"), row.get("max"))

    text = heading("Trimmed offset at the slow and fast corners", "-")
    text += ("The offset DAC step is smallest at ss_cold and largest at ff_hot, so we trim mismatch seeds at "
             "both corners as well as at tt. Every seed first runs untrimmed at offset code 16 with the "
             "modulation off and 10 uA of DC. The trim then runs on seeds 1 to 8, the three largest untrimmed "
             "offsets and the seed nearest half a DAC step from a code, and its final code is held in "
             "separate runs with the reference at 100 Hz, 1 kHz and 2 kHz. The worst trimmed offset is the "
             "largest of the trim deck's own result and the three held runs over the trimmed seeds, and it is "
             f"judged against the specification's {limit:g} {row.get('unit', 'mV')}. "
             f"The runs were made by {made_by('make mismatch', runs)}.\n\n")
    text += table(["Corner", "DAC step (mV)", "Untrimmed (mV)", "Untrimmed sigma (mV)", "Seeds", "Trimmed",
                   "Worst trimmed (mV)", "Where", f"{limit:g} mV"], rows)
    text += (f"\nFor comparison, the sign-off's row {row['name']} trims {len(values)} mismatch samples at tt, "
             f"and its worst trimmed offset is {number(worst_tt)} {row.get('unit', 'mV')} ({where}, "
             f"{receiver.name} on commit {receiver.commit}). ``make mismatch`` measured the DAC step at tt as "
             f"{tt_step:.3f} mV.\n\n")
    return text


def slowest(times):
    """The node that settles last; the first one wins a tie."""
    return max(times, key=lambda node: times[node])


def gain_trim_section(receiver):
    rows = [[corner, f"{found['gain_code']:g}", f"{found['min_step_pct']:.3f}", f"{found['max_step_pct']:.3f}"]
            for corner, found in gain_steps(receiver).items()]
    text = heading("Gain trim", "-")
    text += ("Each gain code bit opens a switch and puts its segment of Rf in circuit. The switches are "
             "scaled with their segments, so the on-resistance that a closed switch leaves keeps the steps "
             "binary at every corner. The code is found once per process at 27 C and 1.8 V. The table gives "
             "that code and the smallest and largest change of the conversion gain from one code to the next, "
             "in % of the 99.4 kOhm target, from the receiver bench of the sign-off run "
             f"({receiver.name} on commit {receiver.commit}). The steps scale with the sheet resistance of "
             "the feedback poly, so they are largest at ss_cold, where the resistors run high.\n\n")
    text += table(["Corner", "Gain code", "Smallest step (%)", "Largest step (%)"], rows)
    return text + "\n"


def startup_section(receiver):
    row = next((row for row in receiver.rows if row["figure"] == "bias_startup.t_us"), None)
    if row is None:
        raise DatasheetError(f"the configuration {receiver.path} has no row on bias_startup.t_us")
    run = tables.Run(receiver.run, "bias_startup")
    times, judged = {}, {}
    for corner in receiver.corners:
        path = need(run.folder / "spec" / "bias_startup" / corner / "run.log", f"the bias_startup log at {corner}")
        found = tables.figures(path.read_text())
        times[corner] = {match.group(1): value for name, value in found.items()
                         if (match := STARTUP_FIGURE.match(name))}
        if not times[corner] or "t_us" not in found:
            raise DatasheetError(f"{path}: the log has no t_us or no t_*_us figure")
        judged[corner] = found["t_us"]
    nodes = list(dict.fromkeys(node for corner in receiver.corners for node in times[corner]))
    for corner in receiver.corners:
        absent = [node for node in nodes if node not in times[corner]]
        if absent:
            raise DatasheetError(f"the bias_startup log at {corner} has no "
                                 + ", ".join(f"t_{node}_us" for node in absent))

    last = {corner: slowest(times[corner]) for corner in receiver.corners}
    rows = [[node] + [f"{times[corner][node]:.1f}" + (" (slowest)" if last[corner] == node else "")
                      for corner in receiver.corners] for node in nodes]
    rows.append(["t_us, judged"] + [f"{judged[corner]:.1f}" for corner in receiver.corners])
    text = heading("Bias start-up", "-")
    text += ("The bench bias_startup ramps the supply and starts the bias block into its real loads, the "
             "core, the filter and the comparator. It prints a start-up time for each bias current and bias "
             f"node that it watches, and the row {row['name']} judges the slowest of them (t_us) against "
             f"{limit_text(row.get('min'), row.get('max'))} {row.get('unit', 'us')}. The times below come "
             f"from the sign-off run ({receiver.name} on commit {receiver.commit}). The times are with the "
             "photodiode dark. With 10 uA of DC at ss_cold the servo's pgate and vref fail this limit, "
             "because the TIA inputs come up high and the front end rings until the servo takes the DC; "
             "the bias currents are not affected.\n\n")
    text += table(["Node"] + [f"{corner} (us)" for corner in receiver.corners], rows)
    return text + "\n"


def noise_section(receiver):
    row = next((row for row in receiver.rows if row["figure"] == NOISE_FIGURE), None)
    if row is None:
        raise DatasheetError(f"the configuration {receiver.path} has no row on {NOISE_FIGURE}")
    bench = NOISE_FIGURE.split(".")[0]
    rows = []
    for corner in receiver.corners:
        path = need(receiver.run / "spec" / bench / corner / "run.log", f"the {bench} log at {corner}")
        found = tables.figures(path.read_text())
        absent = [name for name, _ in NOISE_POINTS if name not in found]
        if absent:
            raise DatasheetError(f"{path}: the log has no {', '.join(absent)}")
        rows.append([corner] + [number(found[name]) for name, _ in NOISE_POINTS])
    text = heading("Input noise", "-")
    text += (f"The bench {bench} runs a .noise analysis of the core ({receiver.tag(row)}) with the photodiode "
             "model, 10 uA of DC and the mixer and filter as its load, and refers the noise to the "
             "photodiode current. It is an estimate, because ngspice has no periodic noise analysis. The row "
             f"{row['name']} judges the 1 kHz figure against {limit_text(row.get('min'), row.get('max'))} "
             f"{row.get('unit', 'pA/rtHz')}. The ends of the band, 100 Hz and 2 kHz, are given without a "
             "limit. Towards 100 Hz the servo's integrator takes over, and the design note Core noise "
             "(section Noise at 100 Hz) splits that figure by device. The figures come from the sign-off "
             f"run ({receiver.name} on commit {receiver.commit}).\n\n")
    text += table(["Corner"] + [f"{label} ({row.get('unit', 'pA/rtHz')})" for _, label in NOISE_POINTS], rows)
    return text + "\n"


def recovery_section(build, receiver):
    run = outside_run(build / "recovery" / "run", "", "the make recovery run")
    row = next((row for row in receiver.config.get("spec", []) if row["figure"] == PULSE_FIGURE), None)
    if row is None:
        raise DatasheetError(f"{receiver.path} has no row on {PULSE_FIGURE}")
    limit = row["max"]
    pulse_bench = PULSE_FIGURE.split(".")[0]
    rows = []
    for case, label in tables.RECOVERY_CASES:
        bench = tables.Run(run.folder, f"recovery_{case}")
        cells = []
        for corner in receiver.corners:
            value = case_figures(bench, corner, [f"{case}_recovery_ms"])[f"{case}_recovery_ms"]
            missed = bench.bench == pulse_bench and value > limit
            cells.append(f"{value:.1f}" + (" (missed)" if missed else ""))
        rows.append([label] + cells + [f"{row['name']}, at most {limit:g}" if bench.bench == pulse_bench else "none"])

    text = heading("Overload recovery", "-")
    text += ("The whole receiver starts in its working state with a 1 uA tone and is then disturbed three "
             "ways: a DC step from 0 to 10 uA, an overload of 40 uA for 20 ms, and a 100 uA light pulse of "
             "50 us, the last two on 10 uA of DC. The recovery time runs from the end of the disturbance to "
             "the moment the output is back within 1% of full scale (5 mV) of its settled value, so 0 means "
             "that the output never left that band. Only the pulse is a row in CI "
             f"({row['name']} in {receiver.path.relative_to(receiver.root)}, at most {limit:g} "
             f"{row.get('unit', 'ms')} at every corner). The other two cases run only in ``make recovery`` "
             "and have no limit. "
             f"The runs were made by {made_by('make recovery', [run])}.\n\n")
    text += table(["Case", *(f"{corner} (ms)" for corner in receiver.corners), "CI row"], rows)
    return text + "\n"


def powerup_section(build, receiver):
    run = outside_run(build / "powerup" / "run", "receiver_powerup", "the make powerup run")
    rows, notes = [], []
    for corner in receiver.corners:
        found = case_figures(run, corner, ["dc0_out_settle_ms", "dc10_out_settle_ms", "powerup_failures"])
        rows.append([corner, f"{found['dc0_out_settle_ms']:.0f}", f"{found['dc10_out_settle_ms']:.0f}",
                     f"{found['powerup_failures']:.0f}"])
        if found["powerup_failures"]:
            reasons = [line.strip() for line in run.log(corner).splitlines() if line.startswith(("dc0:", "dc10:"))]
            notes.append(f"{corner}: " + ("; ".join(reasons) if reasons else "the log gives no reason") + ".")

    text = heading("Power-up", "-")
    text += ("The supply of the whole receiver ramps from 0 V in 10 us while the photodiode already carries "
             "its DC (none, or 10 uA) and a 1 uA tone at 1 kHz, with the gain code and offset code 16 "
             "following the supply. The settling time is the end of the 1 ms reference period from which "
             "every period mean of the output lies within 1% of its final value, the mean over the last "
             "40 ms of a 400 ms run. The bench also checks that the output holds its final value and that "
             "the common modes and bias nodes end within 5 mV of their operating point, and counts the "
             "checks that failed. The runs were made by "
             f"{made_by('make powerup', [run])}, which also writes doc/powerup.rst with every node.\n\n")
    text += table(["Corner", "Settling, 0 uA DC (ms)", "Settling, 10 uA DC (ms)", "Checks failed"], rows)
    if notes:
        text += "\nFailed checks:\n\n" + "".join(f"- {note}\n" for note in notes)
    return text + "\n"


# Document

def heading(text, mark):
    return f"{text}\n{mark * len(text)}\n\n"


def table(header, rows):
    """An RST simple table."""
    # a blank first cell would continue the row above, so it holds an empty comment
    rows = [[str(row[0]) or ".."] + [str(cell) for cell in row[1:]] for row in rows]
    cells = [header] + rows
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines) + "\n"


def figure_text(name, caption):
    caption = textwrap.fill(caption, 100, initial_indent="   ", subsequent_indent="   ")
    return f".. figure:: {name}\n   :width: 600px\n\n{caption}\n"


def receiver_ports(root):
    path = need(root / "spice" / "receiver.spice", "the receiver netlist")
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == "receiver":
            ports = words[2:]
            for follow in lines[index + 1:]:
                if not follow.startswith("+"):
                    break
                ports += follow[1:].split()
            return [port for port in ports if "=" not in port]
    raise DatasheetError(f"{path}: no .subckt receiver")


def pin_names(pins):
    if len(pins) > 2 and all(re.fullmatch(r"\w+?\d+", pin) for pin in pins):
        return f"{pins[0]} to {pins[-1]}"
    if len(pins) > 2:
        return f"{pins[0]} to {pins[-2]}, {pins[-1]}"
    return ", ".join(pins)


def gain_steps(receiver):
    """The gain trim's measured steps at each corner, from the receiver bench of the sign-off run."""
    run = tables.Run(receiver.run, "receiver")
    steps = {}
    for corner in receiver.corners:
        found = run.figures(corner)
        missing = [name for name in GAIN_TRIM_FIGURES if name not in found]
        if missing:
            raise DatasheetError(f"the receiver log at {corner} has no {', '.join(missing)}")
        steps[corner] = found
    return steps


def pin_table(root, steps):
    measured = ", ".join(f"{found['min_step_pct']:.2f} to {found['max_step_pct']:.2f}% at {corner}"
                         for corner, found in steps.items())
    fill = {"steps": f"A step measured {measured} (Gain trim)."}
    ports = receiver_ports(root)
    described = [pin for pins, _, _ in PINS for pin in pins]
    if sorted(described) != sorted(ports):
        raise DatasheetError(f"the receiver's ports {ports} do not match the pins described {described}")
    rows = sorted(PINS, key=lambda entry: ports.index(entry[0][0]))
    return table(["Pin", "Direction", "Function"],
                 [[pin_names(pins), kind, text.format(**fill)] for pins, kind, text in rows])


def corner_table(config):
    rows = [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
             corner.get("res", "typical"), corner.get("cap", "typical")]
            for corner in config.limits.get("corner", [])]
    return table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors", "Capacitors"], rows)


def layout_section(out, configs):
    text = heading("Layout", "-")
    picture = need(ROOT / "doc" / "core_layout.png", "the layout picture")
    for config in configs:
        if len(config.cells) > 1:
            continue
        checks = config.report.get("checks", {})
        words = []
        for check in ("drc", "lvs"):
            if "status" not in checks.get(check, {}):
                raise DatasheetError(f"{config.run / 'report.json'} has no {check} result")
            items = "; ".join(item.get("text", "") for item in checks[check].get("items", []))
            words.append(f"{check.upper()} {checks[check]['status']}" + (f" ({items})" if items else ""))
        for cell in sorted(config.drawn):
            area = config.report.get("figures", {}).get(f"{cell}.area_um2")
            if area is not None:
                text += f"The drawn {cell} covers {area:,.0f} um2. "
        text += (f"Its sign-off run ({config.name} on commit {config.commit}) gave {' and '.join(words)}. "
                 "Magic extracts the capacitance only.\n\n")
    text += figure_text(os.path.relpath(picture, out.parent),
                        "The TIA and servo core, with the input pair in common centroid with dummies, the "
                        "feedback resistor segments interdigitated between the two sides, and the MIM "
                        "capacitor arrays.")
    return text


def document(root, build, out, model=True, plots=True, without=()):
    """The datasheet's text, and the model records that its plots are drawn from."""
    configs = configurations(root, build)
    pending = read_pending(root / "signoff" / "pending")
    receiver = configs[0]
    sources = ["the sign-off runs"] + ["the model records"] * model
    sources += [f"make {name}" for name in OUTSIDE_CI if name not in without]
    sources = ", ".join(sources[:-1]) + " and " + sources[-1] if len(sources) > 1 else sources[0]
    text = (f".. Generated by python3 doc/datasheet.py from {sources} in build/. Do not edit this file. "
            "Edit doc/datasheet.py and run make datasheet.\n\n")
    text += heading("Lock-in receiver", "=")
    text += ("The receiver turns the current of a floating photodiode into a differential DC voltage "
             "proportional to the amplitude of the tone that rides on it. Its conversion gain is 100 kOhm, "
             "so a 1 uA peak tone in phase with the reference gives 100 mV and the 5 uA full scale gives "
             "500 mV. A fully differential TIA converts the current, and a DC servo senses the TIA output "
             "and sinks up to 10 uA of photodiode DC at the TIA inputs, so only the tone reaches the TIA "
             "output. A passive mixer commutates the TIA output with the reference clock and a second-order "
             "gm-C filter keeps the DC term. The gain code is found once per process at 27 C and 1.8 V and "
             "then held, and a 5-bit successive-approximation trim nulls the output offset with the "
             "modulation off.\n\n")

    text += heading("Pins", "-") + pin_table(root, gain_steps(receiver)) + "\n"
    text += ("The offset-trim logic is a separate digital block clocked by ref. It enables the comparator "
             "for the last two ref periods of each bit, takes cmp_out on the falling edge that ends them, "
             "and drives cmp_en, dac0 to dac4 and dac_half.\n\n")

    text += heading("Operating conditions", "-")
    text += table(["Parameter", "Least", "Typical", "Greatest", "Unit"], [list(row) for row in CONDITIONS])
    text += ("\nThe photodiode floats between in_p and in_n. The offset trim must run with the modulation "
             "off and ref at 500 Hz or faster, whatever the measurement frequency, because at lower rates "
             "the chopped TIA residual still ripples at the comparator. Each trim decision must wait at "
             "least 45 ms.\n\n")
    text += "The sign-off judges every row at these corners:\n\n" + corner_table(receiver) + "\n"

    text += heading("Results", "-")
    commits = "; ".join(f"{config.name} on commit {config.commit}" for config in configs)
    text += (f"Every row comes from ``signoff run`` of its configuration ({commits}), where -dirty means "
             "that the working tree held changes not yet committed. The benches noise, tia_loop and "
             "servo_loop hold the core at gain code 14 at every corner, as bias_startup does, while the "
             "whole-receiver benches run at the code found for each corner's process. A figure is tagged "
             "extracted when its bench holds the drawn core and the run simulated the core's extraction "
             "(the other blocks are still schematics), model when it is the model bench's, schematic (RTL) "
             "for the offset-trim logic's own testbench, extracted (routed) for the timing of the routed "
             "logic, and schematic otherwise. The worst figure is the one nearest its limit over the corners "
             "and mismatch samples, and a row with no limit gives its range. A row that is not measured or "
             "is still open is listed below its table with the reason.\n\n")
    text += results(configs, pending)

    if "mismatch" in without:
        text += left_out("Trimmed offset at the slow and fast corners", "make mismatch")
    else:
        text += mismatch_section(build, receiver)
    text += gain_trim_section(receiver)
    text += startup_section(receiver)
    text += noise_section(receiver)
    if "powerup" in without:
        text += left_out("Power-up", "make powerup")
    else:
        text += powerup_section(build, receiver)
    if "recovery" in without:
        text += left_out("Overload recovery", "make recovery")
    else:
        text += recovery_section(build, receiver)

    records = {}
    if model:
        commit, records = read_records(build, receiver.corners)
        row = next((row for row in receiver.rows if row["figure"] == MODEL_NOISE_FIGURE), None)
        if row is None:
            raise DatasheetError(f"the configuration {receiver.path} has no row on {MODEL_NOISE_FIGURE}")
        text += model_section(commit, records, plots, row)
    else:
        text += heading("Model", "-")
        text += ("The model records were left out of this build, so the records, their plots and their "
                 "checks against the transistors are missing. This is not a datasheet to release.\n")
    text += "\n" + layout_section(out, configs)
    return text, records


# Plots

def draw_plots(records, folder):
    """The model's plots, as PNGs of 600 by 400 pixels in folder."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot
    except ImportError:
        raise DatasheetError("the plots need matplotlib (pip install matplotlib); nothing was written") from None

    def save(figure, record):
        figure.tight_layout()
        figure.savefig(folder / IMAGES[record][0], dpi=100)
        pyplot.close(figure)

    # the noise spectrum is the core's own .noise, so there the checks add the model's points
    for curve, axis, value, xlabel, ylabel, scale, source, marked in [
            ("linearity", "tone_ua", "vout_mv", "Tone amplitude, peak (uA)", "Demodulated output (mV)", "linear",
             "model", "transistors"),
            ("gain_vs_frequency", "tone_hz", "gain_kohm", "Tone frequency (Hz)", "Conversion gain (kOhm)", "log",
             "model", "transistors"),
            ("noise", "freq_hz", "in_pa", "Frequency (Hz)", "Input noise (pA/rtHz)", "log", ".noise", "model")]:
        figure, axes = pyplot.subplots(figsize=(6, 4))
        for corner, record in records.items():
            line, = axes.plot(record[curve][axis], record[curve][value], label=f"{source}, {corner}")
            points = [check for check in record["checks"]
                      if check["record"] == curve and check.get("failed") is None]
            key = "transistor" if marked == "transistors" else "model"
            # linearity checks give the gain in kOhm, which times the tone in uA is the output in mV
            scale_y = [check["x"] if curve == "linearity" and check["unit"] == "kOhm" else 1.0 for check in points]
            if points:
                axes.plot([check["x"] for check in points],
                          [check[key] * factor for check, factor in zip(points, scale_y)], "o",
                          color=line.get_color(), label=f"{marked}, {corner}")
        axes.set_xscale(scale)
        if curve == "noise":
            axes.set_yscale("log")
        axes.set_xlabel(xlabel)
        axes.set_ylabel(ylabel)
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=8)
        save(figure, curve)

    # a whole run holds a hundred tone periods or more, so the TIA output is drawn over its last 5 ms only
    data = next(iter(records.values()))["transient"]
    time, tia = data["time_ms"], data["tia_mv"]
    start = max(time[-1] - TRANSIENT_TAIL_MS, time[0])
    tail = [index for index, value in enumerate(time) if value >= start]
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6, 4))
    upper.plot([time[index] for index in tail], [tia[index] for index in tail])
    upper.set_xlabel("Time (ms)")
    upper.set_ylabel("TIA output (mV)")
    upper.grid(True, alpha=0.3)
    lower.plot(time, data["out_mv"])
    lower.set_ylabel("Output (mV)")
    lower.set_xlabel("Time (ms)")
    lower.grid(True, alpha=0.3)
    save(figure, "transient")


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", type=Path, default=ROOT / "build", help="the folder of the runs")
    parser.add_argument("--root", type=Path, default=ROOT, help="the project that holds signoff/ and spice/")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.rst")
    parser.add_argument("--no-plots", action="store_true")
    parser.add_argument("--no-model", action="store_true", help="leave the model out, while its records are missing")
    parser.add_argument("--without", action="append", choices=OUTSIDE_CI, default=[], metavar="NAME",
                        help=f"leave out the runs of make NAME ({', '.join(OUTSIDE_CI)}); repeatable")
    options = parser.parse_args(arguments)
    out = options.out.resolve()
    plots = not options.no_plots and not options.no_model
    try:
        text, records = document(options.root.resolve(), options.build.resolve(), out,
                                 model=not options.no_model, plots=plots, without=options.without)
        if plots:
            out.parent.mkdir(parents=True, exist_ok=True)
            draw_plots(records, out.parent)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(wrap(text))
    left = ["the model records"] * options.no_model + [f"make {name}" for name in dict.fromkeys(options.without)]
    print(f"wrote {out}" + (f" without {', '.join(left)}" if left else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
