#!/usr/bin/env python3
"""Block benches and the load kick at the crossings of process, supply and temperature, run once outside CI."""

import argparse
import concurrent.futures
import csv
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk/ihp-sg13g2"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
OUT = ROOT / "build" / "crossings"
TABLE = ROOT / "doc" / "crossings_table.rst"
MAX_JOBS = os.cpu_count() or 1
RUN_TIMEOUT = 3600


class RunError(Exception):
    pass


# crossings
class Crossing:
    def __init__(self, name, mos, res, cap, vdd, temp):
        self.name = name
        self.mos = mos
        self.res = res
        self.cap = cap
        self.vdd = vdd
        self.temp = temp

    @property
    def label(self):
        return f"{self.mos} {self.res}/{self.cap} {self.vdd:.2f} V {self.temp:g} C"


def point(vdd, temp):
    volts = f"{vdd:.2f}".replace(".", "p")
    degrees = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
    return f"{volts}V_{degrees}C"


def crossings():
    result = [
        Crossing("typical", "tt", "typ", "typ", 1.2, 27),
        Crossing("slow_cold", "ss", "wcs", "wcs", 1.08, -40),
        Crossing("fast_hot_low", "ff", "bcs", "bcs", 1.08, 85),
    ]
    for name, mos, passives in (("fast_mos_slow_passives", "ff", "wcs"),
                                ("slow_mos_fast_passives", "ss", "bcs")):
        for vdd in (1.08, 1.32):
            for temp in (-40, 85):
                result.append(Crossing(f"{name}_{point(vdd, temp)}", mos, passives, passives, vdd, temp))
    return result


# The diode models follow the MOS corner, the HBT models the passives, as in the sign-off decks.
def model_lines(crossing):
    return [
        (MODELS / "cornerMOSlv.lib", f"mos_{crossing.mos}"),
        (MODELS / "cornerMOShv.lib", f"mos_{crossing.mos}"),
        (MODELS / "cornerRES.lib", f"res_{crossing.res}"),
        (MODELS / "cornerCAP.lib", f"cap_{crossing.cap}"),
        (MODELS / "cornerHBT.lib", f"hbt_{crossing.res}"),
        (MODELS / "cornerDIO.lib", f"dio_{crossing.mos}"),
    ]


def check_corner_names(crossing_list):
    sections = {}
    for crossing in crossing_list:
        for library, section in model_lines(crossing):
            if library not in sections:
                if not library.is_file():
                    raise RunError(f"model library missing: {library}")
                text = library.read_text(errors="replace")
                sections[library] = {name.lower() for name in re.findall(r"(?im)^\s*\.lib\s+(\S+)", text)}
            if section.lower() not in sections[library]:
                raise RunError(f"corner {section} not in {library}")


# benches
TOP_CELLS = ["spice/enable.sp", "spice/bias.sp", "spice/ea.sp", "spice/cpt.sp", "spice/core.sp",
             "spice/ladder.sp", "spice/trim_decoder.sp"]


class Bench:
    def __init__(self, name, deck, block, figures, params=None, cells=(), stdcells=False):
        self.name = name
        self.deck = deck
        self.block = block
        self.figures = figures
        self.params = params or {}
        self.cells = list(cells)
        self.stdcells = stdcells


KICK_POINTS = [(0, 0), (0, 1e-10), (1e-2, 0), (1e-2, 1e-10)]


def kick_name(iload, cload):
    return f"kick_{'0' if iload == 0 else '10mA'}_{'0pF' if cload == 0 else '100pF'}"


