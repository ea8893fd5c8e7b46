# Process point drawn from a sample's seed

import argparse
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import Failure, run_main

COMMAND = "hootgate.process"

NOMINAL_SECTION = "tt"

# Variable, parameter family, and the kit's sections at -3 and +3 sigma
SPREADS = (
    ("fet_common", "fet", "ss", "ff"),
    ("fet_skew", "fet", "sf", "fs"),
    ("cap_mim", "cap", "ll", "hh"),
    ("res", "res", "ll", "hh"),
)
VARIABLES = tuple(spread[0] for spread in SPREADS)

# Parameters that the LNA's devices read (nfet_01v8, pfet_01v8, res_high_po, cap_mim_m3_1)
EXPECTED = {
    "fet": ("sw_vth0_sky130_fd_pr__nfet_01v8", "sw_vth0_sky130_fd_pr__pfet_01v8", "sw_polycd", "sw_activecd",
            "sw_tox_lv_corner", "sw_nsd_pw_cj", "sw_psd_nw_cj"),
    "res": ("sw_sky130_fd_pr__res_high_po_rs", "sw_poly_head_res"),
    "cap": ("sw_cap_mim_ca", "sw_cap_mim_dw"),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PARAMETER = re.compile(rf"\.param\s+(\w+)\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}"
                       r"(\s*\+\s*process_mc_factor\s*\*\s*MC_PR_SWITCH\s*\*.*)?", re.I)


@dataclass
class Kit:
    nominal: dict = field(default_factory=dict)
    moves: dict = field(default_factory=dict)
    random: set = field(default_factory=set)


def kit_folder(environ=None):
    environ = os.environ if environ is None else environ
    if not environ.get("PDK_ROOT"):
        raise Failure("PDK_ROOT is not set")
    return Path(environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"


def read_section(library, name):
    """The corner factor and the parameter file of each family that a section of the library includes."""
    if not library.is_file():
        raise Failure(f"no model library at {library}")
    match = re.search(rf"^\.lib\s+{name}\s*$(.*?)^\.endl", library.read_text(errors="replace"), re.M | re.S)
    if not match:
        raise Failure(f"{library} has no section {name}")
    factor = re.search(rf"^\.param\s+corner_factor\s*=\s*({NUMBER})\s*$", match[1], re.M)
    if not factor:
        raise Failure(f"section {name} of {library} sets no corner_factor")
    found = {}
    for path, family in re.findall(r"^\.include\s+['\"]?(\S*parameters_(fet|res|cap)_\w+\.spice)", match[1], re.M):
        found[family] = library.parent / path
    if missing := [family for family in EXPECTED if family not in found]:
        raise Failure(f"section {name} of {library} includes no parameter file for {', '.join(missing)}")
    return float(factor[1]), found


def read_parameters(path, factor, random=None):
    """{name: value} of a parameter file, each at its corner with the kit's own variation off."""
    if not path.is_file():
        raise Failure(f"no parameter file at {path}")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.lower().startswith(".param"):
            continue
        match = PARAMETER.fullmatch(line.strip())
        if not match:
            raise Failure(f"{path} line {number} is not a corner parameter: {line.strip()[:100]!r}")
        values[match[1]] = float(match[2]) + factor * float(match[3])
        if match[4] and random is not None:
            random.add(match[1])
    if not values:
        raise Failure(f"{path} defines no parameters")
    return values


def read_kit(folder=None):
    folder = kit_folder() if folder is None else Path(folder)
    library = folder / "sky130.lib.spice"

    # Read the nominal section and the corner sections that bound each variable
    kit, sections = Kit(), {}
    for name in dict.fromkeys([NOMINAL_SECTION, *(section for spread in SPREADS for section in spread[2:])]):
        factor, files = read_section(library, name)
        random = kit.random if name == NOMINAL_SECTION else None
        sections[name] = {family: read_parameters(path, factor, random) for family, path in files.items()}

    # Take each corner's offsets against the nominal values
    for family in EXPECTED:
        kit.nominal |= sections[NOMINAL_SECTION][family]
    for variable, family, low, high in SPREADS:
        nominal = sections[NOMINAL_SECTION][family]
        for corner in (low, high):
            if set(sections[corner][family]) != set(nominal):
                raise Failure(f"the {family} parameters of section {corner} are not those of section {NOMINAL_SECTION}")
        kit.moves[variable] = {name: (sections[low][family][name] - value, sections[high][family][name] - value)
                               for name, value in nominal.items()}

    # Check the parameters that the LNA's devices read
    for family, names in EXPECTED.items():
        variables = [spread[0] for spread in SPREADS if spread[1] == family]
        for name in names:
            if name not in kit.nominal:
                raise Failure(f"the kit's {family} parameters have no {name}")
            if not any(kit.moves[variable][name] != (0.0, 0.0) for variable in variables):
                raise Failure(f"no corner of the kit moves {name}")
    return kit


def draw(seed):
    if isinstance(seed, str):
        if not re.fullmatch(r"\s*\d+\s*", seed):
            raise Failure(f"the seed {seed!r} is not a whole number")
        seed = int(seed)
    if seed < 0:
        raise Failure(f"the seed {seed} is negative")
    generator = np.random.default_rng(seed)
    return dict(zip(VARIABLES, (float(value) for value in generator.standard_normal(len(VARIABLES)))))


def offset(sigmas, moves):
    low, high = moves
    return sigmas / 3 * high if sigmas >= 0 else -sigmas / 3 * low


def values(point, kit):
    found = dict(kit.nominal)
    for variable, sigmas in point.items():
        for name, moves in kit.moves[variable].items():
            found[name] += offset(sigmas, moves)
    return found


def param_lines(point, kit):
    # Give a redefinition a random term wherever the kit's line has one. ngspice evaluates the
    # .param lines that call AGAUSS or GAUSS after the plain ones, so a plain line would lose.
    lines = []
    for name, value in values(point, kit).items():
        lines.append(f".param {name}={{{value!r}}} + 0*AGAUSS(0,1,1)" if name in kit.random else f".param {name}={value!r}")

    # Keep the kit's own process draw off. At 1 on its own it moves CD and the MIM edge by 1 to 2 %,
    # the same spread that this draw already carries. Every parameter with an MC_PR_SWITCH term is
    # redefined above, so the switch reaches none of them now, and 0 stops a parameter that a later
    # kit adds from drawing that spread a second time.
    lines.append(".param MC_PR_SWITCH=0")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {COMMAND}")
    parser.add_argument("--seed", default=os.environ.get("SIGNOFF_SEED", ""))
    parser.add_argument("--kit", help="the kit's combined model folder (default: from $PDK_ROOT)")
    options = parser.parse_args(argv)
    if not options.seed:
        raise Failure("give --seed or set SIGNOFF_SEED")

    # Print the draw and the lines that carry it
    point = draw(options.seed)
    for variable, sigmas in point.items():
        print(f"* drawn_{variable} = {sigmas:.6f}")
    print("\n".join(param_lines(point, read_kit(options.kit))))


if __name__ == "__main__":
    run_main(COMMAND, main)
