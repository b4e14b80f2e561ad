#!/usr/bin/env python3
"""Runs the composite-stage benches over corners and load points and writes doc/composite_table.rst."""

import argparse
import os
import concurrent.futures
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path("/opt/pdk/ihp-sg13g2")
MODELS = PDK / "libs.tech/ngspice/models"
OSDI = PDK / "libs.tech/ngspice/osdi"
STDCELLS = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

CORNERS = {
    "tt_1p20V_27C": ("tt", "res_typ", "cap_typ", 1.20, 27),
    "ss_1p08V_m40C": ("ss", "res_wcs", "cap_wcs", 1.08, -40),
    "ff_1p32V_85C": ("ff", "res_bcs", "cap_bcs", 1.32, 85),
}
LOADS = ["0", "1e-4", "1e-3", "1e-2"]
CAPS = ["0", "100p"]
BENCHES = {
    "composite_op": "benches/blocks/composite_op.sp",
    "gate_break": "benches/blocks/gate_break.sp",
    "loop": "benches/loop.sp",
}
BLOCKS = ["enable", "bias", "ea", "cpt", "core", "ladder"]
IQ_BENCH = "benches/blocks/composite_iq.sp"
IQ_TEMPS = [-40, 27, 85]


def fail(message):
    sys.exit(f"composite_sweep: {message}")


def checked_work(args, fail):
    """The run folder, after the checks that every sweep makes of its arguments."""
    work = Path(args.work).resolve()
    if ROOT in work.parents or work == ROOT:
        fail("the run folder must lie outside the repository")
    if not 1 <= args.jobs <= (os.cpu_count() or 1):
        fail("--jobs must lie between 1 and the machine's cores")
    if shutil.which("ngspice") is None:
        fail("ngspice not found")
    for corner in args.corners:
        if corner not in CORNERS:
            fail(f"unknown corner {corner}")
    return work


def header(corner, temp=None, sample=0):
    # a sample above 0 takes the kit's mismatch libraries with that seed, as sign-off's samples do
    mos, res, cap, vdd, corner_temp = CORNERS[corner]
    temp = corner_temp if temp is None else temp
    mismatch = "_mismatch" if sample else ""
    return "\n".join([
        f"* composite sweep at {corner}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{mos}{mismatch}",
        f".lib {MODELS}/cornerMOShv.lib mos_{mos}{mismatch}",
        f".lib {MODELS}/cornerRES.lib {res}{mismatch}",
        f".lib {MODELS}/cornerCAP.lib {cap}{mismatch}",
        f".lib {MODELS}/cornerHBT.lib hbt_typ{mismatch}",
        f".lib {MODELS}/cornerDIO.lib dio_{mos}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        # the sign-off's options, 100 GOhm from every node included: the cold operating points need it
        f".option seed={max(sample, 1)} method=gear reltol=1e-4 rshunt=1e11",
        f".temp {temp}",
        f".param vdd={vdd}",
        ".include cells.spice",
        "",
    ])


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for model in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        lines.append(f"osdi {OSDI}/{model}.osdi")
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


def cells():
    # blocks as they are now, plus the kit cells that the decoder instantiates
    decoder = (ROOT / "spice/trim_decoder.sp").read_text()
    used = sorted(set(re.findall(r"\b(sg13g2_\w+)\s*$", decoder, re.M)))
    kit = {m.group(1): m.group(0)
           for m in re.finditer(r"^\.subckt (\S+).*?^\.ends", STDCELLS.read_text(), re.M | re.S)}
    missing = [name for name in used if name not in kit]
    if missing:
        fail(f"kit cells not found in {STDCELLS}: {', '.join(missing)}")
    parts = [(ROOT / "spice" / f"{block}.sp").read_text() for block in BLOCKS]
    parts += [kit[name] for name in used]
    parts.append(decoder)
    return "\n".join(parts) + "\n"


