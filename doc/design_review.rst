Design review
=============

The plan was reviewed before design by reviewers who worked concrete failing
cases through it by hand. The table below keeps each finding, the fix that the
design carries, and the run that covers it with what the run showed. Unless a
row says otherwise, the figures come from run S4 (``signoff run
signoff/lna.toml`` with all four leaves drawn and extracted, see the README),
which repeats every figure of the earlier run S3 and adds the noise model.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - 1
     - The tank closed through the package: the supply bondwires and the
       decoupling resonated near 800 MHz, split the drain peak and cut the
       gain to about 5 dB.
     - high
     - C_RET of 223 pF (MOS under MIM) from VDD to VSS inside tune_bank, with
       a damping branch of the same size through 3.4 ohm; VSS on a 0.2 nH
       down-bond.
     - tank bench, rows supply_isolation, single_peak and peak_centre. The
       gain on package supplies is within 0.57 dB of ideal supplies at every
       corner, and v(DRAIN) has one peak from 0.3 to 2.5 GHz at every corner.
       The peak is 0.08 % from 868.3 MHz at tt, but 4.99 % at ss_cold and
       5.72 % at ff_hot, because the MIM corner moves f0 with the code held
       from tt. That row is out of reach (case L7 below). The trim code is 5.
   * - 2
     - The replica did not track M1's drain voltage, so M1 ran at 1.4 to
       2.2 mA and S11 reached -9.5 dB at ff_hot and 1.98 V.
     - high
     - Cascode M1C biased from a replica cascode MRC, so M1's drain sits at
       the replica's drain voltage. The replica is now MRC as a diode on MR,
       with a follower onto VBIAS (see the power-down change).
     - bias bench, row m1_current, at every corner and at 1.6 and 1.98 V:
       0.956 to 1.021 mA. The planted fault cascode_on_vbias (the stage's VCAS
       port wired to VBIAS at the top level) gave 0.34 mA at tt in a bias run
       and fails this row in the fault check.
   * - 3
     - Power-down left current flowing: an OUT pull-down opened a path through
       M_SF, and bank bleeds to VDD drew current whenever a bit was on.
     - high
     - No pull-down on OUT; PD takes VB_SF low. Each bank middle node is
       biased from its bit's complement.
     - function and powerdown benches, rows power_down_current and
       power_down_current_bank (codes 1111 and 0000) at every corner: at most
       0.023 uA, at ff_hot. OUT sits at 1.29 V (ss_cold) to 1.94 V (ff_hot)
       in power-down.
   * - 4
     - Zin = 1/g_ms ignored the drain load through r_o: 83 to 90 ohm at
       ss_hot without a cascode.
     - medium
     - The cascode of finding 2.
     - ac bench, s11 row: -25.6 dB at ss_hot and -21.3 dB at worst (ff_hot).
       Yield at 1.6 V and 85 C: 200 of 200 samples pass, S11 from -26.9 to
       -16.1 dB.
   * - 5
     - The gain and noise budgets used the coil's 655 ohm alone, so NF at
       ss_hot came within 1 dB of the limit.
     - medium
     - R_P budgeted at 550 ohm loaded; the model is to take R_P as Re Z(DRAIN).
     - noise bench, nf row: 5.81 dB at ss_hot against 6 dB, 5.88 dB with the
       gate resistance (case L2). The model bench takes R_P as Re Z(DRAIN) of
       the tank block at each corner: 609 ohm at tt and 360 to 371 ohm at the
       detuned corners, with a load term of 0.27 to 0.48 (row load_noise, at
       most 0.6). The model is within 0.20 dB of the transistors at every
       corner (model_agreement row).
   * - 6
     - A 1 us IIP3 record with 1 MHz tone spacing put IM3 next to the tones;
       a Hann window would read about -32 dBm.
     - medium
     - Tones at 866 and 871 MHz on a 1 MHz grid, 1 us record after 0.5 us,
       rectangular window, IM3 five bins from each tone.
     - tests/test_iip3.py (a known cubic, tones in both orders, unequal
       sidebands, missing, garbled and short records) passes. The iip3 row
       reads -2.43 dBm at worst. At tt, in a run outside CI before the
       tolerance was tightened, tones of -30 dBm moved IM3 by 10.6 dB against
       5 dB of input and gave -0.35 dBm, against -0.08 dBm at -35 dBm.
   * - 7
     - The seeded header varies mismatch only, so the yield would overstate
       the row.
     - medium
     - The yield command draws its own process point from its seed (fets
       common and skew, MIM, resistors) at 3 sigma per kit corner and prints
       it.
     - tests/test_process.py passes, including plus and minus 3 sigma
       against the kit's corner offsets. With mismatch off, five seeds gave
       gains from 11.2 to 12.7 dB on a crude stand-in netlist. The 200 samples
       spread the gain from 16.7 to 20.3 dB (sigma 0.59 dB).
   * - 8
     - The gate bias network was sized at typical only: at ss_cold it settled
       in 2.1 us, past the 2 us budget.
     - low
     - C_G of 27.3 pF (24.3 pF at cap low), R_G of 3.5 kohm (4.0 kohm at res
       high); the tone is read 3 us after PD falls. On wake-up, the follower
       MF charges C_G from VDD (the power-down change).
     - function bench, rows wake_up and wake_up_gain: M1 settles in 1.37 us
       at worst (ss_hot), and the gain read at 2 us is within 0.043 dB of the
       gain at 3 us at every corner.
   * - 9
     - The tank split overstated device and wire capacitance, so the bank
       would have needed its top code.
     - low
     - Bank centred near mid code, 62 fF step.
     - trim bench, rows trim_code and trim_loss: code 5 at tt on the
       extracted leaves (7 on the schematic), no loss at the committed code.
   * - 10
     - No row judged power-down, so an LNA that ignored PD would pass with
       about 1.5 mA flowing.
     - high
     - Project rows on the VDD current with PD high, read after the currents
       settle with IREF applied, at every corner.
     - function and powerdown benches: at most 0.023 uA, limit 1 uA. The
       planted fault pd_unconnected (PD of the three leaves tied to VSS at the
       top level) fails the powerdown row in the fault check.
   * - 11
     - Change after the review: power-down through the cascode, with the
       replica left running from IREF. It was replaced by the power-down
       change below, because the IREF pin then took 20 uA in power-down.
     - low
     - See the power-down change.
     - See the power-down change.

