hoot-gate datasheet
===================

hoot-gate amplifies the 868.3 MHz band from the receiver's input pad onto the
gate of a mixer. The signal enters the source of a common-gate nfet_01v8 (M1)
at 1 mA, whose g_ms of about 22 mS sets an input resistance near 50 ohm. The
source returns to ground through a 40 nH choke that resonates the pad and the
gate-source capacitance. Dual diodes on RFIN take an ESD discharge to the
supplies. A cascode (M1C) holds M1's drain at the replica's drain voltage and
isolates the tank. The tank is a 20 nH coil of Q 8 with a 4-bit MIM bank, and
it closes locally through a return capacitor of about 220 pF. A source
follower buffers the tank onto the mixer's gate. A bias replica fed from the
IREF pin sets M1's current; its source sits on RFIN, so it sees the choke's DC
drop as M1 does. The PD pin turns every branch off.

Each figure on this page names its source and the run that made it:

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Netlists
   * - S8
     - ``signoff run signoff/lna.toml``, with the bank codes chosen on the
       macro (run M1)
     - extracted leaves, as in S7
   * - T1
     - ``signoff sim signoff/lna.toml iip3_low --corner C``, one run each at
       tt, ss_cold and ss_hot: the low-gain two-tone bench at -25 and -22 dBm
       with a 10 ps step
     - extracted leaves, as in S8
   * - M1, M2
     - ``signoff run signoff/lna_core.toml`` before and after the codes that
       its trim bench picked were committed
     - the drawn macro lna_core, extracted by Magic (capacitance only)
   * - V1
     - ``make views``, the views bench of signoff/lna_core.toml at the four
       corners
     - the drawn macro, extracted
   * - S7
     - ``signoff run signoff/lna.toml`` and ``signoff run signoff/LEAF.toml``
       for each leaf, with the low-gain shunts drawn in cg_stage and the bank
       codes chosen on the extracted leaves
     - extracted, as in S5, with the sense servo of S6
   * - S6
     - the same command with the sense servo, before the gain modes and bands
     - extracted, as in S5
   * - S5
     - ``signoff run signoff/lna.toml`` and ``signoff run signoff/LEAF.toml``
       for each leaf
     - extracted: all five leaves drawn (esd_rf included), extracted by Magic
       (capacitance only), with the parallel fingers of each device merged;
       coils with their DC resistance
   * - S4
     - the same command before the coils had their DC resistance and before
       esd_rf, with a 15 nH drain coil
     - extracted, four leaves
   * - S2
     - ``signoff run signoff/lna.toml``, before the leaves were drawn
     - schematic
   * - model
     - the model bench of run S5 (``python3 -m hootgate.model``)
     - block simulations of the extracted leaves, evaluated by the Python
       noise model
   * - plots
     - ``make plots``, which runs each generator in doc/plots through
       ``signoff sim`` on the extracted leaves
     - extracted
   * - stress
     - ``make stress``: the bias bench with sa, sb and sd of every finger of
       M1, M1C, M_SK and their copies taken from the drawn layouts
     - extracted

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - RFIN
     - in
     - RF input pad, DC near VSS through the choke L_S (13 to 41 mV with
       M1's 1 mA in the choke's DC resistance, bias bench, run S5)
   * - OUT
     - out
     - buffered output onto the mixer's gate
   * - IREF
     - in
     - 20 uA reference current into the pin
   * - PD
     - in
     - power-down, active high, 1.8 V CMOS
   * - GAIN
     - in
     - gain mode, 1.8 V CMOS: high for high gain, low for low gain (see Modes).
       Keep it driven, since a floating or mid-level GAIN draws current
       through the mode inverter.
   * - CODE3..CODE0
     - in
     - tuning bank code, binary, CODE3 is the MSB
   * - VDD
     - supply
     - 1.6 to 1.98 V
   * - VSS
     - supply
     - ground, one substrate net

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply
     - 1.6 to 1.98 V
   * - Temperature
     - -20 to 85 C
   * - Reference current into IREF
     - 20 uA. The pin sits at 1.15 to 1.47 V (bias bench, extracted, run S5),
       so the reference needs 0.13 V of compliance at 1.6 V.
   * - PD, GAIN and CODE3..CODE0
     - 1.8 V CMOS levels, whatever the supply
   * - Source and package
     - 50 ohm, 1.5 nH and 0.5 ohm bondwire, 0.5 pF pad with 10 ohm
   * - Supply package
     - VDD 1 nH and 0.2 ohm, VSS 0.2 nH
   * - Load on OUT
     - nfet_01v8 gate, W = 40 um, L = 0.15 um, and 50 fF of MIM
   * - Drain and source coils
     - 20 nH and 40 nH on-chip spirals outside the drawn core (see Coils)
   * - Bank code
     - 0100 for 863 to 870 MHz, chosen once at tt on the macro (see Modes for
       the other bands)

Every bench feeds IREF from a PMOS mirror (pfet_01v8, 160 um by 2 um) on a
supply of its own at the corner's voltage, so the pin sees a real source's
compliance and the LNA's supply current is measured alone. The corners are tt
(1.8 V, 27 C), ss_cold (1.6 V, -20 C), ss_hot (1.6 V, 85 C), both with the
kit's high resistor and capacitor corners, and ff_hot (1.98 V, 85 C, low
resistor and capacitor corners).

Results
-------

The table holds every row of the specification and every row that the project
adds, with the figure at tt and the worst figure over the corners that the row
names. A worst figure without a corner comes from a row stated at tt alone.

The table below gives run S5, before the sense servo. Run S6, with the servo
drawn in bias_mirror and R_G at about 0.4 kohm, changes the rows that the
sense path moves: NF 4.12 dB at tt and 5.55 dB worst (ss_hot), compression at
-20 dBm 0.37 dB worst (ss_cold), wake-up 0.99 us worst (ss_hot, source
AC-coupled), and M1 0.935 to 1.015 mA. The README's results table gives every
row of run S6, and the section Strong input gives its burst rows.

The servo works as follows. SENSE, which the top level joins to RFIN,
reaches only the gate of M_SA, through R_F (10 kohm) with C_F (0.5 pF) to
VSS, so it carries no DC and the tone is 29 dB down at the amplifier. The
amplifier (M_SA and M_SB, a 10 uA tail from the copy branch's PMOS mirror,
mirror load M_LA and M_LB) drives M_SNK, which sinks the 40 uA of MR and MN_C
from their common source node SRC and holds SRC within 0.3 mV of RFIN's DC.
R_SRC (1.5 kohm) keeps SRC within about 60 mV of VSS when the amplifier is off,
so the replica and the tail always conduct and a strong input cannot lift the
bias far above the choke's drop.

