"""Running the model's block decks in ngspice and reading what they print."""

import os
import re
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# what ngspice writes when a run is worthless
FATAL = re.compile(
    r"^[ \t]*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|timestep too small|no such vector|"
    r"unable to open|can't find|undefined parameter|too (few|many) parameters|unknown subckt|"
    r"transient op failed|could not be simulated|too many iterations without convergence|not a valid .* line",
    re.IGNORECASE | re.MULTILINE)

VALUE = re.compile(rf"^\s*([^\s=]+)\s*=\s*({NUMBER})\s*$")
MARKER = "model_point"
PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")

# corner libraries of the kit that have a mismatch section
MISMATCH_LIBS = re.compile(r"(?m)^(\.lib\s+\S*corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+?)(_mismatch)?\s*$")
SEED = re.compile(r"(?m)^(\.option\b.*?\bseed\s*=\s*)\d+")


class SimulationError(RuntimeError):
    """A simulation that failed or printed something that can't be read."""


def fill(template, **values):
    """The deck template with every {{name}} replaced; an unknown or unused name is an error."""
    used = set()

    def replace(match):
        if match[1] not in values:
            raise SimulationError(f"the deck template names {{{{{match[1]}}}}}, which is not given")
        used.add(match[1])
        return str(values[match[1]])

    text = PLACEHOLDER.sub(replace, template)
    if unused := set(values) - used:
        raise SimulationError(f"the deck template has no place for {sorted(unused)}")
    return text


def nominal_header(text):
    """The header with the kit's plain corner libraries."""
    _check_header(text)
    return MISMATCH_LIBS.sub(lambda match: match[1] + match[2], text)


def mismatch_header(text, seed):
    """The header with the kit's mismatch libraries and our own seed."""
    _check_header(text)
    text = MISMATCH_LIBS.sub(lambda match: f"{match[1]}{match[2]}_mismatch", text)
    text, count = SEED.subn(lambda match: f"{match[1]}{int(seed)}", text)
    if count != 1:
        raise SimulationError("the header has no single '.option ... seed=N' line to set")
    return text


def _check_header(text):
    libraries = [match[0] for match in MISMATCH_LIBS.finditer(text)]
    if not any("MOSlv" in line for line in libraries) or not any("RES" in line for line in libraries):
        raise SimulationError("the header loads no MOSlv or RES corner library of the kit")


def run(deck_text, folder, name, minutes=10):
    """Run one deck in folder; returns the log's text and the CPU seconds that ngspice took."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    before = os.times()
    try:
        # line-buffered, so that a message on stderr never lands inside a printed number
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=60 * minutes)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name} ran longer than {minutes} minutes") from None
    after = os.times()
    text = done.stdout
    log.write_text(text)
    check(text, name, done.returncode)
    return text, (after.children_user - before.children_user) + (after.children_system - before.children_system)


def check(text, name, returncode=0):
    """Raise when the log shows a failed run."""
    if found := FATAL.search(text):
        line = text[text.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0].strip()
        raise SimulationError(f"{name}: {line}")
    if returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {returncode}")
    if "Doing analysis at TEMP" not in text:
        raise SimulationError(f"{name}: ngspice ran no analysis")


def values(text):
    """The lines 'name = number' of a log, in order, as (name, value)."""
    found = []
    for line in text.split("\n"):
        if match := VALUE.match(line):
            found.append((match[1].lower(), float(match[2])))
    return found


def points(text):
    """The log cut at each 'model_point WORDS' line that a deck echoes: [(words, {name: value})].

    Each point must print every name once."""
    found = []
    for line in text.split("\n"):
        words = line.split()
        if words and words[0] == MARKER:
            found.append((tuple(words[1:]), {}))
        elif match := VALUE.match(line):
            if not found:
                continue
            name, table = match[1].lower(), found[-1][1]
            if name in table:
                raise SimulationError(f"{name} is printed twice at point {' '.join(found[-1][0])}")
            table[name] = float(match[2])
    return found


def table(text, names, expected):
    """The values of names at each expected point, in the order given: {point: [values]}.

    A point that is missing, repeated or unexpected, or a name that it lacks, is an error."""
    found = points(text)
    seen = [words for words, _ in found]
    expected = [tuple(str(word) for word in point) for point in expected]
    if sorted(seen) != sorted(expected):
        raise SimulationError(f"the log has points {seen}, expected {expected}")
    result = {}
    for words, printed in found:
        missing = [name for name in names if name.lower() not in printed]
        if missing:
            raise SimulationError(f"point {' '.join(words)} lacks {missing[:4]}")
        result[words] = [printed[name.lower()] for name in names]
    return result


def spectrum(text):
    """Frequency and density from ngspice's wrdata of one noise vector."""
    rows = []
    for line in text.split("\n"):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise SimulationError(f"noise spectrum line has {len(words)} columns, not 2: {line.strip()[:60]}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SimulationError(f"noise spectrum line is not numbers: {line.strip()[:60]}") from None
    if len(rows) < 2:
        raise SimulationError("noise spectrum has fewer than two points")
    return [row[0] for row in rows], [row[1] for row in rows]
