# One process and mismatch sample of the ac bench

import tomllib
from pathlib import Path

from . import Failure, deck, process, progress, run_main

COMMAND = "hootgate.yield_sample"
RUN_FILES = ("header", "netlist", "dir", "seed")
FIGURES = ("gain_db", "s11_db")


def limits(path):
    """The gain row's minimum and the s11 row's maximum from the specification's limits file."""
    path = Path(path)
    if not path.is_file():
        raise Failure(f"no limits file at {path}")
    try:
        rows = {row.get("name"): row for row in tomllib.loads(path.read_text()).get("spec", [])}
    except tomllib.TOMLDecodeError as error:
        raise Failure(f"{path} does not read: {error}") from None
    try:
        return float(rows["gain"]["min"]), float(rows["s11"]["max"])
    except (KeyError, TypeError, ValueError):
        raise Failure(f"{path} lacks a gain row with a min or an s11 row with a max") from None


def passes(gain_db, s11_db, gain_min, s11_max):
    return gain_db >= gain_min and s11_db <= s11_max


def single(found, name):
    if len(found[name]) != 1:
        raise Failure(f"the bench printed {name} {len(found[name])} times")
    return found[name][0]


def main(argv=None):
    parser = deck.command_parser(COMMAND, RUN_FILES)
    parser.add_argument("--bench", default="benches/ac.sp")
    parser.add_argument("--limits", default="signoff/lna.limits.toml")
    parser.add_argument("--kit", help="the kit's combined model folder (default: from $PDK_ROOT)")
    options = parser.parse_args(argv)
    deck.require(options, RUN_FILES)

    # Refuse a header away from tt, since the drawn values replace the nominal ones outright
    deck.require_typical("the process draw is centred on tt")

    # Draw the process point
    gain_min, s11_max = limits(options.limits)
    point = process.draw(options.seed)
    params = process.param_lines(point, process.read_kit(options.kit))
    progress(COMMAND, f"seed {options.seed}: " + ", ".join(f"{name} {value:+.3f}" for name, value in point.items()))

    # Write and run the deck
    folder = Path(options.dir)
    circuit = deck.circuit_lines(options.bench)
    control = deck.control_lines(options.bench)
    path = deck.write_deck(folder / "yield.sp", f"yield sample, seed {options.seed}", Path(options.header).resolve(),
                           params, Path(options.netlist).resolve(), circuit, control)
    progress(COMMAND, f"running ngspice on {path}")
    found = deck.run(path, folder, FIGURES)
    gain_db, s11_db = (single(found, name) for name in FIGURES)

    # Report the sample
    print(f"pass = {int(passes(gain_db, s11_db, gain_min, s11_max))}")
    print(f"gain_db = {gain_db:.4f}")
    print(f"s11_db = {s11_db:.4f}")
    for name, value in point.items():
        print(f"drawn_{name} = {value:.6f}")


if __name__ == "__main__":
    run_main(COMMAND, main)
