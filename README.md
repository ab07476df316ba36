# fulnar

fulnar is a 2.4 GHz ISM-band low-noise amplifier IP on IHP SG13G2 for the receive path of a short-range radio. It is a single-ended npn13G2 cascode with inductive emitter degeneration, biased by an HBT mirror from an external 100 uA reference, with an LC output tank matched to 50 ohm. It runs from 1.9 to 2.1 V over -40 to 85 C.

It has two modes. In high gain it is the low-noise amplifier. In low gain, asked for on gain_lo or taken by its own overload protection when a strong blocker arrives, a steering cascode takes 5/6 of the input device's current into a supply pin of its own, and the gain falls by about 15 dB while the input stays matched and the current drawn stays the same. A small controller, written in SystemVerilog and run in ngspice through d_cosim, releases the protection one hold time after the blocker has gone, counted on the radio's reference clock.

The input device is sized by current density. Q1 runs at 33 uA a stripe, where NFmin of npn13G2 at 2.44 GHz is lowest, and its twelve Nx=10 instances with 0.11 pF between base and emitter (a 40 fF MIM and the drawn rails) give an optimum noise source of 50 ohm. One degeneration coil (Le) then sets Re(Zin) to the same 50 ohm, so noise match and power match coincide.

## Block diagram

```
           vcc ───────────┬──────────────┬──────────── Cdec ── vss         vcc_steer
                          │              │                                     │
                     Rtop (rsil)     Lc (coil) in parallel with Rsh (rppd)  Q2d, 5 x Nx=10
                          │              │                                     │
                   vb2 ───┼── Cb2 (vss_rf) coll ──── Cout ──── rfout     vb2d ────┤── Cb2d
                          │              │                              │      │
                     Rbot (rsil)     Q2 cascode, npn13G2 Nx=10     S_on from vb2, S_off from tap
                          │              │                              │      │
                    tap (0.75 vcc)      mid ──────────────────────────────────┘
                          │              │  └── detector ── level down ── flag
                         vss             │
rfin ── Lg (coil) ── in ── Cin ── base ── Q1 input, 12 x Nx=10        level shifter ── lo
                                   │ │       │                              │
                                   │ └ Cex ─ emit ── Le (coil) ── vss_rf    │
                                Rb (rppd)                      controller (d_cosim, vdd_lv)
                                   │                           gain_lo, clk, rst_n, hold_sel ── overload
ibias ─────┬───────────────────────┤
        Cref ── vss          Qref collector, 3 x Nx=1
                             Qref base ── Rref (rppd), Cc ── ibias
                             Qref emitter ── Rqe (rsil) ── vss
```

The transistors, resistors and capacitors of the amplifier form the core (xschem/fulnar_core.sch, drawn by layout/fulnar_core.tcl). Rb (14 kohm) and Rref (600 kohm) with Cc across Rref form a stiff bias feed, and a snubber (Rsn, Csn) from rfout to vss damps the output above 20 GHz. The gain step, its base switches and Cvb2 beside them, the supply damping (40 pF behind 2 ohm), a snubber on vcc_steer, a tie of 10 ohm behind 2 pF between the two grounds, the level shifter and the overload detector form fulnar_step (xschem/fulnar_step.sch), simulated as its schematic with estimated wire loads until it is drawn. The controller is rtl/fulnar_ctrl.sv. The three coils are lumped models with a Q of 10 at 2.44 GHz (xschem/coil.sch) and sit outside the core, in spice/fulnar.spice, which also holds fulnar_ac, the same amplifier without its controller for small-signal decks, since d_cosim does not evaluate in op, ac, sp or noise.

## Ports

