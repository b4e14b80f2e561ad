#!/usr/bin/env python3
"""Write doc/datasheet_table.rst from the folders that one `signoff run` leaves.

Run from the repository root after a whole sign-off run: python3 scripts/datasheet_table.py
"""

import argparse
import csv
import dataclasses
import hashlib
import json
import math
import pathlib
import re
import statistics
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "sigma_rail.toml"
OUTPUT = ROOT / "doc" / "datasheet_table.rst"
HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
# meas and print lines, with the plot prefix that print gives a vector of another plot
PRINTED = re.compile(r"\s*(?:[a-z]+\d+\.)?([A-Za-z_]\w*)\s*=\s*(\S*)")

# trim bench points: v_<VIN in mV>_<temperature>_<load> = volts
TRIM_POINT = re.compile(r"v_(\d+)_(m40|27|85)_(0ma|1ma|10ma)")
TRIM_TEMPS = {"m40": -40.0, "27": 27.0, "85": 85.0}
TRIM_LOADS = {"0ma": 0.0, "1ma": 1.0, "10ma": 10.0}
# the bench prints volts to 11 digits; its own regulation figures are checked against ours to this
AGREEMENT_MV = 0.01


class TableError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def read_config(path):
    """Corners and rows of a configuration with its included files, in the order signoff lists them."""
    data = tomllib.loads(path.read_text())
    includes = data.get("include", [])
    parts = [tomllib.loads((ROOT / name).read_text()) for name in ([includes] if isinstance(includes, str) else includes)]
    parts.append(data)
    corners = [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
               for part in parts for entry in part.get("corner", [])]
    rows = [{"name": row["name"], "about": row.get("about") or row["name"]} for part in parts for row in part.get("spec", [])]
    if not corners or not rows:
        raise TableError(f"{path} names no corners or no rows")
    return corners, rows


def typical_corner(corners):
    found = [corner for corner in corners if corner.process == "tt"]
    if len(found) != 1:
        raise TableError(f"the configuration has {len(found)} typical corners, not one")
    return found[0]


# Run folders and their logs

@dataclasses.dataclass
class Run:
    bench: str
    folder: pathlib.Path
    corner: Corner
    changes: tuple           # (name, value) of each condition that the folder's name sets
    labels: tuple            # the same as the folder's name writes them, "temp=-40"
    sample: int = None
    printed: dict = None

    @property
    def vdd(self):
        return dict(self.changes).get("vdd", self.corner.vdd)

    @property
    def temp(self):
        return dict(self.changes).get("temp", self.corner.temp)

    def point(self):
        return " ".join([self.corner.name, *self.labels])

    def where(self):
        return self.point() + (f" sample {self.sample}" if self.sample else "")

    @property
    def log(self):
        """A deck's output is run.log, a command's is command.log."""
        for name in ("run.log", "command.log"):
            if (self.folder / name).is_file():
                return self.folder / name
        raise TableError(f"missing {self.folder / 'run.log'} (or command.log)")

    def lines(self):
        if self.printed is None:
            self.printed = {}
            for line in self.log.read_text(errors="replace").splitlines():
                if found := PRINTED.match(line):
                    self.printed.setdefault(found[1].lower(), []).append(found[2])
        return self.printed

    def number(self, name):
        """The one value printed as 'name = number' in this run's log."""
        texts = self.lines().get(name)
        if not texts:
            raise TableError(f"{self.log}: no line '{name} = number'")
        values = set()
        for text in texts:
            if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
                raise TableError(f"{self.log}: '{name} = {text}' is not a finite number")
            values.add(float(text))
        if len(values) > 1:
            raise TableError(f"{self.log}: {name} is printed {len(texts)} times with different values")
        return values.pop()


