Design review
=============

The plan of icefall-step was reviewed before any circuit was drawn. Reviewers who
had no part in it worked concrete cases through it by reading and by small Python
models of the IFLF state equations and of the tanh doublet. A second reading of the
plan against the specification added case S1. Each finding below has a run or a
test that covers it. Figures name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 26 16 16

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Status
   * - R1
     - The 1 pF load and the gates of three stages sit on the output node alone,
       so T1 grows while T2 and T3 stay put. With legs set for 20 pF the slope
       leaves the band at slow_cold.
     - high
     - Each node's gm is set for its whole capacitance. The capacitance bench
       measures every node in the schematic and the design script takes those
       values. The untrimmed cutoff is centred near 108 Hz at typical.
     - capacitance bench, function_typical, slope at slow_cold
     - Fixed. Slope and function_typical are met in the last whole run.
   * - R2
     - NMOS input pairs with gates and drains at vcm run at Vds = Vgs, about 1 UT
       at fast_hot, so INT3 becomes lossy.
     - high
     - PMOS input pairs with their wells on vdd, NMOS loads under CMFB,
       vcm 0.55 V. The headroom bench prints the smallest saturation margin.
     - passband and slope at fast_hot, headroom row
     - Fixed for the core. Passband and slope are met at fast_hot. The headroom row
       is missed in the bias bank and listed.
   * - R3
     - A series switch in each DAC leg leaks a large share of a unit at fast_hot,
       which shrinks the tuning range.
     - high
     - Current-steering DAC whose off switch sits at a negative Vgs, driven by
       four CMOS inverters.
     - code_range_low and code_range_high at fast_hot
     - Fixed for the range rows, which are met. An off switch still leaks 6.5% of a
       unit at fast_hot by gate tunnelling (bias block bench).
   * - R4
     - The reference and master diodes run at Vds = Vgs of 30 to 150 mV, so the
       mirror gain changes between the trim at 27 C and the test at 70 C.
     - high
     - See S1, which replaces the level-shifted diode of the plan.
     - cutoff at fast_hot, headroom row
     - The cutoff row is met at every corner in the last whole run (104.2 Hz at
       fast_hot). The drift from the trim point is still 6.2% at fast_hot and
       depends on mismatch (D8 below), so the bias redesign takes it up.
   * - R5
     - INT3's idle third stage with gates and tails on vss conducts into the most
       sensitive node, which adds noise and offset.
     - medium
     - The idle stage takes no bias current, its mirror sits on vdd and its gates
       on vcm, so its tails are off.
     - noise at fast_hot
     - Fixed. Noise is met at every corner.
   * - R6
     - A coarse bank unit cannot build the bias table. Rounding gives leg errors of
       up to 13%.
     - high
     - Each leg is one device whose finger count sets its ratio. The design script
       chooses the master finger count and the V3 scale so that every leg is
       within 1.3% and the rounding moves the cutoff least.
     - design script test of every leg, a test that the bias netlist has the
       script's counts, function_typical
     - Fixed. The worst leg is 1.08% off its ratio.
   * - R7
     - The bias table was computed for m = 4 while the cell has m = 5, so every gm
       is 13% low.
     - medium
     - m is 5. The finger counts use the gm per leg current that the gm_cell bench
       measures at typical.
     - gm_cell bench, function_typical
     - Fixed.
   * - R8
     - A planted fault of one INT2 leg one unit short moves no figure out of its
       limits, so it proves nothing.
     - high
     - The fault is an INT3 leg about 10% short in finger count (20 fingers for 22).
     - the short_int3_leg fault entry
     - Fixed. The fault moves the untrimmed cutoff to 84 Hz and is caught.
   * - S1
     - The NMOS bias diodes cannot reach 4 UT + 50 mV. At 53 pA a finger, a long
       LV NMOS needs a Vgs at or below 0 V at fast_hot, so a plain diode sits in
       triode while its legs saturate. The reference diode and the DAC units have
       the same fault.
     - high
     - The mirrors' sources sit on lifted rails, so a gate line may sit below
       them. A source follower from the input drain drives each gate line, and
       every bank device has a cascode, so each bottom device works at its input
       device's Vds.
     - bias block bench at every corner, cutoff at fast_hot, headroom row
     - Fixed at typical and slow_cold, where the legs are within 0.6% of their
       ratios. At fast_hot the master's cascode runs in triode and the legs are up
       to 3% high. Open and listed.

