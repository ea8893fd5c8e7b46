# Deck assembly and ngspice runs for command benches

import argparse
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from . import Failure

INCLUDE = re.compile(r"""^\s*\.(inc\w*|lib)\s+['"]?([^'"\s]+)['"]?""", re.I)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
FAILED_MEASURE = re.compile(r"^\s*(?:\.?meas\w*\s+\w+\s+(\w+).*failed!|error:\s*measure\s+(\w+))", re.I)
ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|no such command|"
                   r"undefined parameter|unable to open|could not find|unknown subckt|"
                   r"too (few|many) parameters for subcircuit|is not a valid .* line", re.I)


def _lines(path, root, parents):
    path = Path(path).resolve()
    if not path.is_file():
        raise Failure(f"no such file: {path}")
    if path in parents:
        raise Failure(f"{path} includes itself")
    text = path.read_text(errors="replace").splitlines()
    if not parents:
        text = text[1:]

    # Drop control blocks, inline the project's own includes
    control = False
    for line in text:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            control = True
        if control:
            control = word != ".endc"
            continue
        if word == ".end":
            continue
        match = INCLUDE.match(line)
        if not match:
            yield line
            continue
        if match[1].lower() == "lib":
            raise Failure(f"{path}: '{line.strip()}': the models come from the header, so a bench has no .lib")
        other = (path.parent / os.path.expandvars(match[2])).resolve()
        if root not in other.parents:
            raise Failure(f"{path}: '{line.strip()}' reaches outside the project; the header carries the kit's models")
        yield f"* from {other.relative_to(root)}"
        yield from _lines(other, root, (*parents, path))


def command_parser(command, names):
    """An argument parser whose options for signoff's run files default to its environment."""
    parser = argparse.ArgumentParser(prog=f"python3 -m {command}")
    for name in names:
        parser.add_argument(f"--{name}", default=os.environ.get(f"SIGNOFF_{name.upper()}", ""))
    return parser


def require(options, names):
    """Fail unless every named option was given or set by signoff."""
    for name in names:
        if not getattr(options, name):
            raise Failure(f"give --{name} or set SIGNOFF_{name.upper()}")


def require_typical(why):
    """Fail unless signoff runs this at the typical corner, passives included."""
    for name in ("PROCESS", "RES", "CAP"):
        value = os.environ.get(f"SIGNOFF_{name}", "")
        if value not in ("", "tt", "typ"):
            raise Failure(f"{why}, and SIGNOFF_{name} is {value}")


def circuit_lines(path, root=None):
    """The circuit of a bench deck, with its project includes read in and without its title and control block."""
    root = Path(root or Path.cwd()).resolve()
    return list(_lines(path, root, ()))


def control_lines(path):
    """The lines between .control and .endc of a deck, without those two."""
    path = Path(path)
    if not path.is_file():
        raise Failure(f"no such file: {path}")
    text = path.read_text(errors="replace")
    match = re.search(r"^\s*\.control\s*$(.*?)^\s*\.endc\s*$", text, re.M | re.S | re.I)
    if not match:
        raise Failure(f"{path} has no .control block")
    return match[1].strip("\n").splitlines()


def write_deck(path, title, header, params, netlist, circuit, control):
    lines = [f"* {title}", f'.include "{header}"', *params, f'.include "{netlist}"', *circuit]
    lines += [".control", *control, ".endc", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def values(text):
    """{name: [values]} of the 'name = number' lines in an ngspice log; nan where the number does not read."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                number = float(match[2])
            except ValueError:
                number = math.nan
            found.setdefault(match[1].lower(), []).append(number)
    return found


def check_log(text, names):
    """{name: [values]} of the requested names in a log, or a Failure that names the first fault."""
    for line in text.splitlines():
        if failed := FAILED_MEASURE.match(line):
            raise Failure(f"the measure {failed[1] or failed[2]} failed: {line.strip()[:160]}")
        if ERROR.search(line):
            raise Failure(f"ngspice reported: {line.strip()[:160]}")
    found = values(text)
    result = {}
    for name in names:
        numbers = found.get(name.lower())
        if not numbers:
            raise Failure(f"ngspice printed no value for {name}")
        if not all(map(math.isfinite, numbers)):
            raise Failure(f"{name} is not a finite number: {numbers}")
        result[name] = numbers
    return result


def run(deck, folder, names, timeout=900, environ=None):
    """Run ngspice on a deck in a folder and return {name: [values]} that it printed, in order."""
    deck, folder = Path(deck), Path(folder)
    log = folder / (deck.stem + ".log")

    # Merge the streams, so that a failed measure on stderr is seen beside the values
    # Line-buffer ngspice's output, since a block-buffered stdout can be cut mid-line by a model
    # warning on stderr, which then splits a printed value from its name.
    for tool in ("stdbuf", "ngspice"):
        if shutil.which(tool) is None:
            raise Failure(f"{tool} is not installed")
    try:
        with open(log, "w") as stream:
            done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", str(deck.resolve())], cwd=folder,
                                  stdin=subprocess.DEVNULL,
                                  stdout=stream, stderr=subprocess.STDOUT, timeout=timeout,
                                  env=dict(os.environ if environ is None else environ))
    except subprocess.TimeoutExpired:
        raise Failure(f"ngspice did not finish {deck.name} within {timeout} s; see {log}") from None
    # Name the first error line where there is one, else the exit code
    try:
        found = check_log(log.read_text(errors="replace"), names)
    except Failure as failure:
        raise Failure(f"{failure}; see {log}") from None
    if done.returncode != 0:
        raise Failure(f"ngspice exited with {done.returncode} on {deck.name}; see {log}")
    return found
