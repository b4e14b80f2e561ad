#!/usr/bin/env python3
"""Run the trim decoder's Icarus testbench and reset test on the RTL and on its gate netlist.

Prints failures = N and reset_unknowns = N, each summed over both views.
Run from anywhere: python3 scripts/logic_tb.py [--rtl FILE] [--work DIR]
"""

import argparse
import importlib.util
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "trim_decoder.sv"
BENCHES = {
    "failures": ROOT / "rtl" / "tb" / "trim_decoder_tb.sv",
    "reset_unknowns": ROOT / "rtl" / "tb" / "trim_decoder_reset_tb.sv",
}
CELL_MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"


class BenchError(Exception):
    pass


def read_figure(text, name):
    """The one integer that a bench printed as 'name = N'."""
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not values:
        raise BenchError(f"{name} not printed")
    if len(values) > 1:
        raise BenchError(f"{name} printed {len(values)} times")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"{name} = {values[0]} is not a count")
    return int(values[0])


def run(command, log, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stdout.write(result.stdout + result.stderr)
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def synthesise(rtl, work):
    """Gate netlist by the same Yosys recipe as spice/trim_decoder.sp."""
    spec = importlib.util.spec_from_file_location("decoder_netlist", ROOT / "scripts" / "decoder_netlist.py")
    decoder_netlist = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(decoder_netlist)

    source = "rtl/trim_decoder.sv"
    if source not in decoder_netlist.SYNTH:
        raise BenchError("the synthesis recipe no longer reads rtl/trim_decoder.sv")
    recipe = decoder_netlist.SYNTH.replace(source, str(rtl))
    netlist = work / "trim_decoder_gates.v"
    script = recipe.format(top=decoder_netlist.TOP, liberty=decoder_netlist.LIBERTY, json=work / "trim_decoder.json")
    script += f"write_verilog -noattr {netlist}\n"
    run(["yosys", "-q", "-p", script], work / "yosys.log", ROOT)
    return netlist


def cell_models(work):
    """The kit's cell models without their specify blocks.

    Icarus 13 stops on the kit's conditional edge paths ("ifnone with an
    edge-sensitive path"), and the benches need no cell delays, so the blocks
    are dropped from a copy under the work folder.
    """
    text = (CELL_MODELS / "sg13g2_stdcell.v").read_text()
    stripped, count = re.subn(r"^\s*specify\b.*?^\s*endspecify\b", "", text, flags=re.MULTILINE | re.DOTALL)
    if count == 0:
        raise BenchError("no specify blocks found in the kit's cell models")
    models = work / "sg13g2_stdcell.v"
    models.write_text(stripped)
    return [models, CELL_MODELS / "sg13g2_udp.v"]


def run_bench(name, bench, sources, work):
    binary = work / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", str(binary), str(bench)] + [str(path) for path in sources],
        work / f"{name}.iverilog.log", ROOT)
    output = run(["vvp", "-n", str(binary)], work / f"{name}.log", work)
    return output


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", type=pathlib.Path, default=RTL)
    default_work = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "logic_tb" if "SIGNOFF_DIR" in os.environ \
        else ROOT / "build" / "logic_tb"
    parser.add_argument("--work", type=pathlib.Path, default=default_work)
    arguments = parser.parse_args()

    rtl = arguments.rtl.resolve()
    work = arguments.work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        views = {
            "rtl": [rtl],
            "gates": [synthesise(rtl, work)] + cell_models(work),
        }
        totals = dict.fromkeys(BENCHES, 0)
        for view, sources in views.items():
            for figure, bench in BENCHES.items():
                output = run_bench(f"{view}_{bench.stem}", bench, sources, work)
                value = read_figure(output, figure)
                for line in output.splitlines():
                    if line.startswith(("mismatch", "en ")):
                        print(f"{view}: {line}")
                print(f"{view} view, {bench.stem}: {figure} {value}")
                totals[figure] += value
    except (BenchError, OSError) as error:
        print(f"logic_tb: {error}", file=sys.stderr)
        return 1

    for figure, value in totals.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