def parse_folder(bench, folder, name, corners):
    """A run folder's name is its corner, then _NAME_VALUE for each condition, then _sample_N."""
    corner = max((corner for corner in corners if name == corner.name or name.startswith(corner.name + "_")),
                 key=lambda corner: len(corner.name), default=None)
    if corner is None:
        raise TableError(f"the run folder {name} starts with no corner of the configuration")
    words = name[len(corner.name):].split("_")[1:]
    sample = None
    if len(words) >= 2 and words[-2] == "sample":
        if not words[-1].isdigit():
            raise TableError(f"cannot read the run folder name {name}")
        sample, words = int(words[-1]), words[:-2]
    if len(words) % 2:
        raise TableError(f"cannot read the run folder name {name}")
    changes, labels = [], []
    for key, text in zip(words[::2], words[1::2]):
        if not re.fullmatch(r"[a-z]\w*", key) or not NUMBER.fullmatch(text):
            raise TableError(f"cannot read the run folder name {name}")
        changes.append((key, float(text)))
        labels.append(f"{key}={text}")
    return Run(bench, folder / name, corner, tuple(changes), tuple(labels), sample)


def read_runs(folder, bench, corners):
    place = folder / "spec" / bench
    if not place.is_dir():
        raise TableError(f"missing {place}: the run left no folders of bench {bench}")
    runs = []
    for path in sorted(entry for entry in place.iterdir() if entry.is_dir()):
        runs.append(parse_folder(bench, place, path.name, corners))
    if not runs:
        raise TableError(f"{place} holds no run folders")
    return runs


# Figures of one run, each as (number, detail, own conditions)

def printed(name):
    def figure(run):
        return [(run.number(name), "", {})]
    return figure


def trim_points(run):
    """VOUT at every supply, temperature and load of the trim bench, {(mV, C, mA): volts}, and the two supplies."""
    points = {}
    for name in run.lines():
        if found := TRIM_POINT.fullmatch(name):
            points[int(found[1]), TRIM_TEMPS[found[2]], TRIM_LOADS[found[3]]] = run.number(name)
    supplies = sorted({mv for mv, _, _ in points})
    if len(supplies) != 2:
        raise TableError(f"{run.log}: the trim points need two supplies, and there are {len(supplies)}")
    wanted = {(mv, temp, load) for mv in supplies for temp in TRIM_TEMPS.values() for load in TRIM_LOADS.values()}
    if missing := sorted(wanted - points.keys()):
        mv, temp, load = missing[0]
        raise TableError(f"{run.log}: {len(missing)} of the trim points are missing, "
                         f"first VIN {mv} mV, {temp:g} C, {load:g} mA")
    return points, supplies


def point_words(mv=None, temp=None, load=None):
    words = [f"VIN {mv / 1000:g} V" if mv is not None else "", f"{temp:g} C" if temp is not None else "",
             f"{load:g} mA" if load is not None else ""]
    return ", ".join(word for word in words if word)


def trim_vout(run):
    return [(volts, point_words(mv, temp, load), {"vdd": mv / 1000, "temp": temp, "load": load})
            for (mv, temp, load), volts in sorted(trim_points(run)[0].items())]


def agree(run, name, values):
    printed_mv = run.number(name)
    largest = max(abs(number) for number, _, _ in values)
    if abs(largest - printed_mv) > AGREEMENT_MV:
        raise TableError(f"{run.log}: {name} = {printed_mv:g}, but its points give {largest:g} mV")
    return values


def load_regulation(run):
    points, supplies = trim_points(run)
    values = [(1000 * (points[mv, temp, 0.0] - points[mv, temp, 10.0]), point_words(mv, temp), {"vdd": mv / 1000, "temp": temp})
              for mv in supplies for temp in TRIM_TEMPS.values()]
    return agree(run, "load_regulation_mv", values)


def line_regulation(run):
    points, (low, high) = trim_points(run)
    values = [(1000 * (points[high, temp, load] - points[low, temp, load]), point_words(None, temp, load), {"temp": temp, "load": load})
              for temp in TRIM_TEMPS.values() for load in TRIM_LOADS.values()]
    return agree(run, "line_regulation_mv", values)


def mean_step(run):
    return [(1000 * (run.number("vout_code31_v") - run.number("vout_code0_v")) / 31, "mean of 31 steps", {})]


@dataclasses.dataclass
class Parameter:
    label: str
    conditions: str
    typical_at: str
    unit: str
    bench: str
    figure: object
    worse: str = "max"        # the side that picks the typical among its points: max, min, or far from target
    target: float = 0.0
    typical: dict = dataclasses.field(default_factory=dict)   # own conditions that typical points must have
    any_supply: bool = False  # typical runs at a supply other than the typical corner's
    low: object = None
    high: object = None
    typ: object = None
    decimals: int = 1


