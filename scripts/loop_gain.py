#!/usr/bin/env python3
"""DC loop gain stage by stage, headroom, A_E under each drive and the supply path; writes doc/loop_gain_table.rst."""

import argparse
import concurrent.futures
import math
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import composite_sweep as sweep  # noqa: E402
from composite_table import TableError, number  # noqa: E402

ROOT = sweep.ROOT
DECKS = {
    "loop": "benches/blocks/loop_gain.sp",
    "drive": "benches/blocks/a_e_drive.sp",
    "supply": "benches/blocks/supply_path.sp",
}
SCHEMATIC_BLOCKS = ["enable", "bias", "ladder"]

# devices whose operating point the table shows, by their schematic names
HEADROOM = [
    ("ea", "XM1"), ("ea", "XMNM2"), ("ea", "XMNC2"), ("ea", "XMFN"), ("ea", "XMFP"),
    ("ea", "XMPC2"), ("ea", "XMPT2"), ("cpt", "xm5"), ("cpt", "xm6"), ("cpt", "xm7"),
    ("cpt", "xm9"), ("pass", "xmp"),
]
DEVICE_FIGURES = ["ids", "gm", "gds", "vds", "vdss"]

# nets at the supply's level once enabled, and the inner nets of the gain path
VIN_LEVEL = ["VIN", "en"]
SIGNAL = ["vgn", "vgp", "gate", "xcpt_n2", "xcpt_n8"]
SENSED = ["xea_fa", "xea_fb"]

SUPPLY_VARIANTS = ["base", "vgn_cap", "xcgp", "m6", "xsd3", "detector", "wiring", "all"]
CONDITIONS = [(temp, vdd) for temp in (-40, 85) for vdd in (1.08, 1.32)]
LOADS = [0.0, 1e-2]
SUPPLY_POINTS = [(0.0, 1e-10), (1e-2, 0.0), (1e-2, 1e-10)]


class NetlistError(Exception):
    pass


def fail(message):
    sys.exit(f"loop_gain: {message}")


# netlists

def elements(body):
    """Element lines of a subcircuit body as token lists, comments and continuations resolved."""
    lines = []
    for raw in body:
        line = re.split(r"\s[;$]", " " + raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation without an element: '{raw}'")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.split() for line in lines]


def subcircuits(text):
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I):
        found[match.group(1)] = (match.group(2).split(), match.group(3).splitlines())
    return found


def nets_of(tokens):
    kind = tokens[0][0].lower()
    if kind == "x":
        model = max(i for i, token in enumerate(tokens) if "=" not in token)
        return tokens[1:model], tokens[model]
    if kind in "rcle":
        return tokens[1:3], None
    raise NetlistError(f"element '{tokens[0]}' of an unknown kind")


def flatten_core(texts):
    """The schematic core as one flat subcircuit, inner nets named as in the extracted core (xea_fa)."""
    cells = {}
    for text in texts:
        cells.update(subcircuits(text))
    for name in ("core", "ea", "cpt", "pass"):
        if name not in cells:
            raise NetlistError(f"subcircuit {name} not found")
    ports, body = cells["core"]
    flat = []
    for tokens in elements(body):
        nets, model = nets_of(tokens)
        if model not in cells:
            flat.append(tokens)
            continue
        inner_ports, inner_body = cells[model]
        if len(inner_ports) != len(nets):
            raise NetlistError(f"{tokens[0]}: {len(nets)} nets for the {len(inner_ports)} ports of {model}")
        mapping = dict(zip(inner_ports, nets))
        prefix = tokens[0].lower()
        for inner in elements(inner_body):
            inner_nets, _ = nets_of(inner)
            renamed = [mapping.get(net, f"{prefix}_{net}") for net in inner_nets]
            flat.append([f"{prefix}_{inner[0]}"] + renamed + inner[1 + len(inner_nets):])
    return ports, flat


def extracted_core(text):
    cells = subcircuits(text)
    if "core" not in cells:
        raise NetlistError("no subcircuit core in the extracted netlist")
    ports, body = cells["core"]
    return ports, elements(body)


def is_mos(tokens):
    return tokens[0][0].lower() == "x" and nets_of(tokens)[1].startswith("sg13_lv_")