Review of the first circuit
---------------------------

The first circuit was reviewed by reading its netlists and running short
benches. Each case and its repair is below; the figures come from run S3 on the
extracted leaves unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - L1
     - Power-down left the replica running: the IREF pin took 19.9 uA with PD
       high from a PMOS-mirror reference.
     - high
     - PD opens the IREF pin and pulls every bias node low; the replica
       drives VBIAS through a follower from VDD, so the wake-up budget is met
       without keeping it on (the power-down change below). The bench
       reference is a PMOS mirror on its own supply.
     - powerdown bench, row reference_power_down (PD at 1.8 V): at most
       2.9 pA. function bench: wake-up 1.37 us at worst, gain step 0.043 dB.
   * - L2
     - The gate resistance was in no simulation (the kit's cards carry none,
       the extraction is capacitance only); M1 as 50 fingers of 8 um contacted
       at one end, about 17 ohm, put NF at 6.13 dB at ss_hot.
     - high
     - M1 redrawn as 100 fingers of 4 um, and every finger of M1, M1C and M_SF
       strapped at both ends in the layout. A noise bench inserts each gate
       resistance from the drawn fingers and the kit's poly sheet and contact
       resistance.
     - gate_noise bench, row nf_gate_resistance: 1.83, 8.40 and 17.5 ohm for
       M1, M1C and M_SF; NF 5.88 dB at ss_hot against 6 dB.
   * - L3
     - With a -20 dBm tone at 1.98 V, an off bank switch's middle node, biased
       at VDD, reached about 2.27 V, above the supply.
     - medium
     - The bank's inverters take their high level from VCAS through a new
       port VOFF, so off middle nodes sit at 1.0 to 1.4 V; the code and PD
       pins are driven at 1.8 V CMOS levels.
     - strong bench, row device_voltage: the off switches peak at 1.20 V at
       ff_hot; the row reads 1.983 V at ff_hot, the on-chip supply itself
       across C_RET's MOS capacitors, and stays open as out of reach with
       three records.
   * - L4
     - With a -20 dBm tone at ss_cold, M_SK's drain-source voltage fell to its
       saturation voltage and the tone gain compressed.
     - medium
     - M_SF becomes low-VT, which lifts OUT by about 0.1 V.
     - strong bench, row strong_compression: at most 0.06 dB at every
       corner.
   * - L5
     - The stability row compared an early and a late swing only, so a mode
       growing with a 200 ns time constant from 1e-4 of the first ring read
       56.8 dB.
     - medium
     - The row reads two late windows after each kick and reports the growth
       between them; it kicks the input, the supply, IREF by 1 % and PD, at
       the committed code and at 0000 and 1111.
     - stability bench: 54.3 dB at worst (ss_hot). tests/test_bench_measurements.py:
       a stand-in with that growing mode reads -28.5 dB and fails, and four
       decaying rings read their decay.
   * - L6
     - C_RET's 10 um-long MOS capacitors had a channel resistance equal to
       their reactance at f0; the power-down rows did not run at code 0000;
       tank.sp's ideal-supply copy shared the PD and code drivers; the function
       bench read M1's final current 1 us after the wake-up limit; the replica
       was not long-channel.
     - low
     - MOS capacitors at L = 2 um; power-down rows at codes 1111 and 0000; the
       tank bench's copy has its own drivers; M1's final current is read 6 us
       after PD falls. A replica at L = 1 um was run once and not adopted.
     - tune_bank's own row: return impedance 0.75 ohm at worst on its
       extracted netlist. The L = 1 um replica put M1 at 0.63 mA at ss_cold
       and 1.335 mA at ff_hot (design notes).
   * - L7
     - The drain peak sits 5 to 6 % off 868.3 MHz at ss_cold and ff_hot with
       the code held from tt.
     - low
     - None within the specification: about 90 % of the tank is MIM, whose
       corners move its capacitance by about 11 %, and the code is chosen once
       at tt. The row stands open as out of reach with three records.
     - tank bench, row peak_centre: 0.08, 4.99 and 5.72 % at tt, ss_cold and
       ff_hot.
   * - L8
     - No planted fault was drawn in a layout.
     - low
     - A slip in layout/cg_stage.tcl that places R_C's via stack at its VCAS
       end, tying M1C's gate to VCAS.
     - signoff/cg_stage.toml, fault cascode_gate_strap: LVS reports the
       mismatch on VCAS and GATE2.

