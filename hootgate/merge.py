# Parallel devices of an extracted netlist merged into one line each

import argparse
import re
import sys
from pathlib import Path

from . import Failure, netlist, progress, run_main

COMMAND = "hootgate.merge"
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}

# Only the kit's MOS and MIM devices are merged. ngspice ignores m on the kit's res_high_po, so a
# merged row of resistors would read as one.
MERGED = netlist.MOS_MODEL.pattern[:-1] + "|^sky130_fd_pr__cap_mim_m[34]_[12]$"


def split(line):
    """(name, nodes, model, {parameter: text}) of an X line, with m taken out of the parameters."""
    item = netlist.instance(line)
    parameters = {}
    for word in line.split()[len(item.nodes) + 2:]:
        if "=" not in word:
            raise Failure(f"a parameter without a value on {line[:80]!r}")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    return item.name, item.nodes, item.model, parameters


def key(nodes, model, parameters):
    """The merging key: a MOS with drain and source swapped is the same device."""
    if netlist.MOS_MODEL.match(model) and nodes[0] > nodes[2]:
        nodes = [nodes[2], nodes[1], nodes[0], nodes[3]]
        parameters = {SWAPPED.get(name, name): value for name, value in parameters.items()}
    size = tuple(sorted((name, value) for name, value in parameters.items() if name not in ("m", "mult")))
    return model, tuple(nodes), size


def merge(text):
    """The netlist with devices of equal nodes, model and sizes written once with their count.

    The count goes into both m, which multiplies the device, and mult, which the kit's models
    use to scale the mismatch, so that merged fingers keep the statistics of the whole device.

    Returns the new text and the number of merged device lines before and after.
    """
    result, groups = [], {}
    before = 0
    for line in netlist.logical_lines(text):
        if line.split()[0].lower().startswith("x") and re.match(MERGED, netlist.instance(line).model, re.I):
            before += 1
            name, nodes, model, parameters = split(line)

            # m multiplies the device in ngspice; the kit's mult only scales its mismatch
            count = netlist.number(parameters.get("m", "1"))
            group = key(nodes, model, parameters)
            if group not in groups:
                groups[group] = [name, nodes, model, parameters, 0.0]
                result.append(group)
            groups[group][4] += count
        else:
            result.append(line)

    # Write each group where its first device stood
    written = []
    for entry in result:
        if isinstance(entry, tuple):
            name, nodes, model, parameters, count = groups[entry]
            words = [name, *nodes, model]
            words += [f"{key}={value}" for key, value in parameters.items() if key not in ("m", "mult")]
            if count != 1:
                words += [f"mult={count:g}", f"m={count:g}"]
            written.append(" ".join(words))
        else:
            written.append(entry)
    return "\n".join(written) + "\n", before, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {COMMAND}")
    parser.add_argument("source", help="netlist from signoff extract")
    parser.add_argument("target", help="merged netlist to write")
    options = parser.parse_args(argv)

    source = Path(options.source)
    if not source.is_file():
        raise Failure(f"no netlist at {source}")
    text, before, after = merge(source.read_text(errors="replace"))
    target = Path(options.target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {source.name}, parallel devices merged by {COMMAND}\n" + text)
    progress(COMMAND, f"{source}: {before} device lines merged into {after}, written to {target}")


if __name__ == "__main__":
    run_main(COMMAND, main, sys.argv[1:])