def benches():
    result = [
        Bench("bias", "benches/blocks/bias.sp", "bias",
              ["ib_ea_ua", "ib_cpt_ua", "idd_ua", "idd_off_ua", "isink_off_ua", "sink_035_pct",
               "start_us", "istartup_na", "ramp1_start_us", "ramp100_start_us", "ramp_start_us"]),
        Bench("ea", "benches/blocks/ea.sp", "ea",
              ["gm1_us", "i_m5_ua", "i_m7_ua", "vgn_v", "vgp_v", "offset_mv", "idd_ua", "i_classab_ua",
               "margin_tail_mv", "margin_in_mv", "margin_psrc_mv", "margin_pcas_mv", "margin_ncas_mv",
               "margin_nmir_mv", "margin_fn_mv", "margin_fp_mv", "gain_db", "gain_vgp_db", "rout_mohm",
               "ugf_hz", "i_slew_up_ua", "i_slew_dn_ua", "t_slew_us", "idd_off_ua", "vgn_off_mv",
               "vgp_off_mv"]),
        Bench("enable", "benches/blocks/enable.sp", "enable",
              ["vth_rise", "vth_fall", "hyst_mv", "tr_ns", "delay_ns", "idd_ua", "ramp1_lag_ns",
               "ramp1_en_v", "ramp100_lag_ns", "ramp100_en_v"]),
        Bench("ladder", "benches/blocks/ladder.sp", "ladder",
              ["ratio_err_max_pct", "leak_shift_max_pct", "step_min_pct", "step_max_pct", "ratio16",
               "vout_code0", "vout_code31", "rfoot", "iladder", "ac_dev_max_db", "ron_tg_max",
               "idis_09", "idis_vin"]),
        Bench("trim_decoder", "benches/blocks/trim_decoder.sp", "trim_decoder",
              ["wrong_outputs", "decode_delay_max"], stdcells=True),
    ]
    result.append(Bench("wake", "benches/wake.sp", "wake", ["vfinal", "wake_us", "inrush_ma"],
                        cells=TOP_CELLS, stdcells=True))
    for iload, cload in KICK_POINTS:
        result.append(Bench(kick_name(iload, cload), "benches/kick.sp", "kick",
                            ["ring_up", "ring_down", "ring_ratio", "dip_mv"],
                            params={"iload": iload, "cload": cload}, cells=TOP_CELLS, stdcells=True))
    return result


# deck
def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set rndseed=1"]
    for model in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        path = OSDI / f"{model}.osdi"
        if not path.is_file():
            raise RunError(f"OSDI model missing: {path}")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def absolute_include(match):
    target = Path(match.group(2))
    if not target.is_absolute():
        target = ROOT / target
    if not target.is_file():
        raise RunError(f"included file missing: {target}")
    return f"{match.group(1)}{target}"


def build_deck(bench, crossing):
    source = ROOT / bench.deck
    if not source.is_file():
        raise RunError(f"bench missing: {source}")
    lines = source.read_text().splitlines()
    title, body = lines[0], lines[1:]
    params = {"vdd": crossing.vdd, **bench.params}

    out = []
    for line in body:
        line = re.sub(r"(?i)^(\s*\.include\s+)(\S+)", absolute_include, line)
        if re.match(r"(?i)^\s*\.param\b", line):
            for name, value in params.items():
                line = re.sub(rf"(?i)\b({name})\s*=\s*[^\s{{}}]+", rf"\g<1>={value:g}", line)
        out.append(line)

    head = [title, f"* crossing {crossing.name}: {crossing.label}, by scripts/crossings.py"]
    head += [f".lib {library} {section}" for library, section in model_lines(crossing)]
    head.append(f".include {MODELS / 'sg13g2_bondpad.lib'}")
    head.append(".option seed=1 method=gear reltol=1e-4")
    head.append(f".temp {crossing.temp:g}")
    head += [f".param {name}={value:g}" for name, value in params.items()]
    if bench.stdcells:
        if not STDCELLS.is_file():
            raise RunError(f"standard cells missing: {STDCELLS}")
        head.append(f".include {STDCELLS}")
    for cell in bench.cells:
        head.append(f".include {ROOT / cell}")
    return "\n".join(head + out) + "\n"