Review of the power-down change
-------------------------------

Power-down now turns the replica off as well (case L1 below), which brings back the
charge of C_G on every wake-up. The change that meets the wake-up budget was
reviewed before it was built by a reviewer who had no part in it and was given
only the specification, the architecture and the change. The change: IREF enters
through a PMOS pass switch onto VCAS; MRC is a diode on VCAS, stacked on MR; a
low-VT follower MF from VDD drives VBIAS, so that C_G is charged from the supply
through R_G rather than from IREF; a diode MD sets MF's current. The bank's off
middle nodes take their bias from VCAS through a new tune_bank port VOFF, M_SF
becomes low-VT, and the MOS capacitors of C_RET are drawn at L = 2 um. The
reviewer built the change from its description and ran short ngspice cases of the
four leaves at seven corners; the findings and their fixes are below.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - R1
     - The pass switch (L 0.15 um) is off only while PD equals the IREF pin
       voltage. PD is a 1.8 V CMOS input; at ff_hot with VDD at 1.98 V and PD at
       1.8 V, the pin sits at 1.97 V and the switch leaks 1.23 uA into the VCAS
       pull-down, against the 1 uA row.
     - medium
     - MS_IN drawn as L 0.5 um, W 16 um (2.6 pA in the reviewer's case, the
       same drop when on). Every bench drives PD and the code pins at 1.8 V.
     - powerdown bench, row reference_power_down, PD at 1.8 V at every corner.
   * - R2
     - VCAS and the IREF pin sit at 1.40 to 1.42 V at ss_cold on a 1.6 V
       supply, leaving 0.18 to 0.20 V to the reference. The bench's 40 um
       PMOS reference then gave 19.1 to 19.3 uA, and with 3 sigma threshold
       offsets on MF and MR 18.9 uA, about 5 % short.
     - low
     - The bench reference is a 160 um PMOS mirror (19.5 uA at 1.40 V). The
       datasheet states the pin's compliance.
     - bias bench, row m1_current at 1.6 and 1.98 V.
   * - R3
     - C_X does not set the loop's dominant pole. R_C and C_C do, through the
       R_C C_C zero at 5.8 MHz; removing C_X moved the phase margin by 4 to 5
       degrees only. Resizing R_C or C_C later changes the loop.
     - low
     - R_C and C_C are named as the loop's compensation in cg_stage; C_X stays
       as the RF bypass of VCAS, which also carries the bank's off bias.
     - stability bench, IREF and PD kicks at three codes: decay of 57.6 dB or
       more on the schematic.
   * - R4
     - The 10 % budget of M1's current leaves out the mismatch between MR and
       M1: MR's threshold sigma of 4.5 mV gives about 7.8 % of M1's current.
     - low
     - None in the circuit; gain and S11 hold from 18.4 to 20.0 dB and -18.8 dB
       at 3 sigma. The datasheet gives the mismatch term beside the corners.
     - yield row, 200 samples with mismatch at 1.6 V and 85 C.

