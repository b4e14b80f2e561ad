#!/usr/bin/env python3
"""Pole-zero analysis of the composite power transistor from composite_op, gate_break and loop runs."""

import argparse
import cmath
import math
import re
import sys
from pathlib import Path

BETA = 2.0 / 3.0

REQUIRED = {
    "composite_op": [
        "iload", "cload", "vout", "gm1", "r1", "gm5", "gds5", "ids5", "ids_b1", "r2", "rz", "cz",
        "gm6", "gds6", "ids6", "gm7", "ids7", "gm8", "gm9", "gds9", "ids9", "mirror", "c8",
        "gmp", "gdsp", "idsp", "rl", "cgg_mp", "cgd_mp", "cgate_drv", "c2", "cm", "cout", "cl",
    ],
    "composite_ac": ["a_e_100k", "vgp_ratio_100k", "k_vgn_100meg", "k_vgn_350meg", "a_gate_350meg"],
    "gate_break": ["gate_gbw1_mhz", "gate_pm1_deg", "gate_gbw_mhz", "gate_pm_deg"],
    "loop": ["gbw_hz", "phase_at_gbw"],
}
BLOCKS = {"composite_op": ["composite_op", "composite_ac"], "gate_break": ["gate_break"], "loop": []}
LOOP_MEAS = re.compile(r"^\s*(gbw_hz|phase_at_gbw|dc_gain_db)\s*=\s*(\S+)\s*$")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
RUN = re.compile(r"^run (\S+) (\S+) iload=(\S+) cload=(\S+)\s*$")


class TableError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{where}: value {text} is not finite")
    return value


def spice_number(text, where):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise TableError(f"{where}: '{text}' is not a SPICE number")
    return number(match.group(1), where) * scale.get(match.group(2), 1.0)


# reading

def read_runs(paths):
    """Returns {(corner, iload, cload): {bench: {figure: value}}}."""
    points = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: no such file")
        current = None
        block = None
        for number_, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
            where = f"{path}:{number_}"
            stripped = line.strip()
            if stripped.startswith("run "):
                if block:
                    raise TableError(f"{where}: run line inside the '{block}' block")
                match = RUN.match(stripped)
                if not match:
                    raise TableError(f"{where}: run line does not parse: '{stripped}'")
                corner, bench = match.group(1), match.group(2)
                if bench not in REQUIRED:
                    raise TableError(f"{where}: unknown bench '{bench}'")
                key = (corner, spice_number(match.group(3), where), spice_number(match.group(4), where))
                runs = points.setdefault(key, {})
                if bench in runs:
                    raise TableError(f"{where}: second {bench} run at {key}")
                current = runs.setdefault(bench, {"_where": where})
                current["_bench"] = bench
                continue

            words = stripped.split()
            if len(words) == 2 and words[1] in ("begin", "end") and words[0] in REQUIRED:
                if current is None:
                    raise TableError(f"{where}: figures before any run line")
                if words[0] not in BLOCKS[current["_bench"]]:
                    raise TableError(f"{where}: block '{words[0]}' in a {current['_bench']} run")
                if words[1] == "begin":
                    if block:
                        raise TableError(f"{where}: '{words[0]}' begins inside '{block}'")
                    block = words[0]
                    current.setdefault("_blocks", set()).add(block)
                else:
                    if block != words[0]:
                        raise TableError(f"{where}: '{words[0]} end' without its begin")
                    block = None
                continue

            if block:
                if not stripped:
                    continue
                match = FIGURE.match(stripped)
                if not match:
                    raise TableError(f"{where}: line does not parse: '{stripped}'")
                current[match.group(1)] = number(match.group(2), where)
            elif current is not None and current["_bench"] == "loop":
                match = LOOP_MEAS.match(line)
                if match:
                    current[match.group(1)] = number(match.group(2), where)
        if block:
            raise TableError(f"{path}: '{block}' block never ends")

    if not points:
        raise TableError("no runs in the input")
    for key, runs in points.items():
        if "composite_op" not in runs:
            raise TableError(f"{key[0]} at {key[1]:g} A, {key[2]:g} F: no composite_op run")
        for bench, figures in runs.items():
            for block in BLOCKS[bench]:
                if block not in figures.get("_blocks", set()):
                    raise TableError(f"{figures['_where']}: {bench} run has no '{block}' block")
            names = [name for block in BLOCKS[bench] for name in REQUIRED[block]] or REQUIRED[bench]
            for name in names:
                if name not in figures:
                    raise TableError(f"{figures['_where']}: {bench} run is missing figure '{name}'")
    return points