def set_params(deck, iload, cload):
    # every bench holds its load point on one .param line
    pattern = re.compile(r"^(\.param\b.*?\biload=)\S+(.*?\bcload=)\S+", re.M)
    if not pattern.search(deck):
        fail("no .param line with iload and cload in a bench")
    return pattern.sub(lambda m: f"{m.group(1)}{iload}{m.group(2)}{cload}", deck, count=1)


def run(folder, deck_text, corner, cell_text, temp=None, sample=0):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "cells.spice").write_text(cell_text)
    (folder / "run.sp").write_text(header(corner, temp, sample) + deck_text)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=1800)
    return folder, result.returncode


def iq_sweep(work, args, cell_text):
    """Branch currents at zero load: nominal at each corner and temperature, mismatch samples at tt."""
    deck = (ROOT / IQ_BENCH).read_text()
    jobs = [(corner, temp, 0) for corner in args.corners for temp in IQ_TEMPS]
    jobs += [("tt_1p20V_27C", 27, sample) for sample in range(1, args.iq_samples + 1)]
    folders = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {}
        for corner, temp, sample in jobs:
            folder = work / "iq" / f"{corner}_t{temp}_s{sample}"
            folders[corner, temp, sample] = folder
            futures[pool.submit(run, folder, deck, corner, cell_text, temp, sample)] = folder
        for future in concurrent.futures.as_completed(futures):
            folder, code = future.result()
            print(f"{folder.relative_to(work)}: exit {code}", flush=True)

    combined = work / "iq_figures.txt"
    with open(combined, "w") as out:
        for (corner, temp, sample), folder in folders.items():
            out.write(f"iq {corner} temp={temp} sample={sample}\n")
            out.write((folder / "run.log").read_text(errors="replace"))
            out.write("\n")
    table = subprocess.run([sys.executable, str(ROOT / "scripts/composite_table.py"),
                            "--iq", "--allow-failed", "-o", args.iq_out, str(combined)])
    return table.returncode


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", default="/tmp/composite/sweep", help="run folder, outside the repository")
    parser.add_argument("--out", default=str(ROOT / "doc/composite_table.rst"))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=min(8, os.cpu_count() or 1),
                        help="parallel ngspice runs, one thread each, at most the machine's cores")
    parser.add_argument("--iq-samples", type=int, default=0,
                        help="run only the branch currents: each corner at -40, 27 and 85 C, and this many "
                             "mismatch samples at tt_1p20V_27C")
    parser.add_argument("--iq-out", default=str(ROOT / "doc/composite_iq_table.rst"))
    args = parser.parse_args()

    work = checked_work(args, fail)

    cell_text = cells()
    if args.iq_samples:
        sys.exit(iq_sweep(work, args, cell_text))
    # The benches name node 2 of the composite stage as the extracted core flattens it; in the
    # schematic it sits inside the cpt instance.
    decks = {name: (ROOT / path).read_text().replace("xdut.xcore.xcpt_n2", "xdut.xcore.xcpt.n2")
             for name, path in BENCHES.items()}
    jobs = []
    for corner in args.corners:
        for iload in LOADS:
            for cload in CAPS:
                for name, deck in decks.items():
                    folder = work / corner / f"{name}_i{iload}_c{cload}"
                    jobs.append((corner, name, iload, cload, folder, set_params(deck, iload, cload)))

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run, folder, text, corner, cell_text)
                   for corner, name, iload, cload, folder, text in jobs]
        for future in concurrent.futures.as_completed(futures):
            folder, code = future.result()
            print(f"{folder.relative_to(work)}: exit {code}", flush=True)

    # one combined file, each run's log under its own run line
    combined = work / "figures.txt"
    with open(combined, "w") as out:
        for corner, name, iload, cload, folder, _ in jobs:
            out.write(f"run {corner} {name} iload={iload} cload={cload}\n")
            out.write((folder / "run.log").read_text(errors="replace"))
            out.write("\n")

    table = subprocess.run([sys.executable, str(ROOT / "scripts/composite_table.py"),
                            "-o", args.out, str(combined)])
    sys.exit(table.returncode)


if __name__ == "__main__":
    main()