The reviewer also checked and found sound: the loop's phase margin (88 to 116
degrees at seven corners, three codes and skewed passives), a single operating
point with no latch-up at start, wake-up of 0.89 to 1.32 us, the leakage of
every branch in power-down, the off middle nodes (1.17 V peak at ff_hot, 1.69 V
at ss_cold with a -20 dBm tone), M_SK's headroom at -20 dBm, and the noise that
VCAS couples into the tank through the off bank branches (0.09 % of the input
noise at ss_hot). M_SF's gate reaches 2.37 V against its body at the positive
peaks of DRAIN, while its channel is inverted, so its oxide sees only the
gate-source and gate-drain voltages; the strong-signal bench judges those.

Review of the drawn core
------------------------

The drawn core was reviewed by reading its netlists, layout scripts and
extractions and running short benches on them. It found that three figures
rested on parts that silicon will not give: a coil with no DC resistance, a pad
with no ESD device, and a replica whose diffusion differed from M1's. The
figures below come from run S5 (``signoff run signoff/lna.toml`` and each
leaf's configuration, on the extracted leaves with the new coil model and the
diodes in every bench) unless a row names another run. D4 and D6 came with the
drawn macro and name its runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - D1
     - The coil model put the whole Q-8 loss in parallel, so the choke had no
       DC resistance. With about 27 ohm of metal in series, M1 ran at 0.62 to
       0.79 mA: the replica did not see M1's source voltage, and with the
       source DC-coupled a third of M1's current returned through it, past
       the bias bench, which read the choke.
     - high
     - coil_q8 holds its loss as the spiral's series resistance, w0 L / 8 at
       27 C, with the top metal's temperature coefficients. The replica's and
       the follower sink's sources sit on SENSE, tied to RFIN, so they see M1's
       source voltage. The drain coil is 20 nH and the follower runs at 0.6 mA
       to hold NF with the hot coil (design notes). The bias bench reads M1's
       current in the drain coil.
     - bias bench, row m1_current, at every corner, 1.6 and 1.98 V, the coils'
       DC resistance at 0.8, 1 and 1.2 times nominal and the source DC- and
       AC-coupled: 0.938 to 1.017 mA (worst ss_cold, 1.2 times, AC-coupled,
       1.6 V). Gain at least 18.84 dB (ff_hot), NF at most 5.83 dB (ss_hot),
       S11 at most -21.4 dB. tests/test_coil.py checks the model's resistance
       and Q.
   * - D2
     - RFIN reached only M1's source, with no ESD device, so a discharge on
       the pad landed across M1's gate oxide while C_G held its gate at VSS.
     - high
     - esd_rf, a drawn leaf of dual diodes (pd2nw_05v5 from RFIN to VDD,
       pw2nd_05v5 from VSS to RFIN), each 6 stripes of 0.45 by 10 um with
       125 um of junction edge, twice what a 1.33 A human-body-model pulse
       needs at the stated 23 mA per um (datasheet). The VDD-VSS clamp is the
       pad ring's. Every LNA bench includes it.
     - signoff/esd_rf.toml: capacitance 110 to 127 fF (ss_hot), leakage
       1.3e-4 uA at 85 C, DRC and LVS clean, SIGNOFF PASS. powerdown bench
       prints RFIN's leakage with PD high and low. Gain, S11 and NF rows met
       as in D1; the trim code moved from 5 to 6.
   * - D3
     - M1 is one long diffusion, while MR had two active fingers in a
       four-finger diffusion, with SA and SB of about 0.8 and 1.3 um. With
       the kit's stress terms applied, M1 read 1.16 to 1.23 mA.
     - high
     - MR and MRC are the middle two and middle one fingers of 46- and
       11-finger rows, drawn as M1's and M1C's fingers are; MB is the middle
       finger of a 15-finger row, as M_SK's fingers are. Dummies are tied to
       the adjacent stripe's net.
     - stress run (``make stress``, sa, sb and sd per finger from the drawn
       layouts): M1 at 0.963 to 1.019 mA at tt, ss_cold, ss_hot and ff_hot,
       1.6 and 1.98 V, DC-coupled, and 0.960 to 1.018 mA AC-coupled. The old
       context read 1.148 to 1.303 mA in the same run. The mean 1/SA of MR is
       0.9 % under M1's.
   * - D4
     - The wiring between the leaves was ideal. DRAIN was to run about 0.5 mm
       from cg_stage past the follower to tune_bank's pin, about 75 fF, which
       moves f0 by about 1.7 %, and the committed code was chosen without it.
     - medium
     - lna_core, the drawn macro (layout/lna_core.tcl): cg_stage is turned so
       that its DRAIN strip faces the bank's DRAIN plate across 6 um, and
       DRAIN is about 130 um of metal 5 in all. The codes are chosen again on
       the macro's extraction.
     - signoff/lna_core.toml: DRAIN carries 366 fF on the macro against
       343 fF in the leaves' own extractions, so the wiring adds 23 fF (1.3 %
       of the tank). The trim bench on the macro (run M1) picks 0100 at
       868.3 MHz (0101 on the leaves) and 1010 at 783 MHz (1011 on the
       leaves), and those codes are committed. Gain, S11 and NF are met at every corner on the macro
       (README, run M2).
   * - D5
     - The datasheet called both coils off chip, while every bench has them
       on the die side of the pads. Off chip, DRAIN would need a pad and
       bondwire, and its peak moved to 742 MHz.
     - medium
     - The datasheet states both coils as on-chip spirals outside the drawn
       core, lumped, with a table of L, Q at 868.3 MHz, DC resistance,
       temperature coefficient and the self-resonance assumed.
     - datasheet, section Coils; tests/test_coil.py.
   * - D6
     - The out-of-reach device_voltage row (1.983 V across C_RET's MOS
       capacitors at ff_hot) had three records, none of which took every
       thin-oxide device off the supply.
     - low
     - A fourth attempt: C_RET's and C_DAMP's MOS capacitors as
       nfet_g5v0d10v5 of the same size, the MIMs kept. Not adopted.
     - strong, tank and block_tune_bank benches at ff_hot with that netlist:
       the return path held (1.27 ohm, supply isolation 0.77 dB, one peak),
       but the row read 1.985 V across the GAIN inverter's off pfet, which
       holds the whole supply. The row stays out of reach with four records
       (signoff/attempts/device_voltage_4.txt).