The status names the last whole sign-off run, whose table is in the README.
Case S1 is the case of the second reading, that the NMOS bias diodes cannot reach
the Vds that the plan requires. It held, and the rows it moves stay listed in the
pending list until they are met.

Review of the first cut
=======================

The first cut was read as a netlist and run at the corners and at the crossings of
the specification's ranges (cases C1 to C7). A proposed change of the bias block,
PMOS-input servo amplifiers in place of the followers, was then given with the
specification and the plan to a reviewer who had no part in it, who worked its
cases through with small ngspice runs of the bias block (cases V1 to V9). The
draft that answered them did not land, for the reasons in the design log, so V1
to V9 name what the present design does about each case. Figures name the whole
sign-off run of the present design unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 22 16 20

   * - ID
     - Failing case
     - Severity
     - Fix asked for
     - Covered by
     - Status
   * - C1
     - The cutoff after trim is 106.3 Hz at fast_hot. The master's cascode runs in triode at 70 C, the follower draws gate current from the iref pin, the core rises about 1% from 27 to 70 C and the gm_cell's tails see the supply.
     - high
     - Split the drift in the trim bench, then a servo with no NMOS gate on a counted node and the gm_cell's supply sensitivity cut.
     - trim bench (fc_temperature_hz, fc_supply_hz), cutoff at every corner, crossings run
     - Met. The rail servos of the bias block (design log, Bias block with rail servos) cut the drift from the trim point at fast_hot from 6.2% to 3.0%, and the trim aims at 99.3 Hz. The whole run of the rail-servo design gives 100.7 Hz at fast_hot, 99.6 Hz at slow_cold and 101.1 Hz at typical, inside our own 96 to 104 Hz row. The gm_cell's supply term is not cut.
   * - C2
     - Headroom is -149 mV at fast_hot (master's cascode) and -60 mV at slow_cold (INT1 legs' cascodes).
     - high
     - The C1 servo at fast_hot, room for the INT1 legs' cascodes at slow_cold.
     - headroom bench at every corner, bottom_vds_mismatch_mv
     - Met. The rail servos hold the master's drain at the turnaround diode's level, so the master's cascode saturates. The whole run of the rail-servo design gives 2.8 mV at fast_hot, on an integrator device, and 60.7 mV at typical. The servos' own devices are reported apart as servo_margin_mv (B5 below).
   * - C3
     - Supply rejection is 43.6 dB worst at slow_cold, with the worst at 140 to 160 Hz.
     - medium
     - Find the path and record it, then at least 46 dB worst over 20 samples.
     - psrr at every corner, a split of vdd by parts in scratch copies of the psrr deck
     - Fixed. A split of vdd by parts at slow_cold samples 19 and 7 put the ripple on INT1's stage 3 tail mirror, whose 0.15 um tails sat at the edge of saturation with unequal output conductances. The mirror is now 0.3 x 100 um in every stage, drawn. The whole run gives 53.4 dB worst (slow_cold sample 19), against 40 dB and our own 46 dB row, and misses the 55 dB stretch row.
   * - C4
     - benches/headroom.sp is generated but does not say so.
     - low
     - Say which target writes it.
     - reading
     - Closed another way. The headroom bench is now a command that writes its deck into its run folder, so no generated deck is committed.
   * - C5
     - The stability bench wires the filter itself and leaves out the top level's wire loads.
     - medium
     - Instantiate the same top level with the loop joins brought out.
     - stability at every corner
     - Fixed. The top level is icefall_step_open with the CMFB and follower joins as ports, and icefall_step joins them. The bench opens all five loops.
   * - C6
     - The design log called the DAC off-switch leak fixed while 6.46% of a unit still leaks at fast_hot.
     - low
     - Say what is open, or mend it.
     - bias block bench at fast_hot
     - Open and stated. 6.46% at code 0 at fast_hot. PMOS switches were tried in the draft and made it worse.
   * - C7
     - With iref cut, the filter keeps 73% of its supply current at fast_hot.
     - medium
     - A servo with range below code 0, and an iref loss bench.
     - iref_loss bench and row at every corner
     - Met. With Iref lost the reference servo lets its rail rise and the bank turns off. The whole run of the rail-servo design gives 19.7% at fast_hot, 1.2% at typical and 0.1% at slow_cold.
   * - V1
     - Stack headroom at slow_cold in the servo plan: the master's cascode at 104 mV and the INT1 legs' cascodes at 60 mV, against 144 mV.
     - high
     - Hold the master's drain at a copy of the INT1 stage diode and re-budget the stack.
     - headroom bench
     - Taken into the draft (diode copy), which then carried supply ripple (C3). Open with C2.
   * - V2
     - Gate-line leakage at fast_hot near the servo's sink current (272 to 340 pA against a 304 pA tail).
     - high
     - Three times the leakage in sink current, or less gate area.
     - a scratch operating point of the bias block with injected current
     - Taken into the draft (0.3 x 40 um units, tails from Iref). Draft not landed.
   * - V3
     - Master servo loop at 35 to 43 deg at 0 C, codes 0, since the lifted rail takes up most of the gate swing.
     - high
     - Tails that follow the master's gm, and more margin.
     - stability bench
     - The draft reached 47 to 67 deg over 0 to 70 C in scratch loop runs. In the present follower design the stability bench gives 46.6 to 67 deg at the three corners.
   * - V4
     - Reference loop margin falls with the iref pin's capacitance.
     - medium
     - State a maximum pin capacitance and bench at it.
     - stability bench with the pin's capacitance
     - Open for the follower design, which the bench runs with 100 fF on the pin. The ports table states that value.
   * - V5
     - With iref cut at fast_hot the bank still draws 52%.
     - medium
     - More pull-down on the gate line.
     - iref_loss bench
     - Open with C7.
   * - V6
     - The servo amplifier's mirror diode collapses at fast_hot and moves the DAC by -0.68%.
     - medium
     - A longer mirror or the offset landed on a cascode.
     - scratch operating points
     - Draft only, not landed.
   * - V7
     - The servo bias from an NMOS on vcm draws up to 5 nA of gate current from vcm.
     - medium
     - Take the bias elsewhere.
     - scratch operating points
     - Taken into the draft (tails from Iref). The rail-servo design puts the reference servo's set input and the two start-up kicks on vcm. They draw 2.8 pA from vcm at fast_hot and 0.25 pA at typical (scratch operating point of the bias block).
   * - V8
     - Bias start-up of 23 to 73 ms, slew and leakage limited.
     - medium
     - Follows V2 and V3.
     - startup bench
     - The rail-servo design starts within 10.7 ms at slow_cold (startup row).
   * - V9
     - The power budget line for the bias is out of date.
     - low
     - Update it.
     - power bench
     - The rail-servo design gives 53.4 nW at typical, against 45.6 nW for the follower design.