def signature(tokens):
    (drain, gate, source, _), model = nets_of(tokens)
    return model, gate, frozenset((drain, source))


def find_devices(flat, wanted):
    return [tokens for tokens in flat if is_mos(tokens) and signature(tokens) == wanted]


def device_map(schematic_flat, target_flat, names):
    """Schematic device name to every device of the target with the same model, gate and channel nets.

    The extracted core holds one device a finger, so currents and conductances are summed over them."""
    by_name = {tokens[0].lower(): tokens for tokens in schematic_flat}
    found = {}
    for name in names:
        if name not in by_name:
            raise NetlistError(f"device {name} not in the schematic")
        matches = find_devices(target_flat, signature(by_name[name]))
        if not matches:
            raise NetlistError(f"device {name} ({signature(by_name[name])}) not in the netlist")
        found[name] = matches
    return found


def detector_names(schematic_flat):
    return [tokens[0].lower() for tokens in schematic_flat
            if is_mos(tokens) and nets_of(tokens)[0][1] in SENSED]


def quiet(net):
    return f"{net}_q"


def quiet_sources(nets):
    # A copy of the net at its operating point with no AC on it. VIN takes a source of its own at
    # the bench's supply, because the moved sources carry DC current. The other nets feed only
    # capacitor plates and gates, so an RC copy holds them; its 1 GOhm must stay far above the
    # resistance at vgp, and gmin leaves the copy 0.1 % below the net, which a gate at en allows.
    lines = []
    for net in sorted(nets):
        if net == "VIN":
            lines.append(f"vq_{net} {quiet(net)} VSS {{vdd}}")
        else:
            lines += [f"rq_{net} {net} {quiet(net)} 1g", f"cq_{net} {quiet(net)} VSS 1"]
    return lines


def variant(flat, name):
    """Returns the changed flat core and how many elements changed."""
    out = []
    changed = 0
    used = set()
    for tokens in flat:
        nets, model = nets_of(tokens)
        new = list(nets)
        kind = tokens[0][0].lower()
        cap_mim = kind == "x" and model == "cap_cmim"
        mos = is_mos(tokens)
        if name in ("vgn_cap", "all") and cap_mim and "vgn" in nets:
            new = [quiet(net) if net in VIN_LEVEL else net for net in nets]
        if name in ("xcgp", "all") and cap_mim and set(nets) == {"vgn", "vgp"}:
            new = [quiet(net) if net == "vgp" else net for net in nets]
        if mos and "gate" in (nets[0], nets[2]) and {nets[0], nets[2]} & {"VIN"}:
            if name in ("m6", "all") and nets[1] == "xcpt_n2":
                new = [quiet(net) if net == "VIN" else net for net in nets]
            if name in ("xsd3", "all") and nets[1] == "en":
                new = [quiet(net) if net in VIN_LEVEL else net for net in nets]
        if name in ("detector", "all") and mos and nets[1] in SENSED:
            new = [quiet(net) if net == "VIN" else net for net in nets]
        if name in ("wiring", "all") and kind == "c" and set(nets) & set(VIN_LEVEL) and set(nets) & set(SIGNAL):
            new = [quiet(net) if net in VIN_LEVEL else net for net in nets]
        if name == "detector_off" and mos and nets[1] in SENSED:
            new = [nets[0], "VIN"] + nets[2:]
        if new != list(nets):
            changed += 1
            used |= {net[:-2] for net in new if net.endswith("_q")}
        out.append([tokens[0]] + new + tokens[1 + len(nets):])
    return out, changed, used


def core_text(ports, flat, extra=()):
    lines = [".subckt core " + " ".join(ports)]
    lines += [" ".join(tokens) for tokens in flat]
    lines += list(extra)
    lines.append(".ends core")
    return "\n".join(lines) + "\n"


def cell_text(core):
    decoder = (ROOT / "spice/trim_decoder.sp").read_text()
    used = sorted(set(re.findall(r"\b(sg13g2_\w+)\s*$", decoder, re.M)))
    kit = {m.group(1): m.group(0)
           for m in re.finditer(r"^\.subckt (\S+).*?^\.ends", sweep.STDCELLS.read_text(), re.M | re.S)}
    missing = [name for name in used if name not in kit]
    if missing:
        raise NetlistError(f"kit cells not found: {', '.join(missing)}")
    parts = [(ROOT / "spice" / f"{block}.sp").read_text() for block in SCHEMATIC_BLOCKS]
    parts.append(core)
    parts += [kit[name] for name in used]
    parts.append(decoder)
    return "\n".join(parts) + "\n"