# analysis

def a_e_nodal(f, vgp_ratio):
    """DC gain from vgn to the pass gate from the two node equations of node 2 and the gate."""
    gz = 1.0 / f["rz"]
    g2 = 1.0 / f["r2"]
    g3 = f["gds6"] + f["gds9"]
    pull = f["mirror"] * f["gm7"] * vgp_ratio
    numerator = pull + (f["gm6"] - gz) * f["gm5"] / (gz + g2)
    denominator = (f["gm6"] - gz) * gz / (gz + g2) + gz + g3
    return numerator / denominator


def z_out(f, omega):
    ro = 1.0 / (1.0 / f["rl"] + f["gdsp"])
    return ro / (1 + 1j * omega * ro * f["cl"])


def pass_gate_cap(f, omega):
    # gate to ground plus cgd, Miller-multiplied by the gate-to-VOUT gain at omega
    miller = 1 + f["gmp"] * abs(z_out(f, omega))
    return f["cgg_mp"] + f["cgate_drv"] + f["cgd_mp"] * miller


def analyse(f, beta=BETA):
    r = {}
    two_pi = 2 * math.pi
    r["a_e_thesis"] = f["gm5"] * f["rz"] + f["mirror"] * f["gm7"] / f["gm6"]
    r["a_e_nodal"] = a_e_nodal(f, f["vgp_ratio_100k"])
    r["a_e_hf"] = a_e_nodal(f, 1.0)
    r["a_e_ac"] = f["a_e_100k"]
    a_e = r["a_e_nodal"]
    r["gmp"] = f["gmp"]
    r["g_mp"] = a_e * f["gmp"]
    ro = 1.0 / (1.0 / f["rl"] + f["gdsp"])
    r["ro"] = ro

    # eq. 4.5 and 4.4 times 4.5
    r["p_dom_hz"] = 1.0 / (two_pi * f["cm"] * f["gmp"] * a_e * f["r1"] * ro)
    r["gbw_hz"] = beta * f["gm1"] / (two_pi * f["cm"])

    # eq. 4.7, with Cp's Miller term taken at the pair's own frequency
    omega = two_pi * r["gbw_hz"]
    for _ in range(20):
        cp = pass_gate_cap(f, omega)
        omega = math.sqrt(f["gmp"] * f["gm6"] * a_e * f["r2"] / (cp * f["cl"] * (f["r2"] + f["rz"])))
    r["cp"] = cp
    r["p23_hz"] = omega / two_pi
    r["p23_over_gbw"] = r["p23_hz"] / r["gbw_hz"]
    r["cm_butterworth"] = 2 * math.sqrt(2) * beta * f["gm1"] / omega

    # eq. 4.3's zero: negative time constant is a right-half-plane zero
    tau = f["mirror"] * f["gm7"] * f["rz"] * f["c2"] / (f["gm6"] * a_e) - f["cm"] / (f["gmp"] * a_e)
    r["zero_hz"] = math.copysign(1.0 / (two_pi * abs(tau)), tau) if tau else math.inf

    # eq. 4.2's own poles and zero
    r["p_gate_hz"] = f["gm6"] * f["r2"] / (two_pi * cp * (f["r2"] + f["rz"]))
    r["p_n2_hz"] = (f["r2"] + f["rz"]) / (two_pi * f["r2"] * f["rz"] * (f["c2"] + f["cz"]))
    r["z_pull_hz"] = f["gm5"] * f["gm6"] / (two_pi * f["mirror"] * f["gm7"] * f["c2"])

    # inner loop VOUT -> Cm -> vgn -> composite stage -> VOUT, vgp following vgn
    k = f["k_vgn_350meg"]
    r["k_vgn"] = k
    r["c_vgn"] = f["cm"] * (1.0 / k - 1.0)
    r["a_in0"] = k * r["a_e_hf"] * f["gmp"] * ro
    crossing, margin, cp_hf = inner_crossover(f, k)
    r["inner_fc_hz"] = crossing
    r["inner_pm_deg"] = margin
    r["cp_hf"] = cp_hf
    r["a_gate_350meg"] = f["a_gate_350meg"]
    omega_350 = two_pi * 350e6
    r["a_e_350meg"] = abs(a_e_at(f, omega_350, pass_gate_cap(f, omega_350)))
    r["p_mirror_hz"] = f["gm8"] / (two_pi * f["c8"])
    return r


