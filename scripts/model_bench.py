#!/usr/bin/env python3
"""Command bench of the error and noise model: block runs at the corner, 2000 trimmed parts, the trim curve."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import extract, ladder, spice  # noqa: E402
from model.regulator import (LOADS, SUPPLIES, TEMPS, TRIM_LOAD, TRIM_TEMP, TRIM_VIN,  # noqa: E402
                             Parameters, Parts, Regulator)
from trim import MID_CODE, TrimError, trim  # noqa: E402

DECKS = ROOT / "benches" / "model"

PARTS = 2000
PART_SEED = 7
LIMIT_PCT = 1.5
VREF_V = 0.6

# mismatch samples: ladder copies in one run, each its own draw, and the loop one run a
# sample, since its operating point takes far longer for several copies together
LADDER_COPIES = 8
LADDER_SEED = 11
LOOP_SAMPLES = 8
LOOP_SEED = 12

NOISE_AT_HZ = 10e3
NOISE_BAND_HZ = (100.0, 100e3)

ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


class Bench:
    def __init__(self):
        missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
        if missing:
            raise spice.SimulationError(f"not run by signoff: {', '.join(missing)} not set")
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.process = os.environ["SIGNOFF_PROCESS"]
        self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        self.nominal = self.folder / "model_nominal.spice"
        self.nominal.write_text(spice.nominal_header(header))
        self.mismatch = {}
        for seed in (LADDER_SEED, *range(LOOP_SEED, LOOP_SEED + LOOP_SAMPLES)):
            self.mismatch[seed] = self.folder / f"model_mismatch_{seed}.spice"
            self.mismatch[seed].write_text(spice.mismatch_header(header, seed))
        self.costs = []

    def simulate(self, deck, name, **values):
        text = spice.fill((DECKS / deck).read_text(), **values)
        log, seconds = spice.run(text, self.folder, name)
        self.costs.append((name, seconds))
        return log

    # ladder

    def ladder(self, header, copies, temps, supplies):
        """Unit and foot resistances of each string at each point: {(temp, supply): [(units, foot)]}."""
        strings, prints = [], []
        for n in range(1, copies + 1):
            strings.append(f"vo{n} out{n} 0 0.9")
            strings.append(f"x{n} vin 0 out{n} vfb{n} vin\n+ {mid_code_selects()} ladder")
            nodes = [f"v(out{n})"] + [f"v(x{n}.{node})" for node in ladder.NODES[1:]]
            prints.append(f"    print i(vo{n}) " + " ".join(nodes))
        log = self.simulate("ladder.sp", f"ladder_{'mismatch' if copies > 1 else 'nominal'}", header=header,
                            netlist=self.netlist, strings="\n".join(strings), prints="\n".join(prints),
                            temps=" ".join(map(_word, temps)), supplies=" ".join(map(_word, supplies)))
        found = extract.ladder_log(log, copies, [(_word(t), _word(s)) for t in temps for s in supplies])
        return {tuple(map(float, point)): measured for point, measured in found.items()}

    # error amplifier and composite stage

    def loop(self, header, name, beta, ladder_ohm, points):
        """VOUT at each point (temp, supply, load): {point: volts}."""
        analyses = []
        for temp, supply, load in points:
            analyses += [f"option temp = {_word(temp)}", f"alter vin dc = {_word(supply)}",
                         f"alter iload dc = {_word(load)}",
                         f"echo {spice.MARKER} {_word(temp)} {_word(supply)} {_word(load)}", "op", "print v(out)"]
        log = self.simulate("loop.sp", name, header=header, netlist=self.netlist, beta=f"{beta:.12g}",
                            ladder_ohm=f"{ladder_ohm:.8g}", analyses="\n".join(analyses))
        found = spice.table(log, ["v(out)"], [tuple(map(_word, point)) for point in points])
        return {tuple(map(float, point)): numbers[0] for point, numbers in found.items()}

    # noise and the transistors' curve

    def noise(self):
        string = f"xladder vin 0 vout vfb vin\n+ {mid_code_selects()} ladder"
        spectrum = self.folder / "model_noise.txt"
        spectrum.unlink(missing_ok=True)
        self.simulate("noise.sp", "noise", header=self.nominal, netlist=self.netlist, ladder=string,
                      spectrum=spectrum.name)
        if not spectrum.exists():
            raise spice.SimulationError("the noise run wrote no spectrum")
        return spice.spectrum(spectrum.read_text())

    def sweep(self):
        log = self.simulate("sweep.sp", "sweep", header=self.nominal, netlist=self.netlist,
                            top=ROOT / "spice" / "sigma_rail.sp")
        found = spice.table(log, ["v(vout)"], [(str(code),) for code in range(ladder.TAPS)])
        return np.array([found[(str(code),)][0] for code in range(ladder.TAPS)])


def mid_code_selects():
    """The ladder's sel and sel_n pins with code 16 selected, tied to VIN or ground."""
    selects = ["vin" if code == MID_CODE else "0" for code in range(ladder.TAPS)]
    selects += ["0" if code == MID_CODE else "vin" for code in range(ladder.TAPS)]
    return " ".join(selects)