Review of the real-parts change
-------------------------------

The bias that sees the choke's drop changes the architecture, so the change
(SENSE on the replica's sources, a 25 nH drain coil as first proposed, the
ESD diodes and the diffusion rows) was given with the specification and the
architecture to a reviewer who had no part in it, before it was built. The
reviewer ran short ngspice cases on it; its findings and their fixes are
below.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - C1
     - With a 25 nH drain coil, M1C's drain-source voltage reached 2.0 to
       2.1 V and DRAIN 2.63 V with a -20 dBm tone at 1.98 V and -20 C.
     - medium
     - The drain coil is 20 nH, with C_FIX at 20.4 um.
     - strong bench, row device_voltage: the largest device voltage is
       1.982 V, on C_RET's MOS capacitors at ff_hot (the supply itself, out
       of reach as before); M1C is not the largest at any corner. At the
       ff_cold_high crossing (schematic, one run), 1.984 V on the return
       capacitor, not on M1C.
   * - C2
     - The follower slewed at -20 dBm: a 0.5 mA sink needs 0.56 to 0.59 mA at
       the tone's peaks.
     - medium
     - The follower's sink runs at 0.6 mA (MP_M 5 fingers against MP_D 4).
     - strong bench, row strong_compression: at most 0.98 dB, at ss_cold.
       That leaves 0.02 dB of margin.
   * - C3
     - SENSE adds a path to the replica loop, which slows the wake-up tail at
       85 C with the source AC-coupled (time constant 1.5 to 1.8 times).
     - low
     - None in the circuit.
     - function bench, row wake_up, with the source DC-coupled: at most
       1.52 us (ss_cold). The AC-coupled wake-up at 85 C was not run.
   * - C4
     - M1 is 400 um wide where the architecture gives 190 um.
     - low
     - The datasheet states M1 as 100 fingers of 4 um and MR as 2 fingers
       of 4 um, a 1:50 ratio.
     - datasheet, section Layout and extraction.