def a_e_at(f, omega, cp):
    """Gain from vgn to the pass gate at omega from the node equations of node 2 and the gate,
    vgp following vgn and the pull path lagging by the M8 mirror pole. Cz lies across Rz."""
    s = 1j * omega
    gz = 1.0 / f["rz"] + s * f["cz"]
    y2 = gz + 1.0 / f["r2"] + s * f["c2"]
    pull = f["mirror"] * f["gm7"] / (1 + s * f["c8"] / f["gm8"])
    numerator = pull + (f["gm6"] - gz) * f["gm5"] / y2
    denominator = (f["gm6"] - gz) * gz / y2 + gz + f["gds6"] + f["gds9"] + s * cp
    return numerator / denominator


def inner_gain(f, k, omega, cp):
    return k * a_e_at(f, omega, cp) * f["gmp"] * z_out(f, omega)


def inner_crossover(f, k):
    """Last 0 dB crossing of the inner loop's gain and its phase margin, or (None, None, Cp)."""
    cp = f["cgg_mp"] + f["cgate_drv"] + f["cgd_mp"]
    crossing = None
    for _ in range(20):
        grid = [10 ** (3 + i / 50) for i in range(0, 451)]
        above = [abs(inner_gain(f, k, 2 * math.pi * x, cp)) >= 1 for x in grid]
        if not any(above):
            return None, None, cp
        last = max(i for i, flag in enumerate(above) if flag)
        if last == len(grid) - 1:
            raise TableError("inner loop gain stays above 1 up to 1 THz")
        low, high = grid[last], grid[last + 1]
        for _ in range(60):
            mid = math.sqrt(low * high)
            if abs(inner_gain(f, k, 2 * math.pi * mid, cp)) >= 1:
                low = mid
            else:
                high = mid
        crossing = math.sqrt(low * high)
        new_cp = pass_gate_cap(f, 2 * math.pi * crossing)
        if abs(new_cp - cp) < 1e-18:
            break
        cp = new_cp
    phase = math.degrees(cmath.phase(inner_gain(f, k, 2 * math.pi * crossing, cp)))
    return crossing, 180.0 + phase, cp


# worst cases

def worst(rows, key, mode):
    """Row with the lowest (mode 'min') or highest ('max') value of key; None values are skipped."""
    candidates = [row for row in rows if row.get(key) is not None]
    if not candidates:
        raise TableError(f"no value of {key} to pick a worst from")
    if mode == "min":
        return min(candidates, key=lambda row: row[key])
    if mode == "max":
        return max(candidates, key=lambda row: row[key])
    raise ValueError(mode)


# output

def fmt(value, digits=3):
    if value is None:
        return "none"
    if value == 0:
        return "0"
    if not math.isfinite(value):
        return "inf"
    return f"{value:.{digits}g}"


def zero_text(hz):
    return ("RHP " if hz < 0 else "LHP ") + fmt(abs(hz) / 1e6)