def _word(number):
    return f"{number:g}"


def parameters(bench):
    """Simulate the blocks at the corner and take the model's parameters from them."""

    # ladder units and foot switch
    nominal = bench.ladder(bench.nominal, 1, TEMPS, SUPPLIES)
    short_ohm, long_ohm, foot = np.zeros(3), np.zeros(3), np.zeros((3, 3))
    for i, temp in enumerate(TEMPS):
        units, _ = nominal[(temp, TRIM_VIN)][0]
        short_ohm[i], long_ohm[i] = extract.unit_values(units)
        for j, supply in enumerate(SUPPLIES):
            _, foot[i, j] = nominal[(temp, supply)][0]
    reference_units, _ = nominal[(TRIM_TEMP, TRIM_VIN)][0]

    sampled = bench.ladder(bench.mismatch[LADDER_SEED], LADDER_COPIES, [TRIM_TEMP], [TRIM_VIN])
    sampled_units = np.array([units for units, _ in sampled[(TRIM_TEMP, TRIM_VIN)]])
    short_sigma, long_sigma = extract.unit_sigma(reference_units, sampled_units)

    # the model's own ladder at code 16 sets the ideal divider of the loop runs
    at_trim = TEMPS.index(TRIM_TEMP), SUPPLIES.index(TRIM_VIN)
    model_units = ladder.string_units(short_ohm[at_trim[0]], long_ohm[at_trim[0]])
    beta = 1.0 / float(ladder.ratio(model_units, foot[at_trim], MID_CODE))
    ladder_ohm = float(model_units.sum() + foot[at_trim])

    # loop: systematic offset and regulation, and two points off the model's axes
    points = []
    for temp in TEMPS:
        points += [(temp, TRIM_VIN, load) for load in LOADS]
        points += [(temp, supply, TRIM_LOAD) for supply in SUPPLIES if supply != TRIM_VIN]
        points += [(temp, SUPPLIES[0], LOADS[-1]), (temp, SUPPLIES[-1], LOADS[0])]
    vout = bench.loop(bench.nominal, "loop_nominal", beta, ladder_ohm, points)
    offset_v = np.array([extract.input_offset(vout[(t, TRIM_VIN, TRIM_LOAD)], beta, VREF_V) for t in TEMPS])
    load_v = np.array([[vout[(t, TRIM_VIN, i)] - vout[(t, TRIM_VIN, TRIM_LOAD)] for i in LOADS] for t in TEMPS])
    line_v = np.array([[vout[(t, s, TRIM_LOAD)] - vout[(t, TRIM_VIN, TRIM_LOAD)] for s in SUPPLIES] for t in TEMPS])

    # loop mismatch
    samples = []
    for seed in range(LOOP_SEED, LOOP_SEED + LOOP_SAMPLES):
        samples.append(bench.loop(bench.mismatch[seed], f"loop_seed{seed}", beta, ladder_ohm,
                                  [(temp, TRIM_VIN, TRIM_LOAD) for temp in TEMPS]))
    offsets = {t: extract.input_offset([sample[(t, TRIM_VIN, TRIM_LOAD)] for sample in samples], beta, VREF_V)
               for t in TEMPS}
    offset_sigma_v = extract.offset_sigma(offsets[TRIM_TEMP])
    drift_sigma = extract.drift_sigma(offsets[TEMPS[0]], offsets[TEMPS[-1]], TEMPS[0], TEMPS[-1])

    frequency, density = bench.noise()

    found = Parameters(short_ohm=short_ohm, long_ohm=long_ohm, foot_ohm=foot, short_sigma=short_sigma,
                       long_sigma=long_sigma, offset_v=offset_v, offset_sigma_v=offset_sigma_v,
                       drift_sigma_v_per_k=drift_sigma, load_v=load_v, line_v=line_v,
                       noise_hz=frequency, noise_v_rthz=density)
    return found, vout, beta