# run and parse
FATAL = [
    re.compile(r"(?i)\berror\b"),
    re.compile(r"(?i)\bfailed\b"),
    re.compile(r"(?i)timestep too small"),
    re.compile(r"(?i)singular matrix"),
    re.compile(r"(?i)\baborted\b"),
    re.compile(r"(?i)no such vector"),
    re.compile(r"(?i)not found"),
    re.compile(r"(?i)unknown (subckt|model|parameter)"),
]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


# The operating point falls back from gmin and source stepping to a transient op. That is a
# converged point only when every such fallback ends in a finished transient op.
STEPPING = re.compile(r"(?i)^warning: (dynamic gmin|true gmin|gmin|source) stepping failed")


def parse_log(bench, log):
    lines = log.splitlines()
    problems = [line.strip() for line in lines
                if any(pattern.search(line) for pattern in FATAL)
                and "OSDI(debug)" not in line and not STEPPING.match(line.strip())]
    fallbacks = sum(1 for line in lines if line.strip().lower() == "warning: source stepping failed")
    recovered = sum(1 for line in lines if line.strip() == "Note: Transient op finished successfully")
    if fallbacks > recovered:
        problems.append(f"operating point not found in {fallbacks - recovered} of {fallbacks} fallbacks")
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in bench.figures:
            values[match.group(1)] = match.group(2)
    figures = {}
    for name in bench.figures:
        if name not in values:
            problems.append(f"figure {name} not printed")
            continue
        try:
            number = float(values[name])
        except ValueError:
            problems.append(f"figure {name} unparsed: {values[name]!r}")
            continue
        if not math.isfinite(number):
            problems.append(f"figure {name} not finite: {values[name]}")
            continue
        figures[name] = number
    return figures, problems


def run_one(bench, crossing, execute):
    folder = OUT / crossing.name / bench.name
    log_path = folder / "run.log"
    started = time.monotonic()
    if execute:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(spiceinit())
        (folder / "run.sp").write_text(build_deck(bench, crossing))
        with open(log_path, "w") as log:
            try:
                completed = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                           stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                           timeout=RUN_TIMEOUT)
                code = completed.returncode
            except subprocess.TimeoutExpired:
                code = "timeout"
        (folder / "rc").write_text(f"{code}\n")
    elif not log_path.is_file():
        return bench, crossing, {}, [f"no log at {log_path}"], 0.0
    code = (folder / "rc").read_text().strip() if (folder / "rc").is_file() else "missing"
    figures, problems = parse_log(bench, log_path.read_text(errors="replace"))
    if code != "0":
        problems.insert(0, f"ngspice exit status {code}")
    return bench, crossing, figures, problems, time.monotonic() - started


# budgets
# The ea bench feeds its reference from an ideal 1 uA sink and slews 2.5 pF, while cpt's Miller
# capacitor is 3.75 pF and the bias block's sink moves with the corner. The estimate scales to both.
EA_BENCH_REFERENCE_UA = 1.0
EA_BENCH_CM_PF = 2.5
CPT_CM_PF = 3.75


def ea_derived(figures, crossing):
    if {"idd_ua", "i_classab_ua"} <= figures.keys():
        figures["core_ua"] = figures["idd_ua"] - figures["i_classab_ua"] - EA_BENCH_REFERENCE_UA
    if {"vgn_v", "vgp_v"} <= figures.keys():
        figures["branch_v"] = figures["vgn_v"] + crossing.vdd - figures["vgp_v"]
    margins = [key for key in figures if key.startswith("margin_")]
    if margins:
        worst = min(margins, key=lambda key: figures[key])
        figures["margin_min_mv"] = figures[worst]
        figures["margin_min_at"] = worst[len("margin_"):-len("_mv")]