| port | direction | description |
|---|---|---|
| rfin | input | RF input, 50 ohm, DC blocked inside |
| rfout | output | RF output, 50 ohm, DC blocked inside |
| vcc | supply | 1.9 to 2.1 V |
| vss | ground | substrate and every return but vss_rf's, its own lead of at most 0.3 nH |
| vss_rf | ground | return of Le, of the cascode bases' MIMs (Cb2, Cb2d) and of the detector, its own lead of at most 0.1 nH beyond Le |
| ibias | input | reference current, 100 uA into the pin, pin near one Vbe |
| vcc_steer | supply | return of the steered current in low gain, at vcc on the board, its own lead |
| vdd_lv | supply | 1.08 to 1.32 V logic supply, leakage only |
| gain_lo | input | CMOS on vdd_lv: 0 high gain, 1 low gain; a 220 kohm pull-down makes an open pin high gain |
| clk | input | the radio's reference clock, 16 to 40 MHz; without it a tripped amplifier stays in low gain |
| rst_n | input | clears the overload hold |
| hold_sel1, hold_sel0 | input | hold of 1, 4, 16 or 64 us at 32 MHz (32, 128, 512 or 2048 clocks) |
| overload | output | high while the protection holds low gain |

The ground pins are vss and vss_rf, since ngspice ties every node named gnd to node 0, and a package lead on a gnd pin would carry no current in simulation.

The amplifier has two ground pins, each with its own lead on the board. vss_rf joins Q1's emitter (through Le) and the cascode bases' MIMs on one node, so that no ground lead is common to the input loop and the output loop.

The rows hold with at most 0.1 nH on vss_rf beyond Le and 0.3 nH on vss, the package bench's cases. A longer ground lead takes K below 1. In a scratch copy of the package deck with 1 nH on vcc and on vcc_steer and 0.1 ohm per nH on every lead (extracted core, five corners, both modes), the least K is 0.999 with 0.3 nH on vss_rf, 0.077 with 0.5 nH on vss_rf and 0.62 with 1 nH on vss (datasheet, Ground leads).

## Results

The table comes from a clean-clone CI run of commit c65efe5, `signoff run signoff/fulnar.toml` at the five corners of the locked limits. The datasheet's tables come from the same run and name commit 2f0c873, whose inputs to the run are those of c65efe5. The core is simulated from its extracted layout (capacitance only), fulnar_step as its schematic with estimated wire loads and the coils as lumped models. Rows with mismatch samples give their least to greatest value. The same run writes this table as build/signoff/fulnar/spec/table.md.

