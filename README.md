# hoot-gate

hoot-gate is a common-gate low-noise amplifier for the 868.3 MHz band of an IEEE 802.15.4
receiver on SKY130. It is meant for a battery-powered sensor chip: the input stage runs at 1 mA in
moderate inversion, the whole amplifier draws 1.6 mA from 1.6 to 1.98 V, and a power-down pin
turns off every branch fed from VDD. The input transistor M1 is sized from the EKV figures G(if) and gamma(if)
so that g_ms = g_m + g_mb is about 20 mS, which matches the 50 ohm source without a matching
network (Stücke et al., "LNA for Low-Power, Low Data Rate PAN Applications", Sect. 3 and 4.1).

```
 50R  bondwire  pad      RFIN              DRAIN                          OUT
 src --LLL--+--||--+------+--[ M1 | M1C  ]--+--[ follower ]-----------------+--> mixer gate
                          |    cg_stage     |        |
                      L_S choke  |  |    L_D coil  tune_bank: bank + C_RET
                      40 nH      |  |    15 nH     CODE3..CODE0
                         VSS  VBIAS VCAS
 IREF ----------> [ bias_mirror ] --VBIAS, VCAS--> cg_stage
                         +---------VB_SF---------> follower sink
 PD -------------> every branch off
```

## Results

Every figure below comes from run S1: `signoff run signoff/lna.toml` on the schematic netlists
(no leaf is drawn yet), with the tables it leaves in build/signoff/lna/spec/. Corners are tt
(1.8 V, 27 C), ss_cold (1.6 V, -20 C, res and cap high), ss_hot (1.6 V, 85 C, res and cap high)
and ff_hot (1.98 V, 85 C, res and cap low). The bank code is 0111, chosen once at tt.

| Row | Limit | tt | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| Gain, input pin to mixer gate | >= 10 dB | 19.88 dB | 16.54 dB | ff_hot | schematic | met |
| S11, 863 to 870 MHz | <= -10 dB | -22.0 dB | -19.8 dB | ff_hot | schematic | met |
| NF with pad, bondwire and coil losses | <= 6 dB | 4.43 dB | 5.70 dB | ss_hot | schematic | met |
| IIP3, two-tone transient | >= -15 dBm | -0.07 dBm | -1.77 dBm | ss_hot | schematic | met |
| Supply current | <= 3.2 mA | 1.557 mA | | tt only | schematic | met |
| Yield of gain and S11, 1.6 V, 85 C | >= 0.95 | 1.00 (200 of 200) | | | schematic | met |
| Noise model against transistors | <= 0.5 dB | | | | | open, model not written |
| Tone gain after PD release, tt | >= 10 dB | 19.91 dB | | tt only | schematic | met |
| Tone gain after PD release | >= 10 dB | 19.91 dB | 16.62 dB | ff_hot | schematic | met |
| Ringing decay after a kick and a supply step | >= 40 dB | 100.1 dB | 97.6 dB | ff_hot | schematic | met |
| NF, stretch | <= 4.5 dB | 4.43 dB | | tt only | schematic | met |
| Gain, stretch | >= 16 dB | 19.88 dB | | tt only | schematic | met |

The project adds its own rows. Their limits are explained in doc/datasheet.rst.

| Project row | Limit | tt | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| VDD current in power-down, committed code | <= 1 uA | 0.004 uA | 0.20 uA | ff_hot | schematic | met |
| VDD current in power-down, code 1111 | <= 1 uA | 0.001 uA | 0.23 uA | ff_hot | schematic | met |
| Wake-up of M1's current to 1 % | <= 2 us | 1.38 us | 1.72 us | ss_cold | schematic | met |
| Gain at 2 us against 3 us after PD | <= 0.1 dB | 0.03 dB | 0.05 dB | ss_hot | schematic | met |
| M1 current at 1.6 and 1.98 V | 0.9 to 1.1 mA | 1.002 mA | 1.032 mA | ss_cold, 1.98 V | schematic | met |
| Gain lost to the package supplies | <= 1 dB | 0.51 dB | 0.57 dB | ff_hot | schematic | met |
| Peaks of v(DRAIN), 0.3 to 2.5 GHz | exactly 1 | 1 | 1 | every corner | schematic | met |
| Drain peak offset from 868.3 MHz | <= 2 % | 0.43 % | 6.6 % | ff_hot | schematic | open |
| Best bank code at tt | 3 to 12 | 7 | | tt only | schematic | met |
| Gain lost at the committed code | <= 0.5 dB | 0 dB | | tt only | schematic | met |

Open rows and parts not built yet are listed with their reasons in signoff/pending, which CI prints.

## Ports

| Port | Direction | Function |
|---|---|---|
| RFIN | in | RF input pad, DC at VSS through L_S |
| OUT | out | Buffered output onto the mixer's gate |
| IREF | in | 20 uA reference current into the pin |
| PD | in | Power-down, active high, 1.8 V CMOS |
| CODE3..CODE0 | in | Tuning bank code, binary, CODE3 is the MSB |
| VDD | supply | 1.6 to 1.98 V |
| VSS | supply | Ground, one substrate net |

## Using the project

You need the SKY130 PDK under `$PDK_ROOT`, ngspice, xschem, Python 3 with numpy, scipy, scikit-rf
and pytest, and `signoff`, the project's sign-off tool, on your PATH. The plots in doc/plots also
need matplotlib.

```
make sim      # the LNA at tt: gain, S11, NF and supply current
make check    # everything CI runs
```

`make check` netlists the four leaves with xschem into build/netlists, runs the Python tests, and
runs `signoff run` on each configuration in signoff/. The last line of a sign-off run is its
verdict. Only SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on
the pending list, and CI passes with it. SIGNOFF FAIL fails CI.

| Path | Contents |
|---|---|
| cells/ | the leaves as xschem schematics, the SPICE top level lna.spice and the coil model |
| benches/ | ngspice testbenches, the shared package include and the bank code |
| hootgate/ | measurement code: IIP3 post-processing, process draw, yield and trim commands |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, their inputs in tests/cases and the planted faults in tests/faults |
| doc/ | datasheet, design review table, design notes and plots with their generators |

To change the bank code, run the trim bench (`signoff sim signoff/lna.toml trim --corner tt`)
and commit the code that it prints in benches/bank_code.inc.