def ladder_derived(figures, crossing):
    if "iladder" in figures:
        figures["iladder_ua"] = figures["iladder"] * 1e6
    if "ron_tg_max" in figures:
        figures["ron_tg_kohm"] = figures["ron_tg_max"] / 1e3
    if {"idis_09", "idis_vin"} <= figures.keys():
        figures["idis_ua"] = max(abs(figures["idis_09"]), abs(figures["idis_vin"])) * 1e6


def enable_derived(figures, crossing):
    if {"ramp1_en_v", "ramp100_en_v"} <= figures.keys():
        figures["ramp_en_pct"] = 100 * min(figures["ramp1_en_v"], figures["ramp100_en_v"]) / crossing.vdd


def decoder_derived(figures, crossing):
    if "decode_delay_max" in figures:
        figures["decode_delay_ns"] = figures["decode_delay_max"] * 1e9


DERIVED = {"ea": ea_derived, "ladder": ladder_derived, "enable": enable_derived,
           "trim_decoder": decoder_derived}

# (figure, low, high, typical only)
BUDGETS = {
    "bias": [("start_us", None, 0.5, False), ("idd_ua", None, 4, True)],
    "ea": [("vgn_v", 0.25, None, False), ("branch_v", None, 0.9, False), ("margin_min_mv", 0, None, False),
           ("t_slew_us", None, 1.0, False), ("slew_est_us", None, 1.0, False), ("core_ua", None, 8, True),
           ("i_classab_ua", None, 2, True)],
    "enable": [("hyst_mv", 0, None, False), ("tr_ns", None, 2, False), ("idd_ua", None, 0.1, False),
               ("ramp_en_pct", 90, None, False)],
    "ladder": [("rfoot", None, 100, False), ("step_min_pct", 0, None, False), ("vout_code0", None, 0.855, False),
               ("vout_code31", 0.945, None, False), ("idis_ua", None, 1, False)],
    "trim_decoder": [("wrong_outputs", None, 0, False), ("decode_delay_ns", None, 10, False)],
    "kick": [("ring_ratio", None, 0.23, False)],
    "wake": [("wake_us", None, 3, False)],
}


def misses(bench, crossing, figures):
    found = []
    for name, low, high, typical_only in BUDGETS[bench.block]:
        if typical_only and crossing.name != "typical":
            continue
        value = figures.get(name)
        if not isinstance(value, float):
            continue
        if (low is not None and value < low) or (high is not None and value > high):
            found.append(name)
    return found


# table
COLUMNS = {
    "bias": [("ib_ea_ua", "ib_ea (uA)", 2), ("ib_cpt_ua", "ib_cpt (uA)", 2), ("idd_ua", "IDD (uA)", 2),
             ("sink_035_pct", "sink 0.35/0.6 V (%)", 2), ("start_us", "EN start (us)", 3),
             ("ramp_start_us", "VIN ramp start (us)", 3), ("istartup_na", "start-up left (nA)", 2),
             ("idd_off_ua", "off (uA)", 4)],
    "ea": [("gm1_us", "gm1 (uS)", 1), ("i_m5_ua", "I(M5) (uA)", 2), ("i_m7_ua", "I(M7) (uA)", 2),
           ("core_ua", "IDD less ref. and AB (uA)", 2), ("i_classab_ua", "class AB (uA)", 2),
           ("vgn_v", "VGN (V)", 3), ("branch_v", "Vgs5+Vsg7 (V)", 3),
           ("margin_min_mv", "worst margin (mV)", 0), ("margin_min_at", "at", None), ("gain_db", "gain (dB)", 1),
           ("offset_mv", "offset (mV)", 2), ("t_slew_us", "slew, bench (us)", 3),
           ("slew_est_us", "slew, 3.75 pF at bias ib (us)", 3)],
    "enable": [("vth_rise", "rise (V)", 3), ("vth_fall", "fall (V)", 3), ("hyst_mv", "hyst. (mV)", 0),
               ("tr_ns", "edge (ns)", 2), ("delay_ns", "delay (ns)", 2), ("idd_ua", "IDD (uA)", 4),
               ("ramp_en_pct", "en at ramp (% VIN)", 1)],
    "ladder": [("rfoot", "foot (Ohm)", 1), ("iladder_ua", "I (uA)", 2), ("ratio_err_max_pct", "ratio err. (%)", 3),
               ("step_min_pct", "step min (%)", 3), ("step_max_pct", "step max (%)", 3),
               ("vout_code0", "code 0 (V)", 4), ("vout_code31", "code 31 (V)", 4),
               ("ron_tg_kohm", "TG (kOhm)", 1), ("ac_dev_max_db", "AC dev. (dB)", 3), ("idis_ua", "off (uA)", 4)],
    "trim_decoder": [("wrong_outputs", "wrong outputs", 0), ("decode_delay_ns", "decode delay (ns)", 3)],
    "wake": [("wake_us", "EN to VOUT within 1 % (us)", 3), ("inrush_ma", "inrush (mA)", 1),
             ("vfinal", "VOUT settled (V)", 4)],
}