| row | limit | tt | slow_cold | slow_hot | fast_cold | fast_hot | status |
|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz | at least 12 dB | 18.32 | 18.97 | 16.38 | 19.86 | 17.79 | met |
| NF at 2.44 GHz | at most 3.5 dB | 1.26 | 1.07 | 1.80 | 0.859 | 1.41 | met |
| S11 over 2.40 to 2.48 GHz | at most -8 dB | -18.27 | -22.38 | -14.33 | -13.25 | -13.24 | met |
| S12 at 2.44 GHz | at most -30 dB | -66.28 | -65.77 | -63.89 | -68.97 | -67.15 | met |
| Rollett K, 0.1 to 10 GHz | above 1 | 75.89 | 64.71 | 85.39 | 70.11 | 86.48 | met |
| IIP3, two tones at 2.42 and 2.46 GHz | at least -12 dBm | -7.49 | -6.67 | -7.43 | -7.37 | -7.76 | met |
| Vce of any HBT, two-tone peak | at most 1.6 V | 1.20 | 1.26 | 1.12 | 1.31 | 1.16 | met |
| Vce of any HBT, DC after power-up | at most 1.6 V | 1.09 | 1.14 | 1.07 | 1.14 | 1.25 | met |
| supply power, 20 mismatch samples | at most 12 mW | 8.78 to 9.34 |  |  |  |  | met |
| gain of a -30 dBm tone, typical | at least 12 dB | 18.22 |  |  |  |  | met |
| gain of a -30 dBm tone | at least 12 dB | 18.22 | 18.86 | 16.27 | 19.80 | 17.72 | met |
| model NF against ngspice .noise | at most 0.5 dB | 0.071 | 0.080 | 0.134 | 0.040 | 0.069 | met |
| S11 stretch | at most -12 dB | -18.27 | -22.38 | -14.33 | -13.25 | -13.24 | met (stretch) |
| NF stretch, typical | at most 2.8 dB | 1.26 |  |  |  |  | met (stretch) |
| S22 over the band | at most -10 dB | -18.76 | -17.92 | -17.73 | -14.73 | -14.79 | met |
| largest abs(Delta), 0.1 to 10 GHz | below 1 | 0.986 | 0.984 | 0.978 | 0.991 | 0.989 | met |
| gain, 20 mismatch samples | at least 12 dB | 17.88 to 18.44 |  |  |  |  | met |
| Vce DC, 20 mismatch samples | at most 1.6 V | 1.09 to 1.10 |  |  |  |  | met |
| low-gain S21 at 2.44 GHz | at least 0 dB | 3.63 | 4.66 | 1.89 | 5.00 | 2.93 | met |
| step, high-gain less low-gain S21 | at least 12 dB | 14.69 | 14.32 | 14.48 | 14.86 | 14.86 | met |
| low-gain S11 over the band | at most -8 dB | -15.16 | -19.22 | -15.43 | -10.75 | -11.64 | met |
| low-gain S22 over the band | at most -10 dB | -18.96 | -18.13 | -17.93 | -14.83 | -14.85 | met |
| low-gain K, 0.1 to 10 GHz | above 1 | 943 | 869 | 1038 | 878 | 987 | met |
| low-gain abs(Delta) | below 1 | 0.986 | 0.984 | 0.977 | 0.991 | 0.989 | met |
| low-gain NF | at most 12 dB | 5.16 | 4.79 | 6.40 | 4.11 | 5.48 | met |
| low-gain IIP3, -20 dBm a tone | at least 0 dBm | -8.19 | -8.32 | -8.54 | -6.75 | -7.58 | missed (stretch) |
| wanted tone's gain under a -10 dBm blocker, low gain | -1 to 1 dB | 0.106 | -0.510 | -0.550 | 0.891 | 0.819 | met |
| Vce under the blocker, low gain | at most 1.6 V | 1.23 | 1.30 | 1.09 | 1.41 | 1.30 | met |
| Vce as a -10 dBm blocker ramps in over 100 ns in high gain | at most 1.6 V | 1.43 | 1.45 | 1.33 | 1.53 | 1.44 | met |
| gain toggles while a -10 dBm blocker lasts | at most 0 | 0 | 0 | 0 | 0 | 0 | met |
| high gain back after the blocker, less the hold | -1 to 1 clocks | 0.047 | 0.069 | 0.167 | -0.043 | 0.028 | met |
| mode change by gain_lo, time to within 1 dB | at most 0.5 us | 0.050 to 0.060 | 0.050 to 0.060 | 0.050 to 0.070 | 0.050 to 0.060 | 0.050 to 0.060 | met |
| Vce through the mode changes | at most 1.6 V | 1.18 to 1.44 | 1.22 to 1.49 | 1.09 to 1.31 | 1.28 to 1.59 | 1.23 to 1.42 | met |
| overload trips on a -30 dBm tone in high gain | at most 0 | 0 | 0 | 0 | 0 | 0 | met |
| detector clear level, read in high gain with lo held low | at least -30 dBm | -24.73 | -27.09 | -22.82 | -26.62 | -23.25 | met |
| Q2's 1.5 V level less the set level | at least 0 dB | 4.31 | 5.10 | 7.33 | 1.96 | 3.27 | met |
| detector clear level in high gain, 20 mismatch samples | at least -30 dBm |  |  |  | -27.53 to -26.11 |  | met |
| set margin, 20 mismatch samples | at least 0 dB |  |  |  | 1.28 to 2.88 |  | met |
| high-gain NF with the step, typical | at most 1.48 dB | 1.26 |  |  |  |  | met |
| package: K with supply leads | above 1 | 37.95 | 36.71 | 64.72 | 16.23 | 33.01 | met |
| package: abs(Delta) | below 1 | 0.986 | 0.984 | 0.978 | 0.991 | 0.989 | met |
| package: S21 against ideal supply | at most 1 dB | 0.309 | 0.275 | 0.294 | 0.369 | 0.333 | met |
| package: step against ideal supply | at most 1 dB | 0.034 | 0.030 | 0.010 | 0.083 | 0.039 | met |
| 0.3 nH vss lead: K | above 1 | 5.18 | 5.49 | 4.71 | 2.45 | 4.37 | met |
| 0.3 nH vss lead: abs(Delta) | below 1 | 0.986 | 0.984 | 0.978 | 0.991 | 0.989 | met |
| 0.3 nH vss lead: S21 against ideal | at most 1 dB | 0.146 | 0.231 | 0.150 | 0.261 | 0.130 | met |
| 0.3 nH vss lead: step against ideal | at most 1 dB | 0.060 | 0.063 | 0.042 | 0.164 | 0.124 | met |
| 0.1 nH on vss_rf: K | above 1 | 2.31 | 2.26 | 2.93 | 1.60 | 2.31 | met |
| 0.1 nH on vss_rf: abs(Delta) | below 1 | 0.985 | 0.984 | 0.977 | 0.991 | 0.988 | met |
| 0.1 nH on vss_rf: S21 | at least 12 dB | 17.01 | 17.66 | 15.27 | 18.32 | 16.49 | met |
| 0.1 nH on vss_rf: S11 | at most -8 dB | -14.88 | -16.06 | -17.82 | -9.44 | -11.87 | met |
| mirror loop phase margin | at least 45 deg | 101 | 99.29 | 105 | 98.47 | 102 | met |
| bias settling after the reference's step | at most 1 us | 0.560 | 0.674 | 0.482 | 0.556 | 0.480 | met |
| controller RTL bench failures | at most 0 | 0 (RTL, no corner) |  |  |  |  | met |
| controller outputs X or Z | at most 0 | 0 (RTL, no corner) |  |  |  |  | met |