def device_lines(devices, detectors):
    lines = []
    for name, matches in list(devices.items()) + list(detectors.items()):
        label = name.split("_", 1)[1].lstrip("x")
        if name in detectors:
            label = "det_" + label
        paths = [f"@n.xdut.xcore.{tokens[0].lower()}.n{nets_of(tokens)[1]}" for tokens in matches]
        figures = ["ids"] if name in detectors else DEVICE_FIGURES
        names = []
        for figure in figures:
            if figure in ("vds", "vdss"):
                value = f"abs({paths[0]}[{figure}])"
            else:
                value = " + ".join(f"{path}[{figure}]" for path in paths)
                value = f"abs({value})" if figure != "gm" else f"({value})"
            lines.append(f"let {label}_{figure} = {value}")
            names.append(f"{label}_{figure}")
        lines.append("print " + " ".join(names))
    return "\n".join(lines)


def set_params(deck, iload, cload):
    return sweep.set_params(deck, repr(iload), repr(cload))


def header(corner, temp, vdd):
    text = sweep.header(corner, temp)
    return re.sub(r"^\.param vdd=\S+$", f".param vdd={vdd}", text, count=1, flags=re.M)


# reading

RUN = re.compile(r"^run (loop|drive|supply) (schematic|extracted) (\S+) temp=(\S+) vdd=(\S+) iload=(\S+) "
                 r"cload=(\S+) variant=(\S+) sections=(\S+)\s*$")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_.]*) = (\S+)$")
DEVICES = ["m1_gm", "m5_ids", "m5_vds", "m5_vdss", "mp_gm", "mp_gds", "mnc2_vds", "mnc2_vdss", "mnm2_vds",
           "mnm2_vdss", "mpc2_vds", "mpc2_vdss", "mpt2_vds", "mpt2_vdss"]
SECTIONS = {
    ("loop", "all"): {
        "loop_gain_dev": DEVICES,
        "loop_gain_ac": ["gbw_hz", "phase_at_gbw", "loop_db_dc", "loop_db_1k", "loop_db_100k", "a_amp_dc",
                         "a_e_dc", "a_mp_dc", "beta_dc", "a_e_100k", "vgp_vgn_100k", "fa_vgn_100k", "freq_check"],
    },
    ("drive", "all"): {"a_e_drive": ["a_e_load", "vgp_vgn_load", "fa_vgn_load", "a_e_vin", "vgp_vgn_vin"]},
    ("supply", "op"): {"supply_op": ["vout_dc", "verr_dc", "vgn_dc", "gate_dc", "fa_dc"] + DEVICES},
    ("supply", "ac"): {"supply_ac": ["re_100k", "im_100k", "re_3meg", "im_3meg", "freq_check"]},
}
SECTIONS["supply", "op+ac"] = {**SECTIONS["supply", "op"], **SECTIONS["supply", "ac"]}
FREQUENCIES = {"loop_gain_ac": 1000.1, "supply_ac": 100003.0}
FAILED = re.compile(r"transient op started|simulation\(s\) aborted|timestep too small|"
                    r"no convergence|singular matrix", re.I)