TITLES = {"bias": "bias", "ea": "ea", "enable": "enable", "ladder": "ladder", "trim_decoder": "trim_decoder",
          "wake": "Wake-up of the whole regulator, 1 mA into 100 pF",
          "kick": "Load kick on the whole regulator (ring_ratio, dip in mV at 0 pF)"}


def cell(value, digits, missed):
    if value is None:
        return "run failed"
    text = value if digits is None else f"{value:.{digits}f}"
    return f"**{text}**" if missed else text


def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {entry}" for entry in row[1:]]
    return lines + [""]


def write_table(crossing_list, bench_list, results, elapsed, jobs):
    count = len(crossing_list) * len(bench_list)
    lines = [
        f".. Generated by scripts/crossings.py from its {count} ngspice runs in build/crossings/"
        f" ({len(crossing_list)} crossings), do not edit.",
        "",
        "Figures in bold miss their budget. Runs took "
        f"{elapsed / 60:.0f} minutes, {jobs} at a time.",
        "",
    ]

    rows = [[c.name, c.mos, f"{c.res}/{c.cap}", f"{c.vdd:.2f}", f"{c.temp:g}"] for c in crossing_list]
    lines += list_table("Crossings", ["name", "MOS", "res/cap", "VIN (V)", "temp (C)"], rows)

    for block, columns in COLUMNS.items():
        bench = next(b for b in bench_list if b.name == block)
        rows = []
        for crossing in crossing_list:
            figures, problems, missed = results[(bench.name, crossing.name)]
            row = [crossing.name]
            for key, _, digits in columns:
                value = None if problems else figures.get(key)
                row.append(cell(value, digits, key in missed or (key == "margin_min_at" and "margin_min_mv" in missed)))
            rows.append(row)
        lines += list_table(TITLES[block], ["crossing"] + [title for _, title, _ in columns], rows)

    kicks = [b for b in bench_list if b.block == "kick"]
    rows = []
    for crossing in crossing_list:
        row = [crossing.name]
        for bench in kicks:
            figures, problems, missed = results[(bench.name, crossing.name)]
            row.append(cell(None if problems else figures.get("ring_ratio"), 3, "ring_ratio" in missed))
        dips = [results[(bench.name, crossing.name)] for bench in kicks if bench.params["cload"] == 0]
        dip = None if any(problems for _, problems, _ in dips) else max(f["dip_mv"] for f, _, _ in dips)
        row.append(cell(dip, 1, False))
        rows.append(row)
    header = ["crossing"] + [f"{b.params['iload'] * 1e3:g} mA, {b.params['cload'] * 1e12:g} pF" for b in kicks]
    lines += list_table(TITLES["kick"], header + ["dip (mV)"], rows)
    TABLE.write_text("\n".join(lines))