Every row is met at every corner except the low-gain IIP3, a stretch row that gates nothing. High-gain NF at tt is 1.264 dB with the step in place, against 1.376 dB before the step, since Rb at 14 kohm adds less noise than the 2.6 kohm it replaced. The model row compares fulnar/model.py, whose core is the NFmin equation of bipolar noise theory, with ngspice .noise of the whole amplifier at each corner (doc/design_notes.rst, Noise and gain model). signoff labels the rows "schematic" in its own table, because the coils have no layout, although the core in these runs is the extracted one.

The protection's rows hold under the conditions in their names, and two cases outside them fail. In low gain the detector clears at a higher level than in high gain, at fast_cold above the blocker that tripped it, so a blocker held near the set level returns high gain for a moment at the end of every hold before the protection trips again. A blocker switched on much faster than 100 ns takes Q2 past 1.6 V before the protection acts, to 2.49 V at fast_cold for -10 dBm switched on in 1 ns. Both come from scratch copies of the overload deck on the extracted core (datasheet, Gain step and overload protection).

The core alone is signed off by `signoff run signoff/fulnar_core.toml` (DRC, LVS, extraction and its mirror row, Ic1 / Iref from 38.30 to 42.86 over its corners, limit 36 to 44, same CI run).

The layout rules that the project measures itself (`make rules` on the built GDS): every part of every N+ area lies within 2.10 um of a substrate tie (LU.b allows 20 um), and no wide-line space is violated on Metal1 to Metal5 or TopMetal2.

