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
     - Met, without the servo. The trim bench prints the split. A servo amplifier draft cut the bank's drift to under 1% but was not landed (design log). With the 0.3 um gm_cell mirror of C3 the whole run gives 104.2 Hz at fast_hot, 96.2 Hz at slow_cold and 98.9 Hz at typical. The drift from the trim point at fast_hot is still 6.2%, and the 1 Hz of spare asked for is 0.8 Hz there.
   * - C2
     - Headroom is -149 mV at fast_hot (master's cascode) and -60 mV at slow_cold (INT1 legs' cascodes).
     - high
     - The C1 servo at fast_hot, room for the INT1 legs' cascodes at slow_cold.
     - headroom bench at every corner, bottom_vds_mismatch_mv
     - Open at fast_hot. The 0.3 um gm_cell mirror of C3 lifted the stage lines, so the whole run gives 2.6 mV at slow_cold and 0.2 mV at typical, and -149.8 mV at fast_hot on the master's cascode. The bench prints bottom_vds_mismatch_mv. Listed as pending.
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
     - Open. The bench gives 72.5% at fast_hot, 6.0% at typical and 0.6% at slow_cold, listed as pending. The servo draft gave 40% at fast_hot, and two switch attempts under the lifted rails 53.8% and 55.4% (design log).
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
     - Taken into the draft (tails from Iref). The present design has no device on vcm but the integrators' gates.
   * - V8
     - Bias start-up of 23 to 73 ms, slew and leakage limited.
     - medium
     - Follows V2 and V3.
     - startup bench
     - The present design starts within 12.4 ms at slow_cold (startup row).
   * - V9
     - The power budget line for the bias is out of date.
     - low
     - Update it.
     - power bench
     - The present design gives 45.6 nW at typical.