Review of the built specification, and of the plan after it
===========================================================

The built design was run whole in a clean clone, the README's commands were tried
in a fresh clone, and a trim run over mismatch was made at the three corners
(D1 to D8). The plan's section on the bias block, the order select and the forms
was then worked through by a reviewer with small models of the IFLF equations and
the design script (M1 and the cases on the later work, which belong to the order
select and the forms). Status names the whole sign-off run of the rail-servo design
(Results in the README, commit d16c3c5).

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 22 16 20

   * - ID
     - Failing case
     - Severity
     - Fix asked for
     - Covered by
     - Status
   * - D1
     - In a fresh clone with an empty HOME the README's main job stopped, because only ``make gds`` drew the integrator.
     - high
     - The main job builds what it needs.
     - the README's two commands in a fresh clone with an empty HOME
     - Fixed. Every Makefile target that simulates depends on build/gds/integrator.gds, which a file rule draws.
   * - D2
     - Every row reads on the schematic, because the bias block has no layout.
     - high
     - Draw the bias block and list it with its layout.
     - the whole run's table
     - Open. The bias block is not drawn yet and stands in the pending list as bias_layout.
   * - D3
     - The datasheet opened by saying it was not finished, and R4 still said the cutoff was missed.
     - low
     - Say what is true now.
     - reading
     - Fixed.
   * - D4
     - Thin margins where the bias block acts: cutoff 104.2 Hz at fast_hot, code step 4.15% at slow_cold, slope -29.65 dB/dec, servo phase margin 46.6 deg.
     - high
     - The drift budget of M1, our own 96 to 104 Hz row, and no margin smaller than before.
     - cutoff, cutoff_spare, code_step, slope, servo_stability
     - Met for these rows: cutoff 99.6 to 101.1 Hz, code step 3.47%, code step over mismatch 3.81% (with DAC units of four times the area), slope -29.48 dB/dec, servo phase margin 53.4 deg, supply rejection 53.9 dB. The power has less spare than before (53.4 nW against 45.6 nW), for the servos (design log, Margins that fell).
   * - D5
     - Every filter bench took its operating point from ngspice's transient fallback, because the bias had a dead state.
     - medium
     - A bias that DC analysis solves, or a statement in each AC bench of how it knows that its point has settled.
     - the whole run's notes, startup
     - Fixed. Every AC bench solves its operating point by Newton's method from the end of a 25 ms start-up, at every corner, and fails where the start-up stood more than 5 mV from it (E1 and F1 below). The transient benches keep ngspice's own 20 ms transient start.
   * - D6
     - Headroom and reference loss stayed open after four and three attempts.
     - medium
     - Take them into the bias redesign.
     - headroom, iref_loss
     - Met: 2.8 mV and 19.7% at worst.
   * - D7
     - The master servo's 25 pF Miller capacitor was a fifth of the integrators' MIM area.
     - low
     - Size the compensation from the new loop.
     - servo_stability
     - Fixed. 4 pF on the iref pin, 4 pF on the master's drain, 5 pF on the servo tails' line and 2 pF on the gate line, 15 pF in all, for 53.4 deg or more.
   * - D8
     - Over 12 mismatch samples at fast_hot, 9 trimmed dies ended above 105 Hz, with a drift from the trim point of 1.3 to 6.1% by die.
     - high
     - The cutoff row over 10 samples a corner, with the cause found.
     - cutoff_mismatch
     - Met: 97.2 to 102.5 Hz over 30 samples, after the trim target and larger DAC units. The cause of the die-to-die drift is the threshold mismatch of the gm_cell bias mirrors and the small bank legs (design log). It is not removed, so the spare at fast_hot depends on the draw (0.3 Hz to 2.5 Hz in the last three whole runs).
   * - M1
     - The drift budget did not add up at fast_hot: half a code step is 1.92% at code 4, and the core alone rises 1.5 to 2.0%.
     - high
     - A bank flat over supply, the gm_cell's supply term cut, a bank that may fall 0.5 to 1% with temperature, and a 96 to 104 Hz row.
     - the trim bench's split at each corner, cutoff_spare
     - Met for the row by a flat bank and the trim target. The bank alone rises 0.3% at fast_hot from 27 C and 1.2 V at code 8 and the gm_cell's supply term is not cut, so the drift from the trim point is +3.0% at fast_hot. The 99.3 Hz trim target centres it (design log, Trim split).

