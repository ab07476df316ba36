# fulnar

fulnar is a 2.4 GHz ISM-band low-noise amplifier IP on IHP SG13G2 for the receive path of a short-range radio. It is a single-ended npn13G2 cascode with inductive emitter degeneration, biased by an HBT mirror from an external 100 uA reference, with an LC output tank matched to 50 ohm. It runs from 1.9 to 2.1 V over -40 to 85 C.

The input device is sized by current density. Q1 runs at 33 uA a stripe, where NFmin of npn13G2 at 2.44 GHz is lowest, and its twelve Nx=10 instances with a 0.11 pF base-emitter capacitor give an optimum noise source of 50 ohm. One degeneration coil (Le) then sets Re(Zin) to the same 50 ohm, so noise match and power match coincide.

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

The transistors, resistors and capacitors form the core (xschem/fulnar_core.sch). The three coils are lumped models with a Q of 10 at 2.44 GHz (xschem/coil.sch) and sit outside the core, in spice/fulnar.spice.

## Ports

| port | direction | description |
|---|---|---|
| rfin | input | RF input, 50 ohm, DC blocked inside |
| rfout | output | RF output, 50 ohm, DC blocked inside |
| vcc | supply | 1.9 to 2.1 V |
| gnd | ground | RF and DC ground, substrate |
| ibias | input | reference current, 100 uA into the pin, pin near one Vbe |

## Results

Every figure comes from the schematic (xschem netlists with estimated wire loads), from one `signoff run signoff/fulnar.toml`. The core is not drawn yet, so the rows that the specification sets on the extracted core are met only on the schematic so far.

| row | limit | worst | corner | view | status |
|---|---|---|---|---|---|
| S21 at 2.44 GHz | at least 12 dB | 18.30 dB | slow_hot | schematic | met, extracted view pending |
| NF at 2.44 GHz | at most 3.5 dB | 1.66 dB | slow_hot | schematic | met, extracted view pending |
| S11 over 2.40 to 2.48 GHz | at most -8 dB | -11.80 dB | slow_hot | schematic | met, extracted view pending |
| S12 at 2.44 GHz | at most -30 dB | -62.4 dB | slow_hot | schematic | met, extracted view pending |
| Rollett K, 0.1 to 10 GHz | above 1 | 33.8 | slow_cold | schematic | met, extracted view pending |
| IIP3, two tones at 2.42 and 2.46 GHz | at least -12 dBm | -9.09 dBm | fast_hot | schematic | met |
| Vce of any HBT, two-tone peak | at most 1.6 V | 1.42 V | fast_cold | schematic | met |
| Vce of any HBT, DC after power-up | at most 1.6 V | 1.26 V | fast_hot | schematic | met |
| supply power, 20 mismatch samples | at most 12 mW | 8.96 mW | tt, sample 17 | schematic | met |
| gain of a -30 dBm tone, typical | at least 12 dB | 19.99 dB | tt | schematic | met |
| gain of a -30 dBm tone | at least 12 dB | 18.17 dB | slow_hot | schematic | met |
| model NF against ngspice | within 0.5 dB | | | model | not built, pending |
| S11 stretch | at most -12 dB | -11.80 dB | slow_hot | schematic | missed (stretch) |
| NF stretch, typical | at most 2.8 dB | 1.20 dB | tt | schematic | met (stretch) |

Open items stand in signoff/pending with their reasons. doc/design_notes.rst has the figures at every corner and the design failures met so far, and doc/design_review.rst the review of the plan.

## Set-up

The machine needs ngspice 45, xschem, GNU make, Python 3.11 and the IHP SG13G2 kit under `$PDK_ROOT`. Sign-off uses the `signoff` command, a tool that the project needs and does not ship. Its last line is the verdict, and only SIGNOFF PASS is signed off.

On a fresh machine:

```
python3 -m pip install numpy pytest
make netlist
```

The main job runs every bench at the typical corner and prints its figures:

```
make typical
```

The tests (the project's own pytest tests, then `signoff run` on each configuration in signoff/):

```
make test
```

`make sizing` runs the input device sizing bench outside CI, and `make corners` runs every bench at the other four corners.
