#!/usr/bin/env python3
"""Datasheet tables of dewprobe from a sign-off run and, for later benches, signoff sim runs."""

import argparse
import csv
import hashlib
import itertools
import json
import math
import os
import re
import statistics
import subprocess
import sys
import tomllib
from datetime import datetime, timezone

CONFIGS = ["signoff/dewprobe.toml", "signoff/dewprobe_buffer.toml"]
VALUE_HEADER = ["row", "where", "value", "unit", "netlist"]
READS_PER_MS = [1, 10, 100]

# Command benches and what they simulate; a bench missing here stops the script.
COMMAND_SOURCES = {
    "logic": "RTL",
    "headroom": "schematic",
    "model": "model",
    "model_intervals": "model",
    "model_params": "extracted buffer",
    "flow": "OpenROAD layout",
}

# Quiet bench rows, with the figure and unit that each must carry
QUIET_ROWS = {
    "quiet_charge": ("quiet.charge_pc", "pC"),
    "quiet_pin_wake": ("quiet.pin_wake_mv", "mV"),
    "quiet_pin_pad": ("quiet.pin_pad_mv", "mV"),
    "quiet_pin_shutdown": ("quiet.pin_shutdown_mv", "mV"),
    "quiet_unselected": ("quiet.unselected_mv", "mV"),
}
QUIET_KEYS = ("pad_start", "vin")
PAD_STARTS = {0.0: "pad from vss", 1.0: "pad from vdd"}


class DatasheetError(Exception):
    pass


def fail(message):
    raise DatasheetError(message)


# Where a run's sources are read from

class GitTree:
    def __init__(self, root, commit):
        self.root = root
        self.commit = commit

    def read(self, path):
        result = subprocess.run(["git", "-C", self.root, "show", f"{self.commit}:{path}"],
                                capture_output=True)
        if result.returncode != 0:
            return None
        return result.stdout


class FolderTree:
    def __init__(self, folder):
        self.folder = folder

    def read(self, path):
        full = os.path.join(self.folder, path)
        if not os.path.isfile(full):
            return None
        with open(full, "rb") as handle:
            return handle.read()


