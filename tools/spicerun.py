"""ngspice in batch mode for the project's decks.

A run is judged from its log: an error, an aborted analysis, a failed meas or an operating point that no
stepping rescued fails it. A deck whose run fails may run again from other starts (options and nodesets that
suit another corner), and an operating point written as an ASCII raw file is read back as .nodeset or .ic
cards for the next deck.
"""
import math
import re
import subprocess
from pathlib import Path

# a failed analysis or meas leaves the previous vectors in place. A singular matrix on the way to an operating
# point is only a warning, as the steppings that follow may still solve it; the count below judges them.
FAILURES = re.compile(
    r"timestep too small|simulation\(s\) aborted|interrupted due to error|no such vector|no convergence|"
    r"could not be simulated|op failed|meas\w*\s+\w+\s+\S+.*failed|"
    r"measure.*failed|^\s*(error|fatal)\b",
    re.IGNORECASE | re.MULTILINE,
)
# ngspice falls back from dynamic gmin stepping to true gmin and then source stepping, and each operating point
# that needs them ends in exactly one completed stepping. The order of the messages in a log is not reliable,
# because stdout is buffered and stderr is not, so the two are counted.
STEPPING = re.compile(r"starting dynamic gmin stepping", re.IGNORECASE)
CONVERGED = re.compile(r"(gmin|source) stepping completed", re.IGNORECASE)
GAVE_UP = re.compile(r"stepping failed", re.IGNORECASE)


CARD_NODES = 8


class SpiceError(RuntimeError):
    pass


def check_log(text, what="ngspice", returncode=0, marker=None):
    """Raise SpiceError for a failed run: a non-zero exit, a failure line, an operating point left unsolved,
    or a missing marker line."""
    found = FAILURES.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())]
        raise SpiceError(f"{what}: {line.strip()}")
    started, converged = len(STEPPING.findall(text)), len(CONVERGED.findall(text))
    if converged < started or (not started and GAVE_UP.search(text)):
        raise SpiceError(f"{what}: {max(started - converged, 1)} of {max(started, 1)} operating points failed gmin and "
                         "source stepping")
    if returncode:
        raise SpiceError(f"{what}: ngspice exit {returncode}")
    if marker is not None and marker not in text:
        raise SpiceError(f"{what}: no '{marker}' line")


# what stopped an attempt, in words of the project's own
CAUSES = (
    (re.compile(r"timestep too small", re.I), "time step too small"),
    (re.compile(r"stepping|op failed|no convergence", re.I), "no operating point"),
    (re.compile(r"aborted|interrupted", re.I), "analysis stopped"),
)


def attempt_note(error):
    """A failed attempt for a retry line: its log's name and what stopped it.

    A retry that passes must not print ngspice's own error line, because signoff reads that line in a bench's
    output as a failed run. The log of the attempt stays in the run folder.
    """
    text = str(error)
    logs = re.findall(r"[\w.-]+\.log", text)
    cause = next((words for pattern, words in CAUSES if pattern.search(text)), "failed")
    return f"{', '.join(dict.fromkeys(logs)) or 'run'}: {cause}"


def run(folder, name, text, marker=None):
    """Write NAME.sp into folder, run it there and return its log's text."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    check_log(output, str(log), done.returncode, marker)
    return output


def run_started(folder, name, deck, starts, marker=None, report=print, runner=None):
    """Run deck(start) for each start in turn until one passes; the later decks are NAME_start1, NAME_start2.

    runner(folder, name, text, marker) runs one deck (run by default). A run that fails from every start raises
    SpiceError naming every failure.
    """
    runner = runner or run
    failures = []
    for index, start in enumerate(starts):
        try:
            return runner(folder, name if index == 0 else f"{name}_start{index}", deck(start), marker)
        except SpiceError as error:
            failures.append(str(error))
            if index < len(starts) - 1:
                report(f"retry {name} from another start ({attempt_note(error)})")
    raise SpiceError(f"{name} failed from every start: {'; '.join(failures)}")


def run_counted(folder, name, deck, starts, marker=None, report=print, runner=None):
    """run_started, returning the log's text and the number of starts tried (1 when the first one ran through)."""
    runner = runner or run
    tried = []

    def counted(*arguments):
        tried.append(arguments[1])
        return runner(*arguments)

    text = run_started(folder, name, deck, starts, marker, report, counted)
    return text, len(tried)


def read_op(path):
    """Node voltages of an ASCII raw file of one operating point, by node name (v(...) stripped)."""
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error.strerror or error}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise SpiceError(f"{path}: not an ASCII raw file with a variable list and values") from None
    if points != 1:
        raise SpiceError(f"{path}: {points} points, one operating point expected")
    variables = [line.split() for line in lines[start:start + count]]
    numbers = " ".join(lines[values_at:]).split()
    if len(variables) != count or any(len(entry) < 3 for entry in variables) or len(numbers) != count + 1:
        raise SpiceError(f"{path}: {count} variables announced, {len(variables)} listed and {len(numbers) - 1} values")
    voltages = {}
    for (index, name, kind, *_), number in zip(variables, numbers[1:]):
        try:
            value = float(number)
        except ValueError:
            raise SpiceError(f"{path}: value '{number}' of {name} is not a number") from None
        if not math.isfinite(value):
            raise SpiceError(f"{path}: {name} is {number}")
        if kind == "voltage":
            voltages[name[2:-1] if name.startswith("v(") and name.endswith(")") else name] = value
    if not voltages:
        raise SpiceError(f"{path}: no node voltage")
    return voltages


def cards(voltages, kind=".nodeset", skip=()):
    """.nodeset (or .ic) cards for every named node, leaving out a device's internal nodes (their names hold
    '#') and the nodes in skip; ngspice rejects a very long card, so each holds a few nodes."""
    if kind not in (".nodeset", ".ic"):
        raise SpiceError(f"{kind} is neither .nodeset nor .ic")
    skipped = set(skip)
    entries = [f"v({name})={value:.9g}" for name, value in sorted(voltages.items())
               if "#" not in name and name not in skipped]
    if not entries:
        raise SpiceError("no node left for the cards")
    return "\n".join(f"{kind} " + " ".join(entries[at:at + CARD_NODES]) for at in range(0, len(entries), CARD_NODES))