def read_runs(paths):
    """Returns {(kind, netlist, corner, temp, vdd, iload, cload, variant): {figure: value}} and the
    number of elements that each variant of the extracted core moved."""
    runs = {}
    counts = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: no such file")
        key = None
        block = None
        for line_number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
            where = f"{path}:{line_number}"
            stripped = line.strip()
            moved = re.fullmatch(r"moved (\w+) (\S+)", stripped)
            if moved and key is None:
                counts[moved.group(1)] = int(number(moved.group(2), where))
                continue
            if stripped.startswith("run "):
                if block:
                    raise TableError(f"{where}: run line inside the '{block}' block")
                match = RUN.match(stripped)
                if not match:
                    raise TableError(f"{where}: run line does not parse: '{stripped}'")
                kind, netlist, corner = match.group(1, 2, 3)
                if (kind, match.group(9)) not in SECTIONS:
                    raise TableError(f"{where}: no sections '{match.group(9)}' for a {kind} run")
                key = (kind, netlist, corner) + tuple(number(match.group(i), where) for i in (4, 5, 6, 7)) \
                    + (match.group(8),)
                if key in runs:
                    raise TableError(f"{where}: second run at {key}")
                runs[key] = {"_where": where, "_blocks": set(), "_sections": SECTIONS[kind, match.group(9)]}
                continue
            if key is None:
                continue
            if FAILED.search(stripped):
                raise TableError(f"{where}: the run failed: '{stripped}'")
            marker = re.fullmatch(r"(\w+) (begin|end)", stripped)
            if marker and marker.group(1) in runs[key]["_sections"]:
                if marker.group(2) == "begin":
                    if block:
                        raise TableError(f"{where}: '{marker.group(1)}' begins inside '{block}'")
                    block = marker.group(1)
                else:
                    if block != marker.group(1):
                        raise TableError(f"{where}: '{marker.group(1)}' ends outside its block")
                    runs[key]["_blocks"].add(block)
                    block = None
                continue
            if block:
                if not stripped:
                    continue
                match = FIGURE.match(stripped)
                if not match:
                    raise TableError(f"{where}: figure line does not parse: '{stripped}'")
                runs[key][match.group(1).split(".")[-1]] = number(match.group(2), where)
        if block:
            raise TableError(f"{path}: the '{block}' block does not end")
    for figures in runs.values():
        sections = figures.pop("_sections")
        missing = [name for name in sections if name not in figures["_blocks"]]
        missing += [name for names in sections.values() for name in names if name not in figures]
        if missing:
            raise TableError(f"{figures['_where']}: missing {', '.join(missing)}")
        for block, expected in FREQUENCIES.items():
            if block in sections and abs(figures["freq_check"] - expected) > 1e-6 * expected:
                raise TableError(f"{figures['_where']}: the AC points are not at the expected frequencies")
    return runs, counts


# figures

def loop_row(figures):
    """Stage gains at 0.01 Hz and their product."""
    product = figures["a_amp_dc"] * figures["a_e_dc"] * figures["a_mp_dc"] * figures["beta_dc"]
    return {
        "gm1_us": figures["m1_gm"] * 1e6,
        "r_vgn_mohm": figures["a_amp_dc"] / figures["m1_gm"] / 1e6,
        "a_amp": figures["a_amp_dc"],
        "a_e": figures["a_e_dc"],
        "a_mp": figures["a_mp_dc"],
        "beta": figures["beta_dc"],
        "product_db": 20 * math.log10(product),
        "loop_dc_db": figures["loop_db_dc"],
        "loop_1k_db": figures["loop_db_1k"],
    }


def headroom_row(figures):
    """Vds minus Vdsat in mV of the devices under vgn and over vgp."""
    return {
        "vgn_mv": figures["vgn_dc"] * 1e3,
        "nm2_mv": (figures["mnm2_vds"] - figures["mnm2_vdss"]) * 1e3,
        "nc2_mv": (figures["mnc2_vds"] - figures["mnc2_vdss"]) * 1e3,
        "pc2_mv": (figures["mpc2_vds"] - figures["mpc2_vdss"]) * 1e3,
        "pt2_mv": (figures["mpt2_vds"] - figures["mpt2_vdss"]) * 1e3,
        "m5_mv": (figures["m5_vds"] - figures["m5_vdss"]) * 1e3,
        "i5_ua": figures["m5_ids"] * 1e6,
    }


def supply_db(figures, frequency):
    value = complex(figures[f"re_{frequency}"], figures[f"im_{frequency}"])
    return 20 * math.log10(abs(value)) if value else -math.inf


def path_share(base, without, frequency):
    """dB of the part of VOUT that the path carries, base minus the run with the path at AC ground."""
    difference = complex(base[f"re_{frequency}"], base[f"im_{frequency}"]) \
        - complex(without[f"re_{frequency}"], without[f"im_{frequency}"])
    return 20 * math.log10(abs(difference)) if difference else -math.inf


