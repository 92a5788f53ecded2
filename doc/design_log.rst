Design log
==========

Each entry is a design failure met while building the filter, with its cause and
its fix. Figures name the bench and corner that gave them. Recorded attempts at a
missed limit are listed under their row.

Input pair headroom against tail headroom
-----------------------------------------

The first gm_cell used a 2 x 4 um pair unit. The gm_cell bench put the pair's
Vsd (equal to its Vsg, since gates and drains sit near vcm) at 0.179 V for a 2 nA
leg at fast_hot, and about 0.09 V for the 0.16 nA stage, far under
4 UT + 50 mV.

- Cause. A wide, short unit runs the pair in deep weak inversion, so its Vsg
  falls with the stage current and with temperature. All stages share one cell,
  and the stage currents span 14 to 1.
- Fix. A 1 x 28 um unit. The headroom bench now gives 7.5 mV of margin on the
  smallest stage's pair at fast_hot and 28 mV on the largest stage's tail at
  slow_cold. A narrower unit would starve the tails at slow_cold, so the two
  margins were balanced.

Noise of the first core
-----------------------

With 30 um tails and 60 um loads the noise bench gave 82 uVrms at typical and
96 uVrms at fast_hot, against the 100 uVrms limit. Making the pair area four
times larger or smaller moved it by under 4%.

- Cause. Thermal noise, not flicker. An unequal pair passes two thirds of its
  tail noise to the differential output, and the NMOS loads carry the whole
  stage current without adding any gm. Both ran in weak inversion, where a
  device's noise current is the full 2qI.
- Fix. Tails of 0.15 x 100 um and loads and control diodes of 0.15 x 200 um
  move towards moderate inversion, where the noise current per ampere is lower.
  The noise bench gave 58 uVrms at typical with ideal bias currents.

Common-mode loop could not be opened
------------------------------------

The stability bench needs a break point in each CMFB loop, but the loads'
gates and the CMFB output were one net inside the integrator.

- Fix. The integrator brings out control (the CMFB output) and load_gate (the
  loads' gates), and icefall_step joins them. The stability bench wires the
  filter with an injection point in each line and uses Middlebrook's double
  injection, so the loading of the control diode is kept.

Bank search put the cutoff at 113 Hz
------------------------------------

Minimising the worst leg ratio error alone chose 99 master fingers and a V3
scale of 2.334 with a worst leg of 0.85%, but the rounded counts moved the
predicted cutoff to 113 Hz.

- Cause. The cutoff moves by -1.7 to +2.4% for 1% on one leg, with opposite
  signs in INT2 and INT3, so the rounding errors add.
- Fix. The search keeps the sets with every leg within 1.3% and takes the one
  whose rounding moves the cutoff least.

NMOS mirror ratios follow their drain voltage
---------------------------------------------

The first bias block held each NMOS mirror's input drain one follower Vgs above
its gate line, on a lifted source rail (see the design review, case S1). In the
whole filter it gave an untrimmed cutoff of 119 Hz at typical, and after the
code search at 27 C and 1.2 V, 91 Hz at slow_cold and 117 Hz at fast_hot.

- Cause. The kit's long LV NMOS has an output conductance of 13 to 18% per volt
  at 1 nA (0.3 x 40 um), while a 0.15 x 100 um LV PMOS shows 0.2% per volt. The
  master's drain sat 0.3 V above the legs' drains at slow_cold and 0.65 V below
  them at fast_hot, so the leg ratios drifted between the trim conditions and the
  corner.
- Fix. Every bank device has a cascode with one 0.3 x 10 um finger a unit, and
  the input devices (reference and master) have one too, so each bottom device
  sees the drain voltage of its input device. A diode on the lifted rail sets
  each cascode gate line. The bias block bench at code 8 now gives leg errors of
  +0.06 to +0.22% at typical and -0.56 to -0.23% at slow_cold.
- Still open. At fast_hot the follower lifts the master's drain only 19 mV above
  the cascode's source, so the master's cascode runs in triode and every leg is
  1.9 to 3.0% high (bias block bench, fast_hot). The error is common to all legs,
  so it moves the cutoff and not the shape.

Cascodes fed from the DAC held the bias dead
--------------------------------------------

The first cascode gate lines took their current from the PMOS turnaround. At
slow_cold the bias block stayed at zero current after the supply ramp.

- Cause. With no DAC current the cascode gates sat at the rail, so the reference
  cascode blocked Iref and the DAC stayed off. The state is stable.
- Fix. Each cascode gate line takes a tenth of its follower's current through a
  PMOS mirror. The follower runs whenever the supply is up, so the dead state is
  gone. The transient from the supply ramp settles at every corner.

Operating point at slow_cold
----------------------------

ngspice's operating point did not converge at slow_cold (gmin and source
stepping failed), and its short fallback transient left the bias half started.

