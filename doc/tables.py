#!/usr/bin/env python3
"""Result tables of make crossings, make powerup and make mismatch, from the runs' logs in build/."""

import argparse
import hashlib
import math
import re
import statistics
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lockin.limits.toml"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
TRIM_RANGE_MV = 31.0


class Run:
    """One signoff sim run: its folder under build/, its printed summary and the commit it ran on."""

    def __init__(self, folder, bench):
        self.folder = Path(folder)
        self.bench = bench
        self.summary = read(self.folder.with_suffix(".log"))
        commit = self.folder.with_suffix(".commit")
        self.commit = commit.read_text().strip() if commit.exists() else "unknown"

    def netlist_kind(self):
        """signoff's own words for the netlists of the run, such as 'Schematic of core, mixer'."""
        kind = None
        for line in self.summary.splitlines():
            match = re.search(r"Not a sign-off\. (.*?); runs in", line)
            if match:
                kind = match.group(1)
        extracted = set()
        for path in self.cell_files():
            extracted |= set(re.findall(r"^\* (\w+), extracted by", path.read_text(), re.MULTILINE))
        if extracted:
            kind = (kind + ", " if kind else "") + "extraction of " + ", ".join(sorted(extracted))
        return kind

    def cases(self):
        """Case folder names, as signoff wrote them."""
        bench = self.folder / "spec" / self.bench
        return sorted(path.name for path in bench.iterdir() if path.is_dir()) if bench.is_dir() else []

    def cell_files(self):
        """The cell netlist of every case; a run of several benches (bench "") has them under each."""
        pattern = f"{self.bench}/*/cells.spice" if self.bench else "*/*/cells.spice"
        return sorted((self.folder / "spec").glob(pattern)) if (self.folder / "spec").is_dir() else []

    def netlists(self):
        """Short checksums of the cell netlists that the cases simulated."""
        return {hashlib.sha1(path.read_bytes()).hexdigest()[:8] for path in self.cell_files()}

    def log(self, case):
        """The case's log: command.log for a command bench, run.log for a deck."""
        folder = self.folder / "spec" / self.bench / case
        return read(folder / "command.log") or read(folder / "run.log")

    def figures(self, case):
        return figures(self.log(case))

    def failure(self, case):
        """The reason a case failed, from signoff's summary or the bench's own message, or None."""
        label = case_label(case)
        for line in self.summary.splitlines():
            # a case that ran prints its figures as name=value; anything else is signoff's reason
            if line.startswith(f"{self.bench} {label}: ") and not re.match(r"^\w+=", line.split(": ", 1)[1]):
                return line.split(": ", 1)[1].strip()
        log = self.log(case)
        for line in log.splitlines():
            if "bench failed:" in line:
                return line.split("bench failed:", 1)[1].strip()
        if not log:
            return "no log: the case did not run"
        if not figures(log):
            return "the log holds no figures, so the run did not finish"
        return None


def read(path):
    path = Path(path)
    return path.read_text() if path.exists() else ""


def figures(text):
    """The last value printed under each name."""
    return {name: values[-1] for name, values in all_figures(text).items()}


def all_figures(text):
    """Every value printed under each name, in order; a deck may print a name once for each node.
    A line whose value is not a number (a word or a path after '=') holds no figure."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found.setdefault(match.group(1), []).append(float(match.group(2)))
            except ValueError:
                pass
    return found


def case_label(case):
    """signoff's summary name of a case folder: tt_tone_hz_100.0 is 'tt tone_hz=100.0'."""
    match = re.match(r"^(.*?)_(tone_hz)_(.*)$", case)
    if match:
        return f"{match.group(1)} {match.group(2)}={match.group(3)}"
    return case.replace("_sample_", " sample ")


def cpu_seconds(found):
    return sum(value for name, value in found.items() if name.startswith("cpu_"))


def spec_rows(bench, figure, corner):
    """Limits of the locked rows that judge bench.figure at a corner, as (about, min, max, unit, typical_only)."""
    rows = []
    for row in tomllib.loads(LIMITS.read_text())["spec"]:
        if row["figure"] != f"{bench}.{figure}" or row.get("samples"):
            continue
        typical_only = row.get("corners") is not None
        if typical_only and corner not in row["corners"]:
            continue
        rows.append((row.get("about", row["name"]), row.get("min"), row.get("max"), row.get("unit", "")))
    return rows