def worst(rows, key, mode):
    """The row with the lowest (mode 'min') or highest (mode 'max') value of key."""
    if not rows:
        raise TableError("no rows to pick from")
    pick = min if mode == "min" else max
    return pick(rows, key=lambda row: row[key])


# table

def fmt(value, digits=3):
    if value is None:
        return "-"
    if isinstance(value, str):
        return value
    if math.isinf(value):
        return "none"
    if value == 0:
        return "0"
    magnitude = abs(value)
    if magnitude >= 1e4 or magnitude < 1e-3:
        return f"{value:.{digits - 1}e}"
    decimals = max(0, digits - 1 - int(math.floor(math.log10(magnitude))))
    return f"{value:.{decimals}f}"


def rst_table(header, rows):
    cells = [header] + [[fmt(value) for value in row] for row in rows]
    widths = [max(len(row[i]) for row in cells) for i in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in cells[1:]]
    lines.append(rule)
    return "\n".join(lines)


def point_name(key):
    _, _, corner, temp, vdd, _, _, _ = key
    return corner, f"{temp:g}", f"{vdd:g}"


def render(runs, counts=None):
    out = [
        ".. Generated by scripts/loop_gain.py from its runs of benches/blocks/loop_gain.sp, a_e_drive.sp and "
        "benches/blocks/supply_path.sp; rerun the script, do not edit.",
        "",
    ]
    loops = {key: figures for key, figures in runs.items() if key[0] == "loop"}
    supplies = {key: figures for key, figures in runs.items() if key[0] == "supply"}

    # DC loop gain at full load and at zero load
    for iload, title in ((1e-2, "10 mA"), (0.0, "zero load")):
        rows = []
        for key in sorted(k for k in loops if k[1] == "extracted" and k[5] == iload and k[7] == "base"):
            row = loop_row(loops[key])
            rows.append(list(point_name(key)) + [row[name] for name in (
                "gm1_us", "r_vgn_mohm", "a_amp", "a_e", "a_mp", "beta", "product_db", "loop_dc_db",
                "loop_1k_db")])
        if rows:
            low = worst([dict(point=row[:3], gain=row[10]) for row in rows], "gain", "min")
            rows_note = f"Lowest DC loop gain at {title}: {fmt(low['gain'])} dB at {' '.join(map(str, low['point']))}."
            out += [f"**DC loop gain, {title}, 100 pF (extracted core).** Stage gains at 0.01 Hz from the "
                    "voltage injection at INP: a_amp is vgn over INP, A_E the gate over vgn, a_mp VOUT over "
                    "the gate and beta vfb over VOUT. R_vgn is a_amp over gm1. The loop columns are Tian's "
                    "combination at 0.01 Hz and at 1 kHz, where the loop bench reads dc_gain_db.", "",
                    rst_table(["corner", "temp", "vdd", "gm1 uS", "R_vgn MOhm", "a_amp", "A_E", "a_mp", "beta",
                               "product dB", "loop dB", "loop 1k dB"], rows), "", rows_note, ""]

    rows = []
    for key in sorted(k for k in supplies if k[7] == "base" and k[6] == 1e-10 and "vgn_dc" in supplies[k]):
        row = headroom_row(supplies[key])
        rows.append(list(point_name(key)) + [key[5] * 1e3] + [row[name] for name in (
            "i5_ua", "vgn_mv", "nm2_mv", "nc2_mv", "pc2_mv", "pt2_mv", "m5_mv")])
    if rows:
        out += ["**Headroom around vgn and vgp, 100 pF (extracted core).** Vds minus Vdsat in mV from the PSP "
                "operating-point values (vds, vdss). vgn is M5's gate drop, which XMNM2 and XMNC2 share "
                "below vgn. XMPT2 and XMPC2 stack from VIN down to vgp. M5 is the headroom of node 2.", "",
                rst_table(["corner", "temp", "vdd", "iload mA", "I5 uA", "vgn mV", "XMNM2", "XMNC2", "XMPC2",
                           "XMPT2", "M5"], rows), ""]

    # load regulation and the detector
    rows = []
    for key in sorted(k for k in supplies if k[7] == "base" and k[5] == 1e-2 and k[6] == 1e-10
                      and "vout_dc" in supplies[k]):
        zero = supplies.get(key[:5] + (0.0,) + key[6:])
        if zero is not None and "vout_dc" not in zero:
            zero = None
        off_full = supplies.get(key[:7] + ("detector_off",))
        off_zero = supplies.get(key[:5] + (0.0, key[6], "detector_off"))
        loop = loops.get(("loop",) + key[1:7] + ("base",))
        if zero is None or off_full is None or off_zero is None:
            continue
        fall = (zero["vout_dc"] - supplies[key]["vout_dc"]) * 1e3
        fall_off = (off_zero["vout_dc"] - off_full["vout_dc"]) * 1e3
        detector = [name for name in supplies[key] if name.startswith("det_") and name.endswith("_ids")]
        current = sum(supplies[key][name] for name in detector) * 1e6
        verr = (supplies[key]["verr_dc"] - zero["verr_dc"]) * 1e3
        rows.append(list(point_name(key)) + [
            zero["vout_dc"], supplies[key]["vout_dc"], fall, fall_off, fall - fall_off, verr,
            (key[4] - supplies[key]["fa_dc"]) * 1e3, current, loop["loop_db_dc"] if loop else None])
    if rows:
        out += ["**VOUT from 0 to 10 mA into 100 pF (extracted core).** VOUT in V, falls in mV. "
                "'detector off' is the same run with the gates of every device that senses fa or fb "
                "tied to VIN. verr is the change of vfb minus VREF, the input error that the loop keeps. "
                "VIN - fa is the folding node's drop below VIN at 10 mA, in mV, I det the sum of the currents "
                "of the devices that sense fa or fb at 10 mA, in uA, and loop dB the DC loop gain at 10 mA.", "",
                rst_table(["corner", "temp", "vdd", "VOUT 0 mA", "VOUT 10 mA", "fall", "fall, detector off",
                           "detector's share", "verr mV", "VIN - fa", "I det uA", "loop dB"], rows), ""]
        high = worst([dict(point=row[:3], fall=row[5], off=row[6]) for row in rows], "fall", "max")
        out += [f"Largest fall: {fmt(high['fall'])} mV at {' '.join(map(str, high['point']))}, "
                f"{fmt(high['off'])} mV there with the detector off.", ""]

    # detector devices by name
    rows = []
    for key in sorted(k for k in supplies if k[7] == "base" and k[5] == 1e-2 and k[6] == 1e-10
                      and "vout_dc" in supplies[k]):
        for name in sorted(n for n in supplies[key] if n.startswith("det_") and n.endswith("_ids")):
            rows.append(list(point_name(key)) + [name[4:-4].upper(), supplies[key][name] * 1e6])
    if rows:
        out += ["**Currents of the devices that sense fa or fb, 10 mA, 100 pF (extracted core),** in uA.", "",
                rst_table(["corner", "temp", "vdd", "device", "I uA"], rows), ""]

    # A_E under each drive
    rows = []
    for key in sorted(loops, key=lambda k: (k[2], k[5], k[1], k[7])):
        drive = runs.get(("drive",) + key[1:])
        if drive is None:
            continue
        figures = loops[key]
        netlist = key[1] if key[7] == "base" else f"{key[1]}, {key[7].replace('_', ' ')}"
        rows.append([key[2], netlist, key[5] * 1e3, figures["a_e_dc"], figures["a_e_100k"], drive["a_e_load"],
                     drive["a_e_vin"], figures["vgp_vgn_100k"], drive["vgp_vgn_load"], figures["fa_vgn_100k"],
                     drive["fa_vgn_load"], figures["loop_db_dc"], figures["loop_db_100k"], figures["gbw_hz"] / 1e6,
                     figures["phase_at_gbw"] + 180])
    if rows:
        out += ["**A_E under each drive, 100 pF, each corner at its own supply and temperature.** The gate "
                "over vgn at 0.01 Hz and at 100 kHz with the loop bench's drive (voltage injection at INP), "
                "at 100 kHz with the composite sweep's drive (AC current in the load) and with the supply "
                "driven (gate minus VIN over vgn). vgp/vgn and fa/vgn are at 100 kHz under the named drive. "
                "GBW in MHz and PM in degrees from Tian's combination. 'detector off' has the gates of the "
                "devices that sense fa or fb tied to VIN.", "",
                rst_table(["corner", "netlist", "iload mA", "A_E dc INP", "A_E INP", "A_E load", "A_E VIN",
                           "vgp/vgn INP", "vgp/vgn load", "fa/vgn INP", "fa/vgn load", "loop dB", "loop 100k dB",
                           "GBW", "PM"],
                          rows), ""]

    # supply path
    rows = []
    for key in sorted(k for k in supplies if k[7] == "base" and "re_100k" in supplies[k]):
        base = supplies[key]
        rows.append([key[2], key[5] * 1e3, key[6] * 1e12, "none moved", supply_db(base, "100k"), None,
                     supply_db(base, "3meg"), None])
        for name in SUPPLY_VARIANTS[1:]:
            other = supplies.get(key[:7] + (name,))
            if other is None or "re_100k" not in other:
                continue
            if counts and counts.get(name) == 0:
                rows.append([key[2], key[5] * 1e3, key[6] * 1e12, name, "absent", "absent", "absent", "absent"])
                continue
            rows.append([key[2], key[5] * 1e3, key[6] * 1e12, name, supply_db(other, "100k"),
                         path_share(base, other, "100k"), supply_db(other, "3meg"), path_share(base, other, "3meg")])
    if rows:
        out += ["**Supply to VOUT and the paths from VIN-level nets, dB (extracted core, each corner at its own "
                "supply and temperature).** VOUT over VIN with the loop closed, first with every path in place, "
                "then with one path's VIN-level terminal moved to an AC ground at the same DC voltage. 'share' "
                "is the part of VOUT that the path carries, the first row minus that run, as a phasor. vgn_cap "
                "is every MIM capacitor from vgn to en or VIN (xcvg), xcgp its vgp plate, m6 M6's source and "
                "bulk, xsd3 its source, bulk and gate, detector the sources of the devices that sense fa or fb, "
                "wiring the extracted wire capacitance from VIN or en to vgn, vgp, the gate, node 2 and node 8, "
                "and all of them at once. 'none' is a path that carries nothing, 'absent' one that the netlist "
                "does not hold.", "",
                rst_table(["corner", "iload mA", "cload pF", "path moved", "100 kHz", "share", "3 MHz", "share"],
                          rows), ""]
    if counts:
        out += ["Elements moved in each variant of the extracted core: " + ", ".join(
            f"{name} {counts[name]}" for name in SUPPLY_VARIANTS[1:] + ["detector_off"] if name in counts) + ".",
            ""]
    return "\n".join(out)