PARAMETERS = [
    Parameter("Quiescent current", "zero load, EN high, code 16, VREF 0.6 V, -40 to 85 C at each corner's own supply, "
              "mismatch samples at tt", "1.2 V", "uA", "iq", printed("iq_ua")),
    Parameter("Output voltage after trim", "trimmed once at 1.2 V, 27 C and 1 mA, then VIN 1.08 and 1.32 V, -40, 27 and "
              "85 C, 0, 1 and 10 mA, VREF 0.582 to 0.618 V", "1 mA, the supply further from 0.9 V",
              "V", "trim", trim_vout, worse="far", target=0.9, typical={"temp": 27.0, "load": 1.0}, any_supply=True, decimals=4),
    Parameter("Load regulation, VOUT(0 mA) - VOUT(10 mA)", "trimmed part, VIN 1.08 and 1.32 V, -40, 27 and 85 C",
              "the larger of the two supplies", "mV", "trim", load_regulation, worse="far",
              typical={"temp": 27.0}, any_supply=True, decimals=2),
    Parameter("Line regulation, VOUT(1.32 V) - VOUT(1.08 V)", "trimmed part, 0, 1 and 10 mA, -40, 27 and 85 C",
              "the largest of the three loads", "mV", "trim", line_regulation, worse="far",
              typical={"temp": 27.0}, any_supply=True, decimals=2),
    Parameter("Supply rejection at 100 kHz", "10 mA, 0 and 100 pF, VIN 1.08 and 1.32 V at -40 and 85 C",
              "1.2 V, the worse of 0 and 100 pF", "dB", "psrr", printed("psrr_db")),
    Parameter("Supply rejection at 1 MHz", "as at 100 kHz", "as at 100 kHz", "dB", "psrr", printed("psrr_1meg_db")),
    Parameter("Output noise density at 1 kHz", "0 and 10 mA, no load capacitor, VREF through 10 kOhm, "
              "at each corner's own supply and temperature", "1.2 V, the larger of the two loads", "nV/sqrt(Hz)",
              "noise", printed("density_1k_nv"), decimals=0),
    Parameter("Output noise density at 100 kHz", "as at 1 kHz, at each corner's own supply and temperature",
              "as at 1 kHz", "nV/sqrt(Hz)", "noise", printed("density_100k_nv"), decimals=0),
    Parameter("Output noise, 100 Hz to 100 kHz", "as at 1 kHz, an estimate from .noise, at each corner's own "
              "supply and temperature", "as at 1 kHz", "uVrms", "noise", printed("vnoise_uvrms")),
    Parameter("Phase margin", "0, 0.1, 1 and 10 mA with 0 and 100 pF, VIN 1.08 and 1.32 V at -40 and 85 C, "
              "mismatch samples at zero load into 100 pF", "1.2 V, the lowest over loads and capacitors",
              "deg", "loop", printed("pm_deg"), worse="min"),
    Parameter("Loop gain-bandwidth", "as the phase margin", "as the phase margin", "MHz", "loop", printed("gbw_mhz"),
              worse="min", decimals=2),
    Parameter("Wake-up, EN to VOUT within 1 %", "1 mA (900 Ohm) into 100 pF, bias start-up included, VIN 1.08 and 1.32 V",
              "the slower of the two supplies", "us", "wake", printed("wake_us"), any_supply=True, decimals=2),
    Parameter("Inrush at wake-up, peak VIN current", "as the wake-up", "the larger of the two supplies", "mA", "wake",
              printed("inrush_ma"), any_supply=True),
    Parameter("Start-up, VIN ramp to VOUT within 1 %", "EN tied to VIN, ramps of 1 and 100 us, 1 mA into 100 pF",
              "1.2 V, the slower ramp", "us", "startup", printed("settle_us"), decimals=2),
    Parameter("Inrush at start-up, peak VIN current", "as the start-up", "1.2 V", "mA", "startup", printed("inrush_ma"),
              decimals=2),
    Parameter("Trim step", "VREF 0.6 V, 1 mA, least and greatest step between adjacent codes",
              "1.2 V, the mean step", "mV", "trim_sweep", None, low=printed("min_step_mv"), high=printed("max_step_mv"),
              typ=mean_step, decimals=2),
    Parameter("VOUT at code 0", "VREF 0.6 V, 1 mA", "1.2 V", "V", "trim_sweep", printed("vout_code0_v"), decimals=4),
    Parameter("VOUT at code 31", "VREF 0.6 V, 1 mA", "1.2 V", "V", "trim_sweep", printed("vout_code31_v"), worse="min",
              decimals=4),
    Parameter("Disabled current", "EN low, no load, VOUT open, every code", "1.2 V", "uA", "disabled", printed("idis_ua"),
              decimals=3),
]

