# hoot-gate

hoot-gate is a common-gate low-noise amplifier for the 868.3 MHz band of an IEEE 802.15.4
receiver on SKY130. It is meant for a battery-powered sensor chip: the input stage runs at 1 mA in
moderate inversion, the whole amplifier draws 1.6 mA from 1.6 to 1.98 V, and a power-down pin
turns off every branch, the bias replica included, and wakes the stage again within 1.6 us. The input transistor M1 is sized from the EKV figures G(if) and gamma(if)
so that g_ms = g_m + g_mb is about 20 mS, which matches the 50 ohm source without a matching
network (Stücke et al., "LNA for Low-Power, Low Data Rate PAN Applications", Sect. 3 and 4.1).

```
 50R  bondwire  pad      RFIN                DRAIN                          OUT
 src --LLL--+--||--+------+--+--[ M1 | M1C  ]--+--[ follower ]-----------------+--> mixer gate
                          |  |    cg_stage     |        |
                  esd_rf  |  L_S choke |  |    L_D coil  tune_bank: bank + C_RET
            VDD-|<-+-|<-VSS  40 nH     |  |    20 nH     CODE3..CODE0
                   |         VSS   VBIAS VCAS
         SENSE: RFIN's DC, filtered    |  |
 IREF ----------> [ bias_mirror ] -----+--+--> cg_stage
                         +---------VB_SF---------> follower sink
 PD -------------> every branch off
 GAIN -----------> cg_stage: low switches 82 ohm across the tank and 60 ohm across RFIN, AC only
```

## Results

Four runs give the figures below. Run S8 is `signoff run signoff/lna.toml`: every bench simulates
the five leaves' extracted netlists (Magic, capacitance only, with the parallel fingers of each
device merged by `make extract`) joined by ideal wires, with both coils carrying their DC
resistance, the sense servo drawn in bias_mirror, and the low-gain shunts and their inverter drawn
in cg_stage; the model bench evaluates the Python noise model from block simulations of those
netlists. Run M2 is `signoff run signoff/lna_core.toml`, the same gain, S11 and NF benches on the
extraction of the drawn macro lna_core, wiring included. Run T1 is `signoff sim signoff/lna.toml
iip3_low`, one run each at tt, ss_cold and ss_hot on the netlists of S8, and gives the low-gain
IIP3. Run S6 is the leaves' run before the gain modes and the bands. Each leaves its tables in
build/signoff/NAME/spec/. Corners are tt (1.8 V, 27 C), ss_cold (1.6 V, -20 C, res and cap high),
ss_hot (1.6 V, 85 C, res and cap high) and ff_hot (1.98 V, 85 C, res and cap low). The bank codes
are chosen once at tt by the trim bench on the macro's extraction (run M1): 0100 for 863 to 870 MHz,
1010 for 779 to 787 MHz and 0010 for 902 to 928 MHz, and every run here uses them (run S6 used 0110,
chosen on the leaves). doc/datasheet.rst gives every row with its source and run, the coils that the
design needs, the ESD sizing, the noise budget term by term, the strong-input figures, the modes and
the plots.

The macro's figures against the leaves', and the wiring's share (the macro's figure less the
leaves'), at the committed code:

| Row (limit) | tt: M2 / S8 / wiring | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Gain, input pin to mixer gate | 22.89 / 22.81 / +0.08 | 23.29 / 23.63 / -0.34 | 19.04 / 19.26 / -0.22 | 18.97 / 18.73 / +0.24 |
| S11, 863 to 870 MHz | -29.8 / -28.6 / -1.20 | -24.0 / -24.2 / +0.11 | -31.1 / -30.8 / -0.29 | -25.2 / -24.9 / -0.26 |
| NF with pad, bondwire and coil losses | 4.13 / 4.12 / +0.00 | 3.44 / 3.43 / +0.02 | 5.54 / 5.52 / +0.02 | 5.14 / 5.15 / -0.02 |

Limits: gain at least 10 dB, S11 -10 dB or better, NF 6 dB or less. The drawn DRAIN wiring adds
23 fF to the tank (1.3 %), which moves the peak down by about 0.7 %. At ff_hot, where the peak sits
above 868.3 MHz, that brings it nearer and the gain rises by 0.24 dB; at ss_cold and ss_hot, where
it sits below, the gain falls by up to 0.34 dB. The wiring moves NF by 0.02 dB at most.

