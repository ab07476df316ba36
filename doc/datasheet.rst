=========================================================
fulnar, 2.4 GHz low-noise amplifier, datasheet
=========================================================

fulnar is a low-noise amplifier IP for the 2.40 to 2.48 GHz ISM band on IHP
SG13G2, for the first stage of a short-range receiver. It is a single-ended
npn13G2 cascode with inductive emitter degeneration, biased by an HBT mirror
from an external 100 uA reference, with an LC output tank matched to 50 ohm.
Both RF ports are DC blocked inside. It runs from 1.9 to 2.1 V over -40 to
85 C.

It has two modes. In high gain it is the low-noise amplifier. In low gain,
asked for on gain_lo or taken by its own overload protection when a strong
blocker arrives, a steering cascode takes 5/6 of the input device's current
into vcc_steer and the gain falls by about 15 dB, while the input stays
matched and the current drawn stays the same.

We deliver a drawn core (cell fulnar_core), the gain step as a schematic
(cell fulnar_step, not drawn yet), the controller as SystemVerilog
(rtl/fulnar_ctrl.sv) and a top-level netlist (cell fulnar). The user supplies
three coils outside the core, whose values and loss are given under Operating
conditions. Every figure in this datasheet comes from a run of the core from
its extracted layout (capacitance only), fulnar_step as its schematic with
estimated wire loads and the three coils as lumped models, or from the model
where a table says so. Each table names its run.

Block diagram
-------------

.. code-block:: text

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

Lg, Le and Lc are the user's coils. The transistors, resistors and
capacitors of the amplifier form the core. The gain step, its base switches,
the supply damping, a snubber on vcc_steer, a tie between the two grounds,
the level shifter and the overload detector form fulnar_step. The controller
runs on vdd_lv.

- Q1 runs at 33 uA a stripe, where NFmin of npn13G2 at 2.44 GHz is lowest.
  Its 120 stripes with Cex give an optimum noise source of 50 ohm, and Le sets
  Re(Zin) to the same 50 ohm, so noise match and power match coincide.
- The mirror sets Ic1 at about 40 times the reference current. Rb (14 kohm)
  and Rref (600 kohm), with Cc across Rref, form a stiff bias feed that holds
  Q1's mean current when a blocker rectifies in Q1. Rref cancels the base
  current that the mirror diverts.
- The rsil divider puts the cascode's base at 0.875 vcc, and its tap at
  0.75 vcc is the off level of the steering cascode's base.
- Lc with Rsh and the series Cout match the collector to the 50 ohm load. A
  snubber (Rsn, Csn) from rfout to vss damps the output above 20 GHz.
- Rbl (100 kohm, mid to vss) holds Q1's Vce while the reference is off.

Pins
----

Top level, cell fulnar (spice/fulnar.spice):

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - rfin
     - input
     - RF input, 50 ohm. Reaches the core's in through Lg, DC blocked by Cin in
       the core.
   * - rfout
     - output
     - RF output, 50 ohm, DC blocked by Cout in the core
   * - vcc
     - supply
     - 1.9 to 2.1 V
   * - ibias
     - input
     - reference current, 100 uA into the pin
   * - vss
     - ground
     - substrate and every return but vss_rf's, on a lead of its own of at
       most 0.3 nH
   * - vss_rf
     - ground
     - return of Le, of the cascode bases' MIMs (Cb2, Cb2d) and of the
       detector, on a lead of its own of at most 0.1 nH beyond Le
   * - vcc_steer
     - supply
     - return of the steered current in low gain; at vcc on the board, on a lead of its own
   * - vdd_lv
     - supply
     - 1.08 to 1.32 V logic supply, leakage only
   * - gain_lo
     - input
     - CMOS on vdd_lv, 1 asks for low gain; a 220 kohm pull-down reads an open pin as high gain
   * - clk
     - input
     - the radio's reference clock, 16 to 40 MHz, which counts the overload hold
   * - rst_n
     - input
     - clears the overload hold; hold it low at power-up until vdd_lv is up
   * - hold_sel1, hold_sel0
     - input
     - hold of 32, 128, 512 or 2048 clocks (1, 4, 16 or 64 us at 32 MHz)
   * - overload
     - output
     - high while the overload protection holds low gain

