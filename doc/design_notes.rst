Design notes
============

fulnar is an npn13G2 cascode with inductive emitter degeneration. All figures
here come from the schematic (xschem netlists with estimated wire loads), since
the core is not drawn yet. Each figure names the run that made it.

Input device sizing
-------------------

``make sizing`` runs the sizing bench (benches/sizing, fulnar/sizing.py). It
extracts the noise parameters of a linear two-port exactly from four .noise runs
with noiseless sources (input shorted, driven from a current source, a real and
a reactive source impedance), and checks them against a direct sweep of the
source impedance at two points (agreement within 1e-9 dB).

One npn13G2 Nx=10 at Vce = 1 V, 2.44 GHz, tt:

.. list-table::
   :header-rows: 1

   * - uA a stripe
     - NFmin (dB)
     - Ropt (ohm)
     - Xopt (ohm)
     - stripes x Ropt (ohm)
     - fT (GHz)
   * - 10.0
     - 0.271
     - 428.5
     - 1413.5
     - 4285
     - 13.1
   * - 23.5
     - 0.237
     - 696.6
     - 1237.6
     - 6966
     - 29.1
   * - 29.2
     - 0.234
     - 766.3
     - 1153.6
     - 7663
     - 35.3
   * - 36.1
     - 0.234
     - 826.4
     - 1050.7
     - 8264
     - 42.7
   * - 55.4
     - 0.240
     - 891.3
     - 802.4
     - 8913
     - 61.7
   * - 105.3
     - 0.268
     - 814.8
     - 435.7
     - 8148
     - 102.3
   * - 200.0
     - 0.323
     - 623.6
     - 201.8
     - 6236
     - 157.2

NFmin is lowest (0.234 dB) at 33.7 uA a stripe and stays within 0.05 dB of it
up to 132 uA a stripe. We bias Q1 at 33 uA a stripe, the low end of the flat
range, where the stripe count for a given Ropt costs the least current.

At that density a plain 50 ohm noise match needs about 165 stripes (5.5 mA).
We use 120 stripes (twelve Nx=10 instances, 4.0 mA), whose own Ropt is 67 ohm,
and trim Ropt to 50 ohm with a small base-emitter cap_cmim (Cex). Stage of
twelve Nx=10 at 4.0 mA, emitter grounded, tt:

.. list-table::
   :header-rows: 1

   * - Cex (pF)
     - NFmin (dB)
     - Ropt (ohm)
     - Xopt (ohm)
     - NF from 50 ohm + jXopt (dB)
   * - 0
     - 0.234
     - 67.1
     - 90.9
     - 0.244
   * - 0.11
     - 0.234
     - 50.0
     - 83.7
     - 0.234
   * - 0.35
     - 0.235
     - 28.8
     - 67.9
     - 0.270
   * - 0.70
     - 0.239
     - 15.5
     - 51.4
     - 0.410

The chosen stage (Cex = 0.11 pF, w = l = 8.5 um) at the five corners:

.. list-table::
   :header-rows: 1

   * - corner
     - beta
     - fT (GHz)
     - NFmin (dB)
     - Ropt (ohm)
     - Xopt (ohm)
   * - tt
     - 788
     - 33.4
     - 0.234
     - 50.0
     - 83.7
   * - slow_cold
     - 825
     - 37.5
     - 0.198
     - 50.8
     - 74.9
   * - slow_hot
     - 317
     - 24.8
     - 0.430
     - 47.5
     - 69.8
   * - fast_cold
     - 2713
     - 49.2
     - 0.104
     - 51.7
     - 102.5
   * - fast_hot
     - 1053
     - 32.3
     - 0.231
     - 49.2
     - 99.4

With the stage fT of 33.4 GHz, Le = 50 ohm / (2 pi fT) is 0.24 nH. The Le
model's own resistance and the wiring move the best S11 to Le = 0.3 nH, which
we use. Lg = 5.4 nH (83 ohm at 2.44 GHz) then tunes out the reactance of Cin
and C_in and brings the source to Xopt.

Bias and headroom
-----------------

- Q1 runs at 33 uA a stripe from a mirror of three Nx=1 Qref instances, N = 40.
- The rsil divider sets vb2 = 0.88 vcc. The cascode takes the larger share of
  the supply because it carries the output swing.
- Rbl (100 kohm rppd) from mid to gnd holds Vce1 near 1.26 V at fast_hot when
  vcc is up and ibias is off. Without it, Vce1 climbs past 1.58 V within 20 us
  and is still rising (a scratch transient at fast_hot, outside the benches).

Results by corner
-----------------

From one ``signoff run signoff/fulnar.toml`` outside CI, on the schematic. The
function bench's extra figures come from its post script output in that run.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - S21 (dB)
     - 20.07
     - 20.83
     - 18.30
     - 21.40
     - 19.35
   * - worst S11 in band (dB)
     - -16.62
     - -16.41
     - -11.80
     - -13.99
     - -12.44
   * - S22 (dB)
     - -10.52
     - -13.22
     - -13.20
     - -7.75
     - -7.77
   * - K min
     - 43.8
     - 33.8
     - 40.3
     - 47.7
     - 56.2
   * - NF (dB)
     - 1.20
     - 1.02
     - 1.66
     - 0.84
     - 1.34
   * - IIP3 (dBm)
     - -8.68
     - -7.72
     - -8.39
     - -8.94
     - -9.09
   * - Vce peak, two-tone (V)
     - 1.29
     - 1.34
     - 1.18
     - 1.42
     - 1.24
   * - Q1 collector current per tone (mA)
     - 1.06
     - 1.09
     - 0.82
     - 1.34
     - 1.05
   * - Vce DC, highest (V)
     - 1.09
     - 1.10
     - 1.08
     - 1.10
     - 1.26
   * - Vce with ibias off, highest (V)
     - 1.09
     - 0.99
     - 1.08
     - 1.09
     - 1.26
   * - gain of a -30 dBm tone (dB)
     - 19.99
     - 20.70
     - 18.17
     - 21.42
     - 19.35
   * - supply power (mW)
     - 8.62
     - 8.22
     - 7.62
     - 9.32
     - 9.21
   * - Ic1 / Iref
     - 40.0
     - 40.1
     - 37.7
     - 40.2
     - 40.7