| Row | Limit | Extracted, tt (S8) | Extracted, worst (S8) | Where | Extracted, worst (S6) | Status |
|---|---|---|---|---|---|---|
| Gain, input pin to mixer gate | >= 10 dB | 22.81 dB | 18.73 dB | ff_hot | 18.82 dB | met |
| S11, 863 to 870 MHz | <= -10 dB | -28.6 dB | -24.2 dB | ss_cold | -22.9 dB | met |
| NF with pad, bondwire and coil losses | <= 6 dB | 4.12 dB | 5.52 dB | ss_hot | 5.55 dB | met |
| IIP3, two-tone transient | >= -15 dBm | -4.34 dBm | -7.26 dBm | ss_cold | -6.59 dBm | met |
| Supply current | <= 3.2 mA | 1.653 mA | | tt only | 1.653 mA | met |
| Yield of gain and S11, 1.6 V, 85 C | >= 0.95 | 1.00 (200 of 200) | | | 1.00 (200 of 200) | met |
| Noise model against transistors, NF error | <= 0.5 dB | 0.23 dB | 0.34 dB | ss_hot | 0.35 dB | met |
| Tone gain after PD release, tt | >= 10 dB | 22.84 dB | | tt only | 22.97 dB | met |
| Tone gain after PD release | >= 10 dB | 22.84 dB | 18.76 dB | ff_hot | 18.83 dB | met |
| Ringing decay after four kicks, three codes | >= 40 dB | 65.0 dB | 63.3 dB | ss_hot | 63.3 dB | met |
| NF, stretch | <= 4.5 dB | 4.12 dB | | tt only | 4.12 dB | met |
| Gain, stretch | >= 16 dB | 22.81 dB | | tt only | 22.95 dB | met |

The project adds its own rows. Their limits are explained in doc/datasheet.rst. The burst rows use
stand-in cards for the ESD diodes, fitted at each corner to the kit's cards, because the kit's
cards stop ngspice's transient once forward-biased.

| Project row | Limit | Extracted, tt (S8) | Extracted, worst (S8) | Where | Extracted, worst (S6) | Status |
|---|---|---|---|---|---|---|
| VDD current in power-down, committed code | <= 1 uA | 0.002 uA | 0.031 uA | ff_hot | 0.031 uA | met |
| VDD current in power-down, codes 1111 and 0000, both gain modes | <= 1 uA | 0.0005 uA | 0.030 uA | ff_hot | 0.030 uA (high gain only) | met |
| IREF pin current in power-down, PD at 1.8 V | <= 1 uA | under 0.001 pA | 2.9 pA | ff_hot | 2.9 pA | met |
| Wake-up of M1's current to 1 %, source DC- and AC-coupled | <= 2 us | 0.73 us DC, 0.84 us AC | 1.00 us | ss_hot, AC-coupled | 0.99 us | met |
| Gain at 2 us against 3 us after PD | <= 0.1 dB | under 0.001 dB | 0.0005 dB | ff_hot | 0.0005 dB | met |
| M1 current at 1.6 and 1.98 V, coils' DC resistance 0.8 to 1.2 times, source DC- and AC-coupled | 0.9 to 1.1 mA | 0.961 to 0.996 mA | 0.935 mA | ss_cold, 1.2 times, AC-coupled, 1.6 V | 0.935 mA | met |
| Gain lost to the package supplies | <= 1 dB | 0.45 dB | 0.45 dB | tt | 0.43 dB | met |
| Peaks of v(DRAIN), 0.3 to 2.5 GHz | exactly 1 | 1 | 1 | every corner | 1 | met |
| Drain peak offset from 868.3 MHz | <= 2 % | 1.92 % | 7.34 % | ff_hot | 7.22 % | out of reach |
| Gain at -40 dBm less gain at -20 dBm | <= 1 dB | 0.07 dB | 0.50 dB | ss_cold | 0.37 dB | met |
| Largest thin-oxide device voltage, -20 dBm | <= 1.98 V | 1.805 V | 1.983 V | ff_hot | 1.982 V | out of reach |
| NF with the gate resistance of M1, M1C, M_SF | <= 6 dB | 4.19 dB | 5.58 dB | ss_hot | 5.61 dB | met |
| NF cost of the sense path against an ideal isolation | <= 0.1 dB | 0.026 dB | 0.030 dB | ff_hot | 0.031 dB | met |
| Load term F_load - 1 of the noise model | <= 0.6 | 0.252 | 0.409 | ff_hot | 0.406 | met |
| ESD stand-in current error | <= 2 % | 0.074 % | 0.245 % | ss_hot | 0.245 % | met |
| ESD stand-in capacitance error at 868.3 MHz | <= 2 % | 0.236 % | 0.865 % | ff_hot | 0.865 % | met |
| VCAS during a 1 us, 0 dBm burst, DC- and AC-coupled | <= 10 % | 5.1 % DC, 6.8 % AC | 9.2 % | ff_hot, DC-coupled | 8.6 % | met |
| M1's current 0.5 us after the burst, DC- and AC-coupled | <= 1 % | 0.28 % DC, 0.49 % AC | 2.35 % | ss_hot, AC-coupled | 2.05 % | not met |
| Best 868.3 MHz bank code at tt, on the macro (M1, M2) | 3 to 12 | 4 | | tt only | 6 (leaves) | met |
| Gain lost at the committed code, each band, on the macro (M2) | <= 0.5 dB | 0 dB | | tt only | 0 dB (one band, leaves) | met |
| Bank middle nodes off their level, 16 codes (tune_bank) | 0 | 0 | 0 | every corner | 0 | met |