Core, cell fulnar_core, as drawn (layout/fulnar_core.tcl, labels read from the
built GDS). The cell spans x = -16 to 312 um and y = -94.94 to 124.03 um,
328 um by 219 um. The pins are listed in pad order, clockwise from the top
left corner. A position is the centre of the pin's label box.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - position (um)
     - edge
     - connect to
   * - vcc
     - TopMetal2
     - -13, 121
     - top left corner
     - supply, and one end of Lc
   * - rfout
     - Metal5
     - 152, 123
     - top
     - the receiver's 50 ohm load
   * - coll
     - TopMetal1
     - 169, 123
     - top
     - the other end of Lc
   * - vss_rf
     - Metal5
     - 245, 110.9
     - top right, over Cb2, 13 um inside the edge
     - Le's other end, on its own lead
   * - emit
     - Metal3
     - 311, 0
     - right
     - one end of Le, whose other end goes to vss_rf
   * - in
     - TopMetal1
     - 145.5, -89
     - bottom
     - one end of Lg, whose other end is rfin
   * - vss
     - Metal1
     - -12, -89
     - bottom left corner
     - ground, on its own lead
   * - ibias
     - Metal3
     - -15, -16.25
     - left
     - the 100 uA reference

mid (Metal4), vb2 (Metal3) and tap (Metal2, the divider's 0.75 vcc joint) are
pins of the core that the gain step (cell fulnar_step, in the top-level
netlist) connects to. The top cell also labels the inner nets base (Metal4)
and refe (Metal2) for probing. They are not pins and take no connection.

The ground pins are named vss and vss_rf, since ngspice ties every node named
gnd to node 0, and a package lead on a gnd pin would carry no current in
simulation.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - value
     - note
   * - supply vcc
     - 1.9 to 2.1 V
     - 2.0 V typical
   * - reference current
     - 100 uA into ibias
     - from a current source returned to vcc, as in the benches
   * - temperature
     - -40 to 85 C
     - 27 C typical
   * - source impedance at rfin
     - 50 ohm
     -
   * - load impedance at rfout
     - 50 ohm
     -
   * - supply ramp
     - 0 to vcc in 100 ns or slower
     - see Power-up
   * - lead on vss
     - at most 0.3 nH
     - see Ground leads
   * - lead on vss_rf, beyond Le
     - at most 0.1 nH
     - see Ground leads
   * - leads on vcc and vcc_steer
     - vcc 0.3 to 1.5 nH, vcc_steer 1 nH
     - the package bench's cases
   * - corners
     - tt, slow_cold, slow_hot, fast_cold, fast_hot
     - slow corners at 1.9 V take the kit's worst-case HBT, resistor and MIM
       models, fast corners at 2.1 V the best case

The coils are the user's. The figures hold for coils that match the lumped
model of xschem/coil.sch, an inductance in series with a constant resistance
that gives Q = 10 at 2.44 GHz.

.. list-table::
   :header-rows: 1

   * - coil
     - between
     - inductance (nH)
     - series resistance (ohm)
     - DC current
   * - Lg
     - rfin and in
     - 5.3
     - 8.13
     - none, Cin blocks it
   * - Le
     - emit and vss_rf
     - 0.37
     - 0.57
     - Q1's emitter current
   * - Lc
     - vcc and coll
     - 6.0
     - 9.20
     - the cascode's collector current

The coils' own capacitance and the wiring from the core's pins to the coils
are not in the simulated figures. Nor is a pad, its ESD protection or a bond
wire at rfin or rfout. The core's netlist holds no ESD protection.

Ground leads
~~~~~~~~~~~~

Each ground pin needs its own lead, and the rows hold with at most 0.1 nH on
vss_rf beyond Le and 0.3 nH on vss. These are the cases of the package
bench's rows, which the sign-off run reads at every corner with a vcc lead of
0.3 to 1.5 nH and a 1 nH vcc_steer lead, in both modes (Specification at
every corner, the rows headed package, 0.3 nH vss lead and 0.1 nH on
vss_rf).

A longer ground lead takes K below 1. The table comes from a scratch copy of
the package deck, outside the make targets, with 1 nH on vcc and on
vcc_steer and 0.1 ohm per nH on every lead, in both modes at the five
corners (extracted core, fulnar_step as its schematic, lumped coils). Each
figure is the worst over the corners and both modes.

.. list-table::
   :header-rows: 1

   * - lead on vss_rf beyond Le
     - lead on vss
     - least K, 0.1 to 10 GHz
     - worst S11, 2.40 to 2.48 GHz
     - least low-gain S21 at 2.44 GHz
   * - 0.1 nH
     - 0.3 nH
     - 2.54 at 10 GHz (fast_cold, high gain)
     - -9.47 dB (fast_cold, low gain)
     - 1.07 dB (slow_hot)
   * - 0.3 nH
     - 0.3 nH
     - 0.999 at 10 GHz (fast_cold, high gain)
     - -6.55 dB (fast_cold, low gain)
     - -0.36 dB (slow_hot)
   * - 0.5 nH
     - 0.3 nH
     - 0.077 at 10 GHz (slow_cold, low gain), 0.36 at 4.57 GHz (fast_cold,
       high gain)
     - -4.55 dB (fast_cold, low gain)
     - -1.72 dB (slow_hot)
   * - none
     - 1 nH
     - 0.62 at 0.55 GHz (fast_cold, high gain)
     - -10.75 dB (fast_cold, low gain)
     - 2.03 dB (slow_hot)

The ibias pin sits a little above one Vbe, 0.74 to 0.91 V above vss over the
corners (the table below), which sets the compliance that the reference
source needs. Its
voltage at each corner, with the supply current and the mirror ratio at the
same point:

.. include:: datasheet_tables.rst
   :start-after: .. part: operating-point
   :end-before: .. end: operating-point

Power-up
~~~~~~~~

The function bench ramps vcc, vcc_steer and vdd_lv from 0 to their values in
100 ns with the reference off and rst_n held low until 200 ns, then steps the
reference on in 10 ns, 300 ns after vcc is up. Every row of the table below
holds after that sequence. A supply that rises
much faster puts up to 2 V across the cascode for a few ns while vb2 catches
up (Design notes, Power-up). With vcc up and the reference off, every HBT's
Vce stays within the limit of the vce_dc row, which takes the higher of the
off and the on state (function bench, vce_off_max_v). Other sequences are not
simulated.

Supply current
--------------

The supply current includes the 100 uA reference when it is drawn from vcc.
Its spread comes mostly from the mirror's mismatch, which moves Ic1. The
power counts vcc, vcc_steer and vdd_lv. In high gain vcc_steer draws 0.07 uA
(fast_cold) to 17.5 uA (slow_hot), the off steering cascode's leakage, and
vdd_lv less than 0.01 uA (function bench of the sign-off run, every corner,
extracted core).

The 20 fixed-seed mismatch samples of the sign-off run's power row, at tt:

.. include:: datasheet_tables.rst
   :start-after: .. part: supply-current
   :end-before: .. end: supply-current

A larger set, from ``make mismatch`` (the function bench at tt, 2.0 V, with
200 fixed-seed mismatch samples, extracted core, lumped coils, fulnar_step as
its schematic; Design notes, Mismatch). It ran with the detector before
Roffset and without the detector HBTs' self-heating, neither of which touches
the core:

.. list-table::
   :header-rows: 1

   * - figure
     - mean
     - sigma
     - least
     - greatest
   * - supply power (mW)
     - 9.04
     - 0.13
     - 8.67
     - 9.53
   * - supply current (mA)
     - 4.52
     - 0.07
     - 4.34
     - 4.77
   * - Ic1 / Iref
     - 40.37
     - 0.65
     - 38.52
     - 42.72

The current is the power over 2.0 V. We expect 4.5 mA typical, and 4.3 to
4.7 mA (mean plus or minus three sigma) at tt.

Specification at every corner
-----------------------------

Every row of the specification, and the rows the project adds, at each
corner of the last sign-off run. The table is generated from the run's
spec/values.csv and report.json, and names the commit whose files the run
read. A blank corner is one where the row is not set. Its reason is in the
specification, for instance the supply power, which the specification sets
at the typical corner. A row over mismatch samples gives the least and the
greatest sample.

The view says what was simulated.

- extracted core, lumped coils: the core from its extracted layout,
  capacitance only, and the three coils as lumped models. signoff labels these
  rows "schematic" in its own table, because the coils have no layout.
- extracted: the core alone from its extracted layout (signoff/fulnar_core.toml).
- model: the Python model of NF and gain.

.. include:: datasheet_tables.rst
   :start-after: .. part: specification
   :end-before: .. end: specification

Curves
------

Each curve comes from a record in doc/data, which names its run, its commit
and its status. A failed record is drawn as far as it goes and marked failed.

.. include:: datasheet_tables.rst
   :start-after: .. part: curves
   :end-before: .. end: curves

Supply rejection is the ripple at rfout over the ripple at the vcc pin, with
vcc fed through 1 ohm. The supply damping in fulnar_step (40 pF behind 2 ohm)
loads the pin near the band, so that the pin's ripple lies 2.5 to 3.0 dB
below the source's at 2.44 GHz. Referred to the source behind the 1 ohm, the
ripple at rfout reads -7.4 to -8.1 dB there (a scratch copy of the psrr deck
at the five corners, extracted core, outside the make targets).

Large signals
~~~~~~~~~~~~~

The compression records (``make compression``, tt and fast_hot, extracted
core, lumped coils) drive one
2.44 GHz tone with rst_n held low. Reset clears the controller's hold, so lo
follows the detector's flag alone in these runs. The amplifier stays in high
gain up to -24 dBm at tt and -22 dBm at fast_hot. Its gain falls from
18.31 dB at -40 dBm to 17.97 dB at -24 dBm at tt, and from 17.79 to 17.40 dB
at -22 dBm at fast_hot, so high gain's input P1dB lies above the detector's
set level. From -22 dBm at tt and -20 dBm at fast_hot the detector sets,
clears in low gain and sets again. The gain then moves between the bench's two
windows (12.61 and 13.74 dB at -22 dBm, tt), or the run stops on a timestep
too small in Q2. Both records are failed from there and give no compression
point, since the gain crosses its 1 dB and 3 dB levels across failed runs.
The runs above that whose two windows agree read low gain, 5.3 dB at -16 dBm
and 0.9 dB at -8 dBm at fast_hot. In operation the controller's hold keeps
low gain for the hold time (Gain step and overload protection). A compression
bench for that case is not built yet (signoff/pending).

The intermodulation records (``make intermod``, extracted core, lumped coils)
fit their lines from -45 to -39 dBm a tone, with
IIP3 -7.78 dBm at tt and -7.93 dBm at fast_hot. From -28 dBm a tone at tt and
-27 dBm at fast_hot the runs read 2 dB less gain and far stronger products,
which we take for the detector setting on the two tones' combined peak. The
runs do not record the flag.

The specification's Vce row is judged in the two-tone test at -35 dBm per
tone, where no HBT's Vce passes 1.31 V. For a blocker that arrives over
100 ns or longer the protection takes low gain before any HBT reaches 1.6 V.
The gain step's rows give the highest Vce of any HBT as a -10 dBm blocker
ramps in (1.53 V at fast_cold) and under it in low gain (1.41 V at
fast_cold), from the sign-off run on the extracted core. Blockers above
-10 dBm were not run.

Gain step and overload protection
---------------------------------

In low gain a steering cascode, five times Q2's area, takes 5/6 of Q1's
current into vcc_steer, and the gain falls by about 15 dB. The input match and
the current drawn stay as in high gain. gain_lo asks for low gain, and the
overload detector takes it at once when a blocker passes its set level, which
lies between a -30 dBm wanted tone (never a trip) and the level at which Q2
would reach 1.5 V. The controller releases it one hold time after the blocker
has gone, counted on clk. Without a clock a tripped amplifier stays in low
gain.

Every row of the gain step is in the table under Specification at every
corner, from the sign-off run. All are met at every corner but the low-gain
IIP3, a stretch row that gates nothing.

The protection's rows are read under these conditions, and hold only there:

- The detector's clear level is read in high gain with lo held low.
- The toggle row counts changes of gain while a -10 dBm blocker lasts.
- Vce as a blocker arrives in high gain is read on a -10 dBm blocker ramped
  in over 100 ns.

Two cases outside them fail:

- In low gain the detector clears at a higher level than in high gain, at
  fast_cold above the blocker that tripped it. A blocker held near the set
  level then returns high gain for a moment at the end of every hold, before
  the protection trips again. At fast_cold a 2.44 GHz blocker ramped in over
  100 ns and held at -24.8 or -24.4 dBm sets the detector at 151 and 147 ns.
  The detector clears 2.4 ns later in low gain with the blocker still there,
  high gain returns at the end of the hold, and the detector sets again 42
  and 15 ns after that, once every hold for as long as the blocker lasts (a scratch copy of the overload deck, 32 MHz clock, 32-clock hold,
  extracted core, outside the make targets). The other corners were not run with a held
  blocker.
- A blocker switched on much faster than 100 ns takes Q2 past 1.6 V before the
  protection acts. A -10 dBm blocker at 2.40 GHz switched on in 1 ns takes Q2
  to 2.49 V at fast_cold and 2.11 V at tt. Q2 stays above 1.6 V for 4.2 ns at
  fast_cold and 4.6 ns at tt, and the overload output rises 3.9 to 4.4 ns
  after the blocker starts (a scratch copy of the overload deck, extracted
  core, outside the make targets).

Hold rst_n low until vdd_lv is up. With rst_n high and vdd_lv up the
controller's flops start unknown in simulation, and a real controller starts
in either state.

The package's leads and the ground leads that the rows hold with are under
Operating conditions, Ground leads.

Model against simulation
------------------------

The model of NF and gain beside ngspice at each corner, from the model bench
of the sign-off run. The ngspice figures come from the extracted core with
lumped coils.

.. include:: datasheet_tables.rst
   :start-after: .. part: model
   :end-before: .. end: model

Completeness
------------

.. include:: datasheet_tables.rst
   :start-after: .. part: open
   :end-before: .. end: open

This datasheet is made by ``make datasheet`` (python3 -m fulnar.datasheet),
which reads the sign-off runs under build/signoff and the records in
doc/data, and starts no simulation. It writes the pictures doc/datasheet_*.png
and the tables in doc/datasheet_tables.rst. The rest of this page is written
by hand.
