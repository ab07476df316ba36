Design review
=============

The plan was reviewed before any design work, by hand calculation from the
kit's model cards and the specification, with no circuit simulation except one
ngspice run on the resistor noise temperature (finding 9). Every finding below
was accepted and the plan carries its fix. A second reading of the plan found
two more cases (11 and 12), which were then checked by simulation here. A
review of the first landing, with the schematic's corner runs in hand, found
cases 13 to 18, and the first extraction case 19. Cases 20 to 22 are faults found
in the noise model's assumptions while it was built. A review of the gain-step
plan, by hand calculation against the design as built, found cases 23 to 27,
and the gain step's benches cases 28 to 30. A review of the gain step's first
cut, its waveforms and its benches found cases 31 to 38, and a reading of the
README and the datasheet against the circuit case 39.

No limit was eased for any fix.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A matched, inductively degenerated stage at the first plan's 0.3 S gives
       IIP3 of -17 to -20 dBm at tt and down to -24 dBm at fast_cold.
     - high
     - The plan added a 0.7 pF base-emitter cap_cmim (Cex) to bring C_in near
       1.6 pF. Finding 11 cut it to 0.11 pF. IIP3 is then -7.7 to -9.1 dBm
       over the corners, inside the limit (schematic, signoff run of
       fulnar).
     - twotone bench, rows iip3 at every corner (signoff configuration
       fulnar)
   * - 2
     - S21 computed 12 dB low in the plan. At -30 dBm per tone the collector
       swing takes Vce2 to about 1.9 V at fast_cold.
     - high
     - About 120 ohm at coll, vb2 at 0.88 vcc, two-tone test at -35 dBm per
       tone.
     - twotone bench, row vce_peak, and its per-tone collector current
       (ic_tone1_ma, ic_tone2_ma)
   * - 3
     - Ropt = 50 ohm at 110 uA a stripe needs 140 to 160 stripes and 30 to 35 mW.
     - high
     - Q1 at about 33 uA a stripe, where NFmin is still flat, with 120 stripes
       and 4 mA.
     - make sizing (NFmin, Ropt and stripes times Ropt against density)
   * - 4
     - At 41 stripes the reactance at the base, Lg loss, the Rb feed and base
       shot noise give NF of 3.5 to 3.6 dB at slow_hot.
     - high
     - The resize of finding 3, Rb of 10 kohm, Lg of 83 ohm reactance
       (5.4 nH).
     - noise bench at every corner, and its contribution list at slow_hot
       (design notes)
   * - 5
     - One Qref instance against four or five Q1 instances, with the kit's
       10 percent area mismatch each, puts about 38 percent of 20-sample seed
       sets over 12 mW.
     - high
     - Qref as three Nx=1 instances and Q1 as twelve Nx=10 instances, never m=.
     - row power, 20 mismatch samples
   * - 6
     - Base current taken from ibias and the Le model's resistance pull Ic1 low
       by 10 to 18 percent at slow_hot.
     - medium
     - Rref raised above N Rb for the diverted base current, Rqe = N times the
       Le model's resistance. See the design notes for the Rb feedback factor
       that the plan's formula missed.
     - function bench, figure ic1_over_iref at every corner
   * - 7
     - A log sweep has one point in 2.40 to 2.48 GHz, so the worst S11 in band
       is missed.
     - medium
     - S11 from a linear 2.40 to 2.48 GHz sweep in 5 MHz steps, edges included.
     - sparam bench; tests/test_sparam.py puts the peak at either edge in both
       orders
   * - 8
     - The function rows are read from power-up, but the plan started from the
       operating point, which reads the idle current early and low.
     - medium
     - The function bench ramps vcc and ibias from zero and fails unless two
       idle reads 50 ns apart agree within 0.5 percent.
     - function bench at every corner; tests/test_function.py
   * - 9
     - A resistor temp= parameter makes 317 K of noise in .noise, so NF reads
       0.2 dB low.
     - medium
     - Noiseless source and load, NF = 1 + inoise^2 / (4 k 290 K Rs).
     - tests/test_noise.py runs the noise bench on a matched 6.02 dB pad at
       -40, 27 and 85 C (5.33, 6.13 and 6.72 dB)
   * - 10
     - The base network's 35 ns time constant moves the bias during a two-tone
       window that starts at 50 ns.
     - low
     - Two-tone windows open after 200 ns from the operating point.
     - twotone bench, which fails when its two windows differ by more than
       0.2 dB
   * - 11
     - Cex adds 10.7 mS to the susceptance of Yopt, so the input stage's Ropt
       cannot reach the 50 ohm that Le sets for Re(Zin).
     - medium
     - The case held: with 0.7 pF the stage's Ropt is 15.5 ohm (sizing
       bench). Cex is now 0.11 pF, which trims the 67 ohm Ropt of twelve
       Nx=10 instances to 50 ohm, with Le = 0.3 nH for Re(Zin) and
       Lg = 5.4 nH. We kept twelve instances, since a larger Q1 leaves
       33 uA a stripe or the current budget, and the small Cex gives the
       match with no shunt capacitor at rfin.
     - make sizing (stage Ropt and Xopt at the five corners and against Cex),
       noise bench
   * - 12
     - With vcc up and ibias off, Q1 is off, Q2 leaks and mid rises towards
       vb2, which puts about 1.76 V across Q1 at fast_hot.
     - high
     - The case held: without a bleed Vce1 passes 1.58 V at fast_hot and is
       still rising after 20 us. A 100 kohm rppd bleed (Rbl) from mid to gnd
       holds it at 1.26 V. The function bench reads every HBT's Vce with vcc
       up and ibias off, after it settles, and vce_dc_max_v takes the higher
       of that and the biased reading.
     - function bench, row vce_dc at every corner (vce_off_max_v)
   * - 13
     - S22 is -7.7 dB at fast_cold and fast_hot (-10.5 dB at tt), so the
       output is not matched to 50 ohm at the fast corners. Zout at 2.44 GHz
       was 36 - j35 ohm there.
     - medium
     - Rsh cut from 346 to 242 ohm, which lowers the Q of the output L match
       so that the MIM corners move it less, and Cout raised from 0.6 to
       0.86 pF. S22 is now at most -14.7 dB over 2.40 to 2.48 GHz at every
       corner. S21 fell by about 1 dB.
     - row s22 of signoff configuration fulnar (project row, at most -10 dB
       over the band, every corner)
   * - 14
     - The function bench's 10 ns vcc ramp puts 1.87 to 2.01 V across Q2 for
       6.5 to 9 ns at fast_hot, slow_cold and slow_hot. Cb2 holds vb2 low
       through the divider's 1.1 kohm, so Q2 is off with mid at ground.
     - low
     - The ramp now takes 100 ns, which a real supply does not beat, and Q2
       then peaks at 1.18 V. The off phase grew by 100 ns so that the
       ibias-off state still settles at slow_hot.
     - function bench; scratch runs of its deck at the three corners with
       both ramps (design notes)
   * - 15
     - At 85 C the HBT self-heating network logs "The temperature limiting
       function received NaN" while sparam, noise and twotone find their
       operating point, which could leave them at a wrong bias.
     - low
     - None needed. The operating point of the noise deck equals the settled
       power-up transient of the function bench within 0.1 mV on mid, ibias
       and coll at slow_hot and fast_hot.
     - scratch .op runs of the noise deck against the function bench at both
       85 C corners (design notes)
   * - 16
     - The two-tone bench reads Q1's collector current from twelve device
       names, and an extracted netlist keeps no name for HBTs that share all
       their nets, so the figure would be lost under the layout.
     - medium
     - The bench reads Q2's collector current, which carries Q1's, from the
       one cascode device, whose name extraction keeps. A missing vector is
       an ngspice error, which voids the run.
     - twotone bench on the extracted core (signoff configuration fulnar)
   * - 17
     - Rollett K above 1 alone does not prove unconditional stability, which
       needs abs(Delta) below 1 as well.
     - medium
     - The sparam bench prints the largest abs(Delta) from 0.1 to 10 GHz.
     - row delta of signoff configuration fulnar (project row, below 1 at
       every corner); tests/test_sparam.py
   * - 18
     - A corner crossing (fast and hot at 1.9 V, slow and hot at 2.1 V,
       HBTs against passives in both directions at both temperature ends)
       could be worse than every configured corner.
     - medium
     - The case held but binds no row. HBTs slow with passives fast at 85 C
       gives the least S21 (16.0 dB) and gain (15.9 dB), HBTs fast with
       passives slow at 85 C the least IIP3 (-7.4 dBm), each a little worse
       than every configured corner and far inside its limit. We keep the
       five corners.
     - make crossings (design notes, extracted core)
   * - 19
     - On the extracted core the mirror loop (ibias, Rref, Qref) rings for
       about 500 ns after the reference comes on at fast_cold, so the idle
       current still moves when the function bench reads it. The 433 kohm
       Rref drawn in sixteen segments spreads its capacitance along the loop.
     - high
     - Rb cut from 10 to 2.6 kohm, so that Rref falls to 120 kohm in four
       segments. This changes finding 4's Rb. NF rises by 0.11 to 0.18 dB and
       stays 1.6 dB inside the limit at slow_hot.
     - function bench at every corner on the extracted core, rows vce_dc and
       function (signoff configuration fulnar)
   * - 20
     - The model takes gm = Ic / Vt. Q2 at 400 uA a stripe has a gm of 0.62
       Ic / Vt, so rb + re read from Re(h11 - h21 / gm) comes out at 60 ohm
       and the model's NF 0.66 dB above ngspice at tt, past the 0.5 dB row.
     - high
     - gm, and the n of the NFmin equation with it, is taken from the
       imaginary parts of h11 and h21.
     - row model_nf (signoff configuration fulnar); tests/test_extract.py
   * - 21
     - The model takes the stage's h-parameters, measured with the emitter
       grounded, to hold with Le in the emitter. Cmu's current and 107 fF of
       base wiring to ground bypass Le, so the input's real part reads 79
       instead of 47 ohm and S21 1.5 dB low at tt.
     - medium
     - Cmu from y12, the base wiring taken off the h-parameters, and the stage
       solved with Le on three nodes.
     - model bench at every corner (design notes); tests/test_model.py
   * - 22
     - The model's Q2 term holds Q2's noise as one hybrid-pi voltage and
       current. At every corner it is 10 to 18 percent below the sum of Q2's
       sources in ngspice's contribution list.
     - low
     - None. It leaves the model 0.02 to 0.04 dB low, a tenth of the row.
     - row model_nf; noise contribution lists at each corner (design notes)
   * - 23
     - The steered current returns through vcc, which reaches rfout at -5 dB.
       A vcc lead near 0.44 nH resonates Cdec (9.6 pF) in band: in high gain
       S21 falls to 11.3 dB and S22 to -0.8 dB at tt with a 0.5 and a 0.44 nH
       lead, and the step would fall to a few dB.
     - high
     - Q2d returns on its own pin, vcc_steer, and fulnar_step damps the
       supply with 40 pF behind 2 ohm. K stays above 19 and S21 within
       0.34 dB of the ideal supply at tt.
     - package bench, rows package_stability, package_delta, package_s21
       and package_step (signoff configuration fulnar)
   * - 24
     - A blocker always reaches the amplifier in high gain first, and Q2
       passes 1.6 V from about -16 dBm at tt and -20 dBm at fast_cold.
     - high
     - An overload detector on mid sets low gain through gates in the
       controller and releases it one hold after the flag clears.
     - overload bench, rows overload_vce, overload_toggles and
       overload_release; function bench, row no_false_trip
   * - 25
     - A 1 kohm S_on drops Q2d's base current and cuts its share of Ic1, so the
       wanted tone's gain rises 2.6 dB when a blocker arrives at slow_hot.
     - high
     - S_on of 320 um, 40 ohm at slow_hot, and 5.4 pF beside Q2d's base.
       The split under the blocker stays at 0.83 (blocker bench at tt).
     - blocker bench, rows blocker_gain and blocker_vce. The gain row
       misses at tt for another cause (case 29).
   * - 26
     - n = 7 gives an 18.1 dB step and leaves low-gain S21 below 0 dB at
       slow_hot and at the slow HBT, fast passive crossing.
     - medium
     - n = 5, a 15.6 dB step by area: 14.8 dB and 3.5 dB of low-gain S21 at
       tt.
     - step and sparam benches, rows step and low_gain_s21
   * - 27
     - With 1.08 V of gate drive against 2.1 V on the cross-coupled PMOS,
       cold, with slow NMOS and fast PMOS, a latch sized at slow_cold can stay
       stuck. An open gain_lo or a missing vdd_lv leaves the gain random.
     - high
     - vdd_lv runs against vcc in the corners, the latch's NMOS outrun its
       long PMOS at the sf crossing, two MIMs skew it to high gain, and
       gain_lo has a 220 kohm pull-down.
     - mode-change bench at every corner, and outside CI at the MOS sf
       crossing and a power-up with gain_lo open (design notes, Gain step)
   * - 28
     - The bias mirror's loop (ibias, Rref, Qref) rang at power-up on the
       extracted core with Rb at 10 kohm, and its stability was shown only by a
       settling transient.
     - medium
     - Rb at 2.6 kohm (case 19). A loop-gain bench with voltage and current
       injection at the Qref collectors measures a margin of 50.8 to 79.7
       degrees. Rb could grow to 3.4 kohm at 45 degrees.
     - loop bench, row mirror_loop_margin at every corner
   * - 29
     - Under a -10 dBm blocker in low gain, Q1's mean current rises from 4.0
       to 11.7 mA by rectification, and the wanted tone's gain by 1.42 dB at
       tt.
     - high
     - None yet: it needs a stiffer DC degeneration of Q1's bias in the core,
       which case 28 limits. Pending until the core is redrawn.
     - blocker bench, row blocker_gain (pending)
   * - 30
     - A 0.3 nH ground lead is common to the input and output loops. With a
       vcc lead K falls to 0.17 and S21 moves by 4.4 dB at tt.
     - high
     - None yet: it needs a ground of the input stage's own. Pending for the
       next review of the architecture.
     - package bench, rows ground_stability, ground_delta, ground_s21 and
       ground_step (pending)
   * - 31
     - One ground pin carries the input loop and the output loop. 0.3 nH on it
       takes K to 0.18 at tt and -0.24 at fast_cold, and Cb2 and Cb2d, the
       common-base devices' bases, return through the same lead.
     - high
     - A second ground pin, vss_rf, for Le and the bottom plates of Cb2 and
       Cb2d, drawn in the core with no substrate tie, then a tie of 10 ohm
       behind 2 pF from vss to vss_rf for the supply island's resonance near
       27 GHz (design notes, Two grounds).
     - package bench, rows ground_stability, ground_delta, ground_s21,
       ground_step
   * - 32
     - Low gain oscillates above the 10 GHz window with a ground lead (K -79
       at 12.9 GHz at tt).
     - high
     - vss_rf as in case 31, and the package rows sweep 0.1 to 30 GHz. A
       snubber from vcc_steer to vss damps the steering lead's tank near
       13 GHz, and one from rfout to vss in the core the loop through Cb2's
       return with both ground leads.
     - package bench, rows vss_rf_stability, vss_rf_delta, vss_rf_s21,
       vss_rf_s11
   * - 33
     - A -10 dBm blocker raises Q1's mean current 2.9 times and the wanted
       gain up to 1.93 dB in low gain.
     - high
     - Rb of 14 kohm from a blocker sweep on the extracted core, Rref of
       600 kohm and 0.15 pF across Rref, drawn. 12 kohm held the sweep but
       read 1.01 dB with the final fulnar_step.
     - blocker bench, row blocker_gain; loop bench, row mirror_loop_margin;
       function bench, row bias_settle
   * - 34
     - S_on's closing shares Cb2d's charge with Cb2 and pulls vb2 down in high
       gain, so Q2 reaches 1.66 to 1.69 V at fast_cold.
     - high
     - vb2d's off level moved to the divider's 0.75 vcc tap, Cvb2 (15.4 pF)
       on vb2 beside S_on, and a set path of 0.8 ns from lo to S_on.
     - overload and mode-change benches, rows overload_vce and mode_vce
   * - 35
     - The detector's rectifier returns to vss while mid's RF reference is
       vss_rf, so the leads' voltages enter its input.
     - medium
     - The rectifier, the replica and the bias diodes return to vss_rf.
     - detector bench, rows detector_clear and detector_set_margin
   * - 36
     - The detector sets where its rectifier is flat, about one Vt, so an
       offset of 15 percent moves the set level by 4 dB.
     - high
     - Groups of 32 a side at about 1.5 Vt of swing with a 1.9 pF coupling
       MIM, a feedback comparator and blanking after each mode change. The
       groups' ratio has a 2.5 percent sigma.
     - detector bench, rows detector_clear_mismatch and
       detector_set_margin_mismatch
   * - 37
     - make typical stopped at the first bench with a missed row and printed
       no table.
     - medium
     - fulnar/typical.py runs every bench, prints the whole table with misses
       marked, and fails only where a bench cannot run.
     - tests/test_typical.py
   * - 38
     - A mutation run on the gain step's post scripts caught 15 of 48 slips.
     - medium
     - Known-answer tests for each survivor, each checked here against a
       copy with the slip planted.
     - tests/test_overload.py, test_blocker.py, test_modechange.py,
       test_probes.py, test_step.py, test_loopgain.py, test_loopbench.py,
       test_rtlbench.py, test_package.py
   * - 39
     - The datasheet described an older circuit, and no document gave the
       ground leads or the protection's test conditions under which the rows
       hold.
     - medium
     - Datasheet regenerated from the current runs. Ground leads and the
       protection's failing cases stated beside the rows.
     - make datasheet, outside CI. No check reads the text.
