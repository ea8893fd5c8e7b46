# Bank code trim at tt

import math
import re
from pathlib import Path

from . import Failure, deck, progress, run_main

COMMAND = "hootgate.trim"
RUN_FILES = ("header", "netlist", "dir")
BITS = ("code3", "code2", "code1", "code0")
CODES = range(2 ** len(BITS))
TITLE = "* Tuning bank codes, chosen by the trim bench at tt"

# Bands: name, suffix of the code parameters, centre
BANDS = (("868", "", 868.3e6), ("783", "_783", 783e6), ("915", "_915", 915e6))
OTHER_BANDS = BANDS[1:]


def bits(code):
    return {name: (code >> (len(BITS) - 1 - index)) & 1 for index, name in enumerate(BITS)}


def parameter_names(suffix):
    return [f"{name}{suffix}" for name in BITS]


def read_assignments(path):
    path = Path(path)
    if not path.is_file():
        raise Failure(f"no bank code include at {path}")

    # Collect every assignment of a code bit on the .param lines
    known = {name for _, suffix, _ in BANDS for name in parameter_names(suffix)}
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if not line.lower().startswith(".param"):
            raise Failure(f"{path} line {number} is not a .param line: {line.strip()[:80]!r}")
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
            if name.lower() not in known:
                raise Failure(f"{path} line {number} sets {name}, which is no code bit")
            if name.lower() in found:
                raise Failure(f"{path} sets {name} twice")
            if value not in ("0", "1"):
                raise Failure(f"{path} line {number} gives {name} the value {value!r}, not 0 or 1")
            found[name.lower()] = int(value)
    return found


def band_code(path, found, suffix):
    names = parameter_names(suffix)
    if missing := [name for name in names if name not in found]:
        raise Failure(f"{path} does not set {', '.join(missing)}")
    return sum(found[name] << (len(BITS) - 1 - index) for index, name in enumerate(names))


def read_code(path):
    """The 868.3 MHz code, which every bench but the band bench runs."""
    return band_code(path, read_assignments(path), "")


def read_codes(path):
    """The code of each band, by band name."""
    found = read_assignments(path)
    return {band: band_code(path, found, suffix) for band, suffix, _ in BANDS}


def write_codes(path, codes):
    lines = [TITLE]
    for band, suffix, _ in BANDS:
        lines.append(".param " + " ".join(f"{name}{suffix}={value}" for name, value in bits(codes[band]).items()))
    Path(path).write_text("\n".join(lines) + "\n")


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
    """The ac bench's own measurement at 868.3 MHz, then the other centres, once for each code."""
    lines = []
    for code in CODES:
        lines += [f"alterparam {name} = {value}" for name, value in bits(code).items()]
        lines += ["reset", *measure]
        for band, _, centre in OTHER_BANDS:
            lines += [f"ac lin 3 {centre - 1e6:.6g} {centre + 1e6:.6g}", "let gain = db(v(out) / v(rfin))",
                      f"meas ac gain_{band}_db find gain at={centre:.6g}"]
    return lines


def main(argv=None):
    parser = deck.command_parser(COMMAND, RUN_FILES)
    parser.add_argument("--bench", default="benches/ac.sp")
    parser.add_argument("--bank", default="benches/bank_code.inc")
    parser.add_argument("--write", action="store_true", help="rewrite the bank include to the best code")
    options = parser.parse_args(argv)
    deck.require(options, RUN_FILES)
    deck.require_typical("the code is chosen at tt")

    # Read the committed codes
    committed = read_codes(options.bank)
    progress(COMMAND, "committed codes " + ", ".join(f"{code} at {band} MHz" for band, code in committed.items()))

    # Sweep every code in one run
    folder = Path(options.dir)
    circuit = deck.circuit_lines(options.bench)
    control = control_lines(deck.control_lines(options.bench))
    path = deck.write_deck(folder / "trim.sp", "bank code trim", Path(options.header).resolve(), [],
                           Path(options.netlist).resolve(), circuit, control)
    progress(COMMAND, f"running ngspice on {path} for {len(CODES)} codes and {len(BANDS)} bands")
    names = ["gain_db", *(f"gain_{band}_db" for band, _, _ in OTHER_BANDS)]
    found = deck.run(path, folder, names)
    gains = {}
    for band, name in zip((band for band, _, _ in BANDS), names):
        if len(found[name]) != len(CODES):
            raise Failure(f"the run printed {len(found[name])} values of {name} for {len(CODES)} codes")
        gains[band] = dict(zip(CODES, found[name]))

    # Report the pick of each band
    best = {band: pick_best(gains[band]) for band in gains}
    for band, suffix, _ in BANDS:
        print(f"best_code{suffix} = {best[band]}")
        print(f"committed_code{suffix} = {committed[band]}")
        print(f"trim_loss{suffix}_db = {trim_loss(gains[band], best[band], committed[band]):.4f}")
    print(f"gain_code0_db = {gains['868'][CODES[0]]:.4f}")
    print(f"gain_code15_db = {gains['868'][CODES[-1]]:.4f}")

    if options.write:
        write_codes(options.bank, best)
        progress(COMMAND, "wrote codes " + ", ".join(f"{code} at {band} MHz" for band, code in best.items()))


if __name__ == "__main__":
    run_main(COMMAND, main)
