hoot-gate datasheet
===================

hoot-gate amplifies the 868.3 MHz band from the receiver's input pad onto the
gate of a mixer. The signal enters the source of a common-gate nfet_01v8 (M1)
at 1 mA, whose g_ms of about 21 mS sets an input resistance near 50 ohm. The
source returns to ground through a 40 nH choke that resonates the pad and the
gate-source capacitance. A cascode (M1C) holds M1's drain at the replica's
drain voltage and isolates the tank. The tank is a 15 nH coil of Q 8 with a
4-bit MIM bank, and it closes locally through a return capacitor of about
220 pF. A source follower buffers the tank onto the mixer's gate.

Every figure on this page comes from run S3 unless it names another run. Run S3
is ``signoff run signoff/lna.toml`` with all four leaves drawn: each bench
simulates their netlists as Magic extracts them (capacitance only), with the
parallel fingers of each device merged. Run S2 is the same command on the
schematic netlists, before the leaves were drawn. No figure yet comes from the
noise model, which is not written.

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
     - 20 uA; the pin sits at 1.13 to 1.43 V (bias bench on the run S3
       netlists), so the reference needs 0.17 V of compliance at 1.6 V
   * - PD and CODE3..CODE0
     - 1.8 V CMOS levels, whatever the supply
   * - Source and package
     - 50 ohm, 1.5 nH and 0.5 ohm bondwire, 0.5 pF pad with 10 ohm
   * - Supply package
     - VDD 1 nH and 0.2 ohm, VSS 0.2 nH
   * - Load on OUT
     - nfet_01v8 gate, W = 40 um, L = 0.15 um, and 50 fF of MIM
   * - Bank code
     - 0101, chosen once at tt on the extracted leaves by the trim bench

Every bench feeds IREF from a PMOS mirror (pfet_01v8, 160 um by 2 um) on a
supply of its own at the corner's voltage, so the pin sees a real source's
compliance and the LNA's supply current is measured alone.

Performance over corners
------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Gain, pin to mixer gate (dB)
     - 20.42
     - 19.15
     - 17.15
     - 17.22
   * - Worst S11, 863 to 870 MHz (dB)
     - -23.6
     - -21.4
     - -25.6
     - -21.3
   * - NF (dB)
     - 4.38
     - 3.86
     - 5.81
     - 5.34
   * - NF with gate resistance (dB)
     - 4.45
     - 3.93
     - 5.88
     - 5.42
   * - IIP3 (dBm)
     - -2.43
     - -2.11
     - -1.30
     - not run
   * - Tone gain after PD release (dB)
     - 20.44
     - 19.11
     - 17.10
     - 17.30
   * - Supply current, all branches on (mA)
     - 1.52
     - not run
     - not run
     - not run
   * - VDD current in power-down (uA)
     - 0.001
     - 0.001
     - 0.002
     - 0.023
   * - M1 current at 1.6 / 1.98 V (mA)
     - 0.974 / 0.998
     - 0.956 / 0.986
     - 0.970 / 0.988
     - 0.990 / 1.021
   * - Wake-up to 1 % of M1's current (us)
     - 0.93
     - 1.23
     - 1.37
     - 0.97
   * - Least ringing decay (dB)
     - 70.3
     - 67.6
     - 54.3
     - 70.0
   * - Drain peak offset from 868.3 MHz (%)
     - 0.08
     - 4.99
     - not run
     - 5.72

