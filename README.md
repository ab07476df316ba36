# fulnar

fulnar is a 2.4 GHz ISM-band low-noise amplifier IP on IHP SG13G2 for the receive path of a short-range radio. It is a single-ended npn13G2 cascode with inductive emitter degeneration, biased by an HBT mirror from an external 100 uA reference, with an LC output tank matched to 50 ohm. It runs from 1.9 to 2.1 V over -40 to 85 C.

The input device is sized by current density. Q1 runs at 33 uA a stripe, where NFmin of npn13G2 at 2.44 GHz is lowest, and its twelve Nx=10 instances with 0.11 pF between base and emitter (a 40 fF MIM and the drawn rails) give an optimum noise source of 50 ohm. One degeneration coil (Le) then sets Re(Zin) to the same 50 ohm, so noise match and power match coincide.

## Block diagram

```
           vcc ───────────┬──────────────┬──────────── Cdec ── gnd
                          │              │
                     Rtop (rsil)     Lc (coil) in parallel with Rsh (rppd)
                          │              │
                   vb2 ───┼── Cb2       coll ──── Cout ──── rfout
                          │              │
                     Rbot (rsil)     Q2 cascode, npn13G2 Nx=10
                          │              │
                         gnd            mid ── Rbl (rppd) ── gnd
                                         │
rfin ── Lg (coil) ── in ── Cin ── base ── Q1 input, 12 x Nx=10
                                   │ │       │
                                   │ └ Cex ─ emit ── Le (coil) ── gnd
                                   │
                                Rb (rppd)
                                   │
ibias ─────┬───────────────────────┤
           │                       │
        Cref ── gnd          Qref collector, 3 x Nx=1
                             Qref base ── Rref (rppd) ── ibias
                             Qref emitter ── Rqe (rsil) ── gnd
```

The transistors, resistors and capacitors form the core (xschem/fulnar_core.sch, drawn by layout/fulnar_core.tcl). The three coils are lumped models with a Q of 10 at 2.44 GHz (xschem/coil.sch) and sit outside the core, in spice/fulnar.spice.

## Ports

| port | direction | description |
|---|---|---|
| rfin | input | RF input, 50 ohm, DC blocked inside |
| rfout | output | RF output, 50 ohm, DC blocked inside |
| vcc | supply | 1.9 to 2.1 V |
| gnd | ground | RF and DC ground, substrate |
| ibias | input | reference current, 100 uA into the pin, pin near one Vbe |

## Results

Every figure comes from one `signoff run signoff/fulnar.toml`, with the core simulated from its extracted layout (capacitance only) and the coils as lumped models. The core alone is signed off by `signoff run signoff/fulnar_core.toml` (DRC, LVS, extraction and its mirror row).

| row | limit | worst | corner | view | status |
|---|---|---|---|---|---|
| S21 at 2.44 GHz | at least 12 dB | 16.59 dB | slow_hot | extracted | met |
| NF at 2.44 GHz | at most 3.5 dB | 1.86 dB | slow_hot | extracted | met |
| S11 over 2.40 to 2.48 GHz | at most -8 dB | -13.95 dB | slow_hot | extracted | met |
| S12 at 2.44 GHz | at most -30 dB | -61.9 dB | slow_hot | extracted | met |
| Rollett K, 0.1 to 10 GHz | above 1 | 29.6 | slow_cold | extracted | met |
| IIP3, two tones at 2.42 and 2.46 GHz | at least -12 dBm | -7.33 dBm | fast_hot | extracted | met |
| Vce of any HBT, two-tone peak | at most 1.6 V | 1.29 V | fast_cold | extracted | met |
| Vce of any HBT, DC after power-up | at most 1.6 V | 1.25 V | fast_hot | extracted | met |
| supply power, 20 mismatch samples | at most 12 mW | 9.39 mW | tt, sample 15 | extracted | met |
| gain of a -30 dBm tone, typical | at least 12 dB | 18.24 dB | tt | extracted | met |
| gain of a -30 dBm tone | at least 12 dB | 16.47 dB | slow_hot | extracted | met |
| model NF against ngspice .noise | within 0.5 dB | 0.036 dB | slow_cold | model | met |
| S11 stretch | at most -12 dB | -13.95 dB | slow_hot | extracted | met (stretch) |
| NF stretch, typical | at most 2.8 dB | 1.38 dB | tt | extracted | met (stretch) |

No stretch row is unmet.

