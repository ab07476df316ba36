Design notes
============

fulnar is an npn13G2 cascode with inductive emitter degeneration. The core is
drawn (layout/fulnar_core.tcl) and every row of signoff/fulnar.toml simulates
it from its extracted layout, capacitance only, with the three coils as lumped
models. Each figure names the run that made it and says whether it comes from
the extracted core or the schematic.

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

These tables come from the first landing's ``make sizing`` run on the
schematic. The drawn core adds 77 fF between the base and emitter rails, so
the drawn Cex is 40 fF (w = l = 5 um) and the two together keep the 0.11 pF
of the tables.

With the stage fT of 33.4 GHz, Le = 50 ohm / (2 pi fT) is 0.24 nH. The Le
model's own resistance and the extracted wiring move the best S11 over the
corners to Le = 0.37 nH, which we use. Lg = 5.3 nH (81 ohm at 2.44 GHz) then
tunes out the reactance of Cin and C_in and brings the source to Xopt.

Bias and headroom
-----------------

- Q1 runs at 33 uA a stripe from a mirror of three Nx=1 Qref instances, N = 40.
- Rb is 2.6 kohm and Rref 120 kohm, which cancels the base current that the
  mirror diverts and Rb's drop at any beta to first order. Rb was 10 kohm
  until the layout showed the mirror loop ringing (see the design failures).
- The rsil divider is eight equal 1.23 kohm units, one over seven, so vb2 is
  0.875 vcc whatever the sheet resistance does. The cascode takes the larger
  share of the supply because it carries the output swing.
- Rbl (100 kohm rppd) from mid to gnd holds Vce1 near 1.25 V at fast_hot when
  vcc is up and ibias is off. Without it, Vce1 climbs past 1.58 V within 20 us
  and is still rising (a scratch transient at fast_hot, outside the benches).

Output match
------------

Lc (6 nH, Q = 10) and Rsh (242 ohm) set about 190 ohm at coll, and the series
Cout (0.86 pF) with the shunt Lc forms an L match down to the 50 ohm load. The
match's Q is near 2, low enough that the MIM corners (10 percent) and the
cascode's output capacitance keep S22 at or below -14.6 dB over 2.40 to
2.48 GHz at every corner and crossing (extracted, signoff run of fulnar and
make crossings).

Layout
------

.. image:: fulnar_core_layout.png

The core is 328 um by 219 um (71,822 um2). The picture is made by
``make picture`` from the built GDS.

- The twelve Q1 instances and the three Qref instances stand in one row at a
  24 um pitch, all in one orientation, with Qref in the middle. The mirror
  then sees the gradient and temperature of the amplifier it biases.
- Rb and Rref are rppd, 0.5 um wide and upright, side by side. Rref is
  sixteen equal 73.9 um segments. The divider is eight equal rsil units.
- MIMs over 30 um a side are arrays of equal units, since Magic's generator
  stops there. LVS merges them.
- vss taps the substrate through two ptap rows along the HBT row and a strip
  down the left edge. vss_rf, the bottom plates of Cb2 along its top edge,
  holds no substrate tie.
- Every port and the probed nets base and refe are labelled on metal in the
  top cell.

``signoff run signoff/fulnar_core.toml`` passes DRC (kit deck, zero errors),
LVS, extraction and the mirror row at every corner. The mirror row's bench
(benches/core.sp) powers the core up alone with its coil terminals returned to
vcc and gnd, and reads Ic1 / Iref of 41.29 at tt, 41.44 at slow_cold, 38.30 at
slow_hot, 42.86 at fast_cold and 42.18 at fast_hot against 36 to 44 (extracted,
the clean-clone sign-off run of c65efe5). It reads 1 to 6 percent above the
amplifier's figure because emit returns straight to gnd, without the 0.57 ohm
of Le that Rqe is sized to match.
``make rules`` measures two of the kit's rules on the same GDS:

.. list-table::
   :header-rows: 1

   * - rule
     - figure
     - violations
   * - LU.b, every part of an N+ area within 20 um of a tie
     - 2.10 um worst, 16 N+ areas
     - 0
   * - wide-line space, Metal1 to Metal5 and TopMetal2
     - 0.60 um on Metal5 beside lines over 10 um (19 pairs), 1.00 um on
       Metal4 (1 pair)
     - 0

The extraction adds 107 fF from base to gnd, 101 fF from mid to gnd, 77 fF
between base and emit and 64 fF between emit and mid, most of it from the
310 um HBT row and its Metal4 rails. Against the schematic with no wire loads
at tt, S21 fell by 0.7 dB, S11 rose by 2 dB and NF by 0.05 dB before Cex, Le
and Lg were retuned (scratch runs of the sparam and noise benches).

Results by corner
-----------------

From one ``signoff run signoff/fulnar.toml`` outside CI, on the extracted
core. The extra figures come from the post scripts' output in that run.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - S21 (dB)
     - 18.32
     - 18.91
     - 16.59
     - 19.76
     - 17.81
   * - worst S11 in band (dB)
     - -19.13
     - -20.63
     - -13.95
     - -14.49
     - -14.17
   * - worst S22 in band (dB)
     - -19.63
     - -14.79
     - -14.68
     - -17.15
     - -17.22
   * - S12 (dB)
     - -63.5
     - -63.2
     - -61.9
     - -65.1
     - -64.0
   * - K min
     - 37.1
     - 29.6
     - 32.7
     - 43.2
     - 46.5
   * - largest abs(Delta)
     - 0.971
     - 0.971
     - 0.965
     - 0.975
     - 0.973
   * - NF (dB)
     - 1.38
     - 1.15
     - 1.86
     - 0.98
     - 1.56
   * - IIP3 (dBm)
     - -6.91
     - -6.17
     - -6.77
     - -6.98
     - -7.33
   * - Vce peak, two-tone (V)
     - 1.19
     - 1.25
     - 1.12
     - 1.29
     - 1.15
   * - cascode collector current per tone (mA)
     - 0.96
     - 1.00
     - 0.77
     - 1.17
     - 0.94
   * - Vce DC, highest (V)
     - 1.08
     - 1.11
     - 1.07
     - 1.11
     - 1.25
   * - Vce with ibias off, highest (V)
     - 1.08
     - 1.00
     - 1.07
     - 1.08
     - 1.25
   * - gain of a -30 dBm tone (dB)
     - 18.24
     - 18.79
     - 16.47
     - 19.73
     - 17.78
   * - supply power (mW)
     - 8.62
     - 8.22
     - 7.78
     - 9.17
     - 9.13
   * - Ic1 / Iref
     - 40.0
     - 40.1
     - 38.6
     - 39.5
     - 40.3

At fast_cold, the corner with the most gain, the two-tone waveforms of that run
show coll swinging from 1.84 to 2.27 V around 2.06 V and Q2's Vce from 0.90 to
1.29 V. Its base-collector junction just reaches zero bias at the trough, where
vb2 sits at 1.84 V. mid moves by 39 mV, Q1's Vce stays between 0.93 and
0.98 V, and the cascode's collector current swings from 2.1 to 6.8 mA around
its 4.1 mA bias.

The power row's 20 mismatch samples at tt lie from 8.10 to 9.39 mW, their gain
from 17.98 to 18.62 dB and their highest DC Vce from 1.078 to 1.087 V (same
run). K is above 29 and abs(Delta) below 0.976 at every corner, so the
amplifier is unconditionally stable from 0.1 to 10 GHz. abs(Delta) and mu
approach 1 at 0.1 GHz, where both AC-coupled ports reflect almost fully.

Noise contributions at slow_hot, as shares of F - 1 = 0.533 (the noise bench's
run folder of that run, ``python3 -m fulnar.noise --contributions``):

.. list-table::
   :header-rows: 1

   * - element
     - share of F - 1
     - largest source
   * - Lg coil loss
     - 37.7 %
     - thermal
   * - Q1, twelve instances
     - 25.7 %
     - collector shot
   * - Q2
     - 18.4 %
     - rbi
   * - Rb
     - 11.7 %
     - thermal
   * - Rsh
     - 3.8 %
     - thermal
   * - all others
     - under 3 %
     -

Q2's base resistance matters because its noise reaches the output through the
twelve Q1 collectors' capacitance at mid. Rb's share grew from 3.6 to 11.7
percent when it fell from 10 to 2.6 kohm.

Crossings
---------

``make crossings`` runs every bench once at six crossings of process,
passives, supply and temperature (benches/crossings.toml, extracted core,
outside CI). Slow HBTs take 1.9 V and fast HBTs 2.1 V, where each binds.

.. list-table::
   :header-rows: 1

   * - figure
     - fast_hot_low
     - slow_hot_high
     - hbt_slow_passive_fast_cold
     - hbt_slow_passive_fast_hot
     - hbt_fast_passive_slow_cold
     - hbt_fast_passive_slow_hot
   * - process, HBT / res and cap
     - ff / bcs
     - ss / wcs
     - ss, wcs / bcs
     - ss, wcs / bcs
     - ff, bcs / wcs
     - ff, bcs / wcs
   * - vcc (V), temperature (C)
     - 1.9, 85
     - 2.1, 85
     - 1.9, -40
     - 1.9, 85
     - 2.1, -40
     - 2.1, 85
   * - S21 (dB)
     - 17.74
     - 16.68
     - 18.32
     - 16.01
     - 20.41
     - 18.47
   * - worst S11 in band (dB)
     - -14.27
     - -14.29
     - -23.00
     - -14.82
     - -16.52
     - -16.10
   * - worst S22 in band (dB)
     - -17.24
     - -14.67
     - -17.61
     - -17.69
     - -14.70
     - -14.61
   * - S12 (dB)
     - -63.8
     - -62.0
     - -62.7
     - -61.5
     - -65.6
     - -64.4
   * - K min
     - 46.2
     - 33.0
     - 34.7
     - 38.7
     - 37.1
     - 39.5
   * - largest abs(Delta)
     - 0.974
     - 0.965
     - 0.973
     - 0.968
     - 0.975
     - 0.973
   * - NF (dB)
     - 1.56
     - 1.84
     - 1.16
     - 1.88
     - 0.95
     - 1.51
   * - IIP3 (dBm)
     - -7.34
     - -6.80
     - -6.20
     - -6.78
     - -7.07
     - -7.42
   * - Vce peak, two-tone (V)
     - 1.12
     - 1.15
     - 1.26
     - 1.12
     - 1.28
     - 1.14
   * - Vce DC, highest (V)
     - 1.08
     - 1.24
     - 1.10
     - 1.07
     - 1.11
     - 1.26
   * - gain of a -30 dBm tone (dB)
     - 17.71
     - 16.55
     - 18.24
     - 15.92
     - 20.35
     - 18.41
   * - supply power (mW)
     - 8.17
     - 8.66
     - 8.20
     - 7.75
     - 9.18
     - 9.18
   * - Ic1 / Iref
     - 40.0
     - 38.7
     - 39.3
     - 37.9
     - 40.3
     - 41.1