# running

def run(folder, text, cells):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(sweep.spiceinit())
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(text)
    # ngspice writes its notes to stderr, which would otherwise split the printed figures
    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as err:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=err, timeout=1800)
    return folder, result.returncode


def jobs_for(corners):
    """{(kind, netlist, corner, temp, vdd, iload, cload, variant): sections}"""
    jobs = {}

    def add(job, section):
        if job in jobs and jobs[job] != section:
            section = "op+ac"
        jobs[job] = section

    own = {corner: (values[4], values[3]) for corner, values in sweep.CORNERS.items()}
    for corner in corners:
        for temp, vdd in dict.fromkeys(CONDITIONS + [own[corner]]):
            for iload in LOADS:
                add(("loop", "extracted", corner, temp, vdd, iload, 1e-10, "base"), "all")
                for name in ("base", "detector_off"):
                    add(("supply", "extracted", corner, temp, vdd, iload, 1e-10, name), "op")
        temp, vdd = own[corner]
        for iload in LOADS:
            add(("loop", "schematic", corner, temp, vdd, iload, 1e-10, "base"), "all")
            for netlist in ("schematic", "extracted"):
                add(("drive", netlist, corner, temp, vdd, iload, 1e-10, "base"), "all")
            for kind in ("loop", "drive"):
                add((kind, "extracted", corner, temp, vdd, iload, 1e-10, "detector_off"), "all")
        for iload, cload in SUPPLY_POINTS:
            for name in SUPPLY_VARIANTS:
                add(("supply", "extracted", corner, temp, vdd, iload, cload, name), "ac")
    return jobs