The reviewer also found sound: SENSE tracks M1's source at DC, the replica loop
stays overdamped (damping near 9, 17 MHz), power-down still turns every branch
off, the input match and the bank's range (code 0 at +16.9 %, code 15 at
-15.5 %) hold, IIP3 stays near -9 dBm by estimate, and the diodes' leakage is
small. It noted that SENSE's join to RFIN belongs inside the drawn macro,
which comes with D4.

Review of the repaired core
---------------------------

The design with SENSE joined to RFIN, the ESD diodes and the stress-matched
rows was reviewed as netlists and benches, with short transient and noise runs
on its extracted leaves. Each case below names the run that covers it now. Run
S6 is ``signoff run signoff/lna.toml`` on the extracted leaves with the sense
servo drawn (see the README).

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - E1
     - A 0 dBm burst at the pin collapsed the replica loop through SENSE:
       VCAS fell from 1.264 V to about 0.45 V at tt and M1 took about 1 us
       to come back within 1 %.
     - high
     - SENSE reaches only a gate, through a 10 kohm and 0.5 pF filter, and a
       servo in bias_mirror holds the sources of MR and MN_C (SRC) at the
       filtered voltage. R_G is cut to about 0.4 kohm and R_SRC limits SRC
       near the choke's drop.
     - burst bench, rows burst_vcas and burst_recovery at every corner and
       both couplings: in run S6 VCAS moves at most 8.6 % during the burst (ss_hot, AC-coupled), against 58 to 66 % before. M1 is within 0.89 % of idle 0.5 us after the burst at tt, ss_cold and ff_hot, and 2.03 % (AC-coupled) and 2.05 % (DC-coupled) off at ss_hot, which stays in signoff/pending with three recorded attempts.
   * - E2
     - The direct join cost 0.33 dB of NF at tt and 0.31 dB at ss_hot
       against an ideal isolation.
     - high
     - The servo of E1; R_F loads RFIN with about 10 kohm.
     - sense_cost bench, row sense_noise (at most 0.1 dB): 0.022 to 0.031 dB at the four corners in run S6, against 0.33 dB at tt before the servo. NF is 4.12 dB at tt and 5.55 dB at ss_hot.
   * - E3
     - No row covered an input above -20 dBm, and the datasheet gave no
       absolute maximum RF input.
     - high
     - The absolute-maximum sweep (``make absmax``) and the datasheet's
       Absolute maximum ratings. A drain limiter (two diode stripes each way
       from DRAIN to VDD) was tried and not adopted.
     - ``make absmax`` (run A1, outside CI) at tt and ff_hot, PD low and high: M1C's drain-source voltage passes the kit's 1.95 V first, at -10 dBm with PD low (2.70 V at tt). The datasheet rates the RF input at -20 dBm in both states.
   * - E4
     - The kit's ESD diode cards stop ngspice's transient once
       forward-biased.
     - medium
     - Level-1 stand-in cards fitted at run time to the cards' DC curve and
       capacitance at each corner, in every strong-input bench.
     - standin bench, rows esd_standin_current and esd_standin_capacitance
       (at most 2 %): in run S6 at most 0.245 % in current and 0.865 % in capacitance, over the four corners.
   * - E5
     - strong_compression read 0.98 dB at ss_cold. Two thirds of it came
       from the replica seeing the RF on SENSE, the rest from M_SK's
       headroom at OUT's low peak.
     - medium
     - The servo of E1.
     - strong bench, row strong_compression: 0.37 dB worst (ss_cold) in run S6, against 0.98 dB.
   * - E6
     - The wake-up row ran with the source DC-coupled only.
     - low
     - The wake_up row runs at source_dc 0 and 1.
     - function bench, row wake_up: 0.99 us worst in run S6 (ss_hot, AC-coupled); 0.93 us at ss_cold DC-coupled.