Six planted faults, each a patch under tests/faults/ that the faults check applies to a copy, must each fail their check: the coils' loss written as 2 pi f L Q (row nf), Rb entered ten times too long in the schematic and the layout alike (row s21), the level shifter's first buffers fed the wrong way round so that gain_lo = 0 gives low gain (row s21), the controller's set taken at the clock edge in place of asynchronously (row rtl_failures), a via left out of the base rail (LVS of the core), and Cb2's bottom plate on vss in the schematic and the layout alike (row vss_rf_stability). The last is also entered against ground_stability, which no longer catches it since Cvb2 went in; that miss stands in signoff/pending.

doc/datasheet.rst is the datasheet for a receiver designer: pins, operating conditions, every row at every corner, the curves and the model beside the simulation.

Open items stand in signoff/pending with their reasons. doc/design_notes.rst has the figures at every corner and crossing, the mismatch spread, the layout, the gain step's sizing and the design failures met so far, and doc/design_review.rst the review of the plan, of the first landing and of the gain step.

## Set-up

The machine needs ngspice 45, xschem, Magic, KLayout, Icarus Verilog, GNU make, Python 3.11 and the IHP SG13G2 kit under `$PDK_ROOT`. Sign-off uses the `signoff` command, a tool that the project needs and does not ship. Its last line is the verdict, and only SIGNOFF PASS is signed off.

Magic and KLayout draw the core, and Icarus Verilog runs the controller. Both targets below first run `make tools`, which stops with the name of any tool or kit that is missing and installs numpy, pytest and klayout with pip where Python cannot import them, and both build the netlists, the controller's model and the layout themselves. On a fresh machine:

```
make typical
make test
```

`make typical` runs every bench at the typical corner and prints its figures. `make test` runs the project's own pytest tests, the layout rule script on the drawn core and `signoff run` on each configuration in signoff/, side by side, and prints each one's output whole when it ends. It fails if any of them fails.

Outside CI:

| target | what it runs |
|---|---|
| `make sizing` | the input device sizing bench |
| `make corners` | every bench at the other four corners |
| `make crossings` | every bench at six crossings of process, passives, supply and temperature (benches/crossings.toml) |
| `make mismatch` | the function bench at tt with 200 fixed-seed mismatch samples |
| `make detector-mismatch` | the detector bench at fast_cold with 200 fixed-seed mismatch samples |
| `make detector-leads` | the detector bench at fast_cold with the package's leads on every supply and ground |
| `make picture` | doc/fulnar_core_layout.png from the built GDS |
| `make sweep` | S-parameters, K and NF from 1 to 4 GHz at tt, slow_hot and fast_cold, into doc/data/sweep_CORNER.csv (benches/smallsignal.toml) |
| `make psrr` | supply ripple to rfout from 1 MHz to 10 GHz at every corner, vcc through 1 ohm, into doc/data/psrr_CORNER.csv |
| `make compression` | gain against input power at 2.44 GHz from -40 to -3 dBm at tt and fast_hot with rst_n held low, into doc/data/compression_CORNER.csv (benches/linearity.toml). Its records fail from -22 dBm at tt and -20 dBm at fast_hot (signoff/pending) |
| `make intermod` | two-tone products from -45 to -25 dBm a tone at tt and fast_hot, their slopes and IIP3, into doc/data/intermod_CORNER.csv |
| `make model-curve` | the model's NFmin against the sizing bench's exact NFmin over current density, and its NF against Q1's current, into doc/data |
| `make datasheet` | doc/datasheet.rst's pictures and tables from the last sign-off runs and the records in doc/data; runs no simulation and fails while an input is missing |

`make datasheet` plots with matplotlib (`python3 -m pip install matplotlib`), which CI does not need.

The controller has its RTL bench (`python3 -m fulnar.rtlbench`, bench rtl of signoff/fulnar.toml), a self-checking Icarus testbench with a reference model, directed cases and 40000 random clocks at a fixed seed. It has no Liberty view, and its OpenROAD flow script is not built yet (signoff/pending).

The function bench ramps vcc in 100 ns. A supply that rises much faster puts up to 2 V across the cascode for a few ns while vb2 catches up (doc/design_notes.rst, Power-up).
