#!/usr/bin/env python3
"""Trim bench: the production trim procedure run on the transistors, in one libngspice circuit.

With --load-step the trimmed part takes the load step at the row's supply and temperature
instead of the DC points."""

import argparse
import ctypes
import math
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from trim import TARGET_V, TrimError, trim  # noqa: E402

LIBRARY = "/usr/local/lib/libngspice.so"
TRIM_SUPPLY_V = 1.2
TRIM_TEMP_C = 27.0
CODE_BITS = 5

# The trim runs as one transient at 1 mA that stops once each code has settled: code 16 is
# read at the operating point, every later code 3 us after it was set. Against an operating
# point for each reading this takes about a sixth less time for the same codes.
FIRST_READING_S = 0.2e-6
SETTLING_S = 3e-6
TRIM_READINGS = 3

# The trimmed part is measured as a tester meets it, in one transient at each temperature. At
# 1.08 V the load steps from 1 mA to zero and then to 10 mA, VIN then ramps to 1.32 V at 10 mA,
# and the load steps back to zero and to 1 mA. Every ramp takes 1 us, so that the loop follows,
# and each window is the last 0.5 us of 3 us after its ramp, where the output is a settled DC
# point. A fresh operating point at each supply would cost more than the ramp, and at ss, -40 C,
# 1.32 V it needs gmin stepping.
ROW_TEMPS_C = (-40.0, 27.0, 85.0)
LOW_SUPPLY_V, HIGH_SUPPLY_V = 1.08, 1.32
ROW_SUPPLY = (f"[ 0 {LOW_SUPPLY_V} 8.5u {LOW_SUPPLY_V} 9.5u {HIGH_SUPPLY_V} "
              f"20.5u {HIGH_SUPPLY_V} ]")
ROW_LOAD = "[ 0 1m 0.5u 1m 1.5u 0 4.5u 0 5.5u 10m 12.5u 10m 13.5u 0 16.5u 0 17.5u 1m 20.5u 1m ]"
ROW_STOP = "20.5u"
LOADS = {"0ma": 0.0, "1ma": 1e-3, "10ma": 1e-2}
WINDOWS = ((LOW_SUPPLY_V, "1ma", "0.2u", "0.5u"), (LOW_SUPPLY_V, "0ma", "4.0u", "4.5u"),
           (LOW_SUPPLY_V, "10ma", "8.0u", "8.5u"), (HIGH_SUPPLY_V, "10ma", "12.0u", "12.5u"),
           (HIGH_SUPPLY_V, "0ma", "16.0u", "16.5u"), (HIGH_SUPPLY_V, "1ma", "20.0u", "20.5u"))

# The load step as benches/load_step.sp runs it, into 100 pF. The load capacitor is 1 fF while
# the part is trimmed, as on the tester's contact, and 100 pF for the step.
STEP_LOAD = "[ 0 0 1u 0 1.1u 10m 5u 10m 5.1u 0 ]"
STEP_CAPACITOR = "100p"
STEP_STOP = "10u"
STEP_MAX_S = "0.25n"  # as benches/load_step_bcs.sp

BENCH = """\
* sigma-rail trim bench, written by scripts/trim_bench.py
.include "{header}"
.include "{netlist}"
.include "{root}/spice/sigma_rail.sp"
{vref_default}
vin vin 0 pwl(0 {supply} 1 {supply})
vrefsrc vref_src 0 {{vref}}
rref vref_src vref 10k
cref vref 0 0.5p
ven en_src 0 pwl(0 {supply} 1 {supply})
ren en_src en 1k
vt4 t4_src 0 pwl(0 {supply} 1 {supply})
vt3 t3_src 0 pwl(0 0 1 0)
vt2 t2_src 0 pwl(0 0 1 0)
vt1 t1_src 0 pwl(0 0 1 0)
vt0 t0_src 0 pwl(0 0 1 0)
rt4 t4_src trim4 1k
rt3 t3_src trim3 1k
rt2 t2_src trim2 1k
rt1 t1_src trim1 1k
rt0 t0_src trim0 1k
xdut vin 0 vref en trim4 trim3 trim2 trim1 trim0 vout sigma_rail
iload vout 0 pwl(0 1m 1 1m)
{load_capacitor}
.end
"""

# lines of ngspice's output that void a run
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|"
                   r"^Undefined parameter|Unable to open input file|Message: .*(failed to|cannot open|mismatched)|"
                   r"^Too (few|many) parameters for subcircuit|^Warning from checkvalid|"
                   r"^Warning: (upper|lower) limit|^Warning : IC on non-existent node|failed!\s*$", re.I)
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")


class SimulationError(RuntimeError):
    pass


class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)