def deck_sections(deck, sections):
    """The supply deck with its op or its ac part alone."""
    if sections in ("all", "op+ac"):
        return deck
    start = deck.index("* @op")
    middle = deck.index("* @ac")
    end = deck.index("* @end")
    if sections == "op":
        return deck[:middle] + deck[end:]
    return deck[:start] + deck[middle:]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--extracted", default=str(ROOT / "build/loop_gain/extract/core.spice"),
                        help="the extracted core from 'signoff extract signoff/sigma_rail.toml core'")
    parser.add_argument("--work", default="/tmp/loop_gain/sweep", help="run folder, outside the repository")
    parser.add_argument("--out", default=str(ROOT / "doc/loop_gain_table.rst"))
    parser.add_argument("--corners", nargs="+", default=list(sweep.CORNERS))
    parser.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs, one thread each")
    parser.add_argument("--table", nargs="+", metavar="FILE", help="rebuild the table from saved runs")
    args = parser.parse_args(argv)

    if args.table:
        try:
            text = render(*read_runs(args.table))
        except TableError as error:
            fail(str(error))
        Path(args.out).write_text(text)
        return 0

    work = sweep.checked_work(args, fail)
    extracted_path = Path(args.extracted)
    if not extracted_path.is_file():
        fail(f"{extracted_path}: no extracted core (make loop-gain extracts it)")

    try:
        schematic_ports, schematic_flat = flatten_core(
            [(ROOT / f"spice/{name}.sp").read_text() for name in ("core", "ea", "cpt")])
        extracted_ports, extracted_flat = extracted_core(extracted_path.read_text())
        names = [f"x{block}_{device}".lower() for block, device in HEADROOM]
        detectors = detector_names(schematic_flat)
        netlists = {}
        for label, ports, flat in (("schematic", schematic_ports, schematic_flat),
                                   ("extracted", extracted_ports, extracted_flat)):
            devices = device_map(schematic_flat, flat, names)
            sensed = device_map(schematic_flat, flat, detectors)
            netlists[label] = (ports, flat, device_lines(devices, sensed))
    except NetlistError as error:
        fail(str(error))

    counts = {}
    cells = {}
    for label, (ports, flat, _) in netlists.items():
        for name in SUPPLY_VARIANTS + ["detector_off"]:
            changed_flat, changed, used = variant(flat, name) if name != "base" else (flat, 0, set())
            if label == "extracted":
                counts[name] = changed
            cells[label, name] = cell_text(core_text(ports, changed_flat, quiet_sources(used)))
    if counts["detector_off"] == 0:
        print("loop_gain: no device senses fa or fb at its gate; the detector-off runs equal the base runs")

    decks = {kind: (ROOT / path).read_text() for kind, path in DECKS.items()}
    jobs = jobs_for(args.corners)
    submitted = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = []
        for job, sections in jobs.items():
            kind, label, corner, temp, vdd, iload, cload, name = job
            folder = work / f"{kind}_{label}_{corner}_t{temp:g}_v{vdd:g}_i{iload:g}_c{cload:g}_{name}"
            deck = deck_sections(set_params(decks[kind], iload, cload), sections)
            deck = deck.replace("* @devices", netlists[label][2])
            submitted.append((job, sections, folder))
            futures.append(pool.submit(run, folder, header(corner, temp, vdd) + deck, cells[label, name]))
        for future in concurrent.futures.as_completed(futures):
            folder, code = future.result()
            print(f"{folder.name}: exit {code}", flush=True)

    combined = work / "figures.txt"
    with open(combined, "w") as out:
        for name, count in counts.items():
            out.write(f"moved {name} {count}\n")
        for (kind, label, corner, temp, vdd, iload, cload, name), sections, folder in submitted:
            out.write(f"run {kind} {label} {corner} temp={temp:g} vdd={vdd:g} iload={iload:g} "
                      f"cload={cload:g} variant={name} sections={sections}\n")
            out.write((folder / "run.log").read_text(errors="replace"))
            out.write("\n")
            out.write((folder / "run.err").read_text(errors="replace"))
            out.write("\n")
    try:
        text = render(*read_runs([combined]))
    except TableError as error:
        fail(str(error))
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