Review of the sense servo
-------------------------

The servo changes the architecture, so the change (its devices, sizes and
prototype figures) was given with the specification and the architecture to
a reviewer who had no part in it, before it was drawn. The reviewer worked the
cases by hand and with small ngspice decks of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - S1
     - The servo follows RFIN's rectified DC during a 0 dBm burst (97 mV
       DC-coupled, 143 mV AC-coupled in the reviewer's reduced model), so
       VBIAS and C_G rise with it and M1 stays 4.4 to 8.3 % high 0.5 us
       after the burst.
     - high
     - R_G cut from 3.5 to about 0.4 kohm, R_F from 20 to 10 kohm, and R_SRC
       from 5 to 1.5 kohm, so that SRC cannot rise much above the choke's
       drop. A stronger VBIAS pull-down (MD four times wider) sped one
       coupling and slowed the other, and was not adopted.
     - burst bench, row burst_recovery: met at tt, ss_cold and ff_hot in run S6, missed at ss_hot (2.05 %); the row is pending with three records in signoff/attempts.
   * - S2
     - The servo's random offset was 1.9 mV (one sigma, 60 samples), about
       3.8 % of M1's current.
     - medium
     - The mirror load M_LA and M_LB is 8/4 um in place of 4/2 um, which
       halves its share. The input pair was left at 40/1 um, since a larger
       pair adds its gate capacitance to the filter and slows the recovery.
     - not in a row of its own. The yield row (200 process and mismatch samples at 1.6 V and 85 C) holds gain and S11 with the servo in place: 200 of 200 in run S6. M1's current spread under mismatch was not printed.
   * - S3
     - The stability and wake-up figures of the change were not run on the
       sizing in its table.
     - medium
     - The final sizing is run whole in run S6.
     - stability and function benches at every corner: ringing decay 63.3 dB worst (ss_hot) and wake-up 0.99 us worst, both couplings, in run S6.

The reviewer also found sound: every new device's headroom at the corners and
both supply ends (the pair keeps 0.39 V against about 0.09 V), the servo loop
alone (27.6 to 37.5 dB of gain, crossover 8 to 25 MHz, phase margin 73 to
88 degrees), start-up with no dead state (R_SRC holds SRC low, so the tail
always flows), the filter's values, and the noise reaching RFIN (about
0.01 dB). It did not check the servo against the replica loop during a burst,
the power-down current or the ESD stand-in, which lay outside the documents it
was given.

Review of the gain step
-----------------------