class Ngspice:
    """One shared ngspice, fed one command at a time; any error line in its output raises."""

    def __init__(self, log_path, init_folder):
        self.log = open(log_path, "w")
        self.lines = []
        self.errors = []
        self.temperatures = []
        self.exited = None
        self.library = ctypes.CDLL(LIBRARY)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Command.restype = ctypes.c_int
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p

        # keep the callbacks referenced, or ctypes frees them under ngspice
        self.send_char = SEND_CHAR(self.on_output)
        self.controlled_exit = CONTROLLED_EXIT(self.on_exit)

        # The shared library reads .spiceinit from the working folder (or else from home), and never
        # looks at $SPICE_USERINIT_DIR, so it is started in signoff's folder to get the OSDI models
        # and one thread. ngSpice_nospiceinit() crashes in this build, so it can't be used instead.
        here = os.getcwd()
        os.chdir(init_folder)
        try:
            started = self.library.ngSpice_Init(self.send_char, None, self.controlled_exit, None, None, None, None)
        finally:
            os.chdir(here)
        if started != 0:
            raise SimulationError(f"{LIBRARY} did not start")
        self.command("echo threads $num_threads")
        if self.lines[-1:] != ["threads 1"]:
            raise SimulationError(f"ngspice did not read {init_folder}/.spiceinit, or it sets more than one thread")

    def on_output(self, text, ident, user):
        line = re.sub(r"^(stdout|stderr) ?", "", text.decode(errors="replace"))
        self.log.write(line + "\n")
        self.lines.append(line.strip())
        if ERROR.search(line):
            self.errors.append(line.strip())
        if found := TEMPERATURE.search(line):
            self.temperatures.append(float(found[1]))
        return 0

    def on_exit(self, status, unload, quitting, ident, user):
        self.exited = status
        return 0

    def command(self, text):
        self.lines.clear()
        self.errors.clear()
        self.log.write(f"> {text}\n")
        status = self.library.ngSpice_Command(text.encode())
        self.log.flush()
        if self.errors:
            raise SimulationError(f"ngspice, after '{text}': {self.errors[0]}")
        if status != 0 or self.exited is not None:
            raise SimulationError(f"ngspice stopped after '{text}'")

    def analysis(self, text, temperature):
        """Run one analysis, and check that it made a new plot at the temperature asked for."""
        before = self.library.ngSpice_CurPlot()
        self.temperatures.clear()
        self.command(text)
        if self.library.ngSpice_CurPlot() == before:
            raise SimulationError(f"'{text}' made no new plot")
        if not self.temperatures or any(abs(seen - temperature) > 0.01 for seen in self.temperatures):
            raise SimulationError(f"'{text}' ran at {self.temperatures or 'no'} C, not {temperature:g} C")

    def value(self, name, last=False):
        """The first (or last) value of a real vector of the current plot. A measure's vector
        holds 7 digits, as ngspice prints it."""
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            raise SimulationError(f"ngspice has no vector {name}")
        number = info.contents.real[info.contents.length - 1 if last else 0]
        if not math.isfinite(number):
            raise SimulationError(f"{name} is {number}")
        return number


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"${name} is not set; the bench runs under signoff")
    return value


def supply_profile(level):
    """A PWL held at a level, or the row's supply profile for level None."""
    return ROW_SUPPLY if level is None else f"[ 0 {level!r} 1 {level!r} ]"


def set_code(spice, code, level):
    """Code pins high at a level (None: following the row's supply), low at 0 V. The sources are
    PWL, since a DC value set by alter would not ramp."""
    for bit in range(CODE_BITS):
        profile = supply_profile(level) if code >> bit & 1 else supply_profile(0)
        spice.command(f"alter @vt{bit}[pwl] = {profile}")


def run(load_step=False):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    init_folder = environment("SPICE_USERINIT_DIR")
    if not (Path(init_folder) / ".spiceinit").is_file():
        raise SimulationError(f"{init_folder} holds no .spiceinit")

    # The header sets vref where the row sweeps it; a second .param of the same name would confuse ngspice.
    vref_default = "" if "SIGNOFF_VREF" in os.environ else ".param vref=0.6"
    deck = folder / "trim_bench.sp"
    load_capacitor = "cl vout 0 1f" if load_step else ""
    deck.write_text(BENCH.format(header=header, netlist=netlist, root=ROOT, vref_default=vref_default,
                                 supply=TRIM_SUPPLY_V, load_capacitor=load_capacitor))

    # The circuit is loaded once: code, supply and temperature change by alter and option, never by
    # reset, so the part trimmed keeps its mismatch draw for the row's transient.
    spice = Ngspice(folder / "trim_bench.log", init_folder)
    spice.command(f"source {deck}")
    spice.command(f"option temp = {TRIM_TEMP_C!r}")

    readings = []

    def measure(code):
        set_code(spice, code, TRIM_SUPPLY_V)
        if not readings:
            stop = FIRST_READING_S
            spice.command(f"stop when time > {stop!r}")
            spice.analysis(f"tran 50n {FIRST_READING_S + TRIM_READINGS * SETTLING_S!r}", TRIM_TEMP_C)
        elif len(readings) < TRIM_READINGS:
            stop = FIRST_READING_S + len(readings) * SETTLING_S
            spice.command("delete all")
            spice.command(f"stop when time > {stop!r}")
            spice.command("resume")
        else:
            raise SimulationError(f"the trim asked for more than {TRIM_READINGS} readings")
        reached = spice.value("time", last=True)
        if not stop <= reached < stop + SETTLING_S / 2:
            raise SimulationError(f"the trim transient stopped at {reached} s, not just after {stop} s")
        readings.append(code)
        return spice.value("vout", last=True)

    result = trim(measure)
    spice.command("delete all")
    for code, volts in result.readings:
        print(f"trim reading at code {code}: {volts:.7f} V", file=sys.stderr)

    if load_step:
        return step(spice, result.code), result.code

    # the trimmed part at every supply, temperature and load
    set_code(spice, result.code, None)
    for source in ("vin", "ven"):
        spice.command(f"alter @{source}[pwl] = {ROW_SUPPLY}")
    spice.command(f"alter @iload[pwl] = {ROW_LOAD}")
    points = {}
    for temperature in ROW_TEMPS_C:
        spice.command(f"option temp = {temperature!r}")
        spice.analysis(f"tran 50n {ROW_STOP}", temperature)
        for supply, load_tag, start, stop in WINDOWS:
            name = f"w{round(supply * 1000)}_{load_tag}"
            spice.command(f"meas tran {name} avg v(vout) from={start} to={stop}")
            points[supply, temperature, LOADS[load_tag]] = spice.value(name)
    return points, result.code