Every row holds at every crossing. Some crossings are worse than every
configured corner, by small amounts:

- HBTs slow with passives fast at 85 C gives the least S21 (16.01 dB against
  16.59 at slow_hot), the least gain (15.92 against 16.47 dB), the most NF
  (1.88 against 1.86 dB) and the least Ic1 / Iref (37.9).
- HBTs fast with passives slow at 85 C gives the least IIP3 (-7.42 against
  -7.33 dBm at fast_hot) and the highest DC Vce (1.259 against 1.253 V).

None of them comes near a limit, so we keep the five configured corners.

Mismatch
--------

``make mismatch`` runs the function bench at tt with 200 fixed-seed mismatch
samples (extracted core, outside CI). The run below is of the final core, Rb
at 14 kohm, with the detector before Roffset and selft=0, neither of which
touches the core. Sample 163 stopped in the post on a repeated time at a
breakpoint, printed with nine digits. The function bench now prints
seventeen, and that sample rerun from its own deck with the change is
counted.

.. list-table::
   :header-rows: 1

   * - figure
     - mean
     - sigma
     - least
     - greatest
   * - Ic1 / Iref
     - 40.37
     - 0.65
     - 38.52
     - 42.72
   * - gain (dB)
     - 18.25
     - 0.14
     - 17.88
     - 18.64
   * - supply power (mW)
     - 9.04
     - 0.13
     - 8.67
     - 9.53
   * - highest DC Vce (V)
     - 1.091
     - 0.003
     - 1.085
     - 1.102
   * - bias settling (us)
     - 0.560
     - 0.002
     - 0.553
     - 0.565

The sigma of Ic1 / Iref is 1.6 percent, below the plan's 6.5 percent. Rb
degenerates Q1's bias against Vbe mismatch by 1 + Rb / r_pi1, so the sigma
was 4.0 percent with Rb at 2.6 kohm, 2.2 percent at 10 kohm (schematic) and
1.8 percent at 12 kohm. The highest sample, 9.53 mW, leaves 2.5 mW to the
power limit. No sample trips the overload protection.

Power-up
--------

The function bench ramps vcc in 100 ns, then the reference in 10 ns. With the
first landing's 10 ns vcc ramp, Cb2 held vb2 back through the divider's
1.1 kohm, Q2 stayed off with mid at ground, and Q2's Vce reached 2.01 V at
fast_hot (above 1.6 V for 6.5 ns), 1.87 V at slow_cold (7.6 ns) and 1.88 V at
slow_hot (9.0 ns). With the 100 ns ramp Q2 peaks at 1.03, 1.18 and 1.09 V
(scratch runs of the function deck at those corners, schematic with estimated
wire loads). No real
supply rises in 10 ns, so we slowed the ramp rather than argue the excursion
away, and the datasheet will state the ramp. The off phase grew by 100 ns so
that the ibias-off state still settles at slow_hot.

Operating point at 85 C
-----------------------

At 85 C the npn13G2 self-heating network logs "The temperature limiting
function received NaN" while sparam, noise and twotone find their operating
point. That point equals the settled power-up transient. With the noise deck's
``.op`` against the function bench's idle read (scratch runs, schematic with
estimated wire loads, before the layout):

.. list-table::
   :header-rows: 1

   * - corner
     - net
     - operating point (V)
     - transient (V)
   * - slow_hot
     - mid
     - 0.85114
     - 0.8511
   * - slow_hot
     - ibias
     - 0.83498
     - 0.8350
   * - slow_hot
     - coll
     - 1.86663
     - 1.8666
   * - fast_hot
     - mid
     - 1.05953
     - 1.0595
   * - fast_hot
     - ibias
     - 0.72364
     - 0.7236
   * - fast_hot
     - coll
     - 2.06409
     - 2.0641

They agree within 0.1 mV, so the warning is known and harmless. No nodeset is
set in the benches.

Small-signal records
--------------------

``make sweep`` and ``make psrr`` write small-signal records into doc/data
(benches/smallsignal.toml, extracted core, coils lumped, outside CI).

From 1 to 4 GHz (``make sweep``, tt, slow_hot and fast_cold), S21 peaks below
the band: 18.54 dB at 2.23 GHz at tt, 0.22 dB above its 2.44 GHz value, and
16.90 dB at 2.14 GHz at slow_hot. The output match's Q near 2 keeps the -3 dB
band wide, 1.59 to 3.15 GHz at tt. S11 is below -10 dB from 2.09 to 3.03 GHz
at tt, 2.01 to 2.75 GHz at slow_hot and 2.24 to 3.37 GHz at fast_cold, so the
2.40 to 2.48 GHz band keeps at least 0.16 GHz to either edge. S21 and NF at
2.44 GHz equal the sparam and noise benches' figures at each corner within
0.0001 dB. The record runs those two benches as spot_sparam and spot_noise,
since under their own names a row set at tt (nf_with_step) fails the run at
slow_hot.

Supply ripple reaches rfout through Lc and Cout (``make psrr``, vcc through
1 ohm). Taken against the ripple at the vcc pin, it is -71 dB at 1 MHz and
rises 20 dB a decade to -31 dB at 100 MHz, as Cout into 50 ohm predicts
(20 log10(omega Cout 50 ohm) = -71.4 dB at 1 MHz). Near the tank it is almost
passed: -5.06 dB at 2.44 GHz at tt, and -4.2 dB at 2.0 GHz at the slow
corners, the least rejection on the curve. The supply damping in fulnar_step
(40 pF behind 2 ohm) loads the pin near the band, so that the pin's ripple
lies 2.5 to 3.0 dB below the source's at 2.44 GHz (a scratch copy of the psrr
deck at the five corners, extracted core). Against the source the ripple at rfout is -7.4 to
-8.1 dB there.

Linearity
---------

``make compression`` and ``make intermod`` (outside CI) sweep the input power
at tt and at fast_hot, the corner of least IIP3, on the extracted core with
the coils lumped at Q = 10 and fulnar_step as its schematic. Their records
are doc/data/compression_CORNER.csv and doc/data/intermod_CORNER.csv. Both
benches hold rst_n low, so lo follows the detector's flag alone.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - fast_hot
   * - small-signal gain at -40 dBm (dB)
     - 18.31
     - 17.79
   * - gain at the last high-gain point (dB)
     - 17.97 at -24 dBm
     - 17.40 at -22 dBm
   * - fundamental slope, -45 to -39 dBm per tone
     - 0.998
     - 0.999
   * - IM3 slope, -45 to -39 dBm per tone
     - 3.013
     - 3.005
   * - IIP3 from the fitted lines (dBm)
     - -7.78
     - -7.93
   * - IIP3 of the two-tone bench at -35 dBm (dBm)
     - -7.49
     - -7.76

- The compression records are failed from -22 dBm at tt and -20 dBm at
  fast_hot, where the detector sets and clears within the run (Design
  failures, Compression records fail above the set level). They give no P1dB,
  since the gain crosses its 1 dB level across the failed runs.
- From -28 dBm a tone at tt and -27 dBm at fast_hot the intermodulation runs
  read 2 dB less gain and products some 15 dB stronger, each point's IIP3
  near -22 dBm. We take it for the detector setting on the two tones' combined
  peak, 6 dB above each tone. The runs do not record the flag. The fit from
  -45 to -39 dBm lies well below it.
- IM3 is the larger product, which is the one at 2.38 GHz at every point up
  to -29 dBm. It stands 3.7 to 3.9 dB above the one at 2.50 GHz at tt and 1.9
  to 2.0 dB at fast_hot from -45 to -39 dBm. We have not traced the asymmetry.
- Each point's own IIP3 stays within 0.07 dB from -45 to -39 dBm at both
  corners.

Noise and gain model
--------------------

fulnar/model.py predicts NF and S21 at 2.44 GHz. Its core is the NFmin
equation of bipolar noise theory, as "A 1.5 GHz to 2.0 GHz low noise amplifier
in 0.18 um SiGe BiCMOS" gives it (its equation (1), section "SiGe HBT device
parameters"):

.. code-block:: text

   Fmin = 1 + n / beta + sqrt((2 Ic / Vt)(rb + re)(f / fT)^2 (1 + fT^2 / (beta f^2)) + n^2 / beta)

At a device temperature T the excess over 1 is scaled by T / T0, since the
source stays at 290 K. The model adds the terms that the noise bench's
contribution list shows to matter, each as a share of F - 1:

- Lg coil loss, (T / T0) R_Lg / Rs, with R_Lg = omega Lg / Q.
- Rb feed, (T / T0) Re(Y_Rb) abs(Zs + Z_Lg + Z_Cin)^2 / Rs.
- Le coil loss, through the stage's own transfer of a voltage in the
  emitter.
- Q1 at its optimum source (the equation), Q1 beyond the equation (what the
  degenerated stage's exact Fmin adds) and the source's mismatch against the
  stage's Zopt, Rn / Gs abs(Ys - Yopt)^2.
- Q2, whose noise voltage drives the admittance at mid, Q1's Cmu feedback
  through the input loop included.
- The output tank's losses (Rsh and Lc) at coll.

S21 follows from the stage's transconductance from the source, the division
of Q1's current between mid and Q2's emitter, and the collector load. Q1 is a
hybrid-pi with a single-pole h21 and its Cmu, solved with Le on three nodes
(base, inner base, emitter).

The model bench (bench model of signoff/fulnar.toml, python3 -m
fulnar.modelbench) takes every parameter from block simulations at the same
corner:

.. list-table::
   :header-rows: 1

   * - deck
     - block
     - gives
   * - benches/model/amplifier.sp
     - the whole amplifier, as the noise bench runs it
     - NF and S21 from ngspice, Q2's bias
   * - benches/model/stage.sp
     - the extracted core with Q2 cut out, mid held at its amplifier voltage
     - Q1's Ic and beta (DC), h11, h21 and y12, Cin and the Rb feed
   * - benches/model/surroundings.sp
     - the same cut core inside the coils and ports
     - admittance at mid, vb2's impedance, the collector load
   * - benches/model/cascode.sp
     - one npn13G2 Nx=10 at Q2's Ic, Vcb and substrate voltage
     - Q2's Ic, beta, h11, h21, y12 and y22

From the h-parameters the bench takes fT = f / Im(1 / h21), Cmu from y12, gm
(and with it n) from Im h11 = Im(h21 / (gm - j omega Cmu)) and rb + re from
the real part that is left. The base's wiring to ground (107 fF on the
extracted core, read from its capacitors) is taken off Q1's h-parameters
first, because its current does not pass through Le.