At fast_cold, the corner with the most gain, the two-tone waveforms of that run
show coll swinging from 1.71 to 2.40 V, Q2's Vce from 0.77 to 1.42 V (its
base-collector junction then forward by 0.14 V at the trough), mid moving by
45 mV and Q1's collector current from 1.9 to 7.3 mA around its 4.4 mA bias.
Q1's Vce stays between 0.94 and 0.99 V and Qref's at 0.84 V.

The power row's 20 mismatch samples at tt lie from 8.30 to 8.96 mW (same run).
mu min sits at 1.0001 to 1.0002 at every corner. It is reached at 0.1 GHz, where
the AC-coupled output reflects almost fully, and is no sign of instability.

Noise contributions at slow_hot, as shares of F - 1 = 0.467 (the noise bench's
run folder of that run, ``python3 -m fulnar.noise --contributions``):

.. list-table::
   :header-rows: 1

   * - element
     - share of F - 1
     - largest source
   * - Lg coil loss
     - 43.8 %
     - thermal
   * - Q2
     - 19.2 %
     - rbi
   * - Q1, twelve instances
     - 28 %
     - collector shot
   * - Rb
     - 3.6 %
     - thermal
   * - Rsh
     - 2.6 %
     - thermal
   * - all others
     - under 3 %
     -

Q2's base resistance is the surprise. Its noise reaches the output because the
twelve Q1 collectors load mid with their capacitance. A larger Q2 would lower
rbi at the price of capacitance at coll. We keep it, since NF has 1.8 dB of room
at slow_hot.

Design failures
---------------

Cex broke the noise match
   The plan's 0.7 pF Cex, added for IIP3, moves the stage's Ropt from 67 to
   15.5 ohm while Le sets Re(Zin) to 50 ohm, so noise and power match no longer
   coincide (0.17 dB lost at tt, 0.29 dB at slow_hot, make sizing). We cut Cex
   to 0.11 pF, which trims Ropt to 50 ohm, and resized Le (0.5 to 0.3 nH), Lg
   (4.3 to 5.4 nH) and Rqe. NF fell from 1.27 to 1.20 dB at tt and from 1.87 to
   1.66 dB at slow_hot (noise bench, signoff sim at those corners, before and
   after). IIP3 fell from -4.1 to -8.9 dBm at fast_cold (twotone
   bench, signoff sim at fast_cold), still 3 dB inside the limit. S21 rose by
   about 4 dB and the two-tone Vce peak to 1.42 V at fast_cold.

Mirror ratio low
   With Rref = N Rb + (N+1) Vt / Iref the first cut gave Ic1 / Iref = 38.7 at
   tt and 36.4 at slow_hot (scratch operating-point runs of the schematic,
   outside the benches). The formula assumes that Q1's base sits at the
   voltage the mirror sets, but Rb (10 kohm) is about twice r_pi of Q1, so the
   base current's drop across Rb feeds back on Vbe and cuts the correction by
   1 + Rb / r_pi1. We raised Rref to 433 kohm, which puts the ratio at 40.0 at
   tt. It stays beta dependent (37.7 at slow_hot, 40.7 at fast_hot, function
   bench).

Output tank tuned low, input tuned high
   With Lc = 6 nH and Cout = 0.87 pF, S21 peaked at 2.18 GHz, and with
   Lg = 4 nH S11 was best at 2.52 GHz (scratch .sp sweeps of the schematic
   from 1.5 to 3.5 GHz, outside the benches). Cout was cut to 0.6 pF, which put the
   S21 peak at 2.43 GHz, and Lg retuned.

ibias-off state still moving
   The function bench read the ibias-off Vce at 80 and 100 ns. At slow_hot mid
   still rose by 8 mV in those 20 ns, and the bench failed its settling check.
   The off phase now lasts 200 ns and is read at 150 and 200 ns.

IIP3 depends on the solver tolerance
   At reltol = 1e-4 the two-tone bench read IIP3 0.1 to 0.15 dB high and moved
   with the step. The bench sets reltol = 1e-5 for its own run, where the spread
   is about 0.03 dB.

Flow notes
----------

- xschem writes a symbol's parameters on the .subckt line only when the cell is
  netlisted as a child, so xschem/netlist.sh netlists each leaf through a
  one-instance parent.
- The kit's xschemrc fails when PDK names another kit, so netlist.sh sets
  PDK=ihp-sg13g2.
- The npn13G2 self-heating network can send Newton to a NaN temperature at
  85 C. ngspice recovers by gmin stepping, and the sizing bench sets a nodeset
  on the thermal nodes.

Not run yet
-----------

- The crossings of the corners (fast and hot at 1.9 V, passives against HBTs).
- The IM3 slope from -45 to -25 dBm per tone.
- A 200-sample run of the Ic1 spread.

Known limits
------------

- The two-tone bench reads Q1's collector current from the schematic's device
  names (@q.xdut.xcore.xq1a.qnpn13g2[ic] and so on), which an extracted netlist
  renames.
