import math
import os
import re
import shutil
import subprocess
from pathlib import Path

# a safety net only, a run that reaches it fails
TIMEOUT = 600

# lines that mark a run as failed even when ngspice exits with 0
FAULTS = (
    re.compile(r"^\s*error", re.IGNORECASE),
    re.compile(r"\berror:", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"source stepping failed", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"warning from checkvalid", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
)

# the compatibility mode that the kit's own ngspice set-up selects, with one
# thread and a fixed seed
SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set rndseed=1
"""


# a printed figure such as error_low_mv = -0.5 is not an error line
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    """An ngspice run that could not be made or read."""


def library_sections(model_lib):
    """The cards of each section of a model library file, by section name, comments left out."""
    path = Path(model_lib)
    if not path.is_file():
        raise SimulationError(f"{path}: no model library")
    sections = {}
    current = None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if words[:1] == [".lib"] and len(words) == 2:
            if current is not None:
                raise SimulationError(f"{path}:{number}: section {words[1]} opens inside section {current}")
            current = words[1]
            sections[current] = []
        elif words[:1] == [".endl"]:
            current = None
        elif current is not None and words and not words[0].startswith("*"):
            sections[current].append(line.strip())
    if current is not None:
        raise SimulationError(f"{path}: section {current} has no .endl")
    return sections


def library_cards(model_lib, section):
    """The cards of one section of a model library, each file that they name by its whole path.

    ngspice reads every section of the file that a .lib card names. A deck of one
    resistor at tt took 3.5 s with the kit's .lib card (19 sections) and 0.15 s
    with the cards of its one section, which load the same models, so a deck that
    loads one corner carries these cards instead.
    """
    path = Path(model_lib).resolve()
    sections = library_sections(path)
    if section not in sections:
        raise SimulationError(f"{path}: no section {section}")
    cards = []
    for card in sections[section]:
        words = card.split()
        if words[0].lower() in (".include", ".inc", ".lib"):
            if len(words) < 2:
                raise SimulationError(f"{path}: section {section}: {card} names no file")
            words[1] = str((path.parent / words[1].strip("\"'")).resolve())
            card = " ".join(words)
        cards.append(card)
    return cards


def simulate(deck, folder, timeout=TIMEOUT, name="deck.spice", osdi=()):
    """Runs one deck in its own folder and returns what ngspice printed, with any compiled Verilog-A loaded."""
    program = shutil.which("ngspice")
    if program is None:
        raise SimulationError("ngspice is not on PATH")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    libraries = [Path(library).resolve() for library in osdi]
    for library in libraries:
        if not library.is_file():
            raise SimulationError(f"{library}: no compiled model")
    (folder / ".spiceinit").write_text(SPICEINIT + "".join(f"osdi {library}\n" for library in libraries))
    (folder / name).write_text(deck)
    log = folder / "ngspice.log"

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([program, "-b", name], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder}: ngspice ran past the {timeout} s time-out") from None

    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        raise SimulationError(f"{folder}: ngspice exited with {done.returncode}: {summary(output)}")
    faults = [line.strip() for line in output.splitlines()
              if any(fault.search(line) for fault in FAULTS) and not FIGURE.match(line)]
    if faults:
        raise SimulationError(f"{folder}: ngspice reported: {'; '.join(faults[:3])}")
    return output


def summary(output):
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    errors = [line for line in lines if "error" in line.lower()]
    return "; ".join((errors or lines)[-3:]) or "no output"


def read_values(output, names):
    """The printed value of every name, each exactly once and finite."""
    wanted = {name.lower() for name in names}
    found = {}
    for line in output.splitlines():
        key, sign, text = line.partition("=")
        key = key.strip().lower()
        if not sign or key not in wanted:
            continue
        if key in found:
            raise SimulationError(f"{key} is printed twice")
        try:
            value = float(text.strip())
        except ValueError:
            raise SimulationError(f"{key}: {text.strip()!r} is not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"{key}: {text.strip()!r} is not a finite number")
        found[key] = value

    missing = sorted(wanted - set(found))
    if missing:
        more = f" and {len(missing) - 1} more" if len(missing) > 1 else ""
        raise SimulationError(f"no value printed for {missing[0]}{more}")
    return {name: found[name.lower()] for name in names}
