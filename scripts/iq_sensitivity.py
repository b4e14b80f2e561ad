#!/usr/bin/env python3
"""Quiescent current's sensitivity to each transistor's threshold; writes doc/iq_sensitivity_table.rst.

Each transistor of the extracted core and of the schematic enable, bias and ladder gets a source in
series with its gate. From the nominal operating point at zero load, each source in turn is set to
that device's threshold sigma from the kit's mismatch library, A_VT / sqrt(W L m), and the change of
the supply current is read. The root sum of squares is the spread that threshold mismatch alone
gives to first order; the kit's samples also vary the mobility, W and L, and the exponential of weak
inversion skews the spread upwards, so the sampled spread is wider (the table says by how much when
given the sampled figure).
"""

import argparse
import concurrent.futures
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import composite_sweep as sweep  # noqa: E402
import loop_gain as lg  # noqa: E402

ROOT = sweep.ROOT
DECK = "benches/blocks/iq_sensitivity.sp"
CORNER = "tt_1p20V_27C"
MISMATCH_LIB = sweep.MODELS / "sg13g2_moslv_mismatch.lib"
BLOCKS = {"core": "xdut.xcore", "bias": "xdut.xbias", "enable": "xdut.xenable", "ladder": "xdut.xladder"}
LINE = re.compile(r"^sens (\S+) (\S+)$")
FAILED = re.compile(r"simulation\(s\) aborted|no convergence|singular matrix|error", re.I)
FALLBACK = re.compile(r"transient op started", re.I)


def fail(message):
    sys.exit(f"iq_sensitivity: {message}")


def avt():
    """A_VT in V um for nmos and pmos, from the kit's mismatch library."""
    text = MISMATCH_LIB.read_text()
    found = {}
    for kind in ("nmos", "pmos"):
        match = re.search(rf"^\.param\s+sg13g2_lv_{kind}_delvto_mm\s*=\s*(\S+)", text, re.M)
        if not match:
            fail(f"{MISMATCH_LIB}: no delvto_mm for {kind}")
        found[kind] = float(match.group(1))
    return found


def size(tokens, key):
    for token in tokens:
        if token.lower().startswith(key + "="):
            value = token.split("=", 1)[1].lower()
            scale = 1e-6 if value.endswith("u") else 1.0
            return float(value.rstrip("u")) * scale
    return None