def step(spice, code):
    """The trimmed part's load step at the row's supply and temperature; figures as in
    benches/load_step.sp."""
    supply = float(environment("SIGNOFF_VDD"))
    temperature = float(environment("SIGNOFF_TEMP"))
    set_code(spice, code, supply)
    for source in ("vin", "ven"):
        spice.command(f"alter @{source}[pwl] = {supply_profile(supply)}")
    spice.command(f"alter @iload[pwl] = {STEP_LOAD}")
    spice.command(f"alter cl = {STEP_CAPACITOR}")
    spice.command(f"option temp = {temperature!r}")
    spice.analysis(f"tran 5n {STEP_STOP} 0 {STEP_MAX_S}", temperature)

    windows = {"before_up": ("avg", "0.5u", "1u"), "low": ("min", "1u", "5u"),
               "before_down": ("avg", "4u", "5u"), "high": ("max", "5u", "10u"),
               "before_up_max": ("max", "0.5u", "1u"), "before_up_min": ("min", "0.5u", "1u"),
               "before_down_max": ("max", "4u", "5u"), "before_down_min": ("min", "4u", "5u"),
               "end_max": ("max", "9u", "10u"), "end_min": ("min", "9u", "10u")}
    found = {}
    for name, (kind, start, stop) in windows.items():
        spice.command(f"meas tran {name} {kind} v(vout) from={start} to={stop}")
        found[name] = spice.value(name)
    settled = max(found["before_up_max"] - found["before_up_min"],
                  found["before_down_max"] - found["before_down_min"], found["end_max"] - found["end_min"])
    return {"undershoot_mv": 1000 * (found["before_up"] - found["low"]),
            "overshoot_mv": 1000 * (found["high"] - found["before_down"]),
            "settled_p2p_mv": 1000 * settled}


def point_name(supply, temperature, load):
    temp_tag = f"m{-temperature:g}" if temperature < 0 else f"{temperature:g}"
    load_tag = next(tag for tag, value in LOADS.items() if value == load)
    return f"v_{round(supply * 1000)}_{temp_tag}_{load_tag}"


def summary(points):
    """Worst error from the target in percent, and the largest load and line changes in mV."""
    error_pct = 100 * max(abs(volts - TARGET_V) for volts in points.values()) / TARGET_V
    supplies = (LOW_SUPPLY_V, HIGH_SUPPLY_V)
    light, heavy = min(LOADS.values()), max(LOADS.values())
    load_mv = max(abs(points[supply, temp, light] - points[supply, temp, heavy])
                  for supply in supplies for temp in ROW_TEMPS_C) * 1000
    line_mv = max(abs(points[HIGH_SUPPLY_V, temp, load] - points[LOW_SUPPLY_V, temp, load])
                  for temp in ROW_TEMPS_C for load in LOADS.values()) * 1000
    return error_pct, load_mv, line_mv


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--load-step", action="store_true",
                        help="step the trimmed part's load at the row's supply and temperature")
    arguments = parser.parse_args()
    try:
        points, code = run(arguments.load_step)
    except (SimulationError, TrimError, OSError) as error:
        print(f"Error: trim bench: {error}", file=sys.stderr)
        return 1
    if arguments.load_step:
        print(f"trim_code = {code}")
        for name, value in points.items():
            print(f"{name} = {value:.10e}")
    else:
        for (supply, temperature, load), volts in points.items():
            print(f"{point_name(supply, temperature, load)} = {volts:.10e}")
        error_pct, load_mv, line_mv = summary(points)
        print(f"trim_code = {code}")
        print(f"load_regulation_mv = {load_mv:.10e}")
        print(f"line_regulation_mv = {line_mv:.10e}")
        print(f"vout_error_pct = {error_pct:.10e}")
    usage = resource.getrusage(resource.RUSAGE_SELF)
    print(f"CPU time {usage.ru_utime + usage.ru_stime:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