# (label, bench, figure, unit, decimals)
MISMATCH = [("Phase margin", "loop", "pm_deg", "deg", 1), ("Quiescent current", "iq", "iq_ua", "uA", 1),
            ("VOUT error after trim", "trim", "vout_error_pct", "%", 3)]
IQ_TEMPS = (-40.0, 27.0, 85.0)


def values_of(runs, figure):
    found = []
    for run in runs:
        found += [(number, run, detail, tags) for number, detail, tags in figure(run)]
    return found


def pick(found, side, target=0.0):
    """The value furthest to one side; on a tie, the first in folder order."""
    key = {"min": lambda value: value[0], "max": lambda value: -value[0],
           "far": lambda value: -abs(value[0] - target)}[side]
    return min(found, key=key)


def is_typical(run, tags, typical, parameter):
    supply = tags.get("vdd", run.vdd)
    return (run.corner == typical and run.sample is None and tags.get("temp", run.temp) == typical.temp
            and (parameter.any_supply or supply == typical.vdd)
            and all(tags.get(name) == value for name, value in parameter.typical.items()))


def characterise(parameter, runs, typical):
    low_values = values_of(runs, parameter.low or parameter.figure)
    high_values = values_of(runs, parameter.high or parameter.figure)
    typical_runs = [run for run in runs if run.corner == typical and run.sample is None]
    typical_values = [value for value in values_of(typical_runs, parameter.typ or parameter.figure)
                      if is_typical(value[1], value[3], typical, parameter)]
    if not typical_values:
        raise TableError(f"no typical run of {parameter.bench} ({typical.name}, {typical.temp:g} C, nominal sample) "
                         f"for {parameter.label}")
    return {"min": pick(low_values, "min"), "typ": pick(typical_values, parameter.worse, parameter.target),
            "max": pick(high_values, "max")}


def described(value):
    _, run, detail, _ = value
    return run.where() + (f", {detail}" if detail else "")


def number_text(number, decimals):
    return f"{number:.{decimals}f}"


def covered(runs, corners, bench):
    seen = {run.corner.name for run in runs}
    if missing := [corner.name for corner in corners if corner.name not in seen]:
        raise TableError(f"bench {bench} has no run at {', '.join(missing)}")


# The sign-off's own files

def read_table(path, rows):
    if not path.is_file():
        raise TableError(f"missing {path}; run the sign-off first")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise TableError(f"{path} holds no rows")

    def cells(line):
        return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip().strip("|"))]

    if cells(lines[0]) != HEADER:
        raise TableError(f"{path}: unexpected header {cells(lines[0])}")
    found = []
    for line in lines[2:]:
        row = cells(line)
        if len(row) != len(HEADER):
            raise TableError(f"{path}: cannot read the line '{line}'")
        found.append(dict(zip(HEADER, row)))
    if len(found) != len(rows):
        raise TableError(f"{len(found)} rows in {path}, {len(rows)} in the configuration")
    for row, line in zip(rows, found):
        if line["Row"] != row["about"]:
            raise TableError(f"{path}: the row {row['name']} should read '{row['about']}', not '{line['Row']}'")
        line["name"] = row["name"]
    return found


def read_values(path, rows):
    if not path.is_file():
        raise TableError(f"missing {path}; run the sign-off first")
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        if next(reader, None) != VALUES_HEADER:
            raise TableError(f"{path}: unexpected header")
        names = {row["name"] for row in rows}
        found = {}
        for line in reader:
            if len(line) != len(VALUES_HEADER) or line[0] not in names or not NUMBER.fullmatch(line[2]):
                raise TableError(f"{path}: cannot read the line '{','.join(line)}'")
            found.setdefault(line[0], []).append((float(line[2]), line[1], line[3]))
    return found