.. list-table::
   :header-rows: 1
   :widths: 30 13 11 11 10 15 10

   * - Row
     - Limit
     - tt
     - Worst
     - Corner
     - Source
     - Run
   * - Gain, input pin to mixer gate (gain)
     - at least 10 dB
     - 22.96 dB
     - 18.84 dB
     - ff_hot
     - extracted
     - S5
   * - S11, 863 to 870 MHz (s11)
     - at most -10 dB
     - -25.0 dB
     - -21.4 dB
     - ss_cold
     - extracted
     - S5
   * - NF with pad, bondwire and coil losses (nf)
     - at most 6 dB
     - 4.42 dB
     - 5.83 dB
     - ss_hot
     - extracted
     - S5
   * - IIP3, two-tone transient (iip3)
     - at least -15 dBm
     - -3.01 dBm
     - -5.75 dBm
     - ss_cold
     - extracted
     - S5
   * - Supply current (supply_current)
     - at most 3.2 mA
     - 1.643 mA
     -
     -
     - extracted
     - S5
   * - Yield of gain and S11 at 1.6 V and 85 C (yield)
     - at least 0.95
     - 1.00 (200 of 200)
     -
     -
     - extracted
     - S5
   * - Noise model against the transistors (model_agreement)
     - at most 0.5 dB
     - 0.13 dB
     - 0.19 dB
     - ss_hot
     - model and extracted
     - S5
   * - Tone gain after PD falls (function_typical)
     - at least 10 dB
     - 22.98 dB
     -
     -
     - extracted
     - S5
   * - Tone gain after PD falls (function)
     - at least 10 dB
     - 22.98 dB
     - 18.83 dB
     - ss_hot
     - extracted
     - S5
   * - Ringing decay after four kicks, three codes (stability)
     - at least 40 dB
     - 69.7 dB
     - 69.0 dB
     - ff_hot
     - extracted
     - S5
   * - NF, stretch (nf_stretch)
     - at most 4.5 dB
     - 4.42 dB
     -
     -
     - extracted
     - S5
   * - Gain, stretch (gain_stretch)
     - at least 16 dB
     - 22.96 dB
     -
     -
     - extracted
     - S5
   * - VDD current in power-down, committed code (power_down_current)
     - at most 1 uA
     - 0.002 uA
     - 0.026 uA
     - ff_hot
     - extracted
     - S5
   * - VDD current in power-down, codes 1111 and 0000
       (power_down_current_bank)
     - at most 1 uA
     - 0.0004 uA
     - 0.025 uA
     - ff_hot
     - extracted
     - S5
   * - IREF pin current in power-down (reference_power_down)
     - at most 1 uA
     - under 0.001 pA
     - 2.9 pA
     - ff_hot
     - extracted
     - S5
   * - Wake-up of M1's current to 1 % (wake_up)
     - at most 2 us
     - 1.18 us
     - 1.52 us
     - ss_cold
     - extracted
     - S5
   * - Gain at 2 us against 3 us after PD falls (wake_up_gain)
     - at most 0.1 dB
     - under 0.001 dB
     - 0.0013 dB
     - ss_cold
     - extracted
     - S5
   * - M1 current at 1.6 and 1.98 V, the coils' DC resistance at 0.8, 1 and
       1.2 times nominal, the source DC- and AC-coupled (m1_current)
     - 0.9 to 1.1 mA
     - 0.968 to 0.997 mA
     - 0.938 mA
     - ss_cold, 1.2 times, AC-coupled, 1.6 V
     - extracted
     - S5
   * - Gain lost to the package supplies (supply_isolation)
     - at most 1 dB
     - 0.43 dB
     - 0.43 dB
     - tt
     - extracted
     - S5
   * - Peaks of v(DRAIN), 0.3 to 2.5 GHz (single_peak)
     - exactly 1
     - 1
     - 1
     - every corner
     - extracted
     - S5
   * - Drain peak offset from 868.3 MHz (peak_centre)
     - at most 2 %
     - 1.35 %
     - 7.22 % (unmet)
     - ff_hot
     - extracted
     - S5
   * - Gain at -40 dBm less gain at -20 dBm (strong_compression)
     - at most 1 dB
     - 0.67 dB
     - 0.98 dB
     - ss_cold
     - extracted
     - S5
   * - Largest thin-oxide device voltage, -20 dBm tone (device_voltage)
     - at most 1.98 V
     - 1.806 V
     - 1.982 V (unmet)
     - ff_hot
     - extracted
     - S5
   * - NF with the gate resistance of M1, M1C, M_SF (nf_gate_resistance)
     - at most 6 dB
     - 4.49 dB
     - 5.89 dB
     - ss_hot
     - extracted
     - S5
   * - Load term F_load - 1 of the noise model (load_noise)
     - at most 0.6
     - 0.271
     - 0.443
     - ff_hot
     - model
     - S5
   * - Best bank code at tt (trim_code)
     - 3 to 12
     - 6
     -
     -
     - extracted
     - S5
   * - Gain lost at the committed code (trim_loss)
     - at most 0.5 dB
     - 0 dB
     -
     -
     - extracted
     - S5
   * - Middle nodes of the bank off their level, 16 codes (bank_logic)
     - 0
     - 0
     - 0
     - every corner
     - extracted tune_bank
     - S5

Two rows are unmet and stand in signoff/pending as out of reach, each with
three recorded attempts in signoff/attempts. The kit's MIM corners of about
11 % move the tank's centre by 3.8 % at ss_cold and 7.2 % at ff_hot with the
code held from tt, while the peak stays single and the gain stays above
18.8 dB. With a -20 dBm tone at ff_hot, the largest device voltage is that
across the MOS capacitors of C_RET, which is the on-chip supply itself, rippling
about 2 mV above its 1.98 V setting.