The architecture draws the low-gain mode as a steering cascode. That was built
first on the schematic and failed the low-gain NF row (see the design notes),
so the stage now makes the step with two switched shunts, each a MIM capacitor,
a resistor and an NMOS switch to VSS: about 82 ohm across the drain tank and
about 60 ohm across the input, both AC only. The change, its sizes and its
schematic figures were given with the specification and the architecture to a
reviewer who had no part in it, before it was drawn. The reviewer worked the
cases by hand, with a lumped model and with small ngspice decks of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - G1
     - The off branches load DRAIN with about 60 to 70 fF (the off switch's
       drain, the MIM's bottom plate and the resistors), about one bank LSB,
       which the schematic figures left out.
     - medium
     - The bank codes of all three bands are chosen again on the extracted
       leaves: the 868.3 MHz code moved from 0110 to 0101, the 915 MHz code
       from 0011 to 0010, and the 783 MHz code stayed at 1011.
     - trim bench in run S7: trim_loss 0 dB in each band; gain 18.24 dB and
       NF 5.61 dB at worst (ss_hot), against 18.82 and 5.55 dB in run S6.
   * - G2
     - At L 0.5 um about 70 % of a res_high_po_5p73 is its end resistance,
       which moves about 32 % over the kit's corners, and the step lost its
       margin with it.
     - high
     - R_Q and R_I are four resistors each, 4.5 and 3 um long, in parallel,
       and R_Q is sized for about 14 dB at ss_hot.
     - row gain_step: 13.71 dB at worst (ss_hot), 17.69 dB at tt, run S7.
       The step is asked at 868.3 MHz only; the other bands run in high gain.
   * - G3
     - The shunt's middle nodes float while the switch is off, so after
       power-up C_Q holds Z_Q near VDD, which overstresses the switch and
       kicks DRAIN at the first switch to low gain.
     - high
     - A 260 kohm bleed from Z_Q and from Z_I to VSS.
     - design only: the benches start from an operating point, so no bench
       runs a supply ramp with GAIN high; the row gain_switch_current covers
       the switch with the bleed in place (0.66 % at tt, run S7).
   * - G4
     - The input shunt's IIP3 margin at ss_cold rests on an interpolated
       sizing and on one resistor that moves 32 %.
     - medium
     - The final sizing is run whole on the extracted leaves, with the
       low-spread resistors of G2.
     - row low_gain_iip3 with -25 dBm tones: 1.63 dBm at ss_cold, 2.78 dBm
       at tt (run T1); row low_gain_s11: -11.56 dB at ss_cold (run S7).
   * - G5
     - The on branch's IM3 grows about 1 dB per dB of tone, so the IIP3 from
       -35 dBm tones may not hold at higher levels.
     - low
     - The longer resistors of G2 cut the end-resistance share.
     - row low_gain_iip3_level: the IIP3 moves by 0.15 dB at most from
       -25 to -22 dBm tones (ss_cold, run T1); row low_gain_compression: the
       tone gain moves at most 0.48 dB from -40 to -10 dBm (ss_hot, run S7).
   * - G6
     - A fast G_LO edge kicks RFIN, so M1's current moves by 13.7 % for under
       1 ns, and the 1 % row then depends on how the bench filters it.
     - medium
     - R_GQ and R_GI of 125 kohm slow each switch's gate to about 10 ns, on
       separate lines.
     - row gain_switch_current: 0.66 % at tt and 0.39 % at ss_cold, read in
       the drain coil over 10 cycles, which also carries the switch's
       charge; run S7.
   * - G7
     - The inverter's pfet of L 0.15 um leaks 0.71 uA at ff_hot with GAIN at
       1.8 V and VDD at 1.98 V.
     - high
     - M_GP is 2/0.5 um. The datasheet asks you to keep GAIN driven.
     - row power_down_current_bank, now run in both modes: 0.030 uA at
       worst (ff_hot), run S7.
   * - G8
     - In low gain the on switch's gate sits at VDD while its drain swings
       below VSS, which may take gate-drain past 1.98 V at ff_hot.
     - low
     - none in the circuit.
     - not in a row: the device_voltage row runs in high gain at -20 dBm.
       Listed under What was not run in the datasheet.
   * - G9
     - The MIMs' bottom plates add 22 to 33 fF each, so the plates must face
       away from DRAIN and RFIN, with nothing routed under them.
     - medium
     - Top plates on DRAIN and RFIN, bottom plates on Y_Q and Y_I, and no
       layer under either MIM; C_I stands 8 um off the other arrays.
     - the drawn cg_stage: DRC and LVS clean (signoff/cg_stage.toml, run S7
       leaf); DRAIN's wiring grew from 35.4 to 38.4 fF in the extraction.
   * - G10
     - C_I carries a pad zap onto M_SI's drain, and the inverter is a PNPN
       path near the RF pad.
     - medium
     - R_I stands between C_I and M_SI, M_SI has a tap ring of its own, and
       the inverter sits in the far corner inside its own ring.
     - layout only; no ESD or latch-up simulation was run.
   * - G11
     - The band edges in low gain.
     - low
     - none needed: the input Q is low in low gain.
     - the low-gain rows run at 868.3 MHz only, as the specification asks.
   * - G12
     - The architecture still draws a steering cascode, and low gain now
       moves the input match.
     - low
     - The README, the datasheet and these notes describe the shunts. The
       noise model covers high gain only.
     - not a bench item.