The bands and the gain modes have project rows of their own, all met in run S8, and in run T1 for
the low-gain IIP3. The band rows hold the locked rows' limits; the low-gain limits are those of the
architecture's Modes and views.

| Mode row | Limit | Extracted, tt (S8) | Extracted, worst (S8) | Where |
|---|---|---|---|---|
| Gain at 783 MHz, code 1010 | >= 10 dB | 21.19 dB | 17.17 dB | ff_hot |
| Lowest gain, 779 to 787 MHz | >= 10 dB | 21.02 dB | 16.91 dB | ff_hot |
| S11, 779 to 787 MHz | <= -10 dB | -25.1 dB | -23.1 dB | ff_hot |
| NF at 783 MHz | <= 6 dB | 4.30 dB | 5.78 dB | ss_hot |
| Gain at 915 MHz, code 0010 | >= 10 dB | 23.71 dB | 19.45 dB | ss_hot |
| Lowest gain, 902 to 928 MHz | >= 10 dB | 23.37 dB | 18.76 dB | ss_hot |
| S11, 902 to 928 MHz | <= -10 dB | -31.3 dB | -22.9 dB | ss_cold |
| NF at 915 MHz | <= 6 dB | 4.06 dB | 5.47 dB | ss_hot |
| Gain step, high gain less low gain, 868.3 MHz | >= 12 dB | 17.55 dB | 14.60 dB | ss_hot |
| S11 in low gain, 863 to 870 MHz | <= -10 dB | -12.1 dB | -11.6 dB | ss_cold |
| NF in low gain | <= 15 dB | 11.70 dB | 13.33 dB | ff_hot |
| IIP3 in low gain, -25 dBm tones, tt and slow corners | >= 0 dBm | 2.78 dBm (T1) | 1.63 dBm (T1) | ss_cold |
| Change of that IIP3 from -25 to -22 dBm tones | <= 0.3 dB | 0.00 dB (T1) | 0.15 dB (T1) | ss_cold |
| Low-gain tone gain change, -40 to -10 dBm | <= 1 dB | 0.39 dB | 0.44 dB | ss_hot |
| Supply current in low gain | <= 3.2 mA | 1.652 mA | 1.730 mA | ff_hot |
| M1's current through a GAIN toggle, tt and ss_cold | <= 1 % | 0.64 % | 0.64 % | tt |
| Tone gain 0.5 us after a GAIN edge against 1.3 us | <= 0.1 dB | 0.0003 dB | 0.0003 dB | ss_cold |

