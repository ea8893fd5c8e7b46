# Bank code trim at tt

import math
import re
from pathlib import Path

from . import Failure, deck, progress, run_main

COMMAND = "hootgate.trim"
RUN_FILES = ("header", "netlist", "dir")
BITS = ("code3", "code2", "code1", "code0")
CODES = range(2 ** len(BITS))
TITLE = "* Tuning bank code, chosen by the trim bench at tt"


def bits(code):
    return {name: (code >> (len(BITS) - 1 - index)) & 1 for index, name in enumerate(BITS)}


def read_code(path):
    path = Path(path)
    if not path.is_file():
        raise Failure(f"no bank code include at {path}")

    # Collect every assignment of a code bit on the .param lines
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if not line.lower().startswith(".param"):
            raise Failure(f"{path} line {number} is not a .param line: {line.strip()[:80]!r}")
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
            if name.lower() not in BITS:
                raise Failure(f"{path} line {number} sets {name}, which is no code bit")
            if name.lower() in found:
                raise Failure(f"{path} sets {name} twice")
            if value not in ("0", "1"):
                raise Failure(f"{path} line {number} gives {name} the value {value!r}, not 0 or 1")
            found[name.lower()] = int(value)
    if missing := [name for name in BITS if name not in found]:
        raise Failure(f"{path} does not set {', '.join(missing)}")
    return sum(found[name] << (len(BITS) - 1 - index) for index, name in enumerate(BITS))


def write_code(path, code):
    assignments = " ".join(f"{name}={value}" for name, value in bits(code).items())
    Path(path).write_text(f"{TITLE}\n.param {assignments}\n")


def pick_best(gains):
    """The code of highest gain. A tie goes to the lower code, which switches in less of the bank."""
    if sorted(gains) != list(CODES):
        raise Failure(f"gains for codes {sorted(gains)}, not for each of 0 to {CODES[-1]}")
    if not all(math.isfinite(gain) for gain in gains.values()):
        raise Failure("a code's gain is not a finite number")
    best = CODES[0]
    for code in CODES:
        if gains[code] > gains[best]:
            best = code
    return best


def trim_loss(gains, best, committed):
    return gains[best] - gains[committed]


def control_lines(measure):
    """The ac bench's own measurement, once for each code."""
    lines = []
    for code in CODES:
        lines += [f"alterparam {name} = {value}" for name, value in bits(code).items()]
        lines += ["reset", *measure]
    return lines


def main(argv=None):
    parser = deck.command_parser(COMMAND, RUN_FILES)
    parser.add_argument("--bench", default="benches/ac.sp")
    parser.add_argument("--bank", default="benches/bank_code.inc")
    parser.add_argument("--write", action="store_true", help="rewrite the bank include to the best code")
    options = parser.parse_args(argv)
    deck.require(options, RUN_FILES)
    deck.require_typical("the code is chosen at tt")

    # Read the committed code
    committed = read_code(options.bank)
    progress(COMMAND, f"committed code {committed} from {options.bank}")

    # Sweep every code in one run
    folder = Path(options.dir)
    circuit = deck.circuit_lines(options.bench)
    control = control_lines(deck.control_lines(options.bench))
    path = deck.write_deck(folder / "trim.sp", "bank code trim", Path(options.header).resolve(), [],
                           Path(options.netlist).resolve(), circuit, control)
    progress(COMMAND, f"running ngspice on {path} for {len(CODES)} codes")
    found = deck.run(path, folder, ["gain_db"])["gain_db"]
    if len(found) != len(CODES):
        raise Failure(f"the run printed {len(found)} gains for {len(CODES)} codes")
    gains = dict(zip(CODES, found))

    # Report the pick
    best = pick_best(gains)
    print(f"best_code = {best}")
    print(f"committed_code = {committed}")
    print(f"trim_loss_db = {trim_loss(gains, best, committed):.4f}")
    print(f"gain_code0_db = {gains[CODES[0]]:.4f}")
    print(f"gain_code15_db = {gains[CODES[-1]]:.4f}")

    if options.write:
        write_code(options.bank, best)
        progress(COMMAND, f"wrote code {best} to {options.bank}")


if __name__ == "__main__":
    run_main(COMMAND, main)