Model against ngspice .noise (signoff sim signoff/fulnar.toml model at each
corner, extracted core, coils lumped):

.. list-table::
   :header-rows: 1

   * - corner
     - NF model (dB)
     - NF ngspice (dB)
     - error (dB)
     - S21 model (dB)
     - S21 ngspice (dB)
     - Q2 term, model / ngspice
   * - tt
     - 1.353
     - 1.376
     - -0.023
     - 18.59
     - 18.32
     - 0.044 / 0.050
   * - slow_cold
     - 1.109
     - 1.145
     - -0.036
     - 19.24
     - 18.91
     - 0.045 / 0.054
   * - slow_hot
     - 1.823
     - 1.855
     - -0.032
     - 16.92
     - 16.59
     - 0.088 / 0.098
   * - fast_cold
     - 0.963
     - 0.981
     - -0.019
     - 19.97
     - 19.76
     - 0.019 / 0.023
   * - fast_hot
     - 1.539
     - 1.557
     - -0.019
     - 18.02
     - 17.81
     - 0.040 / 0.044

The model reads low by 0.02 to 0.04 dB, a tenth of the specification's
0.5 dB. At every corner the Q2 term dominates the error: it is 10 to 18
percent below the sum of Q2's sources in the noise bench's contribution list
(``python3 -m fulnar.noise --contributions`` on each corner's run), while the
Lg, Rb, Q1 and output terms agree within 0.002. S21 reads 0.2 to 0.33 dB high.

Extracted parameters at tt: Q1 (twelve Nx=10) rb + re 0.79 ohm, beta 786, fT
32.9 GHz, Ic 4.00 mA, n 1.07, Cmu 222 fF. Q2 rb + re 9.3 ohm, beta 739, fT
225 GHz, n 1.62. The sizing bench's stage at tt, extracted the same way on the
schematic with a 0.11 pF MIM, gives rb + re 0.79 ohm and fT 33.4 GHz.

``make model-curve`` holds the equation against the sizing bench's exact
NFmin of one npn13G2 Nx=10 over current density (doc/data/sizing_points.csv,
make sizing at tt, schematic). The equation reads 0.032 dB high at 10 uA a
stripe, 0.011 dB high at 29 uA, within 0.004 dB from 44 to 70 uA and 0.021 dB
low at 200 uA. It writes the model's amplifier NF against Q1's current too
(doc/data/model_ic_sweep.csv), with Q1 built from the sizing rows as twelve
devices plus the core's extra 120 fF of input capacitance (Cex and the rails),
and Q2 and the surroundings held at their tt values, so it is a what-if
curve. ``python3 -m fulnar.model`` runs the model on its own from given rb,
beta, fT, Ic and coil Q in the surroundings of a model bench run.

Mirror loop
-----------

ibias, Rref and Qref form a loop, since Qref is diode connected through Rref.
The loop bench (fulnar/loopbench.py, row mirror_loop_margin) measures its
loop gain on the extracted core with the whole amplifier around it: the
coils, 100 uA into ibias from vcc and 50 ohm at both ports.

- The loop is broken at the Qref collectors. The bench moves the collectors
  of every npn13G2 on ibias to a net of their own and puts a series source
  from ibias to them. Every loop through Qref's transconductance passes that
  wire, and Qref's Cmu and the 1.8 fF of wiring from ibias to refb stay on
  the network side. A break at refb would leave both around it.
- Two AC runs from 1 kHz to 10 GHz, 50 points a decade. The first drives the
  series source with 1 V, the second drives 1 A into ibias with the source
  at zero. With Tv = -vc / va and Ti = ic / ia, T = (Tv Ti - 1) / (Tv + Ti + 2),
  Middlebrook's double injection, which equals Tian's and keeps the loading of
  both sides (fulnar/loopgain.py).
- The phase margin is 180 degrees plus the phase of T, unwrapped from 1 kHz, at
  each unity crossing, and the row takes the worst. The bench fails when T is
  not positive at 1 kHz, never falls through unity or is still above it at
  10 GHz.

``signoff sim signoff/fulnar.toml loop --corner CORNER --samples 0`` at each
corner (extracted core, coils lumped):

.. list-table::
   :header-rows: 1

   * - corner
     - phase margin
     - unity crossing
     - loop gain at 1 kHz
     - Qref current
   * - tt
     - 63.1 deg
     - 37.4 MHz
     - 25.3 dB
     - 94.8 uA
   * - slow_cold
     - 61.0 deg
     - 38.3 MHz
     - 25.8 dB
     - 95.0 uA
   * - slow_hot
     - 79.7 deg
     - 23.4 MHz
     - 16.8 dB
     - 87.5 uA
   * - fast_cold
     - 50.8 deg
     - 55.1 MHz
     - 37.0 dB
     - 98.5 uA
   * - fast_hot
     - 62.2 deg
     - 39.4 MHz
     - 27.8 dB
     - 96.1 uA

Each corner has one unity crossing. The margin is least at fast_cold, the
corner at which the mirror rang with Rb at 10 kohm, where beta is highest
and the loop gain largest.

How far Rb could grow
   We ran the loop bench's command at fast_cold on scratch copies of the
   extracted core with Rb and Rref scaled together, outside CI. Rref follows
   the schematic's formula, Rref = N Rb + (N+1)(1 + Rb / r_pi1) Vt / Iref with
   N = 40, Vt / Iref = 258.5 ohm at 27 C and r_pi1 = 5.10 kohm, the value at
   which the formula gives the built 120 kohm at 2.6 kohm. Rref is redrawn as
   equal segments of about 30 kohm, as the layout draws it, with 0.4 fF of
   wiring to vss at each join. The rppd lengths come from an ngspice operating
   point of the kit's rppd at tt (R = 140 ohm + 507.8 ohm per um at 0.5 um
   wide). The copy rebuilt at 2.6 kohm reads 50.80 degrees against the
   extracted core's 50.81, so the redrawing itself moves the margin little.

   .. list-table::
      :header-rows: 1

      * - Rb
        - Rref
        - phase margin
        - unity crossing
        - supply
      * - 2.6 k (as built)
        - 120 k, 4 x 59 um
        - 50.8 deg
        - 55.1 MHz
        - 4.37 mA
      * - 2.8 k
        - 128 k, 4 x 62.9 um
        - 49.4 deg
        - 53.4 MHz
        - 4.36 mA
      * - 3.0 k
        - 137 k, 5 x 53.6 um
        - 47.7 deg
        - 51.6 MHz
        - 4.37 mA
      * - 3.2 k
        - 145 k, 5 x 56.9 um
        - 46.5 deg
        - 49.9 MHz
        - 4.37 mA
      * - 3.4 k
        - 154 k, 5 x 60.2 um
        - 45.3 deg
        - 48.4 MHz
        - 4.37 mA
      * - 3.5 k
        - 158 k, 5 x 61.9 um
        - 44.7 deg
        - 47.6 MHz
        - 4.37 mA
      * - 4.5 k
        - 200 k, 7 x 56.0 um
        - 38.9 deg
        - 41.1 MHz
        - 4.38 mA
      * - 6 k
        - 263 k, 9 x 57.3 um
        - 31.8 deg
        - 33.9 MHz
        - 4.39 mA
      * - 8 k
        - 347 k, 12 x 56.7 um
        - 23.8 deg
        - 27.2 MHz
        - 4.41 mA
      * - 10 k
        - 431 k, 14 x 60.4 um
        - 17.1 deg
        - 22.4 MHz
        - 4.42 mA

   The margin falls by about 6 degrees a kilohm near 3 kohm. It stays at
   45 degrees or more up to Rb = 3.4 kohm (45.3 degrees) and is below it at
   3.5 kohm. The supply current moves by less than 1.2 percent over the
   table, so the formula holds the bias.

   Rb can therefore grow by about 30 percent at most. The Rb feed's term of
   F - 1 falls as 1 / Rb, so 3.4 kohm would cut that term by about a quarter.
   We keep 2.6 kohm for now. We have not run the noise bench or the function
   bench's power-up on these copies.

   The ringing recorded at 10 kohm had a period near 250 ns, while a margin of
   17 degrees at 22 MHz points at ringing near 22 MHz. That ringing was seen in
   an earlier design and during the reference's turn-on, and we have not run
   the transient again to compare the two.

Gain step
---------

