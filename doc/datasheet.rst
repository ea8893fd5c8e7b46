hoot-gate datasheet
===================

hoot-gate amplifies the 868.3 MHz band from the receiver's input pad onto the
gate of a mixer. The signal enters the source of a common-gate nfet_01v8 (M1)
at 1 mA, whose g_ms of about 20 mS sets an input resistance near 50 ohm. The
source returns to ground through a 40 nH choke that resonates the pad and the
gate-source capacitance. A cascode (M1C) holds M1's drain at the replica's
drain voltage and isolates the tank. The tank is a 15 nH coil of Q 8 with a
4-bit MIM bank, and it closes locally through a 223 pF return capacitor. A
source follower buffers the tank onto the mixer's gate. Every figure on this
page comes from the schematic netlists in run S1 (``signoff run
signoff/lna.toml``) unless it names another run. No figure yet comes from an
extracted layout or from the noise model.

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
     - 20 uA
   * - Source and package
     - 50 ohm, 1.5 nH and 0.5 ohm bondwire, 0.5 pF pad with 10 ohm
   * - Supply package
     - VDD 1 nH and 0.2 ohm, VSS 0.2 nH
   * - Load on OUT
     - nfet_01v8 gate, W = 40 um, L = 0.15 um, and 50 fF of MIM
   * - Bank code
     - 0111, chosen once at tt by the trim bench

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
     - 19.88
     - 18.84
     - 17.31
     - 16.54
   * - Worst S11, 863 to 870 MHz (dB)
     - -22.0
     - -19.9
     - -23.8
     - -19.8
   * - NF (dB)
     - 4.43
     - 3.91
     - 5.70
     - 5.37
   * - IIP3 (dBm)
     - -0.07
     - -1.10
     - -1.77
     - not run
   * - Supply current, all branches on (mA)
     - 1.56
     - 1.53
     - 1.53
     - 1.64
   * - VDD current in power-down (uA)
     - 0.004
     - 0.003
     - 0.009
     - 0.20
   * - M1 current at 1.6 / 1.98 V (mA)
     - 1.002 / 1.016
     - 1.022 / 1.032
     - 1.014 / 1.022
     - 1.011 / 1.032
   * - Wake-up to 1 % of M1's current (us)
     - 1.38
     - 1.72
     - 1.65
     - 1.07
   * - Drain peak offset from 868.3 MHz (%)
     - 0.43
     - 5.1
     - not run
     - 6.6

The IIP3 row is stated at the typical and slow corners only. At 1.6 V and
85 C, 200 process-and-mismatch samples all meet the gain and S11 rows, with the
gain from 17.0 to 20.3 dB (sigma 0.61 dB) and S11 from -23.9 to -18.1 dB.

.. image:: plots/response.png

The gain and S11 at tt above come from ``doc/plots/response.py``, which runs
benches/ac.sp over 0.7 to 1.05 GHz. The grey band is 863 to 870 MHz.

Project limits
--------------

The specification states no limit for the following rows, so the project sets
its own.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Reason
   * - power_down_current, power_down_current_full_bank
     - 1 uA at every corner
     - Under 0.1 % of the active current, so the receiver's sleep current is
       set by leakage elsewhere. The second row holds every bank bit on,
       where a bias path through the bank would show.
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
     - The tank must stay centred with the code held from tt.
   * - trim_code, trim_loss
     - code 3 to 12, 0.5 dB
     - The bank must keep trim range at both ends, and the committed code
       must be the trim bench's choice.

Input transistor
----------------

M1 is 50 fingers of 8 um at L = 0.15 um. The sweep below, from
``doc/plots/m1_sweep.py`` (M1 alone at 1 mA and tt, drain at its gate as in the
replica), gives g_ms, the inversion coefficient from
G(if) = g_ms U_T / I_D = 2 / (1 + sqrt(4 if + 1)), gamma(if) from the paper's
Eqs. 9 and 10 with L_eff = 0.15 um, and |Zin| = |1 / (g_ms + j w C_gs)|. At
400 um, g_ms is 20.5 mS and if is 1.7, in moderate inversion. The wider device
keeps g_ms R_s near 1 at ss_hot, where the NF row is tightest.

.. image:: plots/m1_sweep.png

Leaf devices
------------

.. list-table::
   :header-rows: 1

   * - Leaf
     - Device
     - Size
   * - cg_stage
     - M1, M1C
     - 400 um (50 x 8 um) and 125 um (25 x 5 um), L = 0.15 um
   * - cg_stage
     - R_G, C_G; R_C, C_C
     - 3.5 kohm, 27.3 pF; 5.1 kohm, 5.5 pF
   * - bias_mirror
     - MR, MRC
     - one 8 um and one 5 um finger, L = 0.15 um
   * - bias_mirror
     - R_SHIFT, MB, R_BDEG
     - about 23 kohm, 4 um / 1 um, about 15 kohm
   * - follower
     - M_SF, M_SK, R_DEG
     - 60 um / 0.15 um, 25 x 4 um / 1 um, about 600 ohm
   * - tune_bank
     - C_FIX, bank
     - 27.1 um square MIM, 74 fF MIM units in 1, 2, 4 and 8
   * - tune_bank
     - C_RET, damping branch
     - 223 pF MOS under MIM, and 223 pF through 3.4 ohm