The noise model reads 3.96 dB at tt against 4.19 dB from the transistors (with gate resistance),
and 5.24 against 5.58 dB at ss_hot (run S8). The model's error grew from 0.19 to 0.35 dB when the
servo went in (run S6); its cause was not analysed. Two rows stay open as out of reach, one with
three and one with four records in signoff/attempts, and the burst recovery row is unmet at ss_hot
after three recorded attempts; it reads 2.35 % there, against 2.05 % in run S6. The kit's MIM
corners of about 11 % move the tank's centre by 2.9 % at ss_cold and 7.3 % at ff_hot with the code
held from tt. With a -20 dBm tone at ff_hot, the largest device voltage is that across the MOS
capacitors of C_RET, which is the on-chip supply itself, rippling about 3 mV above its 1.98 V
setting. In low gain the tone's gain rises by up to 0.44 dB from -40 to -10 dBm rather than
falling; the row judges the change either way. Open rows and parts not built yet are
listed with their reasons in signoff/pending, which CI prints.

The bias run with the drawn diffusion context of every finger (`make stress`, outside CI: sa, sb
and sd of M1, M1C, M_SK and their replicas from the layouts) reads M1 at 0.963 to 1.019 mA at
tt, ss_cold, ss_hot and ff_hot and both supply ends with the source DC-coupled, and 0.960 to
1.018 mA AC-coupled; the replica's earlier short diffusion read 1.148 to 1.303 mA in the same run. That run was made before
the sense servo (run S5 netlists) and has not been repeated with it.

Each leaf is drawn by one Magic script in layout/ and signed off on its own (`signoff run
signoff/LEAF.toml`; cg_stage's figure from its run after the low-gain shunts were drawn, the others'
from run S6): zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match,
and its own rows at the four corners on its extracted netlist. The macro lna_core, drawn by
layout/lna_core.tcl with the leaves as subcells, is signed off the same way by
signoff/lna_core.toml, with its LEF checked against the layout (run M2, SIGNOFF PASS).

| Leaf | Size | Area | Row on the leaf, extracted | Worst |
|---|---|---|---|---|
| cg_stage | 131.0 x 257.7 um | 33,769 um2 | Re(Zin) at 868.3 MHz, 26 to 96 ohm, high gain | 43.5 ohm, ss_cold |
| bias_mirror | 54.5 x 61.1 um | 3,323 um2 | Stand-in M1 current, 0.9 to 1.1 mA | 0.954 mA, ff_hot |
| follower | 37.2 x 52.4 um | 1,947 um2 | Gain DRAIN to OUT, at least 0.7 | 0.857, ss_hot |
| tune_bank | 434.1 x 151.4 um | 65,732 um2 | Return capacitor impedance, at most 2 ohm | 0.746 ohm, ff_hot |
| tune_bank | | | Middle nodes off their level over the 16 codes, none | 0, every corner |
| esd_rf | 11.0 x 29.5 um | 324 um2 | Capacitance on RFIN at 868.3 MHz, at most 200 fF | 127 fF, ss_hot |
| esd_rf | | | Reverse leakage at 85 C, at most 0.1 uA | 1.3e-4 uA, ff_hot |
| lna_core (macro) | 576.0 x 284.0 um | 163,584 um2 | Gain, S11 and NF at 868.3 MHz, locked limits | 18.97 dB ff_hot, -24.0 dB ss_cold, 5.54 dB ss_hot |

The leaves together cover 105,095 um2; the macro adds the wiring, the supply straps and the space
the floor plan leaves. Its ports are the LNA's and DRAIN, where the drain coil L_D joins, and its
LEF is written by its script to build/layout/lna_core/lna_core.lef.

![The drawn macro lna_core with each leaf outlined and named](doc/plots/layout.png)

## Ports