The low-gain mode steers Q1's current away from the load. Q2d, five separate
npn13G2 Nx=10 instances, has its emitters on mid and its collectors on a rail of
their own, vcc_steer. In high gain its base vb2d sits at the divider's 0.75 vcc
tap, about 0.25 V below vb2, so that S_on's closing shares little of Cb2d's
charge with Cb2. Q2d then carries a small off current in high gain (section Two
grounds and the switch-over). In low gain vb2d joins vb2,
and Q2 and Q2d share Ic1 by emitter area, Q2 taking 1/6. Q1, the bias and the
current drawn do not change, and the impedance at mid stays 1/(gm2 + gm2d), so
the input match holds in both modes. The block is fulnar_step
(xschem/fulnar_step.sch, edited as its own source like the core's). Until it is
drawn it carries estimated wire loads.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - mid, vb2, tap
     - inout
     - the core's cascode node, cascode base and 0.75 vcc divider tap
   * - vcc, vcc_steer, vdd_lv, vss, vss_rf
     - supply
     - vcc_steer returns the steered current; vdd_lv draws leakage only; vss_rf takes Cb2d and the detector's emitters
   * - gain_lo
     - input
     - the pin's 220 kohm pull-down, so that an open pin reads high gain
   * - lo
     - input
     - the controller's output on vdd_lv, 1 for low gain
   * - flag
     - output
     - the detector's overload flag on vdd_lv

Sizing
~~~~~~

- n = 5. At tt the step is 14.77 dB and low-gain S21 3.50 dB (step and
  sparam benches, extracted core). Four instances gave a 13.25 dB step, 1.25
  dB above the row, and six would leave low-gain S21 near 0 dB at slow_hot,
  where high-gain S21 is 16.5 dB (scratch runs of the sparam deck at tt and
  slow_hot with the gates driven by sources).
- S_on (HV PMOS, 320 um by 0.45 um, 32 fingers) measures 125 ohm at 100 um
  with 1.67 V of gate drive at slow_hot, 85 C (a scratch operating point), so
  320 um gives 40 ohm. Q2d's base current, 10 uA idle and 25 uA under a
  blocker, then drops 1 mV across it, and the split stays at the area ratio:
  under the -10 dBm blocker Q2d carries 0.828 of Ic1 against 5/6 (blocker
  bench at tt, mean currents). Its well sits on vb2, the higher side.
- S_off (20 um) only has to hold vb2d at the tap and discharge Cb2d.
- Cb2d is 5.4 pF (60 um square). When S_on closes, Cb2d takes charge from
  Cb2 and vb2 dips, which the mode-change bench sees as Q2's Vce peak.
- The supply damping is 40 pF behind 2 ohm from vcc to vss. Without it a vcc
  lead of 0.44 to 0.5 nH resonates the core's 9.6 pF Cdec in band and S21 falls
  to 11.3 dB with S22 at -0.8 dB (package deck at tt, reproducing the case of
  the plan's review). With it the resonance moves below 1.3 GHz and is damped.
  We chose the pair from a scratch sweep at tt of 20, 40 and 80 pF against 1,
  2 and 4 ohm: 1 ohm leaves K near 19 at 1.5 nH, 4 ohm costs 0.4 dB of S21.
- The level shifter's input inverter is thin oxide on vdd_lv. Its latch is HV
  on vcc, with 2 um by 0.45 um NMOS against 0.5 um by 1 um PMOS, so that each
  NMOS overturns its PMOS with 1.08 V of gate drive at the MOS sf crossing.
  Two 37 fF MIMs skew the latch toward high gain when vdd_lv is missing, and a
  24 fF MIM with a weak keeper holds an open lo low.
- The detector reads mid through a 120 fF MIM. Eight npn13G2 Nx=1 rectify
  the swing, so their mean current grows as I0(v/Vt), against an identical
  replica group without signal, whose base follows mid's slow movement
  through 100 kohm and an equal MIM. The flag sets when the rectified current
  passes 15/12 of the replica's and clears below 14/12. Its threshold scales
  with Vt, as mid's swing at Q2's overload does, so it trips lowest at
  fast_cold, where Q2 also overloads first. A thick-oxide inverter on vdd_lv
  brings the flag down to the controller's levels.
- The kit draws a 10 percent area for each npn13G2 instance, so the group
  size sets the detector's offset. The first cut had two a side, and one of
  the power row's twenty mismatch samples passed the set ratio with no
  signal and held low gain (2.9 dB of gain, function bench at tt). Eight a
  side halve the offset's sigma to about 5 percent against the 25 percent of
  the set ratio.
- The controller (rtl/fulnar_ctrl.sv) sets low gain through gates alone when
  the flag rises, and releases it on the clock. The release comes at the
  32nd clock edge after the flag falls at hold_sel = 0, one clock short of the
  hold, since the detector's clear and the level shifter add 20 to 40 ns
  after the blocker ends.

Detector thresholds in high gain of the first cut (two instances a side, a
40 fF coupling MIM and no replica coupling), from scratch decks of the
detector alone on the schematic core, single tone at 2.40 GHz ramped up and
down. The overload bench below gives the built detector's trip in the whole
amplifier:

.. list-table::
   :header-rows: 1

   * - corner
     - Q2 reaches 1.5 V
     - flag sets
     - flag clears
     - margin to 1.5 V
     - margin over -30 dBm
   * - tt
     - -18.5 dBm
     - -24.5 dBm
     - -26.3 dBm
     - 6.0 dB
     - 5.5 dB
   * - fast_cold
     - -22.5 dBm
     - -26.1 dBm
     - -27.6 dBm
     - 3.6 dB
     - 3.9 dB
   * - slow_hot
     - -14.0 dBm
     - -23.1 dBm
     - -25.0 dBm
     - 9.1 dB
     - 6.9 dB

With the detector attached, high-gain NF at tt is 1.398 dB on the extracted
core against 1.376 dB before the step (noise bench, same run), so the step
costs 0.022 dB of the 0.1 dB it may.

Operation at tt
~~~~~~~~~~~~~~~

From the ``signoff run signoff/fulnar.toml`` of the gain step's commit, at
tt, on the extracted core with fulnar_step as its schematic. The rows at
every corner are in the README's table and signoff/pending:

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - at tt
   * - sparam, gain_lo = 1
     - S21, S11, S22, K, abs(Delta)
     - 3.50 dB, -16.37 dB, -19.82 dB, 508, 0.971
   * - step
     - high-gain less low-gain S21
     - 14.76 dB
   * - noise, gain_lo = 1
     - NF
     - 5.39 dB
   * - twotone, gain_lo = 1, -20 dBm a tone
     - IIP3
     - -5.72 dBm (stretch row unmet)
   * - blocker
     - wanted gain change, Vce peak
     - +1.43 dB (row unmet), 1.22 V
   * - overload
     - trip, toggles, release error, Vce peak
     - -19.0 dBm of the ramp, 0, +0.01 clocks, 1.58 V
   * - modechange, no blocker and blocker
     - settling, Vce peak
     - 0.06 and 0.05 us, 1.38 and 1.55 V
   * - function
     - overload trips on the -30 dBm tone
     - 0

Under the blocker in low gain the wanted tone's gain rises 1.43 dB. Q1's mean
current goes from 4.0 to 11.7 mA as the blocker rectifies in its base-emitter
junction, which Rb (2.6 kohm) degenerates only weakly, and the steered share
stays at 0.83. The fix is a stiffer DC degeneration of Q1's bias feed in the
core, which the mirror loop's margin limits today (Mirror loop), so the row
stays pending until the core is redrawn.

The package deck holds the supply leads within the rows (K at least 19, S21
within 0.34 dB and the step within 0.07 dB of the ideal supply at tt). A 0.3 nH
ground lead does not: K falls to 0.17 and S21 moves by up to 4.4 dB. This lead
is shared by the input loop (source, Lg, Q1, Le) and the output loop (load and
supply return), so it feeds the output back to the input. It needs a ground of
the input stage's own, an architecture change for the next review.

Runs outside CI
~~~~~~~~~~~~~~~

- The MOS sf crossing (slow NMOS, fast PMOS, vdd_lv 1.08 V, vcc 2.1 V,
  -40 C, fast HBTs and passives): the mode-change deck without the blocker,
  at a corner of a scratch configuration and with the detector's first cut,
  settles in 0.06 us both ways, with 19.71 dB in high gain,
  4.78 dB in low gain and a Vce peak of 1.47 V. The level shifter alone, in a
  scratch deck with 3 pF and 0.3 pF on its outputs, switches in 4.1 to
  10.0 ns there.
- Power-up with gain_lo open on the final circuit (Rb at 14 kohm, Roffset in
  the detector): `signoff sim signoff/fulnar.toml function --corner tt --at
  request_ohm=1e12` (extracted core) comes up in high gain, 18.22 dB,
  9.04 mW, no overload trip, with the bias settled in 0.56 us.
- The MOS sf crossing on the final circuit (`signoff sim
  benches/crossings.toml modechange --corner mos_sf_cold --at blocker=0`
  and `blocker=1`, slow NMOS, fast PMOS, vdd_lv 1.08 V, vcc 2.1 V, -40 C,
  fast HBTs and passives, extracted core): the mode change settles in
  0.06 us both ways, with 19.81 dB in high gain and 4.97 dB in low gain and
  a Vce peak of 1.265 V. With the blocker it settles in 0.05 us and Q2
  peaks at 1.587 V. The same run read 1.608 V with Rb at 14 kohm before
  Roffset, the detector's selft=0 and the 40 ps tmax, and 1.606 V with Rb at
  12 kohm. The crossing is outside the sign-off corners.
- The records below are of the first cut.
- Power-up with gain_lo open: the function deck with gain_lo's drive removed,
  at tt with the detector's first cut, comes up in high gain (18.23 dB, 8.72 mW, no overload trip). The
  level shifter alone came up in high gain (lo_hv below 5 mV) at tt and at
  the sf crossing with vdd_lv at 0, with lo open and vdd_lv ramped with vcc,
  and with lo open and vdd_lv up 200 ns before vcc. Ten mismatch samples at
  sf with vdd_lv at 0 gave 4.3 to 4.4 mV.

Gain-step controller
~~~~~~~~~~~~~~~~~~~~

The controller (rtl/fulnar_ctrl.sv) turns the gain request and the detector's
overload flag into the level shifter's input lo. It runs on vdd_lv and the
radio's reference clock. The flag reaches lo and overload through gates only,
and a flop with an asynchronous set (catch) keeps low gain once the flag has
fallen. The release is counted on the clock after a two-flop synchroniser.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - gain_lo
     - input
     - 1 asks for low gain, needs no clock. The pin's weak pull-down makes an open pin high gain
   * - flag
     - input
     - the detector's overload flag on vdd_lv levels, asynchronous to clk
   * - clk
     - input
     - the radio's reference clock, 16 to 40 MHz (32 MHz nominal)
   * - rst_n
     - input
     - asserted low, clears the hold and the counter at once
   * - hold_sel[1:0]
     - input
     - hold of 32, 128, 512 or 2048 clocks (1, 4, 16 or 64 us at 32 MHz)
   * - lo
     - output
     - gain_lo or overload, drives the level shifter
   * - overload
     - output
     - high while the protection holds low gain

Normal operation
^^^^^^^^^^^^^^^^

- lo = gain_lo | overload, and overload = flag | catch | held.
- A rising flag sets catch and stretch through their asynchronous sets, with
  no clock edge. Stretch holds the flag until the next rising clock edge and
  feeds the two-flop synchroniser (sync_1, sync_2).
- Each clock with sync_2 high loads the counter with the hold less three (29,
  125, 509 or 2045): two for the synchroniser's latency and one for the
  detector and level shifter after it. Otherwise the counter counts down to 0.
- held is a flop of its own, set while the next count is not 0, so that the
  outputs never see the counter's decode glitch.
- catch clears at a clock edge where the flag is low and the counter has at
  least three clocks to run. A flag that rises again near the end of a hold
  therefore keeps catch high across the two clocks that the synchroniser needs
  to restart the count, and overload has no gap.
- The release comes at the 32nd, 128th, 512th or 2048th rising edge after the
  flag falls, which is one clock short of the hold to the hold after the fall.
  A flag that rises again during the hold restarts the count from its own fall.

Reset and special cases
^^^^^^^^^^^^^^^^^^^^^^^

- rst_n low clears every flop at once. During reset overload equals the flag,
  so the amplifier is in low gain exactly while the flag is high, and lo is
  gain_lo otherwise.
- The set is gated by rst_n (set = flag & rst_n). Reset therefore wins, and a
  flag that is still high when reset ends sets catch at that moment, in
  simulation and in gates alike. Its hold is counted from the flag's fall.
- Without a clock, a tripped controller stays in low gain until the clock
  returns or rst_n is asserted.
- hold_sel is read at each restart. A change during a hold takes effect at the
  next flag, so it should be changed only while overload is low.
- The clock domain needs no reset synchroniser. At the end of reset every
  clocked flop holds 0 with 0 on its input, so an edge in the recovery window
  changes nothing, except sync_1 under a flag, which is a synchroniser stage
  anyway.
- A flag narrower than the first synchroniser flop's setup time can be missed
  by it. catch still holds low gain, and it feeds the synchroniser itself while
  the counter is idle (sync_in = stretch | catch & ~held & ~sync_1 & ~sync_2),
  so the hold starts one clock late and is never lost. RTL simulation has no
  setup time, so the bench cannot exercise this path.

Synthesis
~~~~~~~~~

``yosys -p "read_verilog -sv rtl/fulnar_ctrl.sv; synth -top fulnar_ctrl;
check -assert"`` passes with no latch and no combinational loop. The generic
netlist holds 14 $_DFF_PN0_ and 2 $_DFFSR_PPN_ (catch and stretch, which have
an asynchronous set and reset). Yosys warns "Complex async reset" for those two
because the set is a gate of flag and rst_n. read_slang refuses the same file
("multiple asynchronous loads unsupported"), so we use read_verilog -sv.
``verilator --lint-only -Wall`` is clean.

The kit's library has one flop with both an asynchronous set and reset,
sg13g2_sdfbbp_1 (a scan flop). Yosys's dfflibmap does not choose it and
emulates the two flops with latches. A techmap of $_DFFSR_PPN_ to
sg13g2_sdfbbp_1 with SCE tied low maps the controller with no latch
(14 sg13g2_dfrbpq_1, 2 sg13g2_sdfbbp_1, 1450 um2 of cells at typ 1.20 V 25 C).
The cell sets Q high when both SET_B and RESET_B are low, which cannot happen
here since the set is gated by rst_n. The flow script will need this map.

RTL bench
~~~~~~~~~

``python3 -m fulnar.rtlbench`` compiles rtl/tb/fulnar_ctrl_tb.sv with the
controller (iverilog -g2012 -Wall) and runs it in $SIGNOFF_DIR. The bench
checks the controller against a reference model, which counts rising clock
edges since the flag fell. It asks for low gain before the hold's edge count,
for high gain after one more edge, and takes either at the edge in between,
the specification's tolerance of one clock. The checks run 1 ps after every
change of an input or output and every clock edge. Any X or Z on lo or
overload after the first reset counts as an unknown output and as a failure.
The seed is fixed (20261).

.. list-table::
   :header-rows: 1

   * - case
     - what it drives
   * - reset_state
     - reset with gain_lo at 0 and at 1, outputs known and right
   * - flag_in_reset
     - flag high, then low, in reset; reset ends under the flag, which falls with the clock stopped
   * - attack_clock_stopped_0, _1
     - a 2 ns flag with the clock stopped low and high, 10 us with no clock, release after the clock returns
   * - hold_32, hold_128, hold_512, hold_2048
     - a flag of five clocks at each hold_sel, release time against the hold
   * - hold_32_short_flag, hold_2048_short_flag
     - a 2 ns flag between two clock edges
   * - hold_32_16mhz, hold_128_40mhz
     - the ends of the clock range
   * - retrigger
     - a flag halfway through the hold, and one a clock before the release
   * - reset_in_hold
     - rst_n in the hold with the clock running and stopped
   * - open_gain_lo
     - gain_lo left undriven on a pulldown, which reads 0 and gives high gain
   * - random
     - 40000 clocks of random flags, gain requests, resets, stopped clocks, hold selects and clock periods
   * - outside_cases
     - failures between the cases

Results of ``signoff sim`` of the rtl bench (RTL simulation in Icarus, no
corner bears on it, so every corner gives the same):

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - rtl_failures
     - 0
   * - rtl_unknown_outputs
     - 0
   * - rtl_cases
     - 17
   * - rtl_checks
     - 95191
   * - rtl_random_cycles
     - 40446

Release after the flag's fall in the same run, in clocks: 31.65, 127.65,
511.65 and 2047.65 for the five-clock flags (the flag falls 0.35 clock after an
edge) and 31.49 and 2047.49 for the 2 ns flags (``python3 -m fulnar.rtlbench``
after the release was moved one clock earlier, Design failures).

The planted fault tests/faults/ctrl_set_on_clock.patch takes the set at the
clock edge. The outputs still follow the flag, and flags that span an edge get
their hold. With it the bench gave rtl_failures = 13223 (both stopped-clock
attacks, both short flags, 16 MHz, retrigger, reset in the hold and random).

In ngspice
~~~~~~~~~~

spice/fulnar_ctrl.spice holds the controller for the mixed-signal decks as a
subcircuit (gain_lo flag clk rst_n hold_sel1 hold_sel0 lo overload vdd_lv vss).
d_cosim runs rtl/fulnar_ctrl_cosim.sv, which packs the ports into one input and
one output vector, compiled by ``make rtl`` into build/rtl (``make netlist``
makes it too). The model is found through $ROOT.

- The inputs pass adc_bridges with one threshold at half the logic supply
  ({vdd_lv}, the corner's parameter). Two thresholds would leave a band in which
  adc_bridge gives an unknown, and Icarus takes 0 to X and X to 1 each as a
  rising edge. With thresholds at 0.3 and 0.7 of vdd_lv every clock counted
  twice and the hold came out at half its length.
- The outputs are dac_bridges from 0 to {vdd_lv}, each behind 1 kohm for the
  output resistance of a logic cell. The pin's weak pull-down is the 220 kohm
  rhigh in fulnar_step.
- d_cosim adds a 1 ns output delay. Through signoff (``signoff sim`` of a
  short deck, fast_hot and slow_cold) the flag reached overload and lo in
  1.22 ns, the hold at hold_sel = 0 was 32.16 clocks, and lo and overload were
  at 1.08 V and 1.32 V in low gain.
- Only the transient runs the Verilog. In .op, .ac, sp and .noise the outputs
  stay at 0, so lo is 0 V (high gain) whatever gain_lo is, with no message.
  The small-signal decks must drive the level shifter's input from a source of
  the logic level behind 1 kohm in place of the controller.
- A deck holding d_cosim can run one analysis only. A second analysis in the
  same ngspice run prints "This VVP simulation has already run and can not be
  reused", and its outputs stay at 0 or ngspice hangs.
- A missing model is not an ngspice error. ngspice prints "Unable to open input
  file", runs on with the outputs at 0 and exits 0, or hangs in the transient
  (three runs of six here). A deck must therefore check that lo and overload
  move. ngspice also lower-cases the model's path, so the project's root must
  hold no capital letters.
- tests/test_ctrl_cosim.py runs tests/cases/ctrl_cosim.sp with hold_sel = 1
  (128 clocks, which a swapped select would make 512) and checks the attack,
  the hold within one clock and the gain request.

Found on the way
~~~~~~~~~~~~~~~~

- A copy whose catch clears at the first clock edge with the flag low, run
  through the bench, showed overload low one and two edges after a short flag
  (flag_in_reset, attack_clock_stopped_0 and others), before the synchronised
  hold came up. catch therefore waits for the counter.
- A first cut of the bench counted failures only inside cases. Failures in the
  picosecond between two cases made the total disagree with the cases' sum, so
  they are now a case of their own (outside_cases).
- The thresholds of the input bridges, above.

Two grounds and the switch-over
-------------------------------

The first cut's review found one ground lead common to the input and output
loops, a loose bias feed under the blocker, a dip of vb2 as S_on closes and a
detector whose ground was not mid's. This section records the fix of each.

Two grounds
~~~~~~~~~~~

- A second ground pin, vss_rf, on fulnar, fulnar_ac, fulnar_core and
  fulnar_step. It takes Le's lower end, the bottom plates of Cb2, Cb2d and
  Cvb2 and the detector's rectifier, replica and bias diodes. vss keeps the
  substrate and every other return. In the core's layout Cb2's bottom-plate
  bar is vss_rf with no substrate tie, and the divider's foot crosses it on
  Metal3 to the vss strip.
- The design assumes no lead on vss_rf, since Le is the whole degeneration.
  The package bench adds 0.1 nH to it and sweeps K and abs(Delta) from 0.1 to
  30 GHz. Above 10 GHz the lumped coils make those figures indicative.
- Three resonances above 10 GHz remained, each found with small-signal runs
  of the package bench (schematic and extracted core):

  - Low gain with 0.1 nH on vss_rf (K -28.7 near 13 GHz at tt, schematic
    core). The 1 nH steering lead resonates with Q2d's collector capacitance
    at 13.2 GHz, and Q2d is common-base with its bases returned through that
    lead. A snubber in fulnar_step, 100 ohm behind 1 pF from vcc_steer to vss,
    damps the tank with no DC drop.
  - High gain with 0.3 nH on vss (K 0.60 near 29 GHz, extracted core). Cdec
    and Cdamp join vcc and vss into one island that resonates on its two
    leads near 27 GHz, and the island's voltage reaches mid through Q1's
    collector-substrate capacitance. A tie of 10 ohm behind 2 pF from vss to
    vss_rf in fulnar_step damps it and the vss_rf lead's own resonance near
    36 GHz. At 2.44 GHz the tie is about 34 ohm, so the input loop keeps its
    own return.
  - High gain with both ground leads and a vcc lead (K 0.27 at slow_cold near
    30 GHz, extracted core only). The drawn capacitance of coll and rfout to
    vss closes a loop through Cb2's return on vss_rf's lead. A snubber in the
    core, 50 ohm (Rsn, rsil) behind 0.15 pF (Csn) from rfout to vss, lifts K
    to 1.60 or more at every corner and costs about 0.01 dB of S21.

- A planted fault puts Cb2's bottom plate on vss in the schematic and the
  layout alike. vss_rf_stability catches it (K -94.5 at fast_cold with Rb at
  14 kohm). Since Cvb2 went in, ground_stability no longer does (K 1.08 at
  fast_cold), which
  stands in signoff/pending. The design is not weakened to catch it.

A stiff bias feed
~~~~~~~~~~~~~~~~~

Under the -10 dBm blocker in low gain the blocker rectifies in Q1, and the
feed holds Q1's mean current, and with it the wanted gain, by its DC
impedance against r_pi1. We swept Rb on the extracted core (blocker bench,
Rref from the mirror's formula each time, `signoff sim signoff/fulnar.toml
blocker` at each corner):

.. list-table::
   :header-rows: 1

   * - Rb
     - fast_cold
     - fast_hot
     - tt
     - slow_cold
     - slow_hot
   * - 10 kohm
     - +0.99 dB
     - +0.98 dB
     - +0.32 dB
     - -0.27 dB
     - -0.42 dB
   * - 12 kohm
     - +0.85 dB
     - +0.77 dB
     - +0.10 dB
     - -0.51 dB
     - -0.60 dB
   * - 14 kohm
     - +0.74 dB
     - +0.62 dB
     - -0.06 dB
     - -0.68 dB
     - -0.72 dB

- With the final fulnar_step (the larger detector, Cvb2 and the snubbers) the
  sign-off run in CI read +1.012 dB at fast_cold and +1.010 dB at fast_hot
  with Rb at 12 kohm, just over the limit (see Design failures).
- Rb is 14 kohm (rppd, 0.5 by 27.0 um) and Rref 600 kohm (rppd, sixteen
  segments of 73.9 um, 1182 um in all, from the mirror's formula). The
  core grows 4.9 um downwards for them, to 71822 um2. An earlier drawn
  try with longer segments extracted each one 0.8 um short; the 73.9 um
  segments extract at their drawn length (LVS netlist of
  `signoff run signoff/fulnar_core.toml`).
- Blocker bench with Rb at 14 kohm on the final circuit (`signoff sim
  signoff/fulnar.toml blocker --corner C`, extracted core): +0.886 dB at
  fast_cold, +0.819 dB at fast_hot and -0.556 dB at slow_hot. tt and slow_cold
  are in the sign-off run's table.
- Cc, 0.15 pF across Rref, diode-connects Qref at the loop's crossing. With Rb
  at 12 kohm and no Cc the mirror loop keeps 47 degrees at fast_cold on the
  schematic core. With Cc it kept 99 to 106 degrees at every corner on the
  extracted core with Rb at 12 kohm, and 98.5 degrees at fast_cold with Rb at
  14 kohm (loop bench). This closes the ringing recorded under Mirror
  loop rang at power-up. 0.3 pF settled in 0.83 us at slow_cold on the
  schematic core, 0.15 pF in 0.57 us.
- Bias settling after the reference: 0.43 to 0.60 us on the extracted core
  with Rb at 12 kohm (function bench, worst at slow_cold). With 14 kohm it is
  0.56 us at tt and 0.67 us at slow_cold.
- Ic1 / Iref over 200 fixed-seed samples at tt (`make mismatch`, extracted
  core, Rb at 14 kohm): mean 40.37, sigma 1.6 percent, 38.52 to 42.72. It
  was 1.8 percent at 12 kohm and 4.0 percent at 2.6 kohm (Mismatch).
- The Rb feed's term is 3.2 percent of F - 1 at tt with Rb at 14 kohm (model
  bench), 3.7 percent at 12 kohm and 15 percent at 2.6 kohm. High-gain NF at tt fell from 1.400 to 1.244 dB (noise
  bench), before the larger detector.

A quiet switch-over
~~~~~~~~~~~~~~~~~~~

- vb2d's off level is 0.75 vcc, the divider's joint between its second and
  third units, so `tap` is now that joint.
- Cvb2, 15.4 pF from vb2 to vss_rf in fulnar_step beside S_on, supplies the
  charge that S_on and Q2d's base take as low gain comes on. With Rb at
  12 kohm the mode-change bench with the blocker peaked at 1.614 V at
  fast_cold (extracted core). Cvb2 brings it to 1.589 V. A smaller Cb2d
  (3.5 pF) changed the peak by 0.4 mV, and the same 15.4 pF in the core would
  act alike but needs a second array outside the drawn core's area.
- The set path from lo to S_on takes 0.8 ns at fast_cold (1.3 ns before),
  with S_on's drivers 2 to 2.5 times larger.
- Q2d's current in high gain, read on vcc_steer by the function bench
  (steer_idle_ua), is 1.6 to 3.7 uA over 200 samples at tt (Rb at 14 kohm).
  In the clean-clone sign-off run (function bench, extracted core) it is
  2.42 uA at tt, 0.35 uA at slow_cold,
  17.5 uA at slow_hot, 0.07 uA at fast_cold and 7.03 uA at fast_hot. At
  slow_hot that is about 0.4 percent of Ic1, which by its share of the
  current costs some 0.04 dB of gain (an estimate from the current, not a
  run). Its NF cost was not run apart from the step's, which nf_with_step
  holds at 1.264 dB at tt.
- The function bench reads its ibias-off state at 350 and 400 ns, 100 ns later
  than before, since vb2's 25 pF and mid's rise take that long at slow_cold.

The detector
~~~~~~~~~~~~

- Thirty-two npn13G2 Nx=1 a side, sense and replica, at about 47 uA a side,
  with their emitters on vss_rf. The ratio between the two groups has a
  2.5 percent sigma from the kit's mismatch.
- A 1.9 pF MIM from mid gives the rectifier 93 percent of mid's swing, about
  1.5 Vt at the set level at fast_cold. We added no gain before the
  rectifier.
- The replica's equal MIM hangs on mid through 2 kohm and 37 fF, so it follows
  mid's steps within about 0.3 ns and takes about a seventh of the carrier.
- PMOS mirrors 28 um by 1 um. The NMOS units set the clear at 1.375 and the set
  at 1.47 of the replica's current.
- A self-biased inverter with 100 kohm feedback holds the compare node near its
  threshold, so the mirrors see the same voltages in both states and the clear
  comes at the current balance.
- Roffset, 265 kohm from compare to vss, sinks about 4 uA there, so that the
  comparison resolves to no trip when both groups' currents collapse, as at
  the detector's start and at Q1's (see Design failures). Mnclear is
  6 percent narrower to keep the clear ratio.
- The detector's 72 HBTs run with selft=0. Each carries about 1.5 uA at
  1.2 V, under 4 uW at the set level, which the model's 11.4 K/mW for Nx=1
  turns into 0.05 K at most. It takes about a tenth off each transient run
  (172 s against 193 s for the detector bench at fast_cold, run side by side,
  levels within 0.011 dB).
- Two RC-delayed copies of the mode hold the compare node low for about 10 ns
  after each change of mode.
- The detector bench runs on Gear integration, since the trapezoidal rule
  stopped in two of twenty mismatch samples at fast_cold.
- Its tone rises at 0.15 dB/ns from -27 to -11 dBm and falls at that rate from
  -21.5 to -30 dBm, which holds the set, clear and 1.5 V levels at every corner
  (set -25.3 to -20.3 dBm, clear -27.5 to -23.0 dBm, 1.5 V from -22.5 to
  -13.0 dBm in the clean-clone sign-off run before Roffset). It crosses the
  rest at about 1 dB/ns, in 210 ns in all.

Figures
~~~~~~~

Every row at every corner is in the README's table, from the clean-clone
sign-off run (extracted core, fulnar_step as its schematic). The detector's
spread and its levels with the package's leads come from runs outside it, on
the final circuit:

- Over 200 fixed-seed mismatch samples at fast_cold (`make
  detector-mismatch`, extracted core) the detector holds both rows in every
  sample. The table gives mean, sigma and range in dBm, the margin in dB.

  ============================  ========  ======  ===================
  figure                        mean      sigma   range
  ============================  ========  ======  ===================
  set level                     -24.52    0.45    -25.80 to -23.33
  clear level                   -26.71    0.50    -28.02 to -25.38
  Q2 at 1.5 V                   -22.54    0.15    -22.91 to -22.17
  set margin                    1.98      0.50    0.42 to 3.63
  ============================  ========  ======  ===================

  No clear level falls below -30 dBm (lowest -28.02 dBm, 1.98 dB inside)
  and no set margin below 0 dB (least 0.42 dB, sample 85). The hysteresis
  stays between 1.96 and 2.47 dB. The sign-off run's 20 samples are the
  first 20 of these seeds.

- With the package's leads (`make detector-leads`: 1.5 nH on vcc, 1 nH on
  vcc_steer, 0.3 nH on vss and 0.1 nH on vss_rf, fast_cold, extracted core)
  the set level is -23.04 dBm, the clear level -25.33 dBm and Q2 reaches
  1.5 V at -20.94 dBm, a set margin of 2.10 dB. The leads raise all three
  levels by 1.3 to 1.5 dB together (-24.45, -26.62 and -22.48 dBm without
  them, a scratch run of the same circuit).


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

Output not matched at the fast corners
   S22 was -7.7 dB at fast_cold and fast_hot (-10.5 dB at tt; schematic,
   signoff run of the first landing), with Zout near 36 - j35 ohm. The output
   tank had been tuned for the gain peak, not for 50 ohm. We swept Lc, Rsh and
   Cout at the five corners (60 points, scratch runs of the sparam deck) and
   took Rsh = 242 ohm and Cout = 0.86 pF, which lower the match's Q. S22 is
   now -14.7 dB or better over the band at every corner and S21 about 1 dB
   lower.

Drawn rails detuned the input
   The extracted core put 77 fF between base and emit and 107 fF from base to
   gnd, which moved Ropt and Re(Zin). S11 reached -10.9 dB at slow_hot, missing
   the -12 dB stretch row (sparam bench on the extracted core). We cut Cex from
   0.11 pF to 40 fF, so that Cex and the rails together keep the sized 0.11 pF,
   raised Le from 0.33 to 0.37 nH and cut Lg from 5.4 to 5.3 nH (scratch sweep
   of the extracted sparam and noise decks). S11 is now -13.95 dB or better and
   NF improved by 0.03 to 0.05 dB.

Mirror loop rang at power-up
   On the extracted core the function bench failed at fast_cold, since the
   idle current still moved (4.575 then 4.464 mA, signoff run). A 3 us run
   showed ibias ringing with a period near 250 ns after the reference came
   on. Qref is diode connected through Rref, so ibias, Rref and Qref form a
   loop, and the spread capacitance of Rref (433 kohm in sixteen segments, the
   kit's model capacitance of each segment's ends and the wiring at each join)
   adds delay to it. The schematic's one 842 um device lumps that capacitance
   at its ends and settled cleanly, and the same schematic with Rref split
   into sixteen segments rang (scratch runs of the function deck at
   fast_cold). We cut Rb from 10 to 2.6 kohm, which lets Rref fall to
   120 kohm in four segments. The idle current now settles within 200 ns of
   the reference at every corner. NF rose by 0.11 to 0.18 dB and the sigma of
   Ic1 / Iref from 2.2 to 4.0 percent.

Two-tone probes lost under extraction
   The two-tone bench summed Q1's collector current over twelve device names,
   and the extracted netlist keeps no name for HBTs that share all their nets.
   The bench now reads Q2's collector current, which carries Q1's, from the
   one cascode device, whose name extraction keeps.

Model read 0.66 dB high
   The first model took gm = Ic / Vt and read rb + re from Re(h11 - h21 / gm).
   Q2 runs at 400 uA a stripe, where its gm is 0.62 of Ic / Vt, so its rb came
   out at 60 ohm and its term at 38 percent of F - 1 (13 percent in the
   contribution list). NF read 2.04 dB against 1.38 dB at tt (model bench,
   signoff sim at tt). The bench now takes gm, and with it n, from the
   imaginary parts of h11 and h21.

Model gain 1.5 dB low
   With gm fixed the model still read Q1's rb + re at 2.5 ohm and S21 at
   16.8 dB against 18.3 dB at tt. Cmu's current leads h21 in phase (Re h21 < 0
   at 2.44 GHz), and 107 fF of base wiring to ground and Cmu's current both
   bypass Le, while the stage's h-parameters with the emitter grounded count
   them as base-emitter current. The input's real part came out at 79 ohm
   against 47 ohm. The bench now measures y12 for Cmu, takes the base wiring
   off h11 and h21, and solves the stage with Le on three nodes. S21 then
   reads 0.27 dB high and NF 0.02 dB low at tt.

d_cosim silent in small-signal analyses
   A deck that holds the controller's d_cosim model runs under .op, .ac, sp
   and .noise with no message, but the controller's outputs stay at 0 there,
   so lo read 0 V (high gain) whatever gain_lo was (scratch decks of the
   controller alone). A second analysis in the same run reuses a finished
   Icarus simulation and leaves the outputs at 0 or hangs. The small-signal
   decks now hold fulnar_ac, the amplifier without its controller, and drive lo
   as the controller's output cell would. Every deck with the controller runs
   one transient only.

Ground lead with no effect
   The package deck's first run gave the same S21 and K to five digits with
   and without a 0.3 nH ground lead. ngspice joins every node named gnd to
   node 0, a subcircuit's gnd port included, so the ground lead was shorted. The
   ground net of the core, fulnar_step and the top level is now vss, and the
   lead then moves S21 by up to 4.4 dB (package bench at tt).

Probes of the new core ports
   With mid and vb2 made ports of the core, v(xdut.xcore.mid) no longer
   existed and the function bench stopped with "no such vector mid". A port
   takes the name of the net it is wired to, so the benches probe
   v(xdut.mid) and v(xdut.vb2).

PSP noise sources named twice
   The kit's HV PMOS writes two flicker sources under one name in the noise
   summary, and the noise post script refused the raw file. A device source
   that stands twice is now added as the root sum of squares of both; a total
   or a spectrum named twice is still refused.

Wanted gain under the blocker
   At tt the wanted tone's gain rose 1.42 dB under the -10 dBm blocker in low
   gain, against 1 dB. Q1's mean current rises from 4.0 to 11.7 mA by
   rectification. The split between Q2 and Q2d held (0.828 steered), so the
   step's base paths are not the cause. First attempt, recorded here: none in
   fulnar_step can reach Q1's bias. The row stays pending for the core.
   Rb of 12 kohm in the redrawn core meets it at every corner (A stiff bias
   feed).

Detector tripped at power-up and on its own offset
   In the power row's twenty mismatch samples at tt, sample 17 showed the
   overload output high during power-up, so the amplifier sat in low gain
   while ibias was off and mid still moved at the off reads, and the function
   post script refused the run. mid rises by 1.1 V during power-up and the
   coupling MIM pushed only the rectifying side. The replica's base now takes
   mid's slow movement through 100 kohm and an equal MIM. The next run put
   sample 8 in low gain for good (2.9 dB): with two instances a side the
   kit's area mismatch alone passed the set ratio. The groups are now eight
   a side, with the coupling MIM at 120 fF for their larger base capacitance.

Release one clock late
   The first overload run released high gain 1.01 clocks after the hold at tt
   (limit 1). The controller released at the 33rd edge after the flag fell,
   and the detector's clear (9 to 30 ns) and the level shifter come on top.
   The controller now loads one clock less, and the error is -0.07 to +0.04
   clocks at fast_cold, tt and slow_cold.

Reference model read the hold late
   With the earlier release the controller's bench failed three checks in
   its reset case: the case set hold_sel = 2 at once after the previous
   release, while the model was still inside its one-clock tolerance and took
   the new hold. The model now takes the hold when the count starts, as the
   controller does.

Level shifter counted edges twice
   With the controller's input bridges at 0.3 and 0.7 of vdd_lv, a slow
   clock edge passed through an unknown, which Icarus took as an edge of its
   own, and the hold came out at half length. One threshold at half vdd_lv
   fixed it.

Detector cleared slowly
   With 49 kohm base resistors the flag cleared 42 to 48 ns after the blocker
   ended. Under the blocker mid's DC falls by 0.26 V and recovers over 40 ns,
   and the base's high-pass passed that slope as a 15 to 40 mV rise. 10 kohm,
   and the removal of a 150 fF MIM on the bias node (17 ns), brought the clear
   to 9 to 30 ns. The first PMOS diodes (1 um by 2 um) passed only 13 uA at
   2 V and saturated the rectifier at 0.21 V, so they are 4 um by 0.8 um.

Package bench lost a pin
   After vss_rf was added the package deck's instance had one node fewer than
   fulnar_ac's pins, and ngspice stopped with "Too few parameters for
   subcircuit type fulnar_ac", so every package row read "not measured". The
   deck now gives vss_rf a lead of its own.

Ic1's final value read too early
   Reading Ic1's final value at the idle read alone counted a slow tail short.
   A 217 ns exponential that takes 1.0 us to settle read 0.89 us. The post now
   extrapolates the final value from three reads 100 ns apart (Aitken's
   method, exact for an exponential) where Ic1 still moves.

Detector groups of 32 set late
   Thirty-two instances a side with the first cut's filter moved the set level
   to -21.7 dBm at fast_cold, above Q2's 1.5 V level, because the larger PMOS
   gates and collector capacitance slowed the sense node. Shorter mirrors and
   lower set ratios brought it back to -23.95 dBm (schematic core).

Replica fed through 5 kohm
   The replica's base picked up 17 percent of mid's RF, since the low-pass into
   it works against the MIM in series with the base capacitance, not the MIM
   alone. 20 kohm fixed it.

Detector retriggered at release
   With groups of 32 a side, 800 fF coupling and the replica behind 20 kohm,
   the switch back to high gain at fast_cold kicked mid faster than the
   replica could follow, the flag rose again 1.4 ns after the release, and low
   gain came back for a second hold (overload bench, extracted core). The
   first cut's detector, with its emitters moved to vss_rf, releases cleanly
   (-0.08 clocks), so it stands until the detector is reworked with gain
   before the rectifier.

50 ohm in Q2d's collectors
   It damped the 13 GHz steering tank and met every package row, but it
   saturated Q2d under the -10 dBm blocker, and the wanted gain's change went
   from 1.29 to 9.47 dB at tt (schematic core). The AC-only snubber replaced
   it.

Steering snubber on vss_rf
   The steered RF current then loaded Le's return and cost 0.25 dB of
   low-gain S11 with 0.1 nH on vss_rf. It returns to vss.

A plain 10 to 15 ohm tie between the grounds
   It added resistance to Le's return at 2.44 GHz and cost 0.2 dB of low-gain
   S11 at fast_cold. 2 pF in series keeps the damping above 20 GHz and cuts
   the cost to about 0.08 dB.

Resistors in the cascode bases
   A series resistor with Cb2 or Cb2d, or in Q2's base, did not damp any of
   the three resonances. A resistor in a common-base device's base shows as
   inductance at its emitter.

Package rows tried on the extracted core before the output snubber
   The tie at 0.1 to 20 ohm, Cdamp or Cdec on vss_rf, a damped MIM from vcc to
   vss_rf, a damped shunt at the input and Cb2 at 25 pF left the case with
   both ground leads at 0.76 or less. A snubber at mid (50 ohm behind 0.2 pF
   to vss_rf) reached 0.60. The one at rfout reached 1.81 at tt.

Clear far below the set
   With a plain current comparator the sense copy PMOS went into triode
   while compare was high and the node slewed on about 1 uA, so the clear
   came 3 dB below the current balance (4.4 dB hysteresis at fast_cold). The
   feedback inverter brings the hysteresis to 2.0 dB.

Clamps on the compare node
   An NMOS clamp gated from replica_n and a PMOS clamp gated from sense_c did
   not conduct, and compare still reached 1.94 V. They were dropped for the
   feedback inverter.

False trips at mode changes
   Going into low gain vb2 dips 0.15 V and recovers over about 20 ns, and the
   replica's 0.3 ns lag puts the sense base 3 to 5 mV ahead, which tripped
   the flag. Going back, S_on's channel charge lifts vb2 by 90 mV and tripped
   it again. The blanking holds the compare node low for about 10 ns after
   each change.

PMOS diodes too narrow
   At 47 uA a 12 um by 2 um HV PMOS diode needed 1.29 V and left the
   rectifier 0.8 V of Vce. 28 um by 1 um needs 0.93 V.

Stiffer feed raised the mode-change peak
   With Rb at 12 kohm the mode-change peak with the blocker at fast_cold rose
   from 1.58 V (schematic core, Rb 2.6 kohm) to 1.614 V on the extracted core,
   at the instant S_on closes. Cvb2 brought it to 1.589 V, but vb2's 25 pF
   then left mid moving 6 mV between the function bench's off reads at
   slow_cold, and the post refused the run. The off reads moved 100 ns later.

Blocker gain over its limit with the final fulnar_step
   With Rb at 12 kohm the sign-off run read the wanted tone's gain change
   under the blocker at +1.012 dB at fast_cold and +1.010 dB at fast_hot,
   against 0.85 and 0.77 dB in the sweep before the larger detector, Cvb2 and
   the snubbers went in. The detector's 1.9 pF from mid and the charge that
   Cvb2 takes at each step add to the rectified shift of Q1's current. We took
   Rb to 14 kohm, the sweep's next step, and redrew Rref as sixteen 73.9 um
   segments. The worst is now +0.886 dB at fast_cold.

Sign-off run over its time
   The clean-clone CI run took 3101 s, against 30 minutes. Three benches held
   most of it. The function bench stepped at 25 ps through 1.5 us of
   power-up with no tone, the detector bench ramped over 440 ns on Gear, and
   its twenty-five runs came last, so that the run's tail used few cores.

   - The function bench now steps up to 1 ns, and at most 40 ps under the
     tone. At first it left the step under the tone to the integrator's
     error control (about 10 ps on the amplifier), but on the stand-in of
     the unit tests, which has little reactance there, the step reached 1 ns
     and the post refused the DFT. A source of breakpoints every 40 ps from
     the tone's start now holds the step. In scratch runs at tt every figure
     but the logic supply's idle current, 0.08 percent off, came out as with
     25 ps steps.
   - The detector's ramp keeps 0.15 dB/ns only where its levels lie and
     crosses the rest at about 1 dB/ns, first in 240 ns and now in 210 ns.
   - make test runs the unit tests and both sign-off configurations side by
     side.

   The next clean-clone run took 2256 s. The fulnar rows took 1978 s on the
   machine's eight cores and its faults 270 s, since each fault reruns its
   row's corners one after another and two of them rerun the package bench.
   Under a -10 dBm blocker every transient steps at about 6 ps at reltol
   1e-3, whatever its tmax: the mode-change run with the blocker takes 430 to
   540 s a corner, the overload run 260 to 310 s and the blocker run 160 to
   215 s. The low-gain two-tone run steps at about 2 ps under reltol 1e-5 (380
   to 540 s), and the detector's 25 runs took 4500 CPU seconds. We then took:

   - selft=0 on the detector's 72 HBTs, about a tenth off every transient run
     (The detector).
   - The detector's ramp down to 210 ns, 11 percent fewer points.
   - tmax of 200 ps in the overload bench and 40 ps in the mode-change bench,
     9 and 22 percent fewer points where tmax binds. At fast_cold the
     overload run read the same Vce peak and a release 0.009 clocks off, and
     the mode-change run's peak with the blocker moved by 1.1 mV (scratch
     runs, with selft=0).

   Tried and dropped: KLU, with which the detector run was still going at
   235 s against 185 s without it (stopped there); reltol
   1e-4 in the low-gain two-tone run and 1e-3 in the detector run, which both
   stopped on a timestep too small; 5 ps steps in the two-tone run, which
   moved the high-gain IIP3 by 0.05 dB and cut the low-gain run's points by
   only 2 percent; and the trapezoidal rule in the detector run, 12 percent
   faster but the cause of the two stopped samples below.

   The next clean-clone run took 1831 s, 31 s over. Its fulnar rows took
   1626 s, against 1584 s had their 12673 CPU seconds kept all eight cores
   busy, and its faults 195 s after them. The two faults that move Cb2's
   plate reran all 56 cases of the package deck at each corner, two corners
   at a time. The deck now takes its three sets of cases (the supply leads,
   the 0.3 nH vss lead and the 0.1 nH vss_rf lead) as three runs chosen by
   ground_case, so that each fault reruns only the 16 or 28 cases its row
   reads. At fast_cold the three runs read every package figure as the one
   run did, within 0.0001 dB (scratch `signoff sim` of the package bench,
   extracted core).
   The clean-clone run that followed took 1769 s, its fulnar rows 1656 s and
   its faults 105 s. A second one on the next commit, with the same figures,
   took 1648 s (1535 s and 104 s).

Overload flag at power-up
   The first clean-clone sign-off run with Rb at 14 kohm read one overload
   trip and 4.93 dB of gain at fast_cold in the function bench. The flag rose
   at 545 ns, as Q1's bias started, and with no clock the hold never ran out.
   The reference's 10 ns step takes ibias to 1.13 V before Qref catches it,
   Ic1 overshoots to 29 mA for about 50 ns (4.1 mA settled), mid falls by
   220 mV, and the detector's bias node sags by 78 mV as its MIMs follow mid.
   Both groups' currents collapse, and the comparator's 100 kohm feedback then
   holds compare at its threshold, where the flag chatters. The detector's
   own start after vcc does the same, hidden by the bench's reset. Three
   tries in scratch function runs (extracted core):

   - Cbias at 5 pF removed the trip at fast_cold, but the flag at the
     detector's own start then lasted until 520 ns at slow_cold, past the
     reset's release.
   - Cbias at 10 pF tripped at 426 ns at fast_cold.
   - Reset held until 1 us after the reference kept the hold clear, but the
     flag still reached lo and overload, which take it without the clock.

   The fix is Roffset, 265 kohm (rhigh) from compare to vss. It sinks about
   4 uA at the threshold, so a collapsed comparison resolves to no trip, and
   Mnclear is 6 percent narrower to keep the clear at 1.375 times the
   replica's current. With it the function bench reads no trip at tt,
   slow_cold and fast_cold, and the detector bench at fast_cold reads its set
   level 0.04 dB higher and its set margin 1.96 dB, against 2.00 dB without
   it (both with the detector's selft=0 and 210 ns ramp below). Cbias stays 1 pF. Ic1's
   overshoot at the reference's step remains, and no row reads it.

Detector run stopped in two samples
   On the extracted core two of twenty detector samples at fast_cold stopped
   with a timestep too small in Q1. Gear integration ran them, with the
   nominal levels within 0.05 dB of the trapezoidal run.

Detector clears in low gain
   At fast_cold a 2.44 GHz blocker ramped in over 100 ns and held at -24.8 or
   -24.4 dBm sets the detector, which clears 2.4 ns later in low gain with the
   blocker still there. High gain returns at the end of every hold, for 42 and
   15 ns, before the detector sets again (a scratch copy of the overload
   deck, extracted core). The detector bench reads its clear level in high gain with lo held
   low, and the overload bench's blocker is -10 dBm, so neither saw it. It is
   not fixed. The README and the datasheet state it beside the protection's
   rows.

Compression records fail above the set level
   make compression holds rst_n low, which clears the controller's hold, so lo
   follows the detector's flag alone. From -22 dBm the flag sets and clears
   within the run, the gain moves between the bench's two windows, and some
   runs stop on a timestep too small in Q2. The records are failed from
   -22 dBm at tt and -20 dBm at fast_hot and stand in signoff/pending.

Layout traps
   - Magic's device generator lost the first instance when no box was drawn,
     and does not put an array's lower-left corner at the box, so each device
     is moved into place after it is made.
   - Substrate contacts drawn with no diffusion around them broke Cnt.c and
     Cnt.g2, so pSD diffusion now surrounds them by 0.1 um.
   - A Metal5 bar that only touched the MIM arrays' tabs left a 0.3 um gap
     (M5.f), so the bar runs 0.3 um into the plates.
   - Magic's TopVia1 leaves too little TopMetal1 around the cut (TV1.d), so the
     via stack draws TopMetal1 0.5 um wider.
   - TopMetal1 bars at an array's edge stood 1.1 um from the plates (TM1.b), so
     they stand 0.6 um further out with short straps.
   - The generator rounds 26.665 um to 26.67 um, which left 5 nm slivers, so
     the units are 26.67 um.



Flow notes
----------

- xschem writes a symbol's parameters on the .subckt line only when the cell is
  netlisted as a child, so xschem/netlist.sh netlists each leaf through a
  one-instance parent.
- The kit's xschemrc fails when PDK names another kit, so netlist.sh sets
  PDK=ihp-sg13g2.
- The npn13G2 self-heating network can send Newton to a NaN temperature at
  85 C. ngspice recovers by gmin stepping, and the sizing bench sets a nodeset
  on the thermal nodes. The model bench sets one too, which is enough at 27 C
  and -40 C. At 85 C ngspice still steps gmin, so the bench accepts exactly
  those log lines and checks that the cut stage's Ic1 and the amplifier's Ic2
  agree within 2 percent.
- The core's npn13G2 cells come from the kit's KLayout PCell
  (layout/npn13g2.py) and are read into Magic with ``gds readonly true``.
  layout/extblock.py adds the EXTBlock layer over each rppd after Magic writes
  the GDS.
- ``signoff`` labels every row of signoff/fulnar.toml "schematic" in its
  table, because the coils have no layout. The run folders' cells.spice holds
  the extracted core (its 151 wiring capacitors and renamed devices).

Not run yet
-----------

- Compression and intermodulation at slow_cold, slow_hot and fast_cold.
- The single-tone input at which Q2's Vce peak reaches 1.6 V at slow_cold, slow_hot
  and fast_hot (tt and fast_cold were run).
- Mismatch of the core's own mirror row (signoff/fulnar_core.toml), which runs
  at the five corners without samples.
- The gain step's rows with mismatch, except the function bench's twenty
  samples at tt, its 200 of `make mismatch`, and the detector bench's twenty
  at fast_cold and 200 of `make detector-mismatch`.
- The detector bench with the package's leads at corners other than
  fast_cold.
- The gain step at the crossings other than mos_sf_cold.
- The detector bench at slow_cold, slow_hot and fast_hot outside the sign-off
  run.
- A blocker held near the set level at corners other than fast_cold, and a
  blocker switched on in 1 ns at corners other than tt and fast_cold.
- The controller's flow script on the kit's OpenROAD flow.
- The detector's HBTs are probed in the blocker, overload and mode-change
  benches. The two-tone and function benches probe Q1, Q2, Q2d and Qref.
