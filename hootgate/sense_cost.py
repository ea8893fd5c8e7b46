# Noise cost of the sense path

from pathlib import Path

from . import Failure, deck, gate_noise, progress, run_main

COMMAND = "hootgate.sense_cost"
RUN_FILES = ("header", "netlist", "dir")

# Ideal isolation between RFIN and the bias leaf's SENSE port
CHOKE = "100u"
BYPASS = "1n"


def isolated(circuit, top="lna_core", leaf="bias_mirror", port=5):
    """The circuit with the leaf's SENSE port behind a choke from its net and a bypass to the leaf's VSS."""
    result, cell, found = [], None, 0
    for line in circuit:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            cell = words[1].lower()
        elif keyword == ".ends":
            cell = None
        elif cell == top and keyword.startswith("x") and words[-1].lower() == leaf:
            # Ports: IREF VBIAS VCAS VB_SF PD SENSE VDD VSS
            if len(words) != 10:
                raise Failure(f"{leaf} takes 8 ports, and '{line.strip()}' gives {len(words) - 2}")
            sense, ground = words[1 + port], words[-2]
            words[1 + port] = "sense_isolated"
            result += [" ".join(words), f"l_isolate {sense} sense_isolated {CHOKE}",
                       f"c_isolate sense_isolated {ground} {BYPASS}"]
            found += 1
            continue
        result.append(line)
    if found != 1:
        raise Failure(f"{found} instances of {leaf} in the subcircuit {top}, not one")
    return result


def main(argv=None):
    parser = deck.command_parser(COMMAND, RUN_FILES)
    parser.add_argument("--bench", default="benches/noise.sp")
    options = parser.parse_args(argv)
    deck.require(options, RUN_FILES)
    if not Path(options.netlist).is_file():
        raise Failure(f"no netlist at {options.netlist}")
    folder = Path(options.dir)

    # Run the noise bench as designed, then with SENSE ideally isolated
    design = gate_noise.noise_figure(options.bench, folder / "design.sp", options.header, options.netlist, COMMAND,
                                     title="noise with the sense path as designed")
    progress(COMMAND, f"NF {design:.4f} dB with the sense path as designed")
    circuit = isolated(deck.circuit_lines(options.bench))
    ideal = gate_noise.noise_figure(options.bench, folder / "isolated.sp", options.header, options.netlist, COMMAND,
                                    circuit=circuit, title="noise with SENSE behind an ideal isolation")
    progress(COMMAND, f"NF {ideal:.4f} dB with SENSE behind {CHOKE}H and {BYPASS}F")

    print(f"nf_db = {design:.4f}")
    print(f"nf_isolated_db = {ideal:.4f}")
    print(f"sense_cost_db = {design - ideal:.4f}")


if __name__ == "__main__":
    run_main(COMMAND, main)