def git(folder, *arguments):
    result = subprocess.run(["git", "-C", folder, *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"git {' '.join(arguments)} in {folder}: {result.stderr.strip()}")
    return result.stdout.strip()


# Configuration of a run, as it stood at the run's commit

def load_toml(tree, path):
    data = tree.read(path)
    if data is None:
        fail(f"{path} is not in the run's sources")
    try:
        return tomllib.loads(data.decode())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        fail(f"{path}: {error}")


def load_config(tree, path):
    config = load_toml(tree, path)
    included = config.get("include", [])
    if isinstance(included, str):
        included = [included]
    merged = {"corner": [], "spec": [], "bench": [], "cell": []}
    for part in [config] + [load_toml(tree, name) for name in included]:
        for key in merged:
            merged[key].extend(part.get(key, []))
    merged["specs"] = {spec["name"]: spec for spec in merged["spec"]}
    merged["benches"] = {bench["name"]: bench for bench in merged["bench"]}
    merged["corner_names"] = [corner["name"] for corner in merged["corner"]]
    if not merged["corner_names"]:
        fail(f"{path} names no corner")
    return merged


# Run folders

def read_report(folder):
    path = os.path.join(folder, "report.json")
    if not os.path.isfile(path):
        fail(f"no report {path}")
    try:
        with open(path) as handle:
            report = json.load(handle)
        items = report["checks"]["spec"]["items"]
        report["inputs"], report["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        fail(f"{path} is not a sign-off report: {error}")
    return report, items


def read_values(folder, corner_names):
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(path):
        fail(f"no values file {path}")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUE_HEADER:
            fail(f"{path}: header {header}, not {VALUE_HEADER}")
        values = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(VALUE_HEADER):
                fail(f"{path} line {number}: {len(fields)} fields")
            row, where, text, unit, netlist = fields
            try:
                value = float(text)
            except ValueError:
                fail(f"{path} line {number}: value '{text}' is not a number")
            if not math.isfinite(value):
                fail(f"{path} line {number}: value {text}")
            corner, condition = split_where(where, corner_names, f"{path} line {number}")
            values.append({"row": row, "corner": corner, "condition": condition,
                           "value": value, "unit": unit, "netlist": netlist})
    if not values:
        fail(f"{path} holds no figures")
    return values


def split_where(where, corner_names, place):
    match = re.match(r"^([A-Za-z0-9_]+)(.*)$", where)
    if not match or match.group(1) not in corner_names:
        fail(f"{place}: '{where}' starts with no corner of the configuration")
    return match.group(1), match.group(2).strip(" ,")


def verify_inputs(tree, label, inputs):
    checked = 0
    for name, digest in sorted(inputs.items()):
        path = os.path.normpath(name)
        if path.startswith("build" + os.sep):
            continue
        data = tree.read(path)
        if data is None:
            fail(f"{label}: input {path} is not in {tree_name(tree)}")
        if hashlib.sha256(data).hexdigest() != digest:
            fail(f"{label}: input {path} differs from {tree_name(tree)}, so the run was not made from it")
        checked += 1
    if checked == 0:
        fail(f"{label}: the report lists no source input to check the commit by")
    return checked


def tree_name(tree):
    if isinstance(tree, GitTree):
        return f"commit {tree.commit[:7]}"
    return tree.folder


def file_date(path):
    stamp = datetime.fromtimestamp(os.path.getmtime(path), tz=timezone.utc)
    return stamp.strftime("%Y-%m-%d")


class SignoffRun:
    """A folder of `signoff run` reports, one subfolder per configuration."""

    def __init__(self, folder, configs, commit=None, date=None, tree_folder=None):
        self.folder = folder
        self.label = "A"
        if tree_folder:
            if not commit or not date:
                fail("a run read against a source folder needs its commit and date given")
            self.tree = FolderTree(tree_folder)
            self.commit = commit
        else:
            root = git(folder, "rev-parse", "--show-toplevel")
            self.commit = git(root, "rev-parse", "--verify", (commit or "HEAD") + "^{commit}")
            self.tree = GitTree(root, self.commit)
        self.configs = {}
        for path in configs:
            name = os.path.splitext(os.path.basename(path))[0]
            config_folder = os.path.join(folder, name)
            config = load_config(self.tree, path)
            report, items = read_report(config_folder)
            verify_inputs(self.tree, f"run {config_folder}", report["inputs"])
            values = read_values(config_folder, config["corner_names"])
            self.configs[name] = {"path": path, "config": config, "report": report,
                                  "items": items, "values": values, "folder": config_folder}
        first = os.path.join(folder, next(iter(self.configs)), ".signoff")
        if date:
            self.date = date
        elif os.path.exists(first):
            self.date = file_date(first)
        else:
            fail(f"no start mark {first}; give the run's date")

    def describe(self):
        verdicts = ", ".join(f"{name} {entry['report']['verdict']}"
                             for name, entry in self.configs.items())
        configs = " and ".join(entry["path"] for entry in self.configs.values())
        return f"sign-off run (``signoff run`` on {configs}; verdicts {verdicts})"

    def spec_folder(self):
        return os.path.join(self.folder, "dewprobe", "spec")

    def main_config(self):
        return next(iter(self.configs.values()))["config"]

    def main_values(self):
        return next(iter(self.configs.values()))["values"]


def read_stamp(folder, maker):
    """The commit, date and command of a run folder's run.txt, which maker writes."""
    path = os.path.join(folder, "run.txt")
    if not os.path.isfile(path):
        fail(f"no stamp {path}; {maker} writes it")
    fields = {}
    with open(path) as handle:
        for line in handle:
            key, _, text = line.strip().partition(" ")
            fields[key] = text.strip()
    for key in ("commit", "date", "command"):
        if not fields.get(key):
            fail(f"{path}: no {key}")
    return fields


class SimRun:
    """A `signoff sim` folder with the run.txt stamp that make datasheet-figures writes."""

    def __init__(self, folder, label, config_path, tree=None):
        self.folder = folder
        self.label = label
        fields = read_stamp(folder, "make datasheet-figures")
        self.commit = fields["commit"]
        self.date = fields["date"]
        self.command = fields["command"]
        self.config_path = config_path
        self.tree = tree
        self.config = None

    def describe(self):
        return f"``{self.command}``"

    def spec_folder(self):
        return os.path.join(self.folder, "spec")

    def main_config(self):
        """The configuration at the run's own commit, read only when a figure needs it."""
        if self.config is None:
            if self.tree is None:
                root = git(self.folder, "rev-parse", "--show-toplevel")
                self.tree = GitTree(root, git(root, "rev-parse", "--verify",
                                              self.commit + "^{commit}"))
            self.config = load_config(self.tree, self.config_path)
        return self.config

    def main_values(self):
        """The run's values file, or None for a run that wrote none."""
        if not os.path.isfile(os.path.join(self.folder, "spec", "values.csv")):
            return None
        return read_values(self.folder, self.main_config()["corner_names"])


# Bench logs

def log_figure(path, name):
    """One printed figure of a run log; None when the log or the figure is missing."""
    if not os.path.isfile(path):
        return None
    found = []
    with open(path, errors="replace") as handle:
        for line in handle:
            match = re.match(r"^([a-z_][a-z0-9_]*) = (.*)$", line.strip())
            if match and match.group(1) == name:
                found.append(match.group(2).strip())
    if not found:
        return None
    if len(found) > 1:
        fail(f"{path}: {name} printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        fail(f"{path}: {name} = '{found[0]}' is not a number")
    if not math.isfinite(value):
        fail(f"{path}: {name} = {found[0]}")
    return value


def bench_source(spec_folder, bench, config):
    """What a bench simulated: the command bench's kind, or what its runs' cells were."""
    definition = config["benches"].get(bench)
    if definition is None:
        fail(f"no bench {bench} in the configuration")
    if "command" in definition:
        if bench not in COMMAND_SOURCES:
            fail(f"command bench {bench} has no entry in COMMAND_SOURCES")
        return COMMAND_SOURCES[bench]
    return cells_source(os.path.join(spec_folder, bench))


def cells_source(folder):
    """Extracted or schematic, from the cells that signoff handed to a bench's runs."""
    extracted = set()
    cells = 0
    if os.path.isdir(folder):
        for point in sorted(os.listdir(folder)):
            path = os.path.join(folder, point, "cells.spice")
            if not os.path.isfile(path):
                continue
            with open(path, errors="replace") as handle:
                for line in handle:
                    if line.startswith("* The cells"):
                        continue
                    match = re.match(r"^\* (\S+?)(, extracted by \S+)?$", line.strip())
                    if match:
                        cells += 1
                        if match.group(2):
                            extracted.add(match.group(1))
    if cells == 0:
        fail(f"no cells in the runs of {folder}")
    if extracted:
        return "extracted " + ", ".join(sorted(name.replace("dewprobe_", "") for name in extracted))
    return "schematic"


# Formatting

def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def figure_text(value, spec):
    """A figure to four digits, or to six where four would round it onto a limit."""
    text = number(value)
    limits = [spec[key] for key in ("min", "max") if key in spec]
    if float(text) in limits and value not in limits:
        text = f"{value:.6g}"
    return text


def figure_span(values, spec):
    low, high = min(values), max(values)
    if low == high:
        return figure_text(low, spec)
    return f"{figure_text(low, spec)} to {figure_text(high, spec)}"


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}" if low != high else f"exactly {number(low)}"
    elif low is not None:
        text = f"at least {number(low)}"
    elif high is not None:
        text = f"at most {number(high)}"
    else:
        text = "none"
    if spec.get("statistic"):
        text += f" ({spec['statistic']}, {spec.get('samples', '?')} samples)"
    return text


def cell(text):
    text = str(text).replace("|", "/").replace("*", "\\*").replace("`", "'")
    return text if text else "\\"


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        for index, entry in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + entry)
    lines.append("")
    return lines


# Electrical table

def row_status(item, spec):
    status = item["status"]
    if status == "pass":
        text = "met"
    elif item.get("pending"):
        text = "pending: " + item["pending"]
    else:
        text = "missed: " + item.get("text", "")
    if spec.get("stretch"):
        text += " (stretch)"
    return text


def electrical_rows(run):
    """One entry for each row and condition of every configuration, in report order."""
    entries = []
    notes = []
    for name, entry in run.configs.items():
        config = entry["config"]
        corners = config["corner_names"]
        for item in entry["items"]:
            spec = config["specs"].get(item["name"])
            if spec is None:
                notes.append(f"{name}: the spec check's item ``{item['name']}`` ({item['status']}: "
                             f"{item.get('text', '')})")
                continue
            values = [value for value in entry["values"] if value["row"] == spec["name"]]
            status = row_status(item, spec)
            if not values:
                if item["status"] == "pass":
                    fail(f"{name}: row {spec['name']} passed with no figure in values.csv")
                entries.append({"config": name, "spec": spec, "condition": "", "by_corner": {},
                                "status": status, "source": "not in yet", "corners": corners})
                continue
            bench = spec["figure"].split(".")[0]
            source = bench_source(os.path.join(entry["folder"], "spec"), bench, config)
            units = {value["unit"] for value in values}
            if spec.get("unit", "") not in units or len(units) > 1:
                fail(f"{name}: row {spec['name']} has units {sorted(units)} against "
                     f"'{spec.get('unit', '')}'")
            conditions = []
            for value in values:
                if value["condition"] not in conditions:
                    conditions.append(value["condition"])
            for condition in conditions:
                by_corner = {}
                for value in values:
                    if value["condition"] == condition:
                        by_corner.setdefault(value["corner"], []).append(value["value"])
                entries.append({"config": name, "spec": spec, "condition": condition,
                                "by_corner": by_corner, "status": status, "source": source,
                                "corners": corners})
    return entries, notes


def extreme(by_corner, corners, pick):
    """The smallest or largest figure and the first corner, in corner order, that gives it."""
    candidates = [(pick(by_corner[corner]), corner) for corner in corners if corner in by_corner]
    value = pick(candidate[0] for candidate in candidates)
    return next(candidate for candidate in candidates if candidate[0] == value)


def row_name(run, entry):
    """A row's name, led by its configuration after the first one."""
    if entry["config"] == next(iter(run.configs)):
        return entry["spec"]["name"]
    return f"{entry['config']}: {entry['spec']['name']}"


def electrical_table(run, entries):
    rows = []
    for entry in entries:
        spec = entry["spec"]
        label = f"``{row_name(run, entry)}``: {cell(spec.get('about', ''))}"
        condition = cell(entry["condition"])
        if not entry["by_corner"]:
            rows.append([label, condition, cell(limit_text(spec)), "\\", "\\", "\\",
                         cell(spec.get("unit", "")), entry["source"], run.label,
                         cell(entry["status"])])
            continue
        low = extreme(entry["by_corner"], entry["corners"], min)
        high = extreme(entry["by_corner"], entry["corners"], max)
        typical = entry["by_corner"].get("tt")
        rows.append([label, condition, cell(limit_text(spec)),
                     f"{figure_text(low[0], spec)} ({low[1]})",
                     figure_span(typical, spec) if typical else "not run at tt",
                     f"{figure_text(high[0], spec)} ({high[1]})",
                     cell(spec.get("unit", "")), entry["source"], run.label,
                     cell(entry["status"])])
    return list_table(["Row", "Condition", "Limit", "Minimum", "Typical (tt)", "Maximum", "Unit",
                       "Netlist", "Run", "Status"], rows, [30, 10, 10, 9, 8, 9, 5, 8, 4, 12])


def corner_table(run, entries):
    corners = entries[0]["corners"]
    rows = []
    for entry in entries:
        if not entry["by_corner"]:
            continue
        spec = entry["spec"]
        row = [f"``{row_name(run, entry)}``", cell(entry["condition"])]
        for corner in corners:
            values = entry["by_corner"].get(corner)
            row.append(figure_span(values, spec) if values else "\\")
        row += [cell(spec.get("unit", "")), run.label]
        rows.append(row)
    return list_table(["Row", "Condition"] + corners + ["Unit", "Run"], rows)


def fewer_corners(run, entries):
    lines = []
    seen = set()
    for entry in entries:
        spec = entry["spec"]
        if "corners" in spec and row_name(run, entry) not in seen:
            seen.add(row_name(run, entry))
            lines.append(f"- ``{row_name(run, entry)}``, {', '.join(spec['corners'])} only: "
                         f"{cell(spec.get('reason', 'no reason given'))}")
    return lines


def layout_checks(run):
    rows = []
    for name, entry in run.configs.items():
        checks = entry["report"]["checks"]
        for check in ("drc", "lvs", "pex"):
            if check not in checks:
                continue
            for item in checks[check]["items"]:
                rows.append([check.upper() if check != "pex" else "extraction", item["name"],
                             item["status"], cell(item.get("text", "")), run.label])
            for figure, data in checks[check].get("figures", {}).items():
                rows.append([check.upper() if check != "pex" else "extraction", figure, "figure",
                             number(data["value"]), run.label])
    if not rows:
        return []
    return list_table(["Check", "Cell or figure", "Status", "Result", "Run"], rows)


def corners_table(run):
    config = next(iter(run.configs.values()))["config"]
    rows = []
    for corner in config["corner"]:
        passives = corner.get("res", "typical")
        if corner.get("cap", passives) != passives:
            passives = f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
        rows.append([corner["name"], corner["process"], number(float(corner["vdd"])),
                     number(float(corner["temp"])), passives])
    return list_table(["Corner", "Process", "vdd (V)", "Temperature (C)",
                       "Resistors and capacitors"], rows)


def runs_table(runs):
    rows = [[run.label, run.describe(), f"``{run.commit[:7]}``", run.date] for run in runs]
    return list_table(["Run", "What was run", "Commit", "Date"], rows, [5, 70, 10, 15])


# Figures beyond the rows

def per_corner(run, bench, figure, corners):
    """The figure at each corner from one run; None when the run lacks it at any corner."""
    found = {}
    for corner in corners:
        value = log_figure(os.path.join(run.spec_folder(), bench, corner, "run.log"), figure)
        if value is None:
            return None
        found[corner] = value
    return found


def samples(run, bench, figure, corner):
    folder = os.path.join(run.spec_folder(), bench)
    if not os.path.isdir(folder):
        return None
    points = [point for point in os.listdir(folder)
              if re.fullmatch(re.escape(corner) + r"_sample_\d+", point)]
    if not points:
        return None
    values = []
    for point in sorted(points, key=lambda point: int(point.rsplit("_", 1)[1])):
        value = log_figure(os.path.join(folder, point, "run.log"), figure)
        if value is None:
            fail(f"{os.path.join(folder, point, 'run.log')}: no {figure}")
        values.append(value)
    if len(values) < 2:
        fail(f"{folder}: {len(values)} sample at {corner}")
    return values


def first_run(runs, fetch, what):
    for run in runs:
        result = fetch(run)
        if result is not None:
            return run, result
    fail(f"no run holds {what}; give a later run with --figures")


def worst_corner(found, key):
    corner = max(found, key=lambda name: (key(found[name]), name))
    return corner, found[corner]


class FigureTable:
    def __init__(self, config):
        self.rows = []
        self.config = config

    def add(self, what, condition, run, found, unit, pick, bench):
        typical = found.get("tt")
        if typical is None:
            fail(f"{what}: no value at tt in run {run.label}")
        corner, worst = worst_corner(found, pick)
        source = bench_source(run.spec_folder(), bench, self.config)
        self.rows.append([what, condition, number(typical), f"{number(worst)} ({corner})", unit,
                          source, run.label])


def further_figures(runs, config):
    corners = config["corner_names"]
    vdd = {corner["name"]: float(corner["vdd"]) for corner in config["corner"]}
    table = FigureTable(config)
    lines = []

    run, charge = first_run(runs, lambda run: per_corner(run, "read", "read_charge_pc", corners),
                            "read_charge_pc of the read bench at every corner")
    table.add("Charge drawn from the watched node by one whole-circuit read",
              "read bench, largest magnitude of three reads", run, charge, "pC", abs, "read")

    run, energy = first_run(runs, lambda run: per_corner(run, "read", "read_energy_nj", corners),
                            "read_energy_nj of the read bench at every corner")
    table.add("Energy of one read from vdd, above the sleep floor",
              "read bench, largest of three reads", run, energy, "nJ", abs, "read")

    def sleep_and_energy(run):
        sleep = per_corner(run, "sleep", "idd_na", corners)
        energy = per_corner(run, "read", "read_energy_nj", corners)
        return None if sleep is None or energy is None else (sleep, energy)

    run, (sleep, energy) = first_run(runs, sleep_and_energy,
                                     "idd_na of the sleep bench and read_energy_nj at every corner")
    table.add("Sleep current", "sleep bench", run, sleep, "nA", abs, "sleep")
    for reads in READS_PER_MS:
        average = {corner: sleep[corner] * 1e-3 + reads * energy[corner] / vdd[corner]
                   for corner in corners}
        table.add(f"Average supply current, {reads} read{'s' if reads > 1 else ''} per ms",
                  "from the sleep current and the energy of a read", run, average, "uA", abs,
                  "read")
    lines += list_table(["Figure", "Condition", "Typical (tt)", "Worst", "Unit", "Netlist", "Run"],
                        table.rows, [30, 25, 10, 12, 5, 10, 4])

    run, (quiet, cases, quiet_config) = first_run(
        runs, quiet_figures, "the quiet bench's rows (" + ", ".join(QUIET_ROWS) + ")")
    lines += [f"Quiet read, from the quiet bench: one read of the core at every corner in each of "
              f"{len(cases)} cases of input and pad start. Each figure is the largest magnitude, "
              f"signed, with the case that gave it:", ""]
    lines += list_table(["Figure", "Condition", "Typical (tt)", "Worst", "Unit", "Netlist", "Run"],
                        quiet_rows(run, quiet, cases, quiet_config), [30, 25, 12, 16, 5, 10, 4])

    # error over mismatch at the corners with samples
    def error_samples(run):
        found = {}
        for corner in corners:
            largest = samples(run, "error", "err_mv", corner)
            if largest is None:
                continue
            found[corner] = {"err_low_mv": samples(run, "error", "err_low_mv", corner),
                             "err_high_mv": samples(run, "error", "err_high_mv", corner),
                             "err_mv": largest}
        return found if "tt" in found else None

    run, errors = first_run(runs, error_samples, "error bench samples at tt")

    def bounds(values):
        mean = statistics.mean(values)
        sigma = statistics.stdev(values)
        return mean, sigma, mean - 3 * sigma, mean + 3 * sigma

    worst = max(errors, key=lambda corner: (max(abs(bound) for bound in
                                                bounds(errors[corner]["err_mv"])[2:]), corner))
    source = bench_source(run.spec_folder(), "error", config)
    rows = []
    for corner in dict.fromkeys(["tt", worst]):
        for figure, label in (("err_low_mv", "0.7 V"), ("err_high_mv", "1.2 V"),
                              ("err_mv", "largest over 0.7 to 1.2 V")):
            values = errors[corner][figure]
            mean, sigma, low, high = bounds(values)
            rows.append([label, corner, str(len(values)), number(mean), number(sigma), number(low),
                         number(high), source, run.label])
    lines += ["Input-to-pad error over mismatch (mV), at tt and at the corner of the largest "
              f"three-sigma bound among those run with samples ({', '.join(errors)}):", ""]
    lines += list_table(["Input", "Corner", "Samples", "Mean", "Sigma", "Mean - 3 sigma",
                         "Mean + 3 sigma", "Netlist", "Run"], rows)
    return lines


# Quiet read

def case_text(case):
    values = dict(case)
    return f"{number(values['vin'])} V, {PAD_STARTS[values['pad_start']]}"


def condition_value(text, place):
    try:
        value = float(text)
    except ValueError:
        fail(f"{place}: '{text}' is not a number")
    if not math.isfinite(value):
        fail(f"{place}: {text}")
    return value


def expected_cases(spec, place):
    """The cases of a quiet row's at table, pad start first, in the table's order."""
    table = spec.get("at")
    if not isinstance(table, dict) or sorted(table) != sorted(QUIET_KEYS):
        fail(f"{place}: at is {table}, not a table of {' and '.join(QUIET_KEYS)}")
    lists = []
    for key in QUIET_KEYS:
        entries = table[key] if isinstance(table[key], list) else [table[key]]
        lists.append([(key, condition_value(str(entry), f"{place}, {key}")) for entry in entries])
    cases = [tuple(case) for case in itertools.product(*lists)]
    for case in cases:
        if dict(case)["pad_start"] not in PAD_STARTS:
            fail(f"{place}: pad_start {dict(case)['pad_start']} is neither 0 nor 1")
    return cases


def parse_case(condition, place):
    pairs = {}
    for token in condition.split():
        match = re.fullmatch(r"([a-z_]+)=(\S+)", token)
        if not match or match.group(1) in pairs:
            fail(f"{place}: condition '{condition}' is not {' and '.join(QUIET_KEYS)}")
        pairs[match.group(1)] = condition_value(match.group(2), place)
    if sorted(pairs) != sorted(QUIET_KEYS):
        fail(f"{place}: condition '{condition}' is not {' and '.join(QUIET_KEYS)}")
    return tuple((key, pairs[key]) for key in QUIET_KEYS)


def quiet_figures(run):
    """Every quiet row at every corner and case of one run; None when the run holds none."""
    values = run.main_values()
    if values is None or not any(value["row"] in QUIET_ROWS for value in values):
        return None
    config = run.main_config()
    if "tt" not in config["corner_names"]:
        fail(f"run {run.label}: no corner tt")
    found = {}
    cases = None
    for row, (figure, unit) in QUIET_ROWS.items():
        place = f"run {run.label}, row {row}"
        spec = config["specs"].get(row)
        if spec is None:
            fail(f"{place}: not in the run's configuration")
        if spec.get("figure") != figure:
            fail(f"{place}: figure {spec.get('figure')}, not {figure}")
        row_cases = expected_cases(spec, place)
        if cases is not None and row_cases != cases:
            fail(f"{place}: other cases than {next(iter(QUIET_ROWS))}")
        cases = row_cases
        points = {}
        for value in values:
            if value["row"] != row:
                continue
            where = f"{place} at {value['corner']} {value['condition']}"
            if value["unit"] != unit:
                fail(f"{where}: unit '{value['unit']}', not {unit}")
            case = parse_case(value["condition"], where)
            if case not in cases:
                fail(f"{where}: a case outside the row's at table")
            if (value["corner"], case) in points:
                fail(f"{where}: figure given twice")
            points[(value["corner"], case)] = value["value"]
        for corner in config["corner_names"]:
            for case in cases:
                if (corner, case) not in points:
                    fail(f"{place}: no figure at {corner}, {case_text(case)}")
        found[row] = points
    return found, cases, config


def largest(points, keys):
    """The figure of largest magnitude and its key, the first in order among equals."""
    best = None
    for key in keys:
        if best is None or abs(points[key]) > abs(points[best]):
            best = key
    return points[best], best


def quiet_rows(run, quiet, cases, config):
    corners = config["corner_names"]
    source = bench_source(run.spec_folder(), "quiet", config)
    rows = []

    def add(what, condition, row, chosen, unit, scale=1):
        typical, (_, typical_case) = largest(quiet[row], [("tt", case) for case in chosen])
        worst, (corner, worst_case) = largest(quiet[row], [(corner, case) for corner in corners
                                                           for case in chosen])
        rows.append([what, condition, f"{number(typical * scale)} ({case_text(typical_case)})",
                     f"{number(worst * scale)} ({corner}, {case_text(worst_case)})", unit, source,
                     run.label])

    count = f"{len(cases)} cases"
    add("Charge drawn from the watched node by one quiet read", f"quiet bench, {count}",
        "quiet_charge", cases, "pC")
    add("Selected pin against its source at wake, bias_en to out_en", f"quiet bench, {count}",
        "quiet_pin_wake", cases, "mV")
    for start, label in PAD_STARTS.items():
        chosen = [case for case in cases if dict(case)["pad_start"] == start]
        add(f"Selected pin against its source while out_en connects the pad, {label}",
            f"quiet bench, {len(chosen)} inputs", "quiet_pin_pad", chosen, "mV")
    add("Selected pin against its source at shutdown, from the fall of out_en",
        f"quiet bench, {count}", "quiet_pin_shutdown", cases, "mV")
    add("Largest excursion of the seven unselected pins", f"quiet bench, {count}",
        "quiet_unselected", cases, "mV")

    # pC times reads per ms is nA
    for reads in READS_PER_MS:
        add(f"Current drawn from the watched node, {reads} read{'s' if reads > 1 else ''} per ms",
            "quiet read's charge times reads per second", "quiet_charge", cases, "nA", reads)
    return rows


# Output

def header(command, source_note):
    return [f".. Generated by scripts/datasheet_table.py ({command}) from {source_note}.",
            "   Do not edit; rerun the command.", ""]


def build(arguments):
    signoff_run = SignoffRun(arguments.run, arguments.configs, arguments.commit, arguments.date,
                             arguments.tree)
    runs = [signoff_run]
    sim_tree = FolderTree(arguments.tree) if arguments.tree else None
    for index, folder in enumerate(arguments.figures):
        runs.append(SimRun(folder, chr(ord("B") + index), arguments.configs[0], sim_tree))
    source_note = ", ".join(run.folder for run in runs)

    entries, notes = electrical_rows(signoff_run)
    table = header(arguments.command, source_note)
    table += runs_table(runs)
    table += ["Corners of the run:", ""] + corners_table(signoff_run)
    table += list(electrical_table(signoff_run, entries))
    extra = fewer_corners(run=signoff_run, entries=entries)
    if extra:
        table += ["Rows run at fewer corners:", ""] + extra + [""]
    if notes:
        table += ["Other items of the spec check:", ""] + [f"- {note}" for note in notes] + [""]
    table += ["Every row at every corner:", ""] + corner_table(signoff_run, entries)
    checks = layout_checks(signoff_run)
    if checks:
        table += ["Layout checks of the drawn buffer:", ""] + checks

    figures = header(arguments.command, source_note)
    figures += runs_table(runs)
    figures += further_figures(runs, signoff_run.main_config())
    return "\n".join(table).rstrip() + "\n", "\n".join(figures).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="sign-off run: build/signoff of a clone")
    parser.add_argument("--figures", action="append", default=[],
                        help="signoff sim folder for figures the sign-off run lacks")
    parser.add_argument("--configs", nargs="+", default=CONFIGS)
    parser.add_argument("--commit", help="the run's commit (default: HEAD of its clone)")
    parser.add_argument("--date", help="the run's date (default: its start mark)")
    parser.add_argument("--tree", help="read every run's sources from this folder instead of git")
    parser.add_argument("--command", default="scripts/datasheet_table.py")
    parser.add_argument("--table", required=True, help="output: electrical table")
    parser.add_argument("--further", required=True, help="output: figures beyond the rows")
    arguments = parser.parse_args()
    try:
        table, figures = build(arguments)
    except DatasheetError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    for path, text in ((arguments.table, table), (arguments.further, figures)):
        with open(path, "w") as handle:
            handle.write(text)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
