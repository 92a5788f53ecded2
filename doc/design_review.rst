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
     - Open. The cutoff after trim is missed at fast_hot and listed.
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