def within(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return f"at most {high:g}"


def number(value, digits=3):
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return "failed"
    text = f"{value:.{digits}f}"
    return text.lstrip("-") if float(text) == 0 else text


def table(header, rows):
    """An RST simple table."""
    cells = [header] + rows
    widths = [max(len(str(row[column])) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines) + "\n"


def heading(text, mark):
    return f"{text}\n{mark * len(text)}\n\n"


def generated(command, runs):
    """The generated-file comment, and a sentence naming the commit and the netlists that each run simulated."""
    ran = [run for run in runs if run.cell_files()]
    commits = "; ".join(f"{run.commit} ({run.folder.name})" for run in ran) or "none"
    sentence = (f"The runs were made by ``{command}`` on commit {commits}, where -dirty means that the "
                "working tree held changes not yet committed. ")
    by_bench = {}
    for run in ran:
        for path in run.cell_files():
            checksum = hashlib.sha1(path.read_bytes()).hexdigest()[:8]
            by_bench.setdefault(path.parent.parent.name, {}).setdefault(checksum, set()).add(run.folder.name)
    changed = {bench: found for bench, found in by_bench.items() if len(found) > 1}
    if changed:
        sentence += "The circuit changed between runs, so " + "; ".join(
            f"{bench} simulated " + ", ".join(f"netlist {checksum} ({', '.join(sorted(folders))})"
                                              for checksum, folders in sorted(found.items()))
            for bench, found in sorted(changed.items())) + ". "
    elif by_bench:
        sentence += "Each bench simulated one cell netlist throughout. "
    kinds = [f"{run.netlist_kind()} (folder {run.folder.name})" for run in runs if run.netlist_kind()]
    if kinds:
        sentence += "Netlists as signoff names them: " + "; ".join(kinds) + "."
    return (f".. Generated by python3 doc/tables.py from the logs of {command}. Edit doc/tables.py, "
            "not this file.\n\n", sentence)


# Crossings

RECEIVER_FIGURES = [("gain_code", "Gain code", "", 0), ("vout_mv", "Output", "mV", 3),
                    ("gain_kohm", "Conversion gain", "kOhm", 3), ("dc_shift_pct", "Shift from 10 uA DC", "%FS", 5),
                    ("tia_dc_mv", "DC left at the TIA output", "mV", 3), ("idd_ua", "Supply current", "uA", 2)]


def receiver_table(run, cases, names, misses):
    """Rows of figures, columns of cases; a missed or failed value is marked and listed."""
    header = ["Figure", "Unit"] + [names[case] for case in cases]
    rows = []
    found = {case: run.figures(case) for case in cases}
    failed = {case: run.failure(case) for case in cases}
    for case in cases:
        if failed[case]:
            misses.append(f"{names[case]}: the receiver bench failed ({failed[case]}).")
    for figure, label, unit, digits in RECEIVER_FIGURES:
        row = [label, unit]
        for case in cases:
            corner = names[case].split()[0]
            value = found[case].get(figure)
            if failed[case] or value is None:
                row.append("failed")
                continue
            shown = number(value, digits)
            limits = spec_rows("receiver", figure, corner)
            row.append(shown + judged(names[case], [(value, shown)], limits, misses))
        rows.append(row)
    rows.append(["CPU time", "s"] + [number(cpu_seconds(found[case]), 0) if not failed[case] else "failed"
                                     for case in cases])
    return table(header, rows)


def judged(case, values, limits, misses):
    """' (missed)' for each value, shown as given, that a row's limit refuses, with a line in misses."""
    marks = ""
    for about, low, high, unit in limits:
        for value, shown in values:
            if not within(value, low, high):
                marks += " (missed)"
                misses.append(f"{case}: {about} is {shown} {unit}, against {limit_text(low, high)} {unit}.")
    return marks


def block_table(run, cases, misses):
    """Each block bench's figures at each crossing, judged by the rows that CI applies to them."""
    header = ["Bench", "Figure", "Limit"] + cases
    rows = []
    failed, fallback = {}, set()
    for bench in sorted(path.name for path in (run.folder / "spec").iterdir() if path.is_dir()):
        bench_run = Run(run.folder, bench)
        values = {case: all_figures(bench_run.log(case)) for case in cases}
        for case in cases:
            failure = bench_run.failure(case)
            if failure:
                failed[f"{bench} at {case}"] = failure
            if "Transient op started" in bench_run.log(case):
                fallback.add(f"{bench} at {case}")
        for name in sorted({name for case in cases for name in values[case]}):
            limits = spec_rows(bench, name, None)
            limit = "; ".join(f"{limit_text(low, high)} {unit}".strip() for _, low, high, unit in limits) or "reported"
            row = [bench, name, limit]
            for case in cases:
                if f"{bench} at {case}" in failed or name not in values[case]:
                    row.append("failed")
                    continue
                text = " / ".join(f"{value:.4g}" for value in values[case][name])
                if f"{bench} at {case}" in fallback:
                    text += " (no DC solution)"
                text += judged(f"{bench} at {case}", [(value, f"{value:.4g}") for value in values[case][name]],
                               limits, misses)
                row.append(text)
            rows.append(row)
    misses += [f"{name}: the bench failed ({reason})." for name, reason in failed.items()]
    misses += [f"{name}: gmin and source stepping failed and ngspice took a transient operating point, "
               "so the figures do not rest on the DC solution." for name in sorted(fallback)]
    return table(header, rows) if rows else "No block bench ran.\n"


def crossings(build):
    receiver = Run(build / "receiver", "receiver")
    tones = Run(build / "tones", "receiver")
    blocks = Run(build / "blocks", "")
    comment, ran = generated("make crossings", [receiver, tones, blocks])
    misses = []
    text = comment + heading("Crossings of the operating ranges", "=")
    text += ("CI holds the receiver at three corners: tt, ss_cold (ss, 1.62 V, -20 C, resistors and "
             "capacitors high) and ff_hot (ff, 1.98 V, 85 C, both low), with the tone at 1 kHz. "
             "The runs below cover the other ends of the ranges. The crossing corners are defined in "
             "``corners/crossings.toml``, which CI never reads. Each case finds its gain code at 27 C "
             "and 1.8 V for its own process and passives, as CI does. " + ran + "\n\n")

    corners = tomllib.loads((ROOT / "corners" / "crossings.toml").read_text())["corner"]
    rows = [[c["name"], c["process"], f"{c['vdd']:g}", f"{c['temp']:g}", c.get("res", "typ"), c.get("cap", "typ")]
            for c in corners]
    text += table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors", "Capacitors"], rows)
    text += ("\nss_cold repeats CI's corner of that name, so its figures can be compared with the CI run.\n\n")

    text += heading("Whole receiver at 1 kHz", "-")
    cases = [c["name"] for c in corners if c["name"] in receiver.cases()]
    text += receiver_table(receiver, cases, {case: case for case in cases}, misses)
    not_run = [c["name"] for c in corners if c["name"] not in cases]
    if not_run:
        text += f"\nNot run: {', '.join(not_run)}.\n"
        misses += [f"{name}: the receiver did not run at 1 kHz." for name in not_run]

    text += "\n" + heading("Whole receiver at 100 Hz and 2 kHz", "-")
    text += ("The tone and the reference move together. The transient's largest step is 20 us at 1 kHz "
             "and scales with the period (200 us at 100 Hz, 10 us at 2 kHz), so the trapezoidal error of "
             "the rectified tone stays at 0.13%. The settling time (70 ms) and the 80 ms window are those "
             "of the CI run, which at 100 Hz hold 7 and 8 whole periods.\n\n")
    order = [f"{corner}_tone_hz_{hz}" for hz in ("100.0", "2000.0") for corner in ("tt", "ss_cold", "ff_hot")]
    cases = [case for case in order if case in tones.cases()]
    names = {case: case_label(case).replace("tone_hz=100.0", "100 Hz").replace("tone_hz=2000.0", "2 kHz")
             for case in order}
    text += receiver_table(tones, cases, names, misses)
    not_run = [names[case] for case in order if case not in cases]
    if not_run:
        text += f"\nNot run: {', '.join(not_run)}.\n"
        misses += [f"{name}: the receiver did not run." for name in not_run]

    text += "\n" + heading("Block benches", "-")
    if (blocks.folder / "spec").is_dir():
        text += ("Every block bench that holds a row in CI ran once at each crossing and is judged by "
                 "the same rows. The mixer and the comparator have no bench of their own. The mixer is "
                 "covered by the whole receiver above, and the comparator only by the offset trim, "
                 "which was not run at the crossings.\n\n")
        text += block_table(blocks, [c["name"] for c in corners], misses)
    else:
        text += "The block benches have not been run at the crossings.\n"
        misses.append("The block benches have not been run at the crossings.")

    return with_misses(text, misses)



def with_misses(text, misses):
    """The page's text closed by its list of misses and failures, and the list."""
    text += "\n" + heading("Misses and failures", "-")
    text += "".join(f"- {miss}\n" for miss in misses) if misses else "None.\n"
    return text, misses

# Power-up

POWERUP_NODES = [("tia_in_cm", "TIA input common mode"), ("tia_out_cm", "TIA output common mode"),
                 ("vcm", "vcm"), ("ib_tia", "ib_tia"), ("ib_servo", "ib_servo"), ("ib_lpf", "ib_lpf"),
                 ("ib_cmp", "ib_cmp")]


def powerup(build):
    run = Run(build / "run", "receiver_powerup")
    comment, ran = generated("make powerup", [run])
    misses = []
    text = comment + heading("Power-up of the whole receiver", "=")
    text += ("The supply ramps from 0 V to the corner's supply in 10 us while the photodiode already "
             "carries its DC (none, or 10 uA) and a 1 uA tone at 1 kHz in phase with the reference. "
             "The reference and the static codes (the process's gain code, offset code 16, half step "
             "off) swing with the supply. The run lasts 400 ms. The output's final value is the mean "
             "of out_p - out_n over the last 40 ms, and it holds when the means of the last three "
             "40 ms windows agree within 0.1% of it. Each period mean after the settling time lies within "
             "1% of the final value. The common modes and bias nodes are compared, period by period, "
             "with the operating point of the same circuit at full supply and must end within 5 mV "
             "of it. Times are the ends of 1 ms reference periods, so 0 means that the first period "
             "is already inside. " + ran + "\n\n")
    order = ["tt", "ss_cold", "ff_hot"]
    header = ["Figure", "Unit"] + [f"{corner}, {dc}" for corner in order for dc in ("0 uA", "10 uA")]
    found = {corner: run.figures(corner) for corner in order}
    failed = {corner: run.failure(corner) for corner in order}
    rows = []

    def cell(corner, name, digits=2):
        if failed[corner] or name not in found[corner]:
            return "failed"
        return number(found[corner][name], digits)

    rows.append(["Output, final", "mV"] + [cell(c, f"{d}_out_final_mv", 3) for c in order for d in ("dc0", "dc10")])
    rows.append(["Output spread, last 120 ms", "%"] + [cell(c, f"{d}_out_spread_pct", 4) for c in order for d in ("dc0", "dc10")])
    rows.append(["Output within 1%", "ms"] + [cell(c, f"{d}_out_settle_ms") for c in order for d in ("dc0", "dc10")])
    for node, label in POWERUP_NODES:
        rows.append([f"{label}, within 5 mV", "ms"] + [cell(c, f"{d}_{node}_settle_ms") for c in order for d in ("dc0", "dc10")])
        rows.append([f"{label}, final error", "mV"] + [cell(c, f"{d}_{node}_error_mv", 3) for c in order for d in ("dc0", "dc10")])
    rows.append(["Checks failed, both cases", ""] + [cell(c, "powerup_failures", 0) for c in order for d in ("dc0", "dc10")])
    rows.append(["CPU time", "s"] + [cell(c, f"cpu_{d}_s", 0) for c in order for d in ("dc0", "dc10")])
    text += table(header, rows)
    for corner in order:
        if failed[corner]:
            misses.append(f"{corner}: the power-up bench failed ({failed[corner]}).")
        elif found[corner].get("powerup_failures", 1) > 0:
            log = run.log(corner)
            reasons = [line.strip() for line in log.splitlines() if line.startswith(("dc0:", "dc10:"))]
            misses.append(f"{corner}: " + ("; ".join(reasons) or "checks failed") + ".")
    return with_misses(text, misses)


# Mismatch

def mismatch(build):
    untrimmed = Run(build / "untrimmed", "offset_untrimmed")
    held = Run(build / "held", "offset_held")
    comment, ran = generated("make mismatch", [untrimmed, held])
    limit = next(row["max"] for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == "offset_mismatch")
    misses = []
    text = comment + heading("Offset over mismatch", "=")
    text += ("Every run is at tt with the modulation off, 10 uA of photodiode DC and the gain code "
             "of the process. The seeds are signoff's fixed mismatch samples, 1 to 32 and 1 to 8. " + ran + "\n\n")

    text += heading("Untrimmed offset", "-")
    text += (f"A short run holds offset code 16 with the half step off, the reference at 1 kHz and no "
             f"trim, and takes the mean of out_p - out_n over 100 to 120 ms. The trim can null an offset "
             f"of about plus or minus {TRIM_RANGE_MV:g} mV (16 codes of about 2.0 mV either way).\n\n")
    values, rows = [], []
    for case in sorted(untrimmed.cases(), key=sample_number):
        failure = untrimmed.failure(case)
        value = untrimmed.figures(case).get("untrimmed_mv")
        if failure or value is None:
            rows.append([sample_number(case), "failed", ""])
            misses.append(f"Untrimmed, seed {sample_number(case)}: the run failed "
                          f"({failure or 'no untrimmed_mv in its log'}).")
            continue
        values.append(value)
        inside = abs(value) <= TRIM_RANGE_MV
        rows.append([sample_number(case), f"{value:.3f}", f"{TRIM_RANGE_MV - abs(value):.2f}"])
        if not inside:
            misses.append(f"Untrimmed, seed {sample_number(case)}: {value:.2f} mV lies outside the trim range.")
    if values:
        text += table(["Quantity", "Value"], [
            ["Seeds run", f"{len(rows)}"], ["Seeds that failed", f"{len(rows) - len(values)}"],
            ["Least (mV)", f"{min(values):.3f}"], ["Greatest (mV)", f"{max(values):.3f}"],
            ["Mean (mV)", f"{statistics.fmean(values):.3f}"],
            ["Standard deviation (mV)", f"{statistics.stdev(values):.3f}" if len(values) > 1 else "n/a"],
            [f"Seeds inside plus or minus {TRIM_RANGE_MV:g} mV", f"{sum(abs(v) <= TRIM_RANGE_MV for v in values)}"],
            ["CPU time of the held-code runs (s)", f"{sum(cpu_seconds(untrimmed.figures(c)) for c in untrimmed.cases()):.0f}"]])
        text += "\n" + table(["Seed", "Untrimmed (mV)", "Margin to the range (mV)"], rows)
    else:
        text += "The untrimmed runs did not run.\n"
        misses.append("Untrimmed offset: no run.")

    text += "\n" + heading("Trimmed offset held at 100 Hz and 2 kHz", "-")
    text += ("The offset trim runs at 1 kHz as in CI (offset_trim). Its final code is then held by static "
             "sources in separate runs with the reference at 100 Hz, 1 kHz and 2 kHz, the half step "
             "off and no tone. Each mean is taken after 100 ms of settling, over at least 20 ms and "
             "four whole periods. The held-code deck places the receiver exactly as the trim deck does, "
             "so ngspice draws the same mismatch. The 1 kHz held run checks this against the trim "
             f"deck's own final offset. The limit is the specification's {limit:g} mV trimmed "
             "offset.\n\n")
    rows = []
    for case in sorted(held.cases(), key=sample_number):
        found = held.figures(case)
        failure = held.failure(case)
        seed = sample_number(case)
        names = ["offset_code", "trimmed_signed_mv", "held_1000hz_mv", "held_draw_diff_mv", "held_100hz_mv",
                 "held_2000hz_mv"]
        if failure or any(name not in found for name in names):
            rows.append([seed, number(found.get("offset_code"), 0)] + [number(found.get(name)) for name in names[1:]]
                        + ["failed", "failed"])
            misses.append(f"Held code, seed {seed}: the run failed ({failure or 'figures missing from its log'}).")
            continue
        worst = max(abs(found["held_100hz_mv"]), abs(found["held_2000hz_mv"]), abs(found["trimmed_signed_mv"]))
        verdict = "met" if worst <= limit else "missed"
        if worst > limit:
            misses.append(f"Held code, seed {seed}: {worst:.3f} mV against {limit:g} mV.")
        rows.append([seed, f"{found['offset_code']:.0f}"] + [f"{found[name]:.3f}" for name in names[1:]]
                    + [verdict, f"{cpu_seconds(found):.0f}"])
    if rows:
        text += table(["Seed", "Code", "Trim deck (mV)", "Held, 1 kHz (mV)", "Difference (mV)",
                       "Held, 100 Hz (mV)", "Held, 2 kHz (mV)", "2 mV", "CPU (s)"], rows)
    else:
        text += "The held-code runs did not run.\n"
        misses.append("Held code: no run.")
    return with_misses(text, misses)


# Recovery

RECOVERY_CASES = [("dc_step", "DC step, 0 to 10 uA"), ("overload", "Overload, 40 uA for 20 ms"),
                  ("pulse", "Pulse, 100 uA for 50 us")]


def recovery(build):
    runs = {case: Run(build / "run", f"recovery_{case}") for case, _ in RECOVERY_CASES}
    comment, ran = generated("make recovery", [Run(build / "run", "")])
    own = tomllib.loads((ROOT / "signoff" / "lockin.toml").read_text()).get("spec", [])
    limit = next((row["max"] for row in own if row["figure"] == "recovery_pulse.pulse_recovery_ms"), None)
    misses = []
    found_starts = {value for case, _ in RECOVERY_CASES for corner in runs[case].cases()
                    for name, value in runs[case].figures(corner).items() if name == f"{case}_start_ms"}
    starts = ("at " + " or ".join(f"{value:g} ms" for value in sorted(found_starts)) if found_starts
              else "at a time that these logs do not print")
    text = comment + heading("Overload recovery of the whole receiver", "=")
    text += ("Each case runs the whole receiver as the receiver bench does (the process's gain code, "
             "the 20 pF photodiode, a 1 uA tone at 1 kHz in phase with the reference, offset code 16 "
             "with the half step off) and starts from its operating point, which must be the working "
             f"state with the TIA inputs about 0.1 V above vcm. The disturbance starts {starts}, once "
             "the output has stopped ringing, and is added to the photocurrent with 1 us edges. "
             "The dc_step case starts with no DC, the others with 10 uA. "
             "The settled value is the mean of out_p - out_n over the last 20 ms of the run. The "
             "recovery time runs from the end of the disturbance to the end of the last 1 ms reference "
             "period whose mean lies more than 5 mV (1% of full scale) from the settled value, so 0 "
             "means that the output never left that band. A case fails if the output has not returned "
             "before the last 20 ms, if it settles more than 5 mV from its value before the "
             "disturbance, or if it still drifts by more than 0.5 mV before the disturbance or at the "
             "end. The excursion is the largest distance of a period mean from the settled value. "
             "The in_p peak is the highest voltage of the TIA's positive input from the start of the "
             "disturbance. " + ran + "\n\n")
    if limit is not None:
        text += (f"CI runs the pulse case at every corner and holds its recovery to {limit:g} ms, the "
                 "output filter's 1% settling time plus the servo's time constant at ss_cold.\n\n")
    rows = []
    for case, label in RECOVERY_CASES:
        run = runs[case]
        for corner in ("tt", "ss_cold", "ff_hot"):
            found = run.figures(corner)
            failure = run.failure(corner)
            value = found.get(f"{case}_recovery_ms")
            shown = number(value, 1)
            if value is not None and case == "pulse" and limit is not None and value > limit:
                shown += " (missed)"
                misses.append(f"{label} at {corner}: {value:.1f} ms against at most {limit:g} ms.")
            if failure:
                shown = "failed"
                misses.append(f"{label} at {corner}: {failure}.")
            rows.append([label, corner, shown, number(found.get(f"{case}_excursion_mv"), 2),
                         number(found.get(f"{case}_shift_mv"), 3), number(found.get(f"{case}_in_p_peak_v"), 3),
                         number(cpu_seconds(found), 0) if found else "failed"])
    text += table(["Case", "Corner", "Recovery (ms)", "Excursion (mV)", "Shift (mV)", "in_p peak (V)",
                   "CPU (s)"], rows)
    return with_misses(text, misses)


# Mismatch at the corners

MISMATCH_CORNERS = ["ss_cold", "ff_hot"]
FIXED_SEEDS = 8
LARGEST_SEEDS = 3
# the rest of the trimmed-offset budget besides the rounding of the held code
COMPARATOR_MV = 0.3
SETTLING_MV = 0.2
RIPPLE_MV = 0.1


def untrimmed_offsets(run):
    """Untrimmed offset of every seed that ran, by seed number."""
    offsets = {}
    for case in run.cases():
        value = run.figures(case).get("untrimmed_mv")
        if value is not None and not run.failure(case):
            offsets[sample_number(case)] = value
    return offsets


def dac_step(run, corner):
    """The DAC step and the half step in mV, from the lpf_gain run at the corner."""
    found = run.figures(corner)
    if run.failure(corner) or "lsb_mv" not in found or "half_mv" not in found:
        raise ValueError(f"no DAC step at {corner} in {run.folder}")
    return found["lsb_mv"], found["half_mv"]


def half_step_distance(offset_mv, step_mv):
    """How far an offset lies, in steps, from the middle between two whole steps: 0 is exactly half
    a step from the nearest code, 0.5 is on a code."""
    if step_mv <= 0:
        raise ValueError(f"DAC step {step_mv} mV")
    steps = abs(offset_mv) / step_mv
    return abs(steps - math.floor(steps) - 0.5)


def picked_seeds(offsets, step_mv):
    """Seeds 1 to 8, the three largest untrimmed offsets, and the seed nearest half a step.

    Returns the sorted seeds and, for each seed, why it was picked.
    """
    if len(offsets) < FIXED_SEEDS + LARGEST_SEEDS:
        raise ValueError(f"only {len(offsets)} untrimmed seeds ran")
    # a fixed seed whose untrimmed run failed is listed among the untrimmed failures, not here
    reasons = {seed: ["one of seeds 1 to 8"] for seed in range(1, FIXED_SEEDS + 1) if seed in offsets}
    for seed in sorted(offsets, key=lambda seed: (-abs(offsets[seed]), seed))[:LARGEST_SEEDS]:
        reasons.setdefault(seed, []).append("among the three largest untrimmed offsets")
    near = min(sorted(offsets), key=lambda seed: half_step_distance(offsets[seed], step_mv))
    reasons.setdefault(near, []).append("nearest half a step")
    return sorted(reasons), reasons


def mismatch_corners(build):
    runs = []
    for corner in MISMATCH_CORNERS:
        runs += [Run(build / f"untrimmed_{corner}", "offset_untrimmed"), Run(build / f"held_{corner}", "offset_held")]
    runs += [Run(build / f"step_{corner}", "lpf_gain") for corner in ["tt"] + MISMATCH_CORNERS]
    comment, ran = generated("make mismatch", runs)
    limit = next(row["max"] for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == "offset_mismatch")
    misses = []
    text = comment + heading("Offset over mismatch at the slow and fast corners", "=")
    text += ("The DAC step is smallest at ss_cold and largest at ff_hot, so the trim is proven there with "
             "seeds as well as at tt. Every run has the modulation off, 10 uA of photodiode DC and the "
             "gain code of the process. The untrimmed runs cover signoff's seeds 1 to 32. The trim then "
             "runs on seeds 1 to 8, on the three seeds with the largest untrimmed offset at that corner, "
             "and on the seed whose untrimmed offset lies nearest half a DAC step from a code, where the "
             "held code is furthest from the offset. " + ran + "\n\n")

    budget, worst_held = [], {}
    for corner in MISMATCH_CORNERS:
        untrimmed = Run(build / f"untrimmed_{corner}", "offset_untrimmed")
        step_run = Run(build / f"step_{corner}", "lpf_gain")
        held = Run(build / f"held_{corner}", "offset_held")
        text += heading(corner, "-")
        try:
            step, half = dac_step(step_run, corner)
        except ValueError as error:
            step = half = None
            misses.append(f"{corner}: {error}.")
        offsets = untrimmed_offsets(untrimmed)
        failed = [sample_number(case) for case in untrimmed.cases() if sample_number(case) not in offsets]
        for seed in failed:
            misses.append(f"{corner}, untrimmed seed {seed}: the run failed "
                          f"({untrimmed.failure(f'{corner}_sample_{seed}') or 'no untrimmed_mv in its log'}).")
        if step is not None:
            text += (f"lpf_gain gives a DAC step of {step:.3f} mV and a half step of {half:.3f} mV, so the "
                     f"trim can null about plus or minus {16 * step:.1f} mV.\n\n")
        if offsets:
            values = list(offsets.values())
            text += table(["Quantity", "Value"], [
                ["Seeds run", f"{len(offsets) + len(failed)}"], ["Seeds that failed", f"{len(failed)}"],
                ["Least (mV)", f"{min(values):.3f}"], ["Greatest (mV)", f"{max(values):.3f}"],
                ["Mean (mV)", f"{statistics.fmean(values):.3f}"],
                ["Standard deviation (mV)", f"{statistics.stdev(values):.3f}" if len(values) > 1 else "n/a"],
                ["CPU time of the untrimmed runs (s)",
                 f"{sum(cpu_seconds(untrimmed.figures(c)) for c in untrimmed.cases()):.0f}"]])
            text += "\n"
            for value in values:
                if step is not None and abs(value) > 16 * step:
                    misses.append(f"{corner}: an untrimmed offset of {value:.2f} mV lies outside the trim range.")
        else:
            text += "The untrimmed runs did not run.\n\n"
            misses.append(f"{corner}: no untrimmed run.")
        try:
            seeds, reasons = picked_seeds(offsets, step) if step is not None else ([], {})
        except ValueError as error:
            seeds, reasons = [], {}
            misses.append(f"{corner}: no seeds picked ({error}).")

        rows, worst = [], None
        for seed in seeds:
            case = f"{corner}_sample_{seed}"
            found = held.figures(case)
            failure = held.failure(case)
            names = ["offset_code", "trimmed_signed_mv", "held_100hz_mv", "held_1000hz_mv", "held_2000hz_mv"]
            steps_from_code = (f"{0.5 - half_step_distance(offsets[seed], step):.2f}" if step is not None else "")
            lead = [seed, f"{offsets[seed]:.3f}", steps_from_code, "; ".join(reasons[seed])]
            if case not in held.cases() or found.get("seed_chosen") == 0:
                rows.append(lead + ["not run"] * 6 + [""])
                misses.append(f"{corner}, seed {seed}: picked, but not trimmed in this build.")
                continue
            if failure or any(name not in found for name in names):
                rows.append(lead + ["failed"] * 5 + ["failed", ""])
                misses.append(f"{corner}, held code, seed {seed}: the run failed "
                              f"({failure or 'figures missing from its log'}).")
                continue
            seed_worst = max(abs(found[name]) for name in names[1:])
            worst = seed_worst if worst is None else max(worst, seed_worst)
            if seed_worst > limit:
                misses.append(f"{corner}, held code, seed {seed}: {seed_worst:.3f} mV against {limit:g} mV.")
            rows.append(lead + [f"{found['offset_code']:.0f}"] + [f"{found[name]:.3f}" for name in names[1:]]
                        + ["met" if seed_worst <= limit else "missed", f"{cpu_seconds(found):.0f}"])
        if rows:
            text += table(["Seed", "Untrimmed (mV)", "Steps from a code", "Picked as", "Code", "Trim deck (mV)",
                           "Held, 100 Hz (mV)", "Held, 1 kHz (mV)", "Held, 2 kHz (mV)", "2 mV", "CPU (s)"], rows)
            text += "\n"
        else:
            text += "The trims did not run.\n\n"
            misses.append(f"{corner}: no trim.")
        worst_held[corner] = worst

    # tt takes its worst from the tt trims of make mismatch, where they ran into this build
    tt_held = Run(build / "held", "offset_held")
    tt_values = [max(abs(found[name]) for name in ("trimmed_signed_mv", "held_100hz_mv", "held_2000hz_mv"))
                 for found in map(tt_held.figures, tt_held.cases())
                 if all(name in found for name in ("trimmed_signed_mv", "held_100hz_mv", "held_2000hz_mv"))]
    worst_held["tt"] = max(tt_values) if tt_values else None
    for corner in ["tt"] + MISMATCH_CORNERS:
        try:
            step, half = dac_step(Run(build / f"step_{corner}", "lpf_gain"), corner)
        except ValueError as error:
            misses.append(f"Budget at {corner}: {error}.")
            continue
        rounding = max(half, step - half)
        total = rounding + COMPARATOR_MV + SETTLING_MV + RIPPLE_MV
        budget.append([corner, f"{step:.3f}", f"{half:.3f}", f"{rounding:.3f}", f"{total:.2f}",
                       f"{limit - total:.2f}", number(worst_held[corner]) if worst_held[corner] is not None
                       else "not run"])

    text += heading("Offset budget", "-")
    text += ("With the half step on during the search, the held code leaves the offset between minus the "
             "half step and the step less the half step, so the rounding term is the larger of the two. "
             f"The comparator ({COMPARATOR_MV:g} mV, three times its offset sigma), the filter's settling "
             f"at each decision ({SETTLING_MV:g} mV) and the ripple at the latch ({RIPPLE_MV:g} mV) add to "
             f"it. The limit is the specification's {limit:g} mV trimmed offset.\n\n")
    if budget:
        text += table(["Corner", "Step (mV)", "Half step (mV)", "Rounding (mV)", "Budget (mV)", "Margin (mV)",
                       "Worst held (mV)"], budget)
    else:
        text += "No step was measured.\n"
    return with_misses(text, misses)


def seeds(build, corner):
    """The comma-separated seeds that make mismatch trims at a corner."""
    step, _ = dac_step(Run(build / f"step_{corner}", "lpf_gain"), corner)
    chosen, _ = picked_seeds(untrimmed_offsets(Run(build / f"untrimmed_{corner}", "offset_untrimmed")), step)
    return ",".join(str(seed) for seed in chosen)


def wrap(text, width=100):
    """Fill the prose paragraphs, list items and comments of a generated page; tables stay as they are."""
    blocks = []
    for block in text.split("\n\n"):
        lines = block.split("\n")
        if all(line.startswith("- ") for line in lines if line):
            block = "\n".join(textwrap.fill(line, width, subsequent_indent="  ") for line in lines)
        elif len(lines) == 1 and lines[0].startswith(".. "):
            block = textwrap.fill(lines[0], width, subsequent_indent="   ")
        elif len(lines) == 1:
            block = textwrap.fill(lines[0], width)
        blocks.append(block)
    return "\n\n".join(blocks)


def sample_number(case):
    match = re.search(r"_sample_(\d+)$", case)
    return int(match.group(1)) if match else 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("target", choices=["crossings", "powerup", "mismatch", "mismatch-corners", "recovery",
                                           "seeds"])
    parser.add_argument("corner", nargs="?", help="with seeds: the corner whose trimmed seeds to print")
    parser.add_argument("--build", type=Path, help="the runs' folder (default build/TARGET)")
    arguments = parser.parse_args()
    if arguments.target == "seeds":
        if arguments.corner not in MISMATCH_CORNERS:
            parser.error(f"seeds takes one of {', '.join(MISMATCH_CORNERS)}")
        print(seeds(arguments.build or ROOT / "build" / "mismatch", arguments.corner))
        return 0
    folder = "mismatch" if arguments.target == "mismatch-corners" else arguments.target
    build = arguments.build or ROOT / "build" / folder
    pages = {"crossings": crossings, "powerup": powerup, "mismatch": mismatch, "mismatch-corners": mismatch_corners,
             "recovery": recovery}
    text, misses = pages[arguments.target](build)
    out = ROOT / "doc" / f"{arguments.target.replace('-', '_')}.rst"
    out.write_text(wrap(text))
    print(f"wrote {out.relative_to(ROOT)}: {len(misses)} misses or failures")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