def with_sources(cells, coefficients):
    """cells with a 0 V source at every gate of the named blocks; returns (text, devices)."""
    out, devices, block = [], [], None
    joined = []
    for line in cells.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        head = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if head:
            block = head.group(1)
        elif re.match(r"\.ends", line, re.I):
            block = None
        tokens = re.split(r"\s[;$]", " " + line, maxsplit=1)[0].split()
        if block in BLOCKS and tokens and tokens[0][0] in "xX" and len(tokens) > 5 \
                and tokens[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            w, l, m = size(tokens, "w"), size(tokens, "l"), size(tokens, "m") or 1.0
            if w is None or l is None:
                fail(f"{tokens[0]} in {block}: no w or l")
            kind = tokens[5][-4:]
            sigma = coefficients[kind] / math.sqrt(w * l * m * 1e12)
            index = len(devices)
            gate = tokens[2]
            tokens[2] = f"gsens{index}"
            out.append(" ".join(tokens))
            out.append(f"vsens{index} gsens{index} {gate} dc 0")
            devices.append({"index": index, "block": block, "name": tokens[0], "kind": kind, "w": w, "l": l,
                            "m": m, "sigma": sigma, "nets": (tokens[1], gate, tokens[3])})
            continue
        out.append(line)
    if not any(device["block"] == "core" for device in devices):
        fail("no transistor found in the core")
    return "\n".join(out) + "\n", devices


def control(devices, first):
    lines = [".control", "op"]
    if first:
        lines += ["let iq = -i(vin)", 'echo "sens nominal $&iq"']
    for device in devices:
        path = f"@v.{BLOCKS[device['block']]}.vsens{device['index']}[dc]"
        # a higher gate voltage is a lower nmos threshold and a higher pmos one
        lines += [f"alter {path} = {device['sigma']:.6g}", "op", "let iq = -i(vin)",
                  f'echo "sens {device["index"]} $&iq"', f"alter {path} = 0"]
    lines += [".endc"]
    return "\n".join(lines)


def read(folder):
    text = (folder / "run.log").read_text(errors="replace")
    if FAILED.search(text):
        fail(f"{folder}: {FAILED.search(text).group(0)} in run.log")
    # ngspice's notes go to run.err; an operating point from the transient fallback proves nothing
    notes = (folder / "run.err").read_text(errors="replace")
    if FALLBACK.search(notes):
        fail(f"{folder}: an operating point came from the transient fallback")
    values = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def schematic_names(extracted_flat):
    """Schematic names of each extracted core device, by model, gate and channel nets."""
    _, schematic_flat = lg.flatten_core([(ROOT / f"spice/{name}.sp").read_text() for name in ("core", "ea", "cpt")])
    names = {}
    for tokens in schematic_flat:
        if lg.is_mos(tokens):
            names.setdefault(lg.signature(tokens), []).append(tokens[0].split("_", 1)[1])
    return {tokens[0]: "/".join(sorted(set(names.get(lg.signature(tokens), ["?"]))))
            for tokens in extracted_flat if lg.is_mos(tokens)}


def render(devices, nominal, changes, names, sampled):
    rows = []
    for device in devices:
        delta = (changes[str(device["index"])] - nominal) * 1e6
        rows.append((abs(delta), delta, device))
    total = math.sqrt(sum(row[0] ** 2 for row in rows))
    by_block = {}
    for magnitude, _, device in rows:
        by_block[device["block"]] = by_block.get(device["block"], 0.0) + magnitude ** 2
    lines = [
        "..",
        "   Generated by scripts/iq_sensitivity.py (make iq-sensitivity); do not edit.",
        "",
        "Quiescent current against each transistor's threshold",
        "=====================================================",
        "",
        f"Zero load, {CORNER}, code 16, VREF 0.6 V, DC operating points of ``{DECK}``; the core extracted",
        "from the drawn layout, enable, bias and ladder from their schematics. Each row steps one device's",
        "threshold by its sigma from the kit's mismatch library (A_VT / sqrt(W L)); a device drawn as",
        "several fingers or units appears once for each.",
        "",
        f"Nominal supply current: {nominal * 1e6:.2f} uA. Root sum of squares over {len(rows)} devices: "
        f"{total:.2f} uA ({', '.join(f'{block} {math.sqrt(value):.2f}' for block, value in sorted(by_block.items()))}).",
    ]
    if sampled:
        lines += ["", f"Sampled over the kit's mismatch (the sign-off's 20-sample run, given with --sampled): "
                      f"sigma {sampled:.2f} uA, {sampled / total:.2f} times the threshold-only figure."]
    lines += ["", ".. list-table::", "   :header-rows: 1", "",
              "   * - Block", "     - Device (extracted; schematic name)", "     - Drain, gate, source",
              "     - W / L, um", "     - Threshold sigma, mV", "     - Current change, uA"]
    for magnitude, delta, device in sorted(rows, key=lambda row: -row[0])[:25]:
        label = device["name"]
        if device["block"] == "core":
            label += f" ({names.get(device['name'], '?')})"
        lines += [f"   * - {device['block']}", f"     - {label}", f"     - {', '.join(device['nets'])}",
                  f"     - {device['w'] * 1e6:g} / {device['l'] * 1e6:g}", f"     - {device['sigma'] * 1e3:.2f}",
                  f"     - {delta:+.3f}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--extracted", default=str(ROOT / "build/iq_sensitivity/extract/core.spice"),
                        help="the extracted core from 'signoff extract signoff/sigma_rail.toml core'")
    parser.add_argument("--work", default="/tmp/iq_sensitivity/sweep", help="run folder, outside the repository")
    parser.add_argument("--out", default=str(ROOT / "doc/iq_sensitivity_table.rst"))
    parser.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs, one thread each")
    parser.add_argument("--sampled", type=float, help="the sampled sigma in uA, to set beside the estimate")
    args = parser.parse_args(argv)
    args.corners = [CORNER]

    work = sweep.checked_work(args, fail)
    extracted = Path(args.extracted)
    if not extracted.is_file():
        fail(f"{extracted}: no extracted core (make iq-sensitivity extracts it)")
    try:
        ports, flat = lg.extracted_core(extracted.read_text())
        names = schematic_names(flat)
        cells = lg.cell_text(lg.core_text(ports, flat))
    except lg.NetlistError as error:
        fail(str(error))
    cells, devices = with_sources(cells, avt())

    deck = (ROOT / DECK).read_text()
    if deck.count("\n* @control\n") != 1:
        fail(f"{DECK}: not one '* @control' line")
    header = sweep.header(CORNER)
    chunks = [devices[index::args.jobs] for index in range(args.jobs)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(lg.run, work / f"part{index}",
                               header + deck.replace("\n* @control\n", "\n" + control(chunk, index == 0) + "\n"), cells)
                   for index, chunk in enumerate(chunks)]
        folders = []
        for future in concurrent.futures.as_completed(futures):
            folder, code = future.result()
            if code:
                fail(f"{folder}: ngspice exit {code}")
            folders.append(folder)
    values = {}
    for folder in folders:
        values.update(read(folder))
    if "nominal" not in values:
        fail("no nominal operating point in the runs")
    missing = [device["name"] for device in devices if str(device["index"]) not in values]
    if missing:
        fail(f"no figure for {len(missing)} devices, first {missing[0]}")
    Path(args.out).write_text(render(devices, values["nominal"], values, names, args.sampled))
    print(f"iq_sensitivity: {len(devices)} devices, table in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