def trimmed(regulator, parts):
    """Trim every part at 1.2 V, 27 C and 1 mA with the production procedure: codes and rejects."""
    readings = regulator.curve(parts)
    codes = np.zeros(len(parts), dtype=int)
    rejected = np.zeros(len(parts), dtype=bool)
    for n in range(len(parts)):
        try:
            codes[n] = trim(lambda code, n=n: float(readings[n, code])).code
        except TrimError as error:
            print(f"model: part {n} rejected by the trim: {error}", file=sys.stderr)
            rejected[n] = True
    return codes, rejected


def separable_residual(regulator, vout, beta):
    """Largest difference at code 16 between the model and the loop's own points off its axes."""
    nominal = Parts.nominal()
    residual = 0.0
    for (temp, supply, load), value in vout.items():
        separable = float(regulator.vout(nominal, MID_CODE, temp, supply, load)[0])
        ratio = float(regulator.ratio(nominal, MID_CODE, temp, supply)[0])
        residual = max(residual, abs(separable - (VREF_V + extract.input_offset(value, beta, VREF_V)) * ratio))
    return residual


def figures(found, regulator, worst, rejected, residual):
    nominal = Parts.nominal()
    curve = regulator.curve(nominal)[0]
    hot = regulator.vout(nominal, MID_CODE, TEMPS[-1])[0]
    cold = regulator.vout(nominal, MID_CODE, TEMPS[0])[0]
    ratio = float(regulator.ratio(nominal, MID_CODE, TRIM_TEMP, TRIM_VIN)[0])
    span = TEMPS[-1] - TEMPS[0]
    load = [(found.load_v[i, -1] - found.load_v[i, 0]) / (LOADS[-1] - LOADS[0]) for i in range(len(TEMPS))]
    line = [1e3 * (found.line_v[i, -1] - found.line_v[i, 0]) / (SUPPLIES[-1] - SUPPLIES[0]) for i in range(len(TEMPS))]
    middle = TEMPS.index(TRIM_TEMP)
    return {
        "offset_mv": 1e3 * found.offset_v[middle],
        "offset_sigma_mv": 1e3 * found.offset_sigma_v,
        "offset_sigma_vout_mv": 1e3 * found.offset_sigma_v * ratio,
        "offset_drift_uv_per_k": 1e6 * (found.offset_v[-1] - found.offset_v[0]) / span,
        "offset_drift_sigma_uv_per_k": 1e6 * found.drift_sigma_v_per_k,
        "short_unit_ohm": found.short_ohm[middle],
        "long_unit_ohm": found.long_ohm[middle],
        "foot_ohm": found.foot_ohm[middle, SUPPLIES.index(TRIM_VIN)],
        "short_unit_sigma_pct": 100 * found.short_sigma,
        "long_unit_sigma_pct": 100 * found.long_sigma,
        "step_mv": 1e3 * (curve[MID_CODE + 1] - curve[MID_CODE]),
        "drift_ppm_per_k": 1e6 * (hot - cold) / (curve[MID_CODE] * span),
        # V/A reads as mV/mA
        "load_reg_mv_per_ma": load[middle],
        "worst_load_reg_mv_per_ma": extract.largest_magnitude(load),
        "line_reg_mv_per_v": line[middle],
        "worst_line_reg_mv_per_v": extract.largest_magnitude(line),
        "separable_residual_mv": 1e3 * residual,
        "noise_nv_rthz": 1e9 * regulator.noise_density(NOISE_AT_HZ),
        "noise_uvrms": 1e6 * regulator.noise_rms(*NOISE_BAND_HZ),
        "worst_part_pct": float(np.max(worst)) if worst.size else float("nan"),
        "rejected_parts": int(rejected.sum()),
        "yield_pct": extract.yield_pct(worst, LIMIT_PCT, rejected=int(rejected.sum())),
    }


def main():
    try:
        bench = Bench()
        found, vout, beta = parameters(bench)
        regulator = Regulator(found)

        parts = Parts.draw(found, PARTS, np.random.default_rng(PART_SEED))
        codes, rejected = trimmed(regulator, parts)
        worst = regulator.worst_error(parts, codes)[~rejected]
        printed = figures(found, regulator, worst, rejected, separable_residual(regulator, vout, beta))

        if bench.process == "tt":
            transistors = bench.sweep()
            error, code = extract.curve_error(regulator.curve(Parts.nominal())[0], transistors)
            printed |= {"curve_error_mv": 1e3 * error, "curve_worst_code": code}
    except (spice.SimulationError, extract.ExtractionError, TrimError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"model of errors and noise at {bench.corner}, parameters from block runs of this corner")
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    for name, seconds in bench.costs:
        print(f"model: {name} took {seconds:.1f} s of CPU", file=sys.stderr)
    print(f"model: simulations took {sum(seconds for _, seconds in bench.costs):.1f} s of CPU in all", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