The IIP3 row is stated at the typical and slow corners only, and the supply
current at the typical corner only. At 1.6 V and 85 C, 200 process-and-mismatch
samples all meet the gain and S11 rows, with the gain from 16.7 to 20.3 dB
(sigma 0.59 dB) and S11 from -26.9 to -16.1 dB. The threshold mismatch of the
replica MR (sigma about 4.5 mV from the kit's mismatch coefficient) moves M1's
current by about 8 % per sigma. The corner figures above leave that out; the
yield samples hold it.

.. image:: plots/response.png

The gain and S11 at tt above come from ``doc/plots/response.py``, which runs
benches/ac.sp over 0.7 to 1.05 GHz on the extracted leaves. The grey band is
863 to 870 MHz.

Power-down and wake-up
----------------------

With PD high, the pass switch MS_IN opens the IREF pin and small NMOS switches
pull VCAS, VBIAS, VB_SF and M1C's gate to VSS, so every branch is off: VDD takes
at most 0.023 uA and the IREF pin at most 2.9 pA at every corner, with PD at
1.8 V on a 1.98 V supply. When PD falls, IREF charges VCAS, and the follower MF
charges M1's gate capacitor C_G from VDD through R_G, so the wake-up is set by
R_G C_G and the charge of C_C rather than by 20 uA. M1's current settles to 1 %
within 1.37 us at every corner, and the gain read 2 us after PD falls is within
0.043 dB of the gain read at 3 us. R_C and C_C set the dominant pole of the
replica loop; a 1 % step of IREF and a PD toggle ring down by 54 dB or more.

Strong signals and device voltages
----------------------------------

The strong-signal bench (``python3 -m hootgate.strong``) applies a -20 dBm
tone, the largest an 802.15.4 receiver must take, at the committed code and at
codes 0000 and 1111, and reads the voltage between gate, source and drain of
every thin-oxide device of the IP over the record. The tone gain at -20 dBm is
within 0.06 dB of that at -40 dBm at every corner. The bank's off middle nodes
are biased from VCAS, below VDD, and peak at 1.20 V at ff_hot. The largest device
voltage is 1.983 V at ff_hot, across the MOS capacitors of C_RET: the on-chip
supply itself, rippling about 3 mV above its 1.98 V setting with the tone on.
That row stays open (see signoff/pending). At the other corners the largest is
1.805 V, a bank switch's gate driven at 1.8 V.

The bench does not judge the junctions to the body: M1C's drain, which swings
above VDD with the tank, reaches 2.27 V against VSS at ff_hot, well under the
junctions' breakdown. M_SF's gate reaches 2.37 V against its body at the peaks
of DRAIN while its channel is inverted, so its oxide sees only the gate-source
and gate-drain voltages, which the bench judges. Note that the kit documents
the models of its 1.8 V devices for VDS and VGS up to 1.95 V (SkyWater SKY130
PDK documentation, device details of the 1.8 V NMOS and PMOS), below the
specification's 1.98 V supply maximum.

Gate resistance
---------------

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
With these resistors in the netlist, NF at ss_hot rises from 5.81 to 5.88 dB.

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
   * - trim_code, trim_loss
     - code 3 to 12, 0.5 dB
     - The bank must keep trim range at both ends, and the committed code
       must be the trim bench's choice.

Input transistor
----------------

M1 is 100 fingers of 4 um at L = 0.15 um. The sweep below, from
``doc/plots/m1_sweep.py`` (M1 alone at 1 mA and tt, 100 fingers at every width,
drain at its gate as in the replica), gives g_ms, the inversion coefficient
from G(if) = g_ms U_T / I_D = 2 / (1 + sqrt(4 if + 1)), gamma(if) from the
paper's Eqs. 9 and 10 with L_eff = 0.15 um, and |Zin| = |1 / (g_ms + j w C_gs)|.
At 400 um, g_ms is 21.5 mS and if is 1.4, in moderate inversion.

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
on top of the device (4.4 % of a 20 um unit, about 60 fF of the 1.47 pF C_FIX);
the extracted tank therefore carries some capacitance that silicon would not,
and the code chosen on the extracted leaves (0101) may sit one step low.

.. image:: plots/layout.png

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
     - 3.5 kohm, 27.3 pF; 5.1 kohm, 5.5 pF
   * - bias_mirror
     - MR, MRC, MF, MD
     - 2 x 4 um and 1 x 4 um at L = 0.15 um; low-VT 4 x 5 um; 2 um
   * - bias_mirror
     - MS_IN, MB, R_BDEG
     - 16 um / 0.5 um, 4 um / 1 um, about 15 kohm
   * - follower
     - M_SF, M_SK, R_DEG
     - low-VT 12 x 5 um / 0.15 um, 25 x 4 um / 1 um, about 600 ohm
   * - tune_bank
     - C_FIX, bank
     - 27.1 um square MIM, 74 fF MIM units in 1, 2, 4 and 8
   * - tune_bank
     - C_RET, damping branch
     - 223 pF MOS (L = 2 um) under MIM, and 223 pF through 3.4 ohm