def write_csv(crossing_list, bench_list, results):
    with open(OUT / "figures.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["crossing", "bench", "figure", "value", "missed"])
        for crossing in crossing_list:
            for bench in bench_list:
                figures, problems, missed = results[(bench.name, crossing.name)]
                for name, value in figures.items():
                    writer.writerow([crossing.name, bench.name, name, value, int(name in missed)])
                for problem in problems:
                    writer.writerow([crossing.name, bench.name, "problem", problem, 1])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=min(8, MAX_JOBS), help=f"parallel runs, at most {MAX_JOBS}")
    parser.add_argument("--parse-only", action="store_true", help="read the logs of an earlier run")
    parser.add_argument("--only", nargs="+", metavar="CROSSING", help="run these crossings and write no table")
    args = parser.parse_args()
    jobs = max(1, min(args.jobs, MAX_JOBS))

    crossing_list = crossings()
    if args.only:
        unknown = set(args.only) - {c.name for c in crossing_list}
        if unknown:
            print(f"crossings: unknown crossing {', '.join(sorted(unknown))}", file=sys.stderr)
            return 2
        crossing_list = [c for c in crossing_list if c.name in args.only]
    bench_list = benches()
    try:
        check_corner_names(crossing_list)
        if not args.parse_only:
            spiceinit()
            for crossing in crossing_list:
                for bench in bench_list:
                    build_deck(bench, crossing)
    except RunError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    OUT.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    results = {}
    failed = []
    # longest decks first, so the tail of the queue is short
    order = sorted(((b, c) for c in crossing_list for b in bench_list),
                   key=lambda pair: pair[0].block not in ("bias", "kick", "wake"))
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_one, bench, crossing, not args.parse_only) for bench, crossing in order]
        for future in concurrent.futures.as_completed(futures):
            bench, crossing, figures, problems, seconds = future.result()
            DERIVED.get(bench.block, lambda *_: None)(figures, crossing)
            missed = [] if problems else misses(bench, crossing, figures)
            results[(bench.name, crossing.name)] = (figures, problems, missed)
            state = "FAILED" if problems else ("missed " + ", ".join(missed) if missed else "ok")
            print(f"{crossing.name}/{bench.name}: {state} ({seconds:.0f} s)", flush=True)
            if problems:
                failed.append((crossing.name, bench.name, problems))
    elapsed = time.monotonic() - started

    for crossing in crossing_list:
        ea_figures, ea_problems, ea_missed = results[("ea", crossing.name)]
        bias_figures, bias_problems, _ = results[("bias", crossing.name)]
        if ea_problems or bias_problems:
            continue
        ea_figures["slew_est_us"] = (ea_figures["t_slew_us"] * CPT_CM_PF / EA_BENCH_CM_PF
                                     * EA_BENCH_REFERENCE_UA / bias_figures["ib_ea_ua"])
        ea_missed[:] = misses(next(b for b in bench_list if b.name == "ea"), crossing, ea_figures)

    if args.parse_only:
        stamp = OUT / "elapsed"
        elapsed = float(stamp.read_text()) if stamp.is_file() else 0.0
    elif not args.only:
        (OUT / "elapsed").write_text(f"{elapsed:.0f}\n")

    if not args.only:
        write_csv(crossing_list, bench_list, results)
        write_table(crossing_list, bench_list, results, elapsed, jobs)
        print(f"wrote {TABLE.relative_to(ROOT)} and {(OUT / 'figures.csv').relative_to(ROOT)}, {elapsed / 60:.1f} min")

    missed_any = [(c, b, m) for (b, c), (_, _, m) in results.items() if m]
    for crossing, bench, missed in sorted(missed_any):
        print(f"budget missed: {crossing}/{bench}: {', '.join(missed)}")
    if failed:
        for crossing, bench, problems in sorted(failed):
            print(f"run failed: build/crossings/{crossing}/{bench}: " + "; ".join(problems[:5]), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