| Port | Direction | Function |
|---|---|---|
| RFIN | in | RF input pad, DC near VSS through L_S (13 to 41 mV with M1 on), with ESD diodes to VDD and VSS |
| OUT | out | Buffered output onto the mixer's gate |
| IREF | in | 20 uA reference current into the pin, which sits at up to 1.47 V |
| PD | in | Power-down, active high, 1.8 V CMOS |
| GAIN | in | Gain mode, 1.8 V CMOS, high for high gain; keep it driven |
| CODE3..CODE0 | in | Tuning bank code, binary, CODE3 is the MSB |
| VDD | supply | 1.6 to 1.98 V; the VDD-VSS ESD clamp is the pad ring's |
| VSS | supply | Ground, one substrate net |
| DRAIN | macro only | The tank node, where the on-chip drain coil L_D joins lna_core from VDD |

## Using the project

You need the SKY130 PDK under `$PDK_ROOT`, and ngspice, xschem, Magic, `signoff` (the project's
sign-off tool) and a python3 with the venv module on your PATH. On the first run, make creates a
Python environment in build/venv from that python3 and installs the packages pinned in
requirements.txt (numpy, scipy, scikit-rf, pytest and their dependencies) into it, so you need a
network route to the package registry then. The environment is rebuilt whenever requirements.txt
changes, and every make recipe and bench runs its Python. `make plots` adds matplotlib from
requirements-plots.txt to the same environment, and the layout picture needs the klayout module
of the Python in `$PYTHON_EXE`.

```
make sim      # the LNA at tt: gain, S11, NF and supply current
make check    # everything CI runs
make stress   # the bias bench with each finger's drawn diffusion context, outside CI
make absmax   # device voltages from -20 to +10 dBm at the input, PD low and high, outside CI
make views    # Touchstone files of each band and gain mode at four corners, outside CI
```

`make check` netlists the five leaves with xschem into build/netlists, draws them with their
Magic scripts into build/layout, extracts them into build/extracted and build/merged, runs the
Python tests, and runs `signoff run` on each configuration in signoff/: the LNA (signoff/lna.toml),
the macro (signoff/lna_core.toml) and each drawn leaf. The last line of a sign-off run is its
verdict. Only SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on
the pending list, and CI passes with it. SIGNOFF FAIL fails CI.

| Path | Contents |
|---|---|
| cells/ | the leaves as xschem schematics, the macro lna_core.spice, the SPICE top level lna.spice (the macro and the two coils) and the coil model with its DC resistance |
| layout/ | one Magic script per leaf, which places the kit's device generators and wires them, and lna_core.tcl, which places and wires the leaves into the macro and writes its LEF |
| benches/ | ngspice testbenches, the shared package include and the bank code |
| hootgate/ | the noise model and its model bench, and measurement code: IIP3 post-processing, process draw, yield, trim, strong-signal, gate-resistance and S-parameter views commands, and the merge of parallel fingers |
| signoff/ | the LNA's and each leaf's sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, their inputs in tests/cases and the planted faults in tests/faults |
| doc/ | datasheet, design review table, design notes and plots with their generators (`make plots`, outside CI) |

`make views` runs the views bench on the macro's extraction (signoff/lna_core.toml) at tt,
ss_cold, ss_hot and ff_hot and writes
build/views/lna_CORNER_BAND_MODE.s2p (bands 783, 868 and 915, modes high and low), swept from 700
to 1100 MHz in 0.1 MHz steps. Port 1 is node src, the 50 ohm source side of the source bondwire,
and port 2 is OUT. Both are referred to 50 ohm, and the package, the coils and the mixer gate load
lie inside the two-port. Note that S11 in these files is taken with port 2 at 50 ohm, while the ac
bench's s11 is taken with OUT open. `python3 doc/plots/views.py` then draws the 868.3 MHz band.

To change the bank codes, run the trim bench on the macro (`signoff sim signoff/lna_core.toml trim
--corner tt`) and commit the codes that it prints in benches/bank_code.inc.

To evaluate the noise model on a parameter file of your own, run `python3 -m hootgate.noise_model
FILE.toml`; tests/cases/model/params_hand.toml holds the specification's hand case. The model
bench writes the parameters that it found to parameters.toml in its run folder.

The IP holds no synthesised logic. Its only logic is transistor level: the PD switches and the
bank's code inverters, which the bank_logic bench of signoff/tune_bank.toml checks at all 16
codes. No Icarus reset test or OpenROAD flow applies, and none is run.