def git(*words):
    result = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise TableError(f"git {' '.join(words)}: {result.stderr.strip()}")
    return result.stdout.strip()


def shown(path):
    path = path.resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def run_name(folder, config, sim):
    """The run's configuration and the commit whose files it read."""
    commit = git("rev-parse", "--short=12", "HEAD")
    report = folder / "report.json"
    if not report.is_file():
        if not sim:
            raise TableError(f"missing {report}; run the sign-off first")
        dirty = bool(git("status", "--porcelain", "--untracked-files=no"))
        return (f"signoff sim runs of {shown(config)} (commit {commit} checked out when the table was written"
                + ", with changes not committed" * dirty + ")")
    try:
        data = json.loads(report.read_text())
        inputs, verdict, name = data["inputs"], data["verdict"], data["name"]
    except (ValueError, KeyError, TypeError) as error:
        raise TableError(f"{report}: cannot read it ({error})") from None
    differ = []
    for path, digest in sorted(inputs.items()):
        file = pathlib.Path(path) if pathlib.Path(path).is_absolute() else ROOT / path
        if not file.is_file() or hashlib.sha256(file.read_bytes()).hexdigest() != digest:
            differ.append(path)
    if not differ and inputs:
        differ = git("status", "--porcelain", "--untracked-files=no", "--", *inputs).splitlines()
    if differ:
        raise TableError(f"{report}: {len(differ)} of the run's inputs differ from commit {commit} as checked out "
                         f"(first {differ[0]}); name the run with --run")
    return f"signoff run {shown(config)} ({name}, SIGNOFF {verdict}) on commit {commit}"


# Output

def list_table(header, lines, title=""):
    out = [f".. list-table::{' ' + title if title else ''}", "   :header-rows: 1", ""]
    for line in [header] + lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" if cell else "     -" for cell in line[1:]]
    return out + [""]


def characteristics(parameters, runs, typical, area):
    lines = []
    for parameter in parameters:
        picked = characterise(parameter, runs[parameter.bench], typical)
        texts = [number_text(picked[side][0], parameter.decimals) for side in ("min", "typ", "max")]
        where = f"{parameter.bench}: " + "; ".join(f"{side} {described(picked[side])}" for side in ("min", "typ", "max"))
        lines.append([parameter.label, parameter.conditions, parameter.typical_at, *texts, parameter.unit, where])
    if area is not None:
        number, where, unit = area
        lines.append(["Area of the drawn core", "bounding box", "", "", f"{number:,.0f}", "", unit, f"core_area: {where}"])
    return list_table(["Parameter", "Conditions", "Typical at tt, 27 C", "Min", "Typ", "Max", "Unit", "Runs"], lines)


def iq_over_temperature(runs, corners):
    lines = []
    for corner in corners:
        cells = [f"{corner.process}, {corner.vdd:g} V"]
        for temp in IQ_TEMPS:
            found = [run for run in runs if run.corner == corner and run.sample is None and run.temp == temp
                     and run.vdd == corner.vdd and set(dict(run.changes)) <= {"temp", "vdd"}]
            if not found:
                raise TableError(f"no run of iq at {corner.name} and {temp:g} C")
            best = min(found, key=lambda run: len(run.changes))
            cells.append(number_text(best.number("iq_ua"), 1))
        lines.append(cells)
    return list_table(["Corner and supply"] + [f"{temp:g} C" for temp in IQ_TEMPS], lines,
                      "Quiescent current at zero load (uA)")


def mismatch(runs):
    lines = []
    for label, bench, name, unit, decimals in MISMATCH:
        groups = {}
        for run in runs[bench]:
            if run.sample is not None:
                groups.setdefault((run.corner.name, run.changes), []).append(run)
        if not groups:
            raise TableError(f"the run left no mismatch samples of {bench}")
        for (_, changes), group in sorted(groups.items()):
            if len(group) < 2:
                raise TableError(f"only one mismatch sample of {bench} at {group[0].point()}")
            numbers = [run.number(name) for run in group]
            nominal = [run for run in runs[bench] if run.sample is None and run.corner == group[0].corner
                       and run.changes == changes]
            texts = [number_text(number, decimals) for number in (min(numbers), statistics.fmean(numbers), max(numbers))]
            lines.append([label, group[0].point(), str(len(numbers)), *texts, number_text(statistics.stdev(numbers), decimals + 1),
                          number_text(nominal[0].number(name), decimals) if nominal else "", unit])
    return list_table(["Parameter", "Point", "Samples", "Least", "Mean", "Greatest", "Sigma", "Nominal", "Unit"], lines)