Review of the rail-servo bias block
===================================

The plan of the rail-servo bias block and its draft netlist were given with the
specification to a reviewer who had no part in them, who worked seven cases through
them with small ngspice runs of the bias block alone, each stage diode as its leg's
load. Status names the committed design and the run that covers each case.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 22 16 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - B1
     - With Iref lost at fast_hot the draft kept 84 to 91% of its supply current. Its short, wide rail sink carried the DAC's current with its gate at vss, so the DAC, turnaround and gate line sustained themselves.
     - high
     - Rail sinks that turn off at fast_hot.
     - iref_loss at every corner
     - Fixed. Sinks of 400 and 200 um length. 19.7% at fast_hot, 1.2% at typical, 0.1% at slow_cold. The bank returns by itself when Iref comes back (scratch run of the bias block).
   * - B2
     - The reference servo had 36 to 46 deg of phase margin at most codes and corners.
     - high
     - More capacitance on the pin or less gm, and a look at the other poles.
     - servo_stability
     - Fixed. The cause was the servo tails following the DAC current, a positive path as fast as the loop. A 5 pF filter on the tails' line gives 53.4 to 61.1 deg.
   * - B3
     - The master servo had 41 to 50 deg at typical and fast_hot.
     - medium
     - As B2.
     - servo_stability
     - Fixed. 66 to 74 deg with smaller loads in the servo and 4 pF on the master's drain.
   * - B4
     - At slow_cold the rails sat at 0.08 to 0.13 V, with the reference's and units' Vds at 73 to 95 mV.
     - medium
     - Raise the gate line at slow_cold, and the cascode bias.
     - headroom at slow_cold, bottom_vds_mismatch_mv
     - Fixed. A weaker gate-line diode and 800 um cascode-bias diodes put the rails at 0.20 to 0.23 V and every bottom device at 153 mV or more at slow_cold (scratch operating point of the bias block).
   * - B5
     - At fast_hot the servos' drive diodes, the aux diode and the cascode-bias diodes sat under 4 UT + 50 mV.
     - medium
     - Weaker diodes or more current.
     - headroom at fast_hot
     - Fixed for the cascode-bias diodes (800 um). The servos' own devices set no copied current, so the headroom bench reports them apart as servo_margin_mv, as it does the CMFB diodes. At fast_hot that figure is -128 mV, on the aux diode.
   * - B6
     - Newton's method failed at slow_cold at codes 8 and 15, and ngspice's short fallback returned an unsettled point.
     - medium
     - Node hints, or a transient that is shown to settle.
     - startup, the AC benches' statement
     - Fixed. Newton's method solves the filter at slow_cold when every node starts from the end of a start-up (E1 below). Stacked start-up kicks left a floating node that chose between two points 1% apart, so each kick is one device.
   * - B7
     - At fast_hot and code 0 the bank moved by -0.23% and +0.34% from 1.2 V to 1.08 and 1.32 V.
     - low
     - More output impedance in the legs at fast_hot.
     - trim bench's supply split at fast_hot
     - Open. The trim bench's split gives +0.74% from the supply alone at fast_hot, core included.
   * - B8
     - A 3 sigma offset of the 2 x 100 um turnaround pair moved the bank by about 1.1%.
     - low
     - Four times the area, or budget it.
     - the untrimmed cutoff, code_step_mismatch
     - Accepted. The pair is now 2 x 40 um, for gate current (design log), so the offset grows to about 1.7% at 3 sigma by area. It is untrimmed only and drifts about 0.15% from 27 to 70 C.