The model row compares fulnar/model.py, whose core is the NFmin equation of bipolar noise theory, with ngspice .noise of the whole amplifier at each corner. The model reads 0.02 to 0.04 dB low (doc/design_notes.rst, Noise and gain model). Its parameters (rb, beta, fT, Ic of Q1 and Q2, and the surroundings) come from the model bench's block simulations at the same corner.

The project adds rows of its own to the same configuration:

| row | limit | worst | corner | view |
|---|---|---|---|---|
| S22 over 2.40 to 2.48 GHz | at most -10 dB | -14.68 dB | slow_hot | extracted |
| largest abs(Delta), 0.1 to 10 GHz | at most 1 | 0.975 | fast_cold | extracted |
| gain, 20 mismatch samples | at least 12 dB | 17.98 dB | tt, sample 4 | extracted |
| Vce DC, 20 mismatch samples | at most 1.6 V | 1.087 V | tt, sample 20 | extracted |
| Ic1 / Iref of the core alone | 36 to 44 | 39.68 to 43.20 | slow_hot, fast_cold | extracted (fulnar_core) |

signoff labels the rows of signoff/fulnar.toml "schematic" in its table, because the coils have no layout. The core in those runs is the extracted one.

The layout rules that the project measures itself (`make rules` on the built GDS): every part of every N+ area lies within 2.10 um of a substrate tie (LU.b allows 20 um), and no wide-line space is violated on Metal1 to Metal5 or TopMetal2.

Three planted faults, each a patch under tests/faults/ that the faults check applies to a copy, must each fail their check: the coils' loss written as 2 pi f L Q (row nf), Rb entered ten times too long in the schematic and the layout alike (row s21), and a via left out of the base rail (LVS of the core).

doc/datasheet.rst is the datasheet for a receiver designer: pins, operating conditions, every row at every corner, the curves and the model beside the simulation.

Open items stand in signoff/pending with their reasons. doc/design_notes.rst has the figures at every corner and crossing, the mismatch spread, the layout and the design failures met so far, and doc/design_review.rst the review of the plan and of the first landing.

## Set-up

The machine needs ngspice 45, xschem, GNU make, Python 3.11 and the IHP SG13G2 kit under `$PDK_ROOT`. Sign-off uses the `signoff` command, a tool that the project needs and does not ship. Its last line is the verdict, and only SIGNOFF PASS is signed off.

Magic and KLayout draw the core. On a fresh machine:

```
python3 -m pip install numpy pytest klayout
make netlist layout
```

The main job runs every bench at the typical corner and prints its figures:

```
make typical
```

The tests (the project's own pytest tests, the layout rule script on the drawn core, then `signoff run` on each configuration in signoff/):

```
make test
```

Outside CI:

| target | what it runs |
|---|---|
| `make sizing` | the input device sizing bench |
| `make corners` | every bench at the other four corners |
| `make crossings` | every bench at six crossings of process, passives, supply and temperature (benches/crossings.toml) |
| `make mismatch` | the function bench at tt with 200 fixed-seed mismatch samples |
| `make picture` | doc/fulnar_core_layout.png from the built GDS |
| `make sweep` | S-parameters, K and NF from 1 to 4 GHz at tt, slow_hot and fast_cold, into doc/data/sweep_CORNER.csv (benches/smallsignal.toml) |
| `make psrr` | supply ripple to rfout from 1 MHz to 10 GHz at every corner, vcc through 1 ohm, into doc/data/psrr_CORNER.csv |
| `make compression` | gain against input power at 2.44 GHz up to 3 dB compression at tt and fast_hot, into doc/data/compression_CORNER.csv (benches/linearity.toml) |
| `make intermod` | two-tone products from -45 to -25 dBm a tone at tt and fast_hot, their slopes and IIP3, into doc/data/intermod_CORNER.csv |
| `make model-curve` | the model's NFmin against the sizing bench's exact NFmin over current density, and its NF against Q1's current, into doc/data |
| `make datasheet` | doc/datasheet.rst's pictures and tables from the last sign-off runs and the records in doc/data; runs no simulation and fails while an input is missing |

`make datasheet` plots with matplotlib (`python3 -m pip install matplotlib`), which CI does not need.

fulnar has no logic, so there is no RTL bench, no Liberty view and no OpenROAD flow. signoff/fulnar.toml says so in its `[library]` reason and the locked limits in their `[models]` reason.

The function bench ramps vcc in 100 ns. A supply that rises much faster puts up to 2 V across the cascode for a few ns while vb2 catches up (doc/design_notes.rst, Power-up).