def source(name, status):
    if name.startswith("model_"):
        return "model, with parameters from block runs"
    if name.startswith("logic_"):
        return "Icarus, RTL and gate netlist"
    if name.startswith("flow_"):
        return "OpenROAD flow, routed"
    if name.endswith("_area"):
        return "layout"
    if not status.startswith(("met", "missed")):
        return "not measured"
    return "transistors, core extracted"


def signoff_rows(table):
    def cell(text):
        return text.replace("|", "/") if text else "-"

    lines = []
    for row in table:
        worst = f"{row['Worst']} {row['Unit']}".strip() if row["Worst"] else "-"
        lines.append([row["name"], cell(f"{row['Limit']} {row['Unit']}".strip()), cell(worst), cell(row["Where"]),
                      source(row["name"], row["Status"]), cell(row["Status"].replace(" on the schematic", ""))])
    return list_table(["Row", "Limit", "Worst", "Where", "Source", "Status"], lines)


def build(folder, config, corners_wanted=None, sim=False, run=None):
    corners, rows = read_config(config)
    typical = typical_corner(corners)
    if corners_wanted:
        known = {corner.name: corner for corner in corners}
        if unknown := [name for name in corners_wanted if name not in known]:
            raise TableError(f"there is no corner {', '.join(unknown)} in {config}")
        required = [known[name] for name in corners_wanted]
    else:
        required = corners
    if typical not in required:
        raise TableError("the typical corner must be among the corners")
    benches = sorted({parameter.bench for parameter in PARAMETERS} | {entry[1] for entry in MISMATCH})
    runs = {bench: read_runs(folder, bench, corners) for bench in benches}
    for bench, found in runs.items():
        covered(found, required, bench)
    name = run or run_name(folder, config, sim)

    area = table = None
    if not sim:
        table = read_table(folder / "spec" / "table.md", rows)
        values = read_values(folder / "spec" / "values.csv", rows)
        if "core_area" not in values:
            raise TableError(f"{folder / 'spec' / 'values.csv'} has no value of the row core_area")
        area = values["core_area"][0]

    out = [".. Generated by scripts/datasheet_table.py from the sign-off's run folders; do not edit.", "",
           ".. part: characteristics", "",
           f"Figures of {name}, read from the run folders of {', '.join(benches)} in {shown(folder / 'spec')}. "
           f"Min and max are over {', '.join(corner.name for corner in required)}, "
           + ("the points that these runs hold, which may be fewer than the rows name, "
              if sim else "every point of each bench's rows ")
           + f"and their mismatch samples. Typical is {typical.name} with the nominal sample, at its own supply unless "
           "the conditions name others.", ""]
    out += characteristics(PARAMETERS, runs, typical, area)
    out += [".. part: quiescent current over temperature", ""]
    out += iq_over_temperature(runs["iq"], required)
    out += [".. part: mismatch", ""]
    out += mismatch(runs)
    out += [".. part: sign-off rows", ""]
    if table is None:
        out += ["The sign-off's rows and the core's area are left out: the folders come from signoff sim, not from a whole run.", ""]
    else:
        out += signoff_rows(table)
    return "\n".join(out).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", type=pathlib.Path, default=ROOT / "build" / "signoff" / "sigma_rail",
                        help="the folder that signoff run leaves, holding report.json and spec/")
    parser.add_argument("--config", type=pathlib.Path, default=CONFIG)
    parser.add_argument("-o", "--output", type=pathlib.Path, default=OUTPUT)
    parser.add_argument("--corners", help="corners that the folders must hold, with commas between them; default every corner")
    parser.add_argument("--sim", action="store_true",
                        help="the folders come from signoff sim: no report.json, table.md or area, and no sign-off rows in the output")
    parser.add_argument("--run", help="words naming the run, in place of the commit found from report.json and git")
    arguments = parser.parse_args()
    try:
        text = build(arguments.folder, arguments.config, arguments.corners.split(",") if arguments.corners else None,
                     arguments.sim, arguments.run)
    except (TableError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