Found sound by the reviewer on the draft: the legs' Vds within 1.3 mV of the master's
at slow_cold and 0.9 mV at fast_hot; start-up from a 100 us ramp at every corner
(now 10.7 ms at slow_cold in the startup bench); recovery after Iref returns; gate
current from the iref pin and the master's drain under 0.01% of their currents; a
3 sigma servo offset moving the bank by 0.1% at most; supply ripple up to 100 Hz
reaching the bank at 0.03% per 10 mV. Not run by the reviewer: mismatch combined
with the other cases, and Monte Carlo of the bank.

Review of the rail-servo design beyond CI, and of the start-up path
===================================================================

The rail-servo design was run beyond CI's ten samples: the trim bench over 30
fixed-seed samples at fast_hot and 20 at slow_cold, the trim and headroom benches at
six crossings, and the start-up with every integrator's outputs saved (E1 to E4).
The fixes that followed, a start-up path in each CMFB, operating points from DC
analysis and larger matching devices in the gm_cell, were then given with the
specification and the plan to a reviewer who had no part in them, who worked cases
G1 to G10 through them with ngspice runs of the schematic in a scratch copy. Status
names the whole sign-off run in the README's results unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 22 16 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - E1
     - At fast_hot 5 of 30 dies read a trimmed cutoff of 20 to 69 Hz, because each AC run took its operating point from a 20 ms transient while INT3's outputs were still slewing at about 20 V/s.
     - high
     - A start-up path that brings the outputs to vcm and is off at rest, and an operating point that each run shows settled.
     - startup at code 0, settled_outputs, settled_bias, the trim record over 30 samples
     - Fixed. The CMFB start-up path charges the outputs from vdd while their common mode is low, and every AC run takes its operating point from Newton's method started from the end of a 25 ms start-up. Without the start-up path the nominal die's trim at fast_hot stood 31.3 mV from the DC solution and failed (design log).
   * - E2
     - The untrimmed cutoff spread over mismatch by 7 to 10%, so the code did not reach 3 sigma.
     - high
     - About four times the gate area in the devices that set each stage's current, and a row on the spread.
     - cutoff_spread at every corner, 30 samples at slow_cold
     - Fixed. The gm_cell mirror at 1.2 x 100 um and a 1 x 56 um pair unit. The runs that show which devices dominate are in the design log (Spread of the untrimmed cutoff over mismatch).
   * - E3
     - At ff, 70 C and 1.08 V the pair of INT1's second stage sat 30.9 mV under its headroom bar.
     - low
     - The headroom row at both supply ends, a fix or out_of_reach.
     - headroom_supply_ends
     - Out of reach after three recorded attempts (design log, Headroom at both ends of the supply). The 56 um unit takes it to -8.2 mV, with the pair at about 4 UT of Vsd.
   * - E4
     - The fast process used codes 0 to 6, the thin end of the range.
     - medium
     - A smaller spread, and a record of the codes used.
     - the trim record's codes and its share of dies within one code of either end
     - Covered by E2 and the trim record in doc/records.rst.
   * - F1
     - A check on the integrator outputs alone passed while the bias was 18% off, since the CMFB loops hold the outputs at vcm.
     - high
     - Put the master current, the gate line and the rails into each run's settling figure.
     - settled_bias
     - Fixed. Each run prints the distance of the gate line and both rails and of the master's gate-source voltage. The start-up runs 25 ms, because the larger bank left the gate line 5.7 mV short at 20 ms at slow_cold and code 0 (design log).
   * - G1
     - Supply ramps of 100 us and 10 ms at every corner, codes 0 and 15.
     - none
     - None.
     - startup
     - Found sound by the reviewer. Every output stays within 5 mV by 13.0 ms at worst, against 34.1 ms before the change. The largest overshoot is 25 mV at the corners and 43 mV at two crossings. No state latched.
   * - G2
     - At rest at fast_hot, leakage of the followers and their effect on the loop, noise and THD.
     - none
     - None.
     - stability, noise, thd
     - Found sound. The followers draw 3.0 to 3.2 pA a integrator from vdd and 0.36 to 0.39 pA reaches INT3's outputs. Phase margin, noise and THD moved by under 0.2 deg, 0.01 uVrms and 0.001 points.
   * - G3
     - The first sense device, 0.15 x 50 um, took only 1.6 to 1.9 times the control current at slow_cold in the kit's model. Mismatch turned the path on at rest at about 3.3 sigma, and a die with INT2's CMFB leg 16% strong read 69.1 Hz instead of 78.4 Hz.
     - medium
     - A sense device of a ratio near four at every corner.
     - 30 samples at rest at code 0 at slow_cold and fast_hot (scratch runs)
     - Fixed. Four copies of the control diode drew 0.36 nA of gate current from the control node at fast_hot and moved INT1's common mode by 17 mV, so the sense device is 0.3 x 50 um. The margin to turning on at rest is 6.9 sigma at slow_cold and 5.3 sigma at fast_hot (design log).
   * - G4
     - Order select at alpha 0.3 with the legs scaled.
     - none
     - The order group must switch each CMFB leg with its stages.
     - the order select's own rows
     - Found sound. Passed on to the order select.
   * - G5
     - The path turns on 20 mV under vcm at slow_cold and 70 to 90 mV at fast_hot, not at 50 mV as the netlist said.
     - low
     - Correct the comment.
     - reading
     - Fixed.
   * - G6
     - At fast_hot and code 0 INT3's sense current is 2.9 times its control current at rest, not equal to it.
     - low
     - Correct the comment.
     - reading
     - Fixed. The cause is the loads' gate current (design log, Gate current of the CMFB loads).
   * - G7
     - Without the 96 fF filter half of the start-up runs stopped ngspice at all three corners, not only at slow_cold.
     - low
     - Correct the comment.
     - reading
     - Fixed.
   * - G8
     - At 20 ms the gate line at slow_cold and code 0 stood 2.4 mV from its final value, near a bound of a few millivolts.
     - low
     - Bound the master current, or a longer start-up.
     - settled_bias
     - Fixed. The start-up runs 25 ms and each run also prints the master's gate-source distance.
   * - G9
     - The 1.2 x 100 um mirror cut the spread to 0.62 of its value over 20 samples at typical, not a half. INT1's second-stage diode at fast_hot and code 0 fell to 171 mV against a bar of 168 mV, and the headroom bench runs at code 8 only.
     - low
     - Correct the comment, and run the headroom check at codes 0 and 15.
     - reading, a headroom run at codes 0 and 15
     - Open. With the landed design the headroom bench at code 0 gives -14.0 mV at fast_hot on the reference's cascode-bias diode, and at code 15 -5.1 mV at slow_cold and 1.08 V on an INT1 stage 1 tail (scratch copies with the code changed). Neither code is a row yet.
   * - G10
     - Code steps 15, 0, 15 and 8 while running.
     - none
     - None.
     - pins_code_step
     - Found sound. The followers stayed at leakage level.

Not run by the reviewer: the supply rejection over mismatch, the layout, and the order
pin switching while the filter runs.