The specification states IIP3 and the yield on the schematic. Run S5 takes both
from the extracted leaves. The schematic figures of run S2, with the earlier
coils and no diodes, were -0.48 dBm worst for IIP3 and 200 of 200 samples for
the yield. At 1.6 V and 85 C, the 200 process-and-mismatch samples of run S5
give gain from 17.8 to 22.3 dB (sigma 0.62 dB) and S11 from -31.8 to
-18.8 dB. The threshold mismatch of the replica
MR (sigma about 4.5 mV from the kit's mismatch coefficient) moves M1's current
by about 8 % per sigma. The corner figures leave that out, and the yield samples
hold it.

Each leaf is also signed off on its own in run S5 (``signoff run
signoff/LEAF.toml``): zero DRC errors, an LVS match and its own rows at the
four corners, on its extracted netlist.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Row
     - Limit
     - Worst
   * - cg_stage
     - Re(Zin) at 868.3 MHz
     - 26 to 96 ohm
     - 43.5 ohm, ss_cold (its run after the redraw)
   * - bias_mirror
     - M1 current from a stand-in stage
     - 0.9 to 1.1 mA
     - 0.963 mA, ff_hot
   * - follower
     - Gain from DRAIN to OUT
     - at least 0.7
     - 0.857, ss_hot
   * - tune_bank
     - Return capacitor impedance at 868.3 MHz
     - at most 2 ohm
     - 0.746 ohm, ff_hot
   * - tune_bank
     - Middle nodes off their level over the 16 codes
     - 0
     - 0, every corner
   * - esd_rf
     - Capacitance of both diodes and their wiring on RFIN at 868.3 MHz
     - at most 200 fF
     - 127 fF, ss_hot
   * - esd_rf
     - Reverse leakage out of RFIN at 85 C
     - at most 0.1 uA
     - 1.3e-4 uA, ff_hot

Coils
-----

Both coils are on-chip spirals outside the drawn core, on the die side of the
RFIN pad, joined to the core by the RFIN and DRAIN pins; the reference paper
uses no off-chip coil either. With the drain coil off chip, DRAIN would need a
pad and bondwire of its own, which moved its peak to 742 MHz in a design
review case. Every bench models each coil as the specification asks, as a
lumped L in series with its loss (``cells/coil_q8.spice``). Your spirals must
meet this table:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Source choke L_S
     - Drain coil L_D
   * - Inductance
     - 40 nH
     - 20 nH
   * - Q at 868.3 MHz and 27 C
     - 8
     - 8
   * - DC resistance at 27 C, w0 L / 8
     - 27.3 ohm
     - 13.6 ohm
   * - DC resistance spread that the bias holds
     - 0.8 to 1.2 times
     - 0.8 to 1.2 times
   * - Temperature coefficient of the resistance, from 27 C
     - 3.5e-3 /K and -7.5e-7 /K2
     - 3.5e-3 /K and -7.5e-7 /K2
   * - Q at -20 C and at 85 C
     - 9.6 and 6.7
     - 9.6 and 6.7
   * - Self-resonance, assumed
     - at least 2.6 GHz
     - at least 2.6 GHz
   * - DC current
     - M1's 1 mA and the replica's bias currents
     - 1 mA

The temperature coefficients are those of the kit's top-metal resistor model,
sky130_fd_pr__res_generic_m5 (tc1rm5 and tc2rm5 in the SKY130 ngspice model
library's resistor and capacitor models). The lumped model has no
self-resonance, so the benches hold only if each spiral's self-resonance lies
at three times 868.3 MHz or more, above the 0.3 to 2.5 GHz range of the
single_peak row. The choke's DC resistance lifts RFIN to 13 to 41 mV with M1
on (run S5). The replica's sources sit on that same node, through the SENSE
port of bias_mirror, so M1 stays at 0.938 to 1.017 mA over the corners, both
supply ends, the spread of the DC resistance and both couplings of the source
(row m1_current).

ESD protection
--------------

esd_rf puts two diodes on RFIN: D_P (pd2nw_05v5) from RFIN to VDD and D_N
(pw2nd_05v5) from VSS to RFIN. A positive discharge on the pad goes through
D_P into VDD, a negative one through D_N from VSS, so neither reaches M1's gate
oxide, which C_G holds at VSS. The VDD-VSS clamp that closes the path is the
chip's pad ring's, not the LNA's: connect VDD and VSS to a ring that has one.

The diodes are sized for a 2 kV human-body-model pulse, whose peak is about
1.33 A (2 kV over 1.5 kohm). The rule is 23 mA per um of junction edge, which
the one-stripe 2 kV diodes of the IHP Open PDK documentation imply
(Verification, LVS, section 4.7, ESD devices); this kit's documentation gives
no such figure, so the rule is an assumption carried from that kit, and the
diodes are drawn with twice the edge it needs. Each diode is 6 stripes of
0.45 by 10 um, 125 um of edge against 58 um. Narrow stripes put the most edge
on the least area and keep the capacitance on RFIN down.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - Capacitance on RFIN at 868.3 MHz, diodes and wiring
     - 110 to 127 fF
     - esd_rf leaf row, extracted, run S5
   * - Reverse leakage out of RFIN at 85 C, RFIN at 0 V
     - 1.2e-4 to 1.3e-4 uA
     - esd_rf leaf row, extracted, run S5
   * - RFIN leakage with PD high, every LNA branch
     - at most 0.0018 uA, ff_hot
     - powerdown bench, extracted, run S5
   * - Leaf size
     - 11.0 x 29.5 um, 324 um2
     - esd_rf layout

The diodes' capacitance is part of the input match: with them in every bench,
S11 stays at -21.4 dB or better and NF at 5.83 dB or less. With PD low, RFIN
sits at 13 to 41 mV, where D_N is reverse-biased by that voltage and D_P by the
supply; the LNA's leakage with PD low was not read apart from M1's 1 mA.

Gain and match
--------------

.. image:: plots/response.png

The gain at 868.3 MHz is 23.0 dB at tt and ss_cold and falls to 18.8 dB at
ss_hot and ff_hot. The kit's MIM corners detune the tank: the drain peak sits
at 880 MHz at tt with code 0110, moves to about 835 MHz at ss_cold and ss_hot
and to about 931 MHz at ff_hot (tank bench, run S5). At ss_cold the cold coils'
Q of 9.6 makes up for the detuning; at 85 C their Q of 6.7 adds to it. The
input match does not depend on the tank and stays under -21 dB across the band
(``doc/plots/response.py``, plots run). With the low-gain shunts drawn and code
0100, chosen on the macro (run S8), the gain is 22.81 dB at tt and 18.73 dB at its worst,
ff_hot, and the drain peak sits 1.92 % from 868.3 MHz at tt, 2.91 % off at ss_cold and
7.34 % off at ff_hot.

Choosing the bank code
----------------------

The bank code is chosen once, at tt, and held at every corner. The trim bench
sweeps the 16 codes on the extracted macro and prints the code of highest gain
at 868.3, 783 and 915 MHz. Commit those codes in benches/bank_code.inc, which every bench reads. The rows
trim_code and trim_loss of signoff/lna_core.toml check that the 868.3 MHz code
keeps trim range at both ends and that each committed code is the bench's
choice on the macro's extraction (run ``signoff sim signoff/lna_core.toml trim
--corner tt``). The bench picks 0100 at 868.3 MHz on the macro (runs M1 and M2),
where DRAIN's wiring adds 23 fF. On the extracted leaves it picked 0101 with the
low-gain shunts drawn (run S7), whose off drain shunt adds about one LSB, and
0110 before them (runs S5 and S6). With the 15 nH coil it picked 0101
on the extracted leaves (run S4) and 0111 on the schematic (run S2), because
Magic counts some capacitance twice inside each MIM (see Layout and
extraction).

The bank logic is transistor level. Each bit has an inverter from VOFF (VCAS at
the top level) to VSS whose output biases the switch's middle node through a
90 um resistor, so an off switch sits at VOFF and an on switch at VSS. The
bank_logic bench of signoff/tune_bank.toml steps all 16 codes through 1.8 V
drivers and 1 kohm, and counts the middle nodes more than 0.1 V off their level.
The IP holds no synthesised logic, so no gate-level bench, reset test or
digital flow applies.

Modes
-----

The same tank and input serve the three sub-GHz IEEE 802.15.4 bands, and the
GAIN pin selects one of two gains. Set the band with CODE3..CODE0 and the gain
with GAIN, both 1.8 V CMOS levels. Every figure below is from run S8 on the
extracted leaves, with the codes chosen on the macro, except the low-gain IIP3,
which is from run T1 on the same netlists.

.. list-table:: Bands, high gain
   :header-rows: 1

   * - Band
     - Code
     - Corner
     - Gain at the centre
     - Lowest gain in the band
     - Worst S11 in the band
     - NF at the centre
   * - 779 to 787 MHz
     - 1010
     - tt / ss_cold / ss_hot / ff_hot
     - 21.19 / 21.88 / 17.51 / 17.17 dB
     - 21.02 / 21.61 / 17.35 / 16.91 dB
     - -25.1 / -23.2 / -28.0 / -23.1 dB
     - 4.30 / 3.57 / 5.78 / 5.43 dB
   * - 863 to 870 MHz
     - 0100
     - tt / ss_cold / ss_hot / ff_hot
     - 22.81 / 23.63 / 19.26 / 18.73 dB
     - (the gain row reads 868.3 MHz)
     - -28.6 / -24.2 / -30.8 / -24.9 dB
     - 4.12 / 3.43 / 5.52 / 5.15 dB
   * - 902 to 928 MHz
     - 0010
     - tt / ss_cold / ss_hot / ff_hot
     - 23.71 / 23.54 / 19.45 / 20.03 dB
     - 23.37 / 22.52 / 18.76 / 19.24 dB
     - -31.3 / -22.9 / -31.0 / -25.3 dB
     - 4.06 / 3.41 / 5.47 / 5.02 dB

Each code is chosen once at tt by the trim bench on the macro's extraction, at
the band's centre (783, 868.3 and 915 MHz), and held at every corner. The codes are in
benches/bank_code.inc, one parameter set per band, and the band bench
(benches/bands.sp) sets the 783 and 915 MHz codes in turn from there. The
limits of the band rows are those of the locked rows: a gain of at least 10 dB
at the centre and across the band, S11 of -10 dB or better across the band and
NF of 6 dB or less at the centre.

Hold GAIN low for low gain. An inverter in cg_stage then turns on two NMOS
switches, each behind a MIM capacitor and a resistor: about 82 ohm (R_Q, four
res_high_po_5p73 in parallel) across the drain tank through 3.6 pF (C_Q), and
about 60 ohm (R_I) across RFIN through 7.2 pF (C_I). No branch carries DC, so
M1, M1C and their bias are the same in both modes, and PD turns everything off
in both. The drain shunt lowers the gain. The input shunt lowers the swing
across M1's gate and source, which sets the low-gain IIP3, and keeps S11 under
-10 dB. A 260 kohm bleed holds each switch's drain at VSS while it is off, and
125 kohm in each gate line slows the switch edge to about 10 ns.

.. list-table:: Gain modes at 868.3 MHz
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Gain, high gain
     - >= 10 dB
     - 22.81 dB
     - 23.63 dB
     - 19.26 dB
     - 18.73 dB
   * - Gain, low gain
     -
     - 5.26 dB
     - 6.46 dB
     - 4.66 dB
     - 4.03 dB
   * - Step
     - >= 12 dB
     - 17.55 dB
     - 17.18 dB
     - 14.60 dB
     - 14.70 dB
   * - S11 from 863 to 870 MHz, low gain
     - <= -10 dB
     - -12.1 dB
     - -11.6 dB
     - -14.5 dB
     - -13.4 dB
   * - NF, low gain
     - <= 15 dB
     - 11.70 dB
     - 10.09 dB
     - 13.02 dB
     - 13.33 dB
   * - IIP3, low gain, tones of -25 dBm
     - >= 0 dBm
     - 2.78 dBm
     - 1.63 dBm
     - 2.98 dBm
     - not run
   * - IIP3 change from -25 to -22 dBm tones, low gain
     - <= 0.3 dB
     - 0.00 dB
     - 0.15 dB
     - 0.09 dB
     - not run
   * - Gain change from -40 to -10 dBm, low gain
     - <= 1 dB
     - +0.39 dB
     - +0.38 dB
     - +0.44 dB
     - +0.27 dB
   * - Supply current, low gain
     - <= 3.2 mA
     - 1.652 mA
     - 1.562 mA
     - 1.601 mA
     - 1.730 mA
   * - VDD current in power-down, both modes, codes 1111 and 0000
     - <= 1 uA
     - 0.0005 uA
     - 0.0002 uA
     - 0.0020 uA
     - 0.0301 uA

The gain change is an expansion at every corner: the tone's gain at -10 dBm
is above its gain at -40 dBm. The high-gain IIP3, compression and supply
current are in the Results table.

The low-gain two-tone bench (benches/iip3_low.sp) applies two tones at 866 and
871 MHz, 10 dB stronger than the high-gain bench's, because in low gain the
products of -35 dBm tones sit about 75 dB under the tones and a 25 ps step
reads them with an error of their own size. At -25 dBm they sit 53 to 58 dB
under the tones. The bench then repeats the record 3 dB higher. A third-order
product moves the IIP3 very little between the two levels, and the row
low_gain_iip3_level holds the change within 0.3 dB. With a 5 ps step in place
of 10 ps the IIP3 reads 2.91, 1.66 and 3.14 dBm at tt, ss_cold and ss_hot, and
with a 2.5 ps step and reltol 1e-6 it reads 2.77 dBm at tt (extracted, same
bench, outside CI).

GAIN can be switched while a signal is present. With a -40 dBm tone on and
GAIN falling and then rising, M1's current, averaged over 10 cycles and read in
the drain coil, stays within 0.64 % of its idle value at tt and 0.58 % at
ss_cold, and the tone's gain 0.5 us after each edge is within 0.0004 dB of its
value 1.3 us after it (gain_switch bench, run S8).

.. image:: plots/views.png

The plot (``doc/plots/views.py``, run V1) shows |S21| and |S11| of the
863 to 870 MHz band in both modes at the four corners, from the Touchstone
files that ``make views`` writes from the macro's extraction. Both ports are
referred to 50 ohm there: port 1 at the source side of the bondwire and port 2
at OUT, with the mixer-gate load inside the two-port. |S21| into 50 ohm is
therefore lower than the gain into the mixer gate, and S11 with port 2 at
50 ohm differs from the bench's s11 with OUT unloaded by 1 to 3 dB.

Power-down and wake-up
----------------------

Hold PD high to turn the LNA off. The pass switch MS_IN then opens the IREF
pin, and small NMOS switches pull VCAS, VBIAS, VB_SF and M1C's gate to VSS, so
every branch is off: VDD takes at most 0.026 uA and the IREF pin at most 2.9 pA
at every corner, with PD at 1.8 V on a 1.98 V supply (extracted, run S5). RFIN
then leaks at most 0.0018 uA, at ff_hot, and the diodes alone 1.3e-4 uA at
85 C (esd_rf's leaf row). When
PD falls, IREF charges VCAS, and the follower MF charges M1's gate capacitor C_G
from VDD through R_G, so the wake-up is set by R_G C_G and the charge of C_C
rather than by 20 uA. M1's current settles to 1 % within 1.52 us at every
corner, and the gain read 2 us after PD falls is within 0.0013 dB of the gain
read at 3 us. You can therefore start a reception 2 us after PD falls. R_C and
C_C set the dominant pole of the replica loop. A 1 % step of IREF and a PD
toggle ring down by 69 dB or more. The function bench runs with the source
DC-coupled; the wake-up with it AC-coupled at 85 C, which the replica's loop
through RFIN may slow, was not run (see the design review).

.. image:: plots/wake_up.png

The plot above (``doc/plots/wake_up.py``, plots run, extracted) shows M1's
current, the supply current and the output tone at -40 dBm after PD falls, at tt
and at ss_cold. M1's current is within 1 % of its final value at 1.18 us (tt,
0.985 mA) and 1.52 us (ss_cold, 0.948 mA).

Noise
-----

The NF is read from .noise on the extracted netlist with a noiseless 50 ohm
source, so F = 1 + inoise^2 / (4 k 290 K 50), and it includes the pad,
bondwire and coil losses. It is 4.42 dB at tt and 5.83 dB at ss_hot, where the
detuned tank and the hot coils add to the load term.

.. image:: plots/noise_figure.png

The NF against frequency (``doc/plots/noise_figure.py``, plots run, extracted)
moves by at most 0.03 dB over 863 to 870 MHz at any corner. At ss_hot it crosses
6 dB near 906 MHz, above the band.

Noise budget
~~~~~~~~~~~~

The Python noise model (``hootgate/noise_model.py``) evaluates the budget of the
reference paper (Stücke et al., "LNA for Low-Power, Low Data Rate PAN
Applications", Sect. 4.2):

.. code-block:: text

   F = 1 + (F_MOST - 1) + (F_load - 1) + (F_others - 1)

   F_MOST - 1  = (T / T0) (gamma / alpha) (g_m / g_ms) |1 + Y_x Z_s|^2 Psi_CG / (g_ms R_s G_pad)
   F_load - 1  = (T / T0) (R_p / R_s) / |G_v*|^2 / G_pad
   |G_v*|      = g_drain |Z(DRAIN)| / |1 + Y_in Z_s|
   F_others - 1 = (pad) + (choke + gate + follower) / G_pad + (cascode and bias)

Here R_s and Z_s are the resistance and impedance that the pad and bondwire
present to RFIN, G_pad is their available gain, and T0 is 290 K. With the
specification's hand case (g_ms R_s = 1, gamma / alpha = 0.9, R_p = 500 ohm,
other terms 0.1) the model gives F = 2.40, NF = 3.80 dB, and F_load reduces to
1 + 4 R_s / R_p. In the paper's circuit Cgs is not resonated, and ``|1 + Y_x Z_s|^2``
becomes its ``1 + 1 / Q_in^2``. Here the choke tunes Cgs out, and Y_x keeps the
choke's loss and the part of the input admittance that carries no channel
current. Psi_CG is the paper's share of induced gate noise with its correlation
(``|c| = 0.395``, delta = 2 gamma). The kit's BSIM4 cards use tnoimod = 1, which
has no induced gate noise, so the model is compared with Psi_CG = 1 and prints
the figure with it as well: at every corner it lowers NF by under 0.001 dB,
since Q_in is near 20.

Every parameter comes from a block simulation at the same corner, inside the
model bench, never from the LNA's own .noise:

.. list-table::
   :header-rows: 1

   * - Parameter
     - How it is found
   * - g_m, g_mb, g_ds, Cgs
     - M1's own netlist lines alone at the gate, source and drain voltages of
       the stage block's operating point
   * - g_d0, S_id, gamma, alpha
     - the same device at V_DS = 0 for g_d0, and its .noise into a short at
       868.3 MHz for S_id (thermal and flicker), gamma = S_id / (4 k T g_d0),
       alpha = g_m / g_d0
   * - Y_in, g_drain, Y_mid
     - stage block (bias_mirror, cg_stage and the choke, drain held at VDD)
       driven from an ideal source at RFIN, then with a test current pulled out
       of M1's drain
   * - Z(DRAIN), R_p
     - tank block (coil, tune_bank at the committed code, follower with the
       mixer load, bias, on the package's supply wires) plus the stage's output
       admittance from the stage block fed through the pad, R_p = Re Z(DRAIN)
   * - R_s, Z_s, G_pad
     - pad and bondwire as a scikit-rf two-port, from the bench's package
       values
   * - choke
     - the choke alone, its loss conductance G_ch, term ``G_ch |Z_s|^2 / R_s``
   * - gate
     - M1's gate resistance from its drawn fingers, 1.83 ohm, as in the
       gate-resistance bench
   * - follower
     - follower block with the bias and the mixer load, input noise from an
       ideal source at VDD, referred through ``|G_v*|``
   * - cascode and bias
     - every other noise source of the stage block fed from the generator
       through the pad, referred through its transfer

The model bench then runs the LNA's own .noise with the same gate resistors and
prints nf_model_db, nf_transistor_db and nf_error_db for the model_agreement
row. The budget term by term (model, run S5) beside the transistors (extracted,
run S5):

.. list-table::
   :header-rows: 1

   * - Term
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - gamma / alpha
     - 1.39
     - 1.39
     - 1.50
     - 1.42
   * - g_ms R_s
     - 1.16
     - 1.26
     - 1.02
     - 1.05
   * - R_p (ohm)
     - 814
     - 568
     - 472
     - 473
   * - F_MOST - 1
     - 1.127
     - 0.867
     - 1.650
     - 1.489
   * - F_load - 1
     - 0.271
     - 0.174
     - 0.432
     - 0.443
   * - F_others - 1
     - 0.331
     - 0.288
     - 0.639
     - 0.527
   * - of which follower
     - 0.074
     - 0.064
     - 0.264
     - 0.228
   * - of which cascode and bias
     - 0.185
     - 0.168
     - 0.282
     - 0.208
   * - of which pad, choke and gate
     - 0.072
     - 0.056
     - 0.093
     - 0.091
   * - NF, model (dB)
     - 4.36
     - 3.67
     - 5.71
     - 5.39
   * - NF, transistors with gate resistance (dB)
     - 4.49
     - 3.83
     - 5.89
     - 5.48
   * - Error (dB)
     - 0.13
     - 0.16
     - 0.19
     - 0.09

.. image:: plots/noise_budget.png

Note that gamma here is large (1.6 to 1.9) because it holds M1's flicker noise
at 868.3 MHz and because g_d0 at V_DS = 0 is below g_m at L = 0.15 um, where
drain-induced barrier lowering raises the current at the operating point.
gamma / alpha, which sets F_MOST, does not depend on g_d0. R_p falls from 814
ohm at tt to 470 to 570 ohm at the other corners because the tank is detuned
and Re Z(DRAIN) is read at 868.3 MHz; at 85 C the drain coil's Q also falls to
6.7. The model reads 0.09 to 0.19 dB below the transistors.
The remaining gap sits in M1's term, whose referral through the cascode is
first order.

The row load_noise holds the load term at 0.6 or less. At ss_hot the 6 dB limit
(F = 3.98) leaves 0.69 for the load beside the MOST and other terms (2.29 in
run S5), and the row keeps 0.09 of that for the model's own error. The planted
fault drain_coil_loss, which adds the drain coil's loss a second time at the top
level, raises the load term to 0.80 at ff_hot and is caught by that row.

Gate resistance
~~~~~~~~~~~~~~~

The kit's nfet models carry no gate resistance, and the extraction is
capacitance only, so the gate-resistance bench (``python3 -m
hootgate.gate_noise``) inserts it. For M1, M1C and M_SF it finds every finger on
the device's gate net in the netlist that the row simulates, and takes each
finger as contacted at both ends, as the layout scripts draw them: a twelfth of
the finger's poly, 48.2 ohm per square, in series with half of one 152 ohm
contact cut, with all fingers in parallel. The sheet and contact resistance come
from the extraction section of the kit's Magic technology file for sky130A. This
gives 1.83 ohm for M1 (100 fingers of 4 um), 8.40 ohm for M1C (25 fingers of
5 um) and 17.5 ohm for M_SF (12 fingers of 5 um). The strap metal is left out.
With these resistors in the netlist, NF at ss_hot rises from 5.83 to 5.89 dB
(run S5).

Linearity
---------

.. image:: plots/two_tone.png

The two-tone bench applies two tones of -35 dBm at 866 and 871 MHz and reads
the output over 0.5 to 1.5 us on a 1 MHz grid, so every tone and product falls
on a bin. At tt the third-order products sit 64.0 and 65.4 dB under the tones,
and IIP3 is -3.01 dBm (``doc/plots/two_tone.py``, plots run, extracted). The
worst IIP3 of the three corners that the row names is -5.75 dBm, at ss_cold
(run S5).

Strong signals and device voltages
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The strong-signal bench (``python3 -m hootgate.strong``) applies a -20 dBm
tone, the largest an 802.15.4 receiver must take, at the committed code and at
codes 0000 and 1111, and reads the voltage between gate, source and drain of
every thin-oxide device of the IP over the record. The tone gain at -20 dBm is
within 0.98 dB of that at -40 dBm at every corner, the most at ss_cold (run S5):
the 20 nH drain coil swings DRAIN further than the 15 nH coil did (0.06 dB in
run S4), and the follower's sink runs at 0.6 mA so that it does not slew. The
bank's off middle nodes are biased from VCAS, below VDD. The largest device
voltage is 1.982 V at ff_hot, across the MOS capacitors of C_RET: the on-chip
supply itself, rippling about 2 mV above its 1.98 V setting with the tone on.
That row stays open (see signoff/pending). At the other corners the largest is
1.806 to 1.816 V (run S5).

The bench does not judge the junctions to the body: M1C's drain, which swings
above VDD with the tank, reaches 2.30 V against VSS at ff_hot (run S5), well
under the junctions' breakdown. M_SF's gate rises above VDD against its body at
the peaks of DRAIN while its channel is inverted, so its oxide sees only the gate-source
and gate-drain voltages, which the bench judges. Note that the kit documents
the models of its 1.8 V devices for VDS and VGS up to 1.95 V (SkyWater SKY130
PDK documentation, device details of the 1.8 V NMOS and PMOS), below the
specification's 1.98 V supply maximum.

Project limits
--------------

The specification states no limit for the following rows, so the project sets
its own.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Reason
   * - power_down_current, power_down_current_bank
     - 1 uA at every corner
     - Under 0.1 % of the active current, so the receiver's sleep current is
       set by leakage elsewhere. The second row holds every bank bit on and
       then every bit off.
   * - reference_power_down
     - 1 uA at every corner
     - Power-down turns every branch off, the replica included.
   * - wake_up
     - 2 us at every corner
     - The wake-up budget of the architecture. The tone is read at 3 us, so
       the function rows keep 1 us of margin.
   * - wake_up_gain
     - 0.1 dB at every corner
     - A gain read 2 us after PD falls must already be final.
   * - m1_current
     - 0.9 to 1.1 mA at 1.6 and 1.98 V
     - The stage budget of 1.0 mA within 10 %.
   * - supply_isolation, single_peak
     - 1 dB, one peak
     - The tank must close on chip, not through the package.
   * - peak_centre
     - 2 % at tt, ss_cold and ff_hot
     - The tank must stay centred with the code held from tt. Out of reach
       with the kit's MIM corners (three records in signoff/attempts).
   * - strong_compression
     - 1 dB at every corner
     - A -20 dBm tone must not compress the gain.
   * - device_voltage
     - 1.98 V at every corner
     - The supply maximum, with a -20 dBm tone on top.
   * - nf_gate_resistance
     - 6 dB at every corner
     - The NF limit of the specification, with the gate resistance that the
       models leave out.
   * - load_noise
     - 0.6 at every corner
     - What the 6 dB limit leaves for the load term at ss_hot, less a margin
       for the model's error (see Noise budget).
   * - trim_code, trim_loss
     - code 3 to 12, 0.5 dB
     - The bank must keep trim range at both ends, and the committed code
       must be the trim bench's choice.
   * - bank_logic (signoff/tune_bank.toml)
     - 0 wrong middle nodes
     - Every off switch must sit at VOFF and every on switch at VSS, within
       0.1 V, at each of the 16 codes.

Input transistor
----------------

M1 is 100 fingers of 4 um at L = 0.15 um. The sweep below, from
``doc/plots/m1_sweep.py`` (M1 alone at 1 mA and tt, 100 fingers at every width,
drain at its gate as in the replica), gives g_ms, the inversion coefficient
from G(if) = g_ms U_T / I_D = 2 / (1 + sqrt(4 if + 1)), gamma(if) from the
paper's Eqs. 9 and 10 with L_eff = 0.15 um, and ``|Zin| = |1 / (g_ms + j w C_gs)|``.
At 400 um, g_ms is 21.5 mS and if is 1.4, in moderate inversion. The
architecture's first estimate was about 190 um; at that width g_ms is under
19 mS and a magnitude of Zin above 53 ohm at tt, with less margin at the slow, hot corner,
so M1 is drawn at 400 um. The replica MR is two of M1's 4 um fingers, a 1:50
copy, and MRC a single 4 um finger in a row drawn as M1C's.

.. image:: plots/m1_sweep.png

Layout and extraction
---------------------

Each leaf is drawn by its Magic script in layout/ and signed off on its own,
with zero DRC errors in the kit's KLayout deck and Magic's full rules and an LVS
match. The LNA's benches simulate Magic's extraction with the parallel fingers
of each MOS and MIM device written as one line (``python3 -m hootgate.merge``):
the return capacitor alone is 1,120 MOS fingers, and a transient of the LNA
finger by finger did not finish in 30 minutes. The merged netlist gave the same
gain and NF at tt to the last printed digit. Note that Magic extracts about
84 aF per um2 between the top plate's metal 4 and the metal 3 inside every MIM,
on top of the device (4.4 % of a 20 um unit, about 35 fF on the 20.4 um C_FIX);
the extracted tank therefore carries some capacitance that silicon would not,
and the codes chosen on the extraction may sit one step low.

The leaves are joined in one drawn macro, lna_core (layout/lna_core.tcl),
576 x 284 um and 163,584 um2, with its pins on the top and bottom edges and the
two coils outside it (L_D reaches the macro's DRAIN pin). tune_bank lies along
the bottom, and cg_stage is turned so that its DRAIN strip faces the bank's
DRAIN plate across 6 um. The follower and bias_mirror sit above the bank's right
end, and esd_rf sits above the stage's RFIN pin. DRAIN is about 130 um of metal
5, which adds 23 fF to the tank (1.3 %). RFIN runs as a 5.8 um metal 5 trunk
from the edge across the diodes to the stage, with SENSE joined at the diodes.
VDD and VSS are wide straps and plates with via arrays, and the substrate is one
net. signoff/lna_core.toml checks the macro on its own: DRC in KLayout and
Magic's full rules, LVS, the LEF written by the script, and gain, S11 and NF on
its extraction at every corner. The bank codes are chosen on that extraction.
A planted fault leaves out the via that lifts the stage's DRAIN to metal 5,
and LVS catches it.

.. image:: plots/layout.png

The picture shows the macro with each leaf outlined and named
(``doc/plots/layout.py``, from the macro's extraction).

.. list-table::
   :header-rows: 1

   * - Leaf
     - Device
     - Size
   * - cg_stage
     - M1, M1C
     - 400 um (100 x 4 um) and 125 um (25 x 5 um), L = 0.15 um
   * - cg_stage
     - R_G, C_G; R_C, C_C
     - 0.4 kohm, 27.3 pF; 5.1 kohm, 5.5 pF
   * - bias_mirror
     - MR, MRC, MF, MD
     - 2 x 4 um and 1 x 4 um at L = 0.15 um, the middle fingers of 46- and
       11-finger rows with dummies; low-VT 4 x 5 um; 2 um
   * - bias_mirror
     - MN_C, MN_CC (copy of MR and MRC)
     - as MR and MRC, in the same rows; sources on SENSE with MR's
   * - bias_mirror
     - MP_D, MP_M, MB, R_BDEG
     - low-VT PMOS 4 and 5 fingers of 8 um / 2 um (sink at 0.6 mA); 4 um /
       1 um, the middle finger of a 15-finger row; about 15 kohm
   * - bias_mirror
     - MS_IN
     - 16 um / 0.5 um
   * - follower
     - M_SF, M_SK, R_DEG
     - low-VT 12 x 5 um / 0.15 um, 25 x 4 um / 1 um, about 570 ohm
   * - tune_bank
     - C_FIX, bank
     - 20.4 um square MIM, 74 fF MIM units in 1, 2, 4 and 8
   * - esd_rf
     - D_P, D_N
     - pd2nw_05v5 and pw2nd_05v5, each 6 stripes of 0.45 x 10 um (27 um2,
       125 um of junction edge)
   * - tune_bank
     - C_RET, damping branch
     - 223 pF MOS (L = 2 um) under MIM, and 223 pF through 3.4 ohm

Planted faults
--------------

Each sign-off configuration carries planted faults, as patches that CI applies
to a copy. Every one of them is caught in run S5.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - choke_value (signoff/lna.toml)
     - the source choke written as 4 nH in place of 40 nH
     - s11, -3.2 dB at ff_hot
   * - cascode_on_vbias (signoff/lna.toml)
     - the stage's VCAS port wired to VBIAS at the top level
     - m1_current, 0.30 mA at ss_cold, 1.6 V
   * - pd_unconnected (signoff/lna.toml)
     - the PD pins of the leaves tied to VSS
     - power_down_current_bank, 1.7 mA at ff_hot
   * - drain_coil_loss (signoff/lna.toml)
     - the drain coil's loss added a second time, a Q of 4
     - load_noise, a model figure, 0.80 at ff_hot
   * - cascode_gate_strap (signoff/cg_stage.toml)
     - the via stack that joins R_C to C_C and M1C's gate placed at R_C's
       VCAS end in the layout
     - LVS
   * - shunt_gate_polarity (signoff/lna.toml)
     - both shunt switches' gate lines fed from GAIN in place of G_LO, in the
       schematic and the layout
     - gain_step, which turns negative
   * - drain_via_missing (signoff/lna_core.toml)
     - the via4 that lifts the stage's DRAIN strip to the macro's metal 5 left
       out of the macro's script
     - LVS
   * - lsb_bias_on_code (signoff/tune_bank.toml)
     - R_B0 fed from CODE0 in place of its complement, in the schematic and
       the layout
     - bank_logic, 8 wrong middle nodes at every corner

Strong input
------------

An 868 MHz node sits beside GSM-900 handsets and may share its antenna with
its own PA, so a strong input is ordinary use. The kit's ESD diode cards stop
ngspice's transient with "timestep too small" once they are forward-biased,
so every strong-input bench replaces them with level-1 stand-in cards. The
cards are fitted at run time, at the corner being run, to the kit cards' DC
curve and junction capacitance for the drawn stripes, and two rows hold the
fit from VDD + 1 V reverse to 1 V forward. The largest forward voltage that a
diode reaches at +10 dBm is 0.84 V (tt).

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 14 18

   * - Row (bench)
     - Limit
     - tt
     - Worst
     - Corner
   * - Stand-in current error, against the card's current plus 1 uA
       (esd_standin_current, standin)
     - at most 2 %
     - 0.074 %
     - 0.245 %
     - ss_hot, ff_hot
   * - Stand-in junction capacitance error at 868.3 MHz
       (esd_standin_capacitance, standin)
     - at most 2 %
     - 0.236 %
     - 0.865 %
     - ff_hot

The burst bench turns on a 0 dBm tone for 1 us (868 cycles) after the bias has
settled, and reads VCAS and M1's current averaged over whole cycles against
their idle values. Each corner is run with the source DC-coupled and
AC-coupled (1 nF). The figures below are from run S6 (extracted leaves, with
the sense servo). The VCAS row is met at every corner. The recovery row is met
at tt, ss_cold and ff_hot and missed at ss_hot, where it stands in
signoff/pending with three recorded attempts. In run S5, with SENSE joined
straight to the replica's sources, VCAS fell to about 0.45 V in the burst at
every corner (58 to 66 %) and M1 was 11 to 66 % off 0.5 us after it.

.. list-table::
   :header-rows: 1
   :widths: 20 14 33 33

   * - Corner
     - Source
     - burst_vcas (at most 10 %)
     - burst_recovery (at most 1 %)
   * - tt
     - DC
     - 5.0 %
     - 0.49 %
   * - tt
     - AC
     - 6.8 %
     - 0.17 %
   * - ss_cold
     - DC
     - 4.9 %
     - 0.89 %
   * - ss_cold
     - AC
     - 5.7 %
     - 0.06 %
   * - ss_hot
     - DC
     - 8.3 %
     - 2.05 %
   * - ss_hot
     - AC
     - 8.6 %
     - 2.03 %
   * - ff_hot
     - DC
     - 8.3 %
     - 0.62 %
   * - ff_hot
     - AC
     - 6.7 %
     - 0.34 %

At +10 dBm (bench burst_10dbm, tt, DC-coupled, no row) VCAS fell to 0.4 mV
and M1 was back within 1 % 1.10 us after the burst in run S5. It was not run
on the S6 netlists.

Absolute maximum ratings
~~~~~~~~~~~~~~~~~~~~~~~~

``make absmax`` drives the input with no tone and at -20, -10, 0 and +10 dBm,
with PD low and with PD high, and prints the largest voltage of every device
and terminal pair. The limits are the kit's ranges where its SPICE models are
valid, which are the only device voltages that the SkyWater SKY130 PDK
documentation states (Device Details). The kit's V_BS range is taken at the
diffusion that acts as the source at each instant, and its V_GS range also
holds for the gate-drain voltage. Where the kit states no range, the 1.98 V of
the device_voltage row is used.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Device type
     - Limits
     - Device Details section
   * - nfet_01v8, nfet_01v8_lvt
     - V_GS, V_GD, V_DS 1.95 V; V_BS +0.3 to -1.95 V
     - 1.8V NMOS FET, 1.8V low-VT NMOS FET
   * - pfet_01v8, pfet_01v8_lvt
     - V_GS, V_GD, V_DS 1.95 V; V_BS -0.1 to +1.95 V
     - 1.8V PMOS FET, 1.8V low-VT PMOS FET
   * - nfet_g5v0d10v5
     - V_GS, V_GD 5.5 V; V_DS 11.0 V; V_BS 0 to -5.5 V
     - 5.0V/10.5V NMOS FET
   * - cap_mim_m3_1
     - 5.0 V across the plates
     - MiM Capacitor
   * - res_high_po
     - 5.0 V end to end; 1.98 V to the body (none stated)
     - P+ poly precision resistors
   * - res_generic_po
     - 1.98 V end to end (none stated)
     - Generic resistors
   * - diode_pw2nd_05v5, diode_pd2nw_05v5
     - 5.0 V either way
     - Diodes

The input levels at which the first device of each type passes its limit
were these in run A1 (``make absmax`` on the S6 netlists, extracted leaves,
stand-in diode cards):

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Corner
     - PD
     - First device past its limit
   * - tt
     - low
     - -10 dBm: M1C drain-source 2.70 V (1.76 V at -20 dBm); the bank's
       bias resistor body 2.55 V at -10 dBm; a MIM plate 5.74 V and a PMOS
       gate-source 1.97 V at +10 dBm
   * - tt
     - high
     - 0 dBm: M1C drain-source 2.30 V (1.79 V at -10 dBm); the bank's bias
       resistor body 2.52 V at +10 dBm
   * - ff_hot
     - low
     - -10 dBm: M1C drain-source 2.56 V (1.88 V at -20 dBm); resistor body
       3.18 V at 0 dBm; a MIM plate 5.84 V at +10 dBm
   * - ff_hot
     - high
     - -10 dBm: M1C drain-source 2.06 V (1.92 V at -20 dBm)

At ff_hot the 1.98 V supply alone passes the kit's 1.95 V across C_RET's MOS
capacitors with PD low, and across about 30 device terminal pairs with PD
high, with no input. Those pairs are left out of the input levels above.

The ratings follow from these levels. Note that -20 dBm is also the largest
input that IEEE 802.15.4 asks a receiver to take, so the design holds every
device within the kit's ranges at the standard's limit, and not above it.

.. list-table::
   :header-rows: 1
   :widths: 36 20 44

   * - Rating
     - Value
     - Source
   * - RF input, PD low (powered)
     - -20 dBm
     - run A1, tt and ff_hot: M1C's drain-source voltage passes 1.95 V at
       -10 dBm
   * - RF input, PD high (powered down)
     - -20 dBm (-10 dBm at tt)
     - run A1: at ff_hot M1C passes 1.95 V at -10 dBm
   * - Supply VDD to VSS
     - 1.98 V
     - the specification's supply range; the kit's SPICE range for its 1.8 V
       devices is 1.95 V, which the supply itself passes at 1.98 V
   * - ESD on RFIN, human-body model
     - 2 kV
     - the diodes' sizing rule in the section ESD protection (125 um of
       junction edge against the 58 um that 1.33 A at 23 mA/um needs); no
       pulse was simulated, and the VDD-VSS clamp is the pad ring's

A DRAIN limiter (two diode stripes each way between DRAIN and VDD, as a trial
on the S5 netlists) kept every small-signal locked row that was run (gain,
S11 and NF at the four corners) but did not raise the rating: M1C still
passed 1.95 V at -10 dBm (2.26 V at tt). It lowered M1C's drain-source voltage
at +10 dBm from 4.68 to about 2.7 V. It was not adopted.

What was not run
----------------

- IIP3 at ff_hot, and the supply current at any corner but tt: the
  specification states them at the typical and slow corners, and at the
  typical corner only.
- IIP3 and the yield on the schematic in run S5: both come from the extracted
  leaves there, and from the schematic in run S2 only.
- The yield at any supply and temperature but 1.6 V and 85 C.
- Gate resistance in the locked NF row: the kit's models have none, so it
  enters only the rows nf_gate_resistance and model_agreement.
- Induced gate noise in the transistors: the kit's cards have none, so the
  model's figure with it is printed but not compared.
- Resistance of the wiring: the extraction holds capacitance only.
- Electromagnetic models of the coils, pads and bondwires: they are lumped.
- The range crossings (``make crossings``) on the extracted leaves: they were
  run on the schematic only (design notes).
- A gate-level logic bench, a reset test or a digital flow: the IP holds no
  synthesised logic.
- The stress run (``make stress``) and the +10 dBm burst with the sense servo:
  both were run before the servo (run S5 netlists) and not repeated since.
- The range crossings with the sense servo.
- A human-body-model pulse on RFIN: the ESD rating follows from the diodes'
  sizing rule alone.
- The servo's offset under mismatch as a figure of its own: only the yield
  row, on gain and S11, runs with mismatch.
- The low-gain IIP3 at ff_hot, and at any tone level but -25 and -22 dBm: the
  specification asks it at the typical and slow corners, and the two levels
  show that the products are third order.
- Device voltages in low gain: the device_voltage row runs in high gain at
  -20 dBm. In low gain an on shunt switch holds its gate at VDD while its drain
  swings a few tens of millivolts below VSS, which the design review puts near
  2.0 V at ff_hot.
- A supply ramp with GAIN high: every bench starts from an operating point, so
  the charge of C_Q and C_I at power-up rests on the bleed resistors alone.
- The steering cascode that the architecture draws: it was built on the
  schematic only and replaced by the shunts (design notes).
- The noise model in low gain: it covers high gain only.