def rst_table(header, rows):
    cells = [header] + rows
    widths = [max(len(row[i]) for row in cells) for i in range(len(header))]
    rule = " ".join("=" * w for w in widths)
    lines = [rule, " ".join(h.ljust(w) for h, w in zip(header, widths)), rule]
    lines += [" ".join(c.ljust(w) for c, w in zip(row, widths)) for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def build(points, beta=BETA):
    rows = []
    for (corner, iload, cload), runs in sorted(points.items()):
        figures = runs["composite_op"]
        row = {"corner": corner, "iload": iload, "cload": cload}
        row.update(analyse(figures, beta))
        row.update({name: figures[name] for name in ("ids5", "ids6", "ids7", "ids9", "mirror")})
        if "loop" in runs:
            row["loop_gbw_hz"] = runs["loop"]["gbw_hz"]
            row["loop_pm_deg"] = 180.0 + runs["loop"]["phase_at_gbw"]
        if "gate_break" in runs:
            row.update({name: runs["gate_break"][name] for name in REQUIRED["gate_break"]})
        rows.append(row)
    return rows


def render(rows):
    corners = sorted({row["corner"] for row in rows})
    out = [
        ".. Generated by scripts/composite_table.py from the runs of scripts/composite_sweep.py; "
        "rerun the sweep, do not edit.",
        "",
        "Schematic, ``spice/*.sp`` as simulated by scripts/composite_sweep.py at "
        + ", ".join(corners) + ".",
        "Load point: iload in mA, cload in pF.",
        "",
    ]

    def point(row):
        return [row["corner"], fmt(row["iload"] * 1e3), fmt(row["cload"] * 1e12)]

    out += ["**Composite stage.** Currents in uA, G_mp in mS, A_E from the thesis's form, from the node "
            "equations with vgp as simulated at 100 kHz, and from the AC run at 100 kHz.", ""]
    out.append(rst_table(
        ["corner", "iload", "cload", "I5", "I6", "I7", "I9", "M9/M8", "A_E thesis", "A_E nodal", "A_E AC",
         "G_mp", "Cp pF"],
        [point(r) + [fmt(r["ids5"] * 1e6), fmt(r["ids6"] * 1e6), fmt(r["ids7"] * 1e6), fmt(r["ids9"] * 1e6),
                     fmt(r["mirror"]), fmt(r["a_e_thesis"]), fmt(r["a_e_nodal"]), fmt(r["a_e_ac"]),
                     fmt(r["g_mp"] * 1e3), fmt(r["cp"] * 1e12)] for r in rows]))
    out += ["", "**Poles and zero beside the AC results.** Frequencies in MHz except the dominant pole (Hz); "
            "margins in degrees; loop is the loop bench at INP, gate the last 0 dB crossing at the pass gate.",
            ""]
    out.append(rst_table(
        ["corner", "iload", "cload", "p-3dB Hz", "GBW", "loop GBW", "loop PM", "p2,3", "p2,3/GBW",
         "zero", "gate GBW", "gate PM"],
        [point(r) + [fmt(r["p_dom_hz"]), fmt(r["gbw_hz"] / 1e6),
                     fmt(r["loop_gbw_hz"] / 1e6) if "loop_gbw_hz" in r else "",
                     fmt(r["loop_pm_deg"]) if "loop_pm_deg" in r else "",
                     fmt(r["p23_hz"] / 1e6), fmt(r["p23_over_gbw"]), zero_text(r["zero_hz"]),
                     fmt(r["gate_gbw_mhz"]) if "gate_gbw_mhz" in r else "",
                     fmt(r["gate_pm_deg"]) if "gate_pm_deg" in r else ""] for r in rows]))
    out += ["", "**Inner loop** VOUT, Cm, vgn, composite stage, VOUT. k is vgn over VOUT at 350 MHz from the AC "
            "run and C_vgn the capacitance it implies. A_in0 is the gain below the output pole with vgp "
            "following vgn. Then the gate pole, node 2's pole and the pull-path zero of eq. 4.2 and the M8 "
            "mirror pole (MHz), the crossover (MHz) and margin of the node-equation model, and the gain from "
            "vgn to the gate at 350 MHz from the model and from the AC run.", ""]
    out.append(rst_table(
        ["corner", "iload", "cload", "k", "C_vgn fF", "A_E hf", "A_in0", "gate pole", "node-2 pole",
         "pull zero", "mirror pole", "crossover", "inner PM", "A 350M model", "A 350M AC"],
        [point(r) + [fmt(r["k_vgn"]), fmt(r["c_vgn"] * 1e15), fmt(r["a_e_hf"]), fmt(r["a_in0"]),
                     fmt(r["p_gate_hz"] / 1e6), fmt(r["p_n2_hz"] / 1e6), fmt(r["z_pull_hz"] / 1e6),
                     fmt(r["p_mirror_hz"] / 1e6),
                     fmt(r["inner_fc_hz"] / 1e6) if r["inner_fc_hz"] else "none",
                     fmt(r["inner_pm_deg"]), fmt(r["a_e_350meg"]), fmt(r["a_gate_350meg"])] for r in rows]))

    out += ["", "**Worst cases** over every load point of each corner.", ""]
    worst_rows = []
    for corner in corners:
        mine = [r for r in rows if r["corner"] == corner]
        picks = [("lowest p2,3/GBW", worst(mine, "p23_over_gbw", "min"), "p23_over_gbw", 1),
                 ("lowest A_E nodal", worst(mine, "a_e_nodal", "min"), "a_e_nodal", 1),
                 ("highest A_in0", worst(mine, "a_in0", "max"), "a_in0", 1)]
        if all("loop_pm_deg" in r for r in mine):
            picks.append(("lowest loop PM", worst(mine, "loop_pm_deg", "min"), "loop_pm_deg", 1))
        if all("gate_pm_deg" in r for r in mine):
            picks.append(("lowest gate PM", worst(mine, "gate_pm_deg", "min"), "gate_pm_deg", 1))
        for label, row, key, scale in picks:
            worst_rows.append([corner, label, fmt(row[key] * scale),
                               f"{fmt(row['iload'] * 1e3)} mA, {fmt(row['cload'] * 1e12)} pF"])
    out.append(rst_table(["corner", "figure", "value", "at"], worst_rows))
    out.append("")
    return "\n".join(out)


# branch currents at zero load

IQ_RUN = re.compile(r"^iq (\S+) temp=(\S+) sample=(\d+)\s*$")
FAILED_RUN = re.compile(r"^(doAnalyses:|Error:|Warning: Transient op failed)")
IQ_BRANCHES = [
    ("ladder_ua", "ladder (through MP)"),
    ("bias_ua", "bias core and cascode bias"),
    ("ea_ref_ua", "ea references and cascode biases"),
    ("ea_tail_ua", "ea tail (inside the folding current)"),
    ("ea_fold_ua", "ea folding sources"),
    ("ea_branch_ua", "ea output branch (inside the folding current)"),
    ("classab_ua", "class-AB diodes"),
    ("cpt_ref_ua", "cpt reference diode"),
    ("ib1_ua", "Ib1, M5 branch"),
    ("m5_ua", "M5 (Ib1 and Rz)"),
    ("m6_ua", "M6"),
    ("m9_ua", "M9 (inside M6)"),
    ("m7_ua", "M7, M8"),
    ("sink_ref_ua", "standing sink reference"),
    ("sink_ua", "standing sink xms3 (through MP)"),
    ("follow_ua", "load-following sense xma1"),
    ("mp_ua", "MP"),
]
IQ_REQUIRED = ["iq_ua", "vout_v"] + [name for name, _ in IQ_BRANCHES]


def read_iq(paths, allow_failed=False):
    """Returns {(corner, temp, sample): {figure: value}} from composite_iq runs.

    A run whose log shows a failed analysis is an error, or with allow_failed is dropped and
    listed under the key "_failed"."""
    runs = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: no such file")
        current, inside = None, False
        for number_, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
            where = f"{path}:{number_}"
            stripped = line.strip()
            if stripped.startswith("iq "):
                if inside:
                    raise TableError(f"{where}: run line inside the composite_iq block")
                match = IQ_RUN.match(stripped)
                if not match:
                    raise TableError(f"{where}: run line does not parse: '{stripped}'")
                key = (match.group(1), number(match.group(2), where), int(match.group(3)))
                if key in runs:
                    raise TableError(f"{where}: second run at {key}")
                current = runs[key] = {"_where": where}
            elif stripped in ("composite_iq begin", "composite_iq end"):
                if current is None:
                    raise TableError(f"{where}: figures before any run line")
                if inside == stripped.endswith("begin"):
                    raise TableError(f"{where}: '{stripped}' out of order")
                inside = stripped.endswith("begin")
            elif current is not None and FAILED_RUN.match(stripped):
                current["_failed"] = stripped
            elif inside and stripped:
                match = FIGURE.match(stripped)
                if not match:
                    raise TableError(f"{where}: line does not parse: '{stripped}'")
                current[match.group(1)] = number(match.group(2), where)
        if inside:
            raise TableError(f"{path}: 'composite_iq' block never ends")
    if not runs:
        raise TableError("no runs in the input")
    failed = {key: figures for key, figures in runs.items() if "_failed" in figures}
    for key, figures in failed.items():
        if not allow_failed:
            raise TableError(f"{figures['_where']}: run failed: '{figures['_failed']}'")
        del runs[key]
    for key, figures in runs.items():
        missing = [name for name in IQ_REQUIRED if name not in figures]
        if missing:
            raise TableError(f"{figures['_where']}: run is missing figure '{missing[0]}'")
    runs["_failed"] = sorted(failed)
    return runs


def correlation(xs, ys):
    mx, my = sum(xs) / len(xs), sum(ys) / len(ys)
    sxy = sum((x - mx) * (y - my) for x, y in zip(xs, ys))
    sxx = sum((x - mx) ** 2 for x in xs)
    syy = sum((y - my) ** 2 for y in ys)
    return sxy / math.sqrt(sxx * syy) if sxx > 0 and syy > 0 else 0.0


def iq_statistics(runs, corner="tt_1p20V_27C", temp=27.0):
    """Per branch: nominal, mean, sigma, lowest and highest over the samples, and correlation with iq."""
    samples = [figures for (c, t, s), figures in sorted(item for item in runs.items() if item[0] != "_failed")
               if c == corner and t == temp and s > 0]
    if len(samples) < 2:
        raise TableError(f"fewer than two mismatch samples at {corner}, {temp:g} C")
    nominal = runs.get((corner, temp, 0))
    totals = [figures["iq_ua"] for figures in samples]
    stats = []
    for name, label in [("iq_ua", "total from VIN")] + IQ_BRANCHES:
        values = [figures[name] for figures in samples]
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
        stats.append({"name": name, "label": label, "nominal": nominal[name] if nominal else None,
                      "mean": mean, "sigma": sigma, "min": min(values), "max": max(values),
                      "corr": correlation(values, totals)})
    return stats, len(samples)


def render_iq(runs):
    out = [
        ".. Generated by scripts/composite_table.py --iq from the runs of scripts/composite_sweep.py "
        "--iq-samples; rerun the sweep, do not edit.",
        "",
        "Schematic, ``spice/*.sp`` as simulated by benches/blocks/composite_iq.sp at zero load, code 16, "
        "mean over 15 to 20 us after enable. Currents in uA.",
        "",
    ]
    failed = runs.get("_failed", [])
    keys = [key for key in runs if key != "_failed"]
    corners = sorted({c for c, _, _ in keys})
    temps = sorted({t for _, t, _ in keys})
    rows = []
    for corner in corners:
        row = [corner]
        for temp in temps:
            figures = runs.get((corner, temp, 0))
            row.append(fmt(figures["iq_ua"]) if figures else "")
        rows.append(row)
    out += ["**Quiescent current, nominal sample.**", ""]
    out.append(rst_table(["corner"] + [f"{t:g} C" for t in temps], rows))
    stats, count = iq_statistics(runs)
    out += ["", f"**Branches at tt_1p20V_27C over {count} mismatch samples.** corr is the correlation of the "
            "branch with the total over the samples.", ""]
    if failed:
        out += [f"Failed and left out: " + ", ".join(f"{c} at {t:g} C, sample {s}" for c, t, s in failed)
                + " (the transient stopped; see the run's log).", ""]
    out.append(rst_table(
        ["branch", "nominal", "mean", "sigma", "lowest", "highest", "corr"],
        [[s["label"], fmt(s["nominal"]), fmt(s["mean"]), fmt(s["sigma"]), fmt(s["min"]), fmt(s["max"]),
          f"{s['corr']:.2f}"] for s in stats]))
    out.append("")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("inputs", nargs="+", help="run logs or combined files, each run under a 'run' line")
    parser.add_argument("-o", "--output", help="table file (standard output if left out)")
    parser.add_argument("--beta", type=float, default=BETA)
    parser.add_argument("--iq", action="store_true", help="inputs are composite_iq runs, each under an 'iq' line")
    parser.add_argument("--allow-failed", action="store_true",
                        help="with --iq, leave out runs whose analysis failed and list them in the table")
    args = parser.parse_args(argv)
    try:
        if args.iq:
            text = render_iq(read_iq(args.inputs, args.allow_failed))
        else:
            rows = build(read_runs(args.inputs), args.beta)
            text = render(rows)
    except TableError as error:
        print(f"composite_table: {error}", file=sys.stderr)
        return 1
    if args.output:
        Path(args.output).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