- Cause. The servo loops and the start-up path give the circuit a second,
  nearly dead solution that the Newton iteration runs into.
- Fix. Every filter bench and the bias block bench take their operating point
  from a 20 ms transient from zero (`optran 0 0 0 10u 20m 0`). At typical and
  fast_hot it lands on the same point as the Newton solution. A 50 us step
  stopped with a too small timestep at fast_hot, 10 us does not.

Tune bench stopped at slow_cold
------------------------------

In a whole sign-off run the tune bench gave no figure at slow_cold. Every
operating point stopped with a too small timestep at the iref node.

- Cause. The testbench's Iref was an ideal current source. While the bias starts
  in the operating point's transient, the reference cannot yet take the current,
  and the ideal source drives the pin far above any supply.
- Fix. The test source stops within about 30 mV of its own supply, like a real
  PTAT reference, and its pin has 100 fF of wiring. The testbench and the
  stability bench share it. The tune bench then gave all its figures at
  slow_cold.

Gate current of the servo followers
-----------------------------------

A 0.15 x 400 um follower at 2 nA, chosen to lift the master's drain at
fast_hot, cut the master current by 11% at typical, in an operating point of the
bias block with the bench's loads. The PMOS compensation caps of
the first bias block, with their gates on the same nodes, cost another 3%.

- Cause. Thin-oxide gate current grows steeply with Vgs. The follower at 0.35 V
  drew 120 pA (2 pA per um2) from the high-impedance input node at typical, and
  a 900 um2 MOS cap draws tens of pA.
- Fix. 1 pF cap_cmim compensation and 0.15 x 200 um followers at about 2.2 nA.
  They take 1.0% of Iref at slow_cold, 1.9% at typical and 3.5% at fast_hot.
  This is the reason the master's cascode cannot be kept in saturation at
  fast_hot.

DAC off switches leak by tunnelling
-----------------------------------

At fast_hot an off steering switch leaked 1.1 to 1.3 pA, 6.4% of a 76 pA unit.

- Cause. Gate to drain tunnelling in the thin oxide at about -1.1 V, with the
  gate at vss and the drain on the dump at vdd.
- Fix. A smaller gate to drain voltage on the off switch.

Recorded attempts at missed rows
================================

Cutoff after trim at fast_hot
-----------------------------

The row asks for 95 to 105 Hz with the code chosen at 27 C and 1.2 V for the
corner's process. Figures are from the trim bench.

1. Follower servos and lifted rails without cascodes (the first bias block). The
   master's drain sat 0.65 V below the legs' drains, and the trimmed cutoff was
   117 Hz at fast_hot (91 Hz at slow_cold).
2. Cascodes on every bank device, followers of 0.15 x 200 um at about 1.5 nA.
   108.6 Hz at fast_hot and 98.0 Hz at slow_cold (whole sign-off run before
   this entry).
3. The same with the followers at about 2.2 nA, which lifts the master's drain
   further at 70 C but costs gate current at every corner. 106.3 Hz at fast_hot
   with code 4, 97.8 Hz at slow_cold, and the untrimmed cutoff at typical moved
   from 109.2 to 107.5 Hz. This is the present design, and the whole sign-off
   run gives the same figures.

From 27 C to 70 C at the fast process and code 4 the leg currents still rise by
about 2.6% and the DAC's by 0.8%. These come from an operating point of the bias
block with the bench's loads, run outside the committed benches. The rest of the
6% rise of the cutoff, about 2.6%, we take to be the core's own, while one code
step is 3.5%. The remaining ways are a servo that holds the master's
cascode in saturation at fast_hot without gate current on the input node, and a
start-up path for it.

Headroom
--------

The row is the project's own. It asks every signal-path and bias device for at
least 4 UT + 50 mV of Vds, from the headroom bench.

1. The 2 x 4 um pair unit left the smallest stage's pair at 0.09 V at fast_hot
   (see Input pair headroom against tail headroom).
2. The 1 x 28 um unit met the row for the core, with 7.5 mV at fast_hot.
3. The cascoded bank (present design) meets it at typical with 0.2 mV to spare,
   and misses it at slow_cold (-60 mV on the cascodes of the 2.4 nA INT1 legs,
   whose drains sit on a 0.5 V PMOS diode) and at fast_hot (-149 mV on the
   master's cascode). Whole sign-off run of the present design.

A lower lift and a lower cascode gate line at slow_cold, and the servo above at
fast_hot, are the next steps.
