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
-------------------------------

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
- Still open. The leak is not mended. The bias block bench at fast_hot still gives
  6.46% of a unit leaking through the four off switches at code 0
  (`signoff sim signoff/icefall_step.toml bias_block --corner fast_hot`, bias of
  the committed design). PMOS switches were tried in a scratch copy of the servo
  draft below. Their off state sits at Vsg = 0, and at fast_hot the DAC then fell
  4.3% from 27 to 70 C, so they were dropped.

Master follower loop had 22 degrees of phase margin
---------------------------------------------------

The stability bench now opens the two follower servo loops of the bias block, at
codes 0, 8 and 15. With the first cut's 1 pF Miller capacitor from the master's
drain to its gate line, the master loop had 22.4 deg at typical, 21.5 deg at
slow_cold and 30.9 deg at fast_hot.

- Cause. The follower drives a gate line of 490 fingers, about 10 pF, so its pole
  sits close to the loop's unity gain.
- Fix. A 25 pF Miller capacitor. The loop then has 46.6 deg at typical, 46.8 deg at
  slow_cold and 54.6 deg at fast_hot, worst over the three codes. The reference
  loop has 63 to 65 deg. Figures from the whole sign-off run of this design.

Headroom deck could not see the drawn integrator
------------------------------------------------

Once the integrator ran extracted, its devices were numbered by Magic (X0, X1 and
so on) and the committed headroom deck probed devices by schematic names that
no longer existed.

- Fix. The headroom bench is a command that reads the netlist of its own run,
  sorts the integrator's devices by their nets rather than their names, writes
  its deck into the run folder and reads the results. The committed generated deck
  is gone.

The doublet fault needs the layout too
--------------------------------------

The planted fault with equal doublet pairs changed only spice/gm_cell.spice. With
the integrator extracted, the schematic no longer matched the drawn cell.

- Fix. The patch also leaves the extra units of each wide device with all their
  terminals on their tail in the layout script, and the fault rebuilds the GDS.
  The whole run catches it on the thd row.

Servo amplifiers in the bias bank, not landed
---------------------------------------------

We drafted a bias block with PMOS-input servo amplifiers in place of the NMOS
followers. Each amplifier drove its gate line directly, the master was cascoded
like its legs, and the master's drain was held at a copy of the INT1 stage
diode's voltage. The amplifiers' tails were taken from twelve reference units,
and a PMOS on the iref pin with its gate on vcm started the bank. A reviewer
worked nine cases through an earlier form of it (V1 to V9 in the design review).

- What it gave, in the bias block alone with plain operating points. The legs
  followed Iref within -0.3 to +0.9% from 27 to 70 C at the fast process (the
  committed bank gives +2.6%), and within 0.2% at the slow process. The servo
  loops had 47 to 67 deg of phase margin over 0 to 70 C with 10 pF and 40 pF
  Miller capacitors. The trim bench gave 105.2 Hz at fast_hot, with the split
  101.8 Hz at the trim point, 103.9 Hz with the temperature alone and 102.7 Hz
  with the supply alone.
- Why it did not land. In a whole run on the draft, the psrr row fell to 32.1 dB
  at slow_cold sample 3. Supply ripple reached the master's drain through the
  diode copy, which hangs from vdd, and the 40 pF Miller capacitor carried it onto
  the gate line. Some operating points at slow_cold, in the tune bench at codes
  11, 13 and 14 and in several psrr samples, found the bank's dead state or needed
  a transient that did not settle the slower servos, so code_step read 117%.
  The startup bench stopped with a too small timestep at slow_cold. With Iref cut
  at fast_hot the bank still drew 40%.
- What it taught. The reviewer's and our own runs point at a reference level for
  the master's drain that neither follows vdd nor sits at vcm, an operating point
  that cannot find the dead state, and more sink current on the gate line at
  fast_hot. The draft is kept outside the project.

Supply ripple through the INT1 tails at slow_cold
-------------------------------------------------

The whole sign-off run gave 42.69 dB of supply rejection at slow_cold (sample 19)
and 45.18 dB at sample 7, with the worst at 140 to 180 Hz where the filter peaks.
Typical and fast_hot gave 60.3 dB or more. We split the path in scratch copies of
those two slow_cold samples, each with one part on a ripple-free supply.

.. list-table::
   :header-rows: 1

   * - Ripple on
     - Sample 19
     - Sample 7
   * - Whole filter
     - 42.69 dB
     - 45.18 dB
   * - Integrators only, bias block and code pins clean
     - 42.47 dB
     - 45.18 dB
   * - Bias block and code pins only
     - 71.63 dB
     - 70.10 dB
   * - INT1 only
     - 42.73 dB
     - not run
   * - INT2 only
     - 74.15 dB
     - not run
   * - INT3 only
     - 76.68 dB
     - not run
   * - INT1 stage 3 mirror only (diode and tails)
     - 42.12 dB
     - not run
   * - INT1 stage 1 mirror only
     - 57.31 dB
     - not run
   * - INT1 stage 3 and stage 1 pair wells only
     - 60.01 and 62.91 dB
     - not run
   * - INT1 CMFB or wiring capacitance to vdd only
     - 76.60 and 73.12 dB
     - not run

- Path. The ripple reaches the tail nodes of INT1's stages 3 and 1 through the
  tails themselves, the 0.15 x 100 um PMOS of the gm_cell mirror. The tail node sits
  one pair Vsg above the inputs, which the loops hold against vss, so the whole
  ripple falls across the tails' Vsd. The bias block's share is under -70 dB.
- Cause. At slow_cold the 2.2 to 2.4 nA tails run in moderate inversion, 0.15 V
  over threshold, with only 0.164 to 0.167 V of Vsd, so they sit at the edge of
  saturation. In sample 19 the stage 3 tails had output conductances of 0.98 and
  1.37 nS, about half their current per volt. An unequal doublet pair passes two
  thirds of the difference between its two tail currents to the differential
  output, and the loop peaks near 150 Hz.
- Fix. Mirror devices of 0.3 x 100 um in every stage (see Supply rejection below).
  The tails keep their Vsd, but their saturation voltage falls. In a scratch copy
  of sample 19 the stage 3 tails' conductances fell to 0.36 and 0.34 nS and their
  currents to within 1.5% of each other (2.10 and 2.37 nA before). In the drawn
  design's worst slow_cold sample (53.4 dB) no single group dominates any more. The
  stage 1 and 3 mirrors, the pair wells and the CMFB give 58 to 66 dB each when
  rippled alone.

Stability bench measured INT3 while it slewed
---------------------------------------------

With the 0.3 um gm_cell mirror the stability bench gave 36.7 deg on INT3's CMFB
loop at slow_cold, against 81.2 deg before, while the other two loops kept 73 and
78 deg.

- Cause. After each code's reset, Newton's method failed at slow_cold and the
  operating point came from the 20 ms transient. INT3's outputs were then still
  61 mV under vcm and rising, with about 0.93 nA a side charging the 20 pF
  capacitors and the loads nearly off, so the loop was measured away from its
  operating point. Before the change Newton's method happened to converge there.
- Fix. The stability bench's transient runs for 100 ms. A scratch copy of the INT3
  loop at slow_cold then gave 81.3 deg, the same as the old design's figure. The
  psrr bench's 20 ms transient also leaves INT3 about 20 mV short at slow_cold, but
  a 100 ms transient moved its worst sample by only 0.08 dB.

Model deck with a floating iref pin
-----------------------------------

The model has no bias block, so in the model deck the testbench's PTAT source drove
the iref pin into nothing. ngspice then found the operating point only through its
transient fallback and reported no error.

- Fix. The model deck returns iref to vss through 100 MOhm, which takes the source's
  current and touches no node of the model.

Tune and response benches disagree at slow_cold
-----------------------------------------------

At code 8 at slow_cold the tune bench gives a cutoff of 97.16 Hz, while the
response and trim benches give 96.24 Hz. They agree within 0.01 Hz at typical and
fast_hot. The figures are from the code sweep record and the whole sign-off run.

- Not found in the follower design. In the rail-servo design the two benches agree
  at slow_cold, 99.60 Hz at code 8 in the tune bench and 99.58 Hz in the response
  bench. There, start-up kicks of two devices in series first left a floating node
  whose charge chose between two operating points 1% apart. The tune bench landed
  on the other one and its steps swung from 2.3 to 4.5%. Each kick is now one
  device.

Trimmed cutoff over mismatch at fast_hot
----------------------------------------

Over 12 fixed-seed mismatch samples at fast_hot, each trimmed on its own at 27 C
and 1.2 V, the trimmed cutoff ran from 103.0 to 109.5 Hz on the follower bias
block, and the drift from each die's trim point over temperature alone from 1.3%
(sample 3) to 6.1% (sample 11). We probed samples 3 and 11 and the nominal die at
their codes, at the trim point, at 70 C and 1.2 V and at the corner, and then took
the mismatch off one group of devices at a time. The kit's mismatch switch skips a
device's random draws and so moves every later device's draw, so these runs used a
copy of the kit's models that scales each device's draws to zero instead.

.. list-table::
   :header-rows: 1

   * - Mismatch removed from
     - Sample 11, drift over temperature
     - Sample 3, drift over temperature
   * - Nothing
     - 6.12%
     - 1.45%
   * - Turnaround pair, master, reference, DAC, followers, switches (each)
     - 5.95 to 6.15%
     - 1.35 to 1.52%
   * - Bank legs
     - 4.88%
     - 1.68%
   * - gm_cell bias mirrors
     - 4.31%
     - 2.92%
   * - Legs and gm_cell mirrors
     - 3.35%
     - 3.15%
   * - Every transistor (the nominal die at the same code)
     - 2.84%
     - 4.32%

- Cause. Threshold mismatch gives each stage a current error of ΔVt/(n UT) in
  weak and moderate inversion, and that error shrinks by 13 to 16% from 27 to
  70 C as UT grows. The trim cancels the whole error at 27 C, so at 70 C the
  cutoff comes back by about a fifth of what the trim corrected. Over the 12
  samples the excess drift is about -0.185 times the untrimmed cutoff's mismatch
  error at 27 C (correlation -0.91). The IFLF core amplifies single stage errors
  by -1.5 to +2.2, so they add instead of cancelling.
- The dominant devices are the gm_cell bias mirrors in the integrator (0.3 x 100 um
  PMOS diode and tails) and the small NMOS legs of the bank (INT3's first stage
  alone puts sample 11's cutoff 2.9% low). The same devices set the untrimmed
  spread. The turnaround pair, the master's triode cascode, the followers' gate
  current and the DAC leak are common to every die and move the drift by 0.17% or
  less between dies.
- Consequence. A flat bank removes the common part of the drift but not the
  die-to-die part. That needs more gate area or stronger inversion in the gm_cell
  mirrors, which are drawn, and in the small legs.

Bias block with rail servos
---------------------------

The follower bias block lifted each mirror's sources on a diode rail and drove
its gate line with an NMOS follower from the input drain. The follower's Vgs
shrinks at fast_hot, where the master's cascode needs more lift, so the cascode
ran in triode (legs 2.1 to 3.0% high), and the reference follower drew 3.5% of
Iref as gate current. In the bias block bench the bank rose 3.3% against Iref
from 27 C and 1.2 V to fast_hot at code 4.

- Fix. One static gate line for every bank device and a servo on each source
  rail. The reference servo holds the iref pin 0.12 V above vcm, where the
  reference cascode saturates, and the master servo holds the master's drain at the
  turnaround diode's level. The servo inputs are small NMOS gates at low Vgs, so
  they draw no counted current. Each servo's output drives a rail sink, so the
  rail can rise until the bank turns off when Iref is lost.
- Result in the bias block bench. Leg errors against their ratios are within
  0.07% at typical and slow_cold and 0.94% at fast_hot (3.05% before), and the
  DAC's master current is within 1.9% of its ideal at every corner (4.9% before at
  fast_hot).

Failures met on the way, each in scratch copies of the bias block alone:

- A PMOS turnaround pair of 100 um length lost 2.8% (2 x 100 um) to 4.7%
  (4 x 100 um) of its current at fast_hot to the gate current of its own large
  gates, and 1.9 to 2.5% at typical. At L = 40 um the pair loses under 0.9% at
  every corner and drifts 0.06% from 27 to 70 C at the fast process.
- PMOS copies of 0.15 um fingers off a turnaround of 1 um fingers gave 2.4 times
  their ratio at fast_hot. Every copy now has the turnaround's finger width.
- Wide, short rail sinks leaked tens of nanoamps at fast_hot with their gates at
  vss, so the servo lost its range and the bank ran at 4.8 times its current.
  The sinks are now 400 um and 200 um long.
- Servo tails taken from long 0.15 x 1000 um NMOS lost most of their bias to gate
  current at 0.2 V of Vgs. The tails are now 50 um long.
- With too little sink range, the reference servo saturated at slow_cold, the pin
  rose and the start-up kicks stayed on, a second stable state at half the bank
  current. The sinks now have two to three times the range that the rails need.
- The servo tails follow the DAC current, so a rise of the reference current
  raises them and pulls its own rail down, a positive path as fast as the loop.
  The reference loop had 13 to 15 degrees of phase margin at typical. A 5 pF
  filter on the tails' line gives 53 to 61 degrees.
- A strong kick into the gate line made the slow_cold start-up too stiff for the
  simulator (timestep too small at 6.4 ms). A longer kick device settles it in
  8.9 ms. The pins bench's code change from 9 to 0 at slow_cold then stopped the
  same way at 45 ms, on the gate line. Without the gate kick, with a gate diode of
  twice the width, or with 2 pF on the gate line it ran through. We keep the kick
  and add the 2 pF, which moves no operating point.
- Newton's method finds the operating point of the bias block alone at every
  corner at code 8, and of the whole filter at typical and fast_hot, but not of
  the whole filter at slow_cold. The benches keep the 20 ms transient, which is
  settled: at slow_cold a 150 ms transient moves the response bench's cutoff from
  99.585 to 99.596 Hz.

Still open in the bias block bench at the three corners (commit 4106cb3):

- The bank rings after a step. It overshoots a 10% Iref step by 42 to 57% and a
  code step by 25 to 41%, where the follower design overshot by under 2% and 11%.
  Each servo loop alone keeps 55 deg or more in the stability bench, so the rest
  comes from the two loops in series and the tails' filter. In the pins benches the
  output common mode now moves by up to 7.7 mV on a code change from 0 to 15,
  against 3.7 mV before. In scratch copies at
  typical, a 10 pF filter cut the overshoot of a 2% Iref step from 54 to 36%, and
  8 pF on the iref pin as well to 31%. Not landed, since the rows hold and the
  ringing settles to 5% of the step within 1.04 ms at typical and 0.98 ms at
  slow_cold (scratch runs of a 2% Iref step).
- The DAC off switches still leak 6.45% of a unit at fast_hot at code 0 by gate
  tunnelling, as before.

Code step over mismatch with the rail servos
--------------------------------------------

In the whole runs of the rail-servo design the code step over mismatch read 4.03%
and 4.08% at typical, against 3.89% for the follower design. The DAC is the same,
but every device's mismatch draw moved with the new bias block. The major carry
switches 8 units against 7, so its step spreads by about the unit's current
mismatch times the square root of 15, over 30 units.

- Fix. DAC and reference units of 0.6 x 120 um, four times the area at the same
  W/L, so the same current density and Vgs. A whole sign-off run in a scratch copy
  gave 3.81% over the ten samples, and it moved every other row by little (cutoff
  over mismatch 97.2 to 102.5 Hz, servo phase margin 53.4 deg at worst).

INT3 slewed into the benches' operating point
---------------------------------------------

Every AC bench took its operating point from the end of a 20 ms transient from zero.
After power-up each integrator's outputs stand at vss, and the CMFB could only turn
its NMOS loads off, so the outputs rose on the stage tails alone. In a scratch start-up
at code 0 at fast_hot, INT3's outputs stood at 0.23 V at 10 ms and 0.42 V at 20 ms
and settled within 5 mV only after 29 ms, on the nominal die (extracted integrator).

- Cause. INT3 has two biased stages of about 0.5 nA legs, and at fast_hot its loads
  still sink a large share of that with the control line at 10 mV, so the outputs
  climb at about 20 V/s.
- Fix. A start-up path in the CMFB (spice/cmfb.spice). The sense branch of the
  difference-difference pair now sinks into a device on the control diode's gate
  instead of a diode. At rest that device is in triode and the sense node sits within
  about 60 mV of vss. While the output common mode is well under vcm the control
  current falls away, the sense node rises towards the CMFB tails and two NMOS
  followers from vdd charge both outputs. In the startup bench at code 0 every
  integrator output now settles within 5 mV by 11.3 ms at slow_cold in the whole run
  (README, Results), where INT3 alone needed 26 ms before (scratch start-up,
  schematic).
- Failures met on the way. Without a capacitor on the sense node, half the start-up
  runs stopped ngspice with a too small timestep at the gate line (a 96 fF MIM mends
  it). The first sense device, 0.15 x 50 um, took only 1.6 times the control current
  at slow_cold in the kit's model, so mismatch turned the path on at rest at about
  3 sigma (design review, G3). Four copies of the control diode gave an exact ratio
  of four but drew 0.36 nA of gate current from the control node at fast_hot, which
  lifted INT1's output common mode by 17 mV. The sense device is now 0.3 x 50 um.
  Over 30 samples at code 0 (scratch, schematic) its margin to turning on is at least
  6.9 sigma at slow_cold and 5.3 sigma at fast_hot, where INT3's control diode sits at
  about 40 mV.

Gate current of the CMFB loads
------------------------------

At fast_hot a 4 x 0.15 x 200 um NMOS at the control line's 0.135 V draws 0.16 nA of
gate current with its drain at the output and 0.36 nA with its drain near vss
(scratch operating points). INT3's CMFB leg carries only 0.3 nA, so the loads' own
gate current takes part of the control current, the control diode runs at 30 to
45 mV and INT3's output common mode sits about 35 mV under vcm at fast_hot. This
was there before the start-up path and is not mended. The headroom bench reports the
CMFB diodes apart, at -124 mV at fast_hot.

Operating points from DC analysis
---------------------------------

Newton's method failed on the whole filter at slow_cold from ngspice's own start,
which is why the benches used the transient fallback. Started from every node's
voltage at the end of a 20 ms transient from zero, Newton's method converges at all
three corners in under a second (scratch runs, nominal die). A hint on the 38 main
nodes alone was not enough at slow_cold.

- Fix. Every AC bench is now a command bench (icefall/bench.py) or runs its decks
  through the same helper (trim, model, headroom). The helper runs the start-up
  transient, puts a nodeset on every node, and runs the deck with Newton's method
  alone. A run fails where ngspice falls back to a transient, and where the start-up
  stood more than 5 mV from the DC solution on either side of any integrator output,
  the gate line or the two rails, the startup row's own tolerance. Each run prints
  the three distances.
- The bound catches E1. Without the start-up path the nominal die's trim at fast_hot
  stood 31.3 mV (first-cut gm_cell) and 24.7 mV (wider mirror) from the DC solution
  on INT3's outputs at 20 ms, and failed (scratch trim runs, schematic).
- The start-up transient is 25 ms. With the bank of 633 fingers the gate line at
  slow_cold and code 0 stood 5.7 mV from the DC solution at 20 ms and 0.9 mV at
  25 ms, approaching with a time constant of about 2.7 ms (scratch run).
- The transient benches (thd, power, iref_loss) keep their 20 ms transient start.
  In the copy of the doublet fault, Newton's method, gmin stepping and source
  stepping all failed at typical from the settled start-up, so the THD row gave no
  figure and the fault was not caught. Their measurements start 10 to 133 ms after
  that point.
- The tune bench starts each code up on its own. From the nominal code's point,
  Newton's method needed gmin stepping at 14 of the 16 codes at slow_cold and failed
  at one of them (scratch rerun of the whole run's tune deck).
- On one die (fast_hot sample 8, with the new bank) ngspice's start-up stopped with a
  too small timestep in its first nanoseconds at a 10 us step, with a plain
  transient and with ngspice's own transient start alike, and ran through at 5 and at
  20 us. The start-up now runs at 20 us, which takes half the time of 10 us, and one
  that stops so runs again at 10 us and then at 5 us before the run fails. The model's
  bank bench, a plain deck with its own 10 us transient start, tries 20 and 5 us after
  it. The run folder of such a start-up says which step ran.
- The integrator block bench keeps its 20 ms transient start. Its integrators have no
  feedback around them, and Newton's method did not converge on it at typical.

Spread of the untrimmed cutoff over mismatch
--------------------------------------------

The design review's case E2 put the untrimmed cutoff's spread at 7 to 10% of its
mean. We took the response at slow_cold over fixed-seed samples with one group of
devices resized at a time, in scratch copies of the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Change
     - Samples
     - Sigma over mean
   * - None (0.3 x 100 um mirror, 1 x 28 um pair unit)
     - 1 to 10
     - 10.1%
   * - Bank legs and master at four times the area (0.6 x 80 um unit)
     - 1 to 10
     - 10.2%
   * - gm_cell mirror at 0.6 x 200 um
     - 1 to 10
     - 6.0%
   * - gm_cell mirror at 1.2 x 100 um
     - 0 to 10
     - 4.8%
   * - gm_cell mirror at 4.8 x 100 um
     - 0 to 10
     - 4.2%
   * - 1.2 x 100 um mirror and pairs at 2 x 56 um
     - 0 to 10
     - 3.7%

- The mirror dominated and the bank legs did not. After the mirror, the doublet
  pairs' offsets set most of what is left, since each pair's offset moves its stage's
  gm.
- The 0.6 x 200 um mirror lost 8 to 15% of the tail current against the diode in the
  gm_cell bench, from 0.18 to 2.6 nA, and moved the typical cutoff by -9%, so the
  mirror grew in width instead.

Recorded attempts at the spread row follow below.

Drift at fast_hot with the wider mirror
---------------------------------------

With the 1.2 x 100 um mirror and the old bank, the trimmed cutoff at fast_hot drifted
+3.85% from its trim point, against +3.1% with the 0.3 x 100 um mirror (scratch trims,
schematic), and the whole run on that design gave 101.9 to 104.0 Hz at fast_hot over
ten samples. The gm_cell bench showed no difference in gm per leg current over
temperature between the two mirrors, so the cause was not found. With the 56 um pair
unit and the new bank the drift at fast_hot fell to +2.3%.

gm per leg current follows the leg current
------------------------------------------

The design script took one gm per leg current, 17.745 S/A. The gm_cell bench with the
56 um pairs gives 17.55, 17.02 and 16.05 S/A at 0.18, 1 and 2.6 nA at typical, as the
larger stages leave weak inversion. With the old bank the 56 um pairs steepened the
slope at slow_cold to -30.14 dB/dec (scratch, schematic), since INT1's stages run at
2.4 nA and fell behind.

- Fix. The script interpolates gm per leg current in log current through the bench's
  three points and solves each leg's current for its gm. The node capacitances are
  the capacitance bench's on the extracted integrator (23.71, 21.21 and 21.05 pF).
- The bank search then found no set with every leg within 1.3% whose rounding kept
  the cutoff within 0.5%. The best moved it by 1%. Each leg's tolerance is now 1.3%
  on the stage that moves the cutoff most and wider in proportion to the sensitivity
  on the others, the rule that the plan takes for the order select (case M3), with
  1.3% kept on the CMFB legs. A V3 scale of 3.43 came out first and raised the THD at
  60 mV from 0.43 to 0.78% at slow_cold (scratch run), so the scale stays within 2.0
  to 2.5.
- The bank is 96 master fingers and 633 in all, at a V3 scale of 2.053. The scratch
  run of the extracted filter gave 106.6 Hz untrimmed at typical and -29.02 dB/dec at
  slow_cold.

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
   108.6 Hz at fast_hot and 98.0 Hz at slow_cold.
3. The same with the followers at about 2.2 nA, which lifts the master's drain
   further at 70 C but costs gate current at every corner. 106.3 Hz at fast_hot
   with code 4 and 97.8 Hz at slow_cold.
4. The servo amplifier draft above. 105.2 Hz at fast_hot in the trim bench of that
   draft, not landed.
5. A master cascode-bias diode of four fingers instead of one, to lower the cascode
   gate line by about 50 mV and give the master's cascode room at 70 C. The bias
   block bench at fast_hot put the legs 2.4 to 3.9% over their ratios to the
   master, against 1.9 to 2.8% before, so it was dropped.

The present design is attempt 3 with the drawn integrator and a 25 pF Miller
capacitor on the master's follower. Its whole sign-off run gives 105.9 Hz at
fast_hot with code 4, 96.4 Hz at slow_cold and 99.6 Hz at typical. The trim bench
now splits the drift.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - At the trim point
     - Corner's temperature, 1.2 V
     - 27 C, corner's supply
     - At the corner
   * - fast_hot
     - 4
     - 99.96 Hz
     - 103.65 Hz
     - 101.21 Hz
     - 105.93 Hz
   * - slow_cold
     - 8
     - 98.94 Hz
     - 98.56 Hz
     - 97.63 Hz
     - 96.41 Hz
   * - typical
     - 6
     - 99.59 Hz
     - 99.59 Hz
     - 99.59 Hz
     - 99.59 Hz

At fast_hot the temperature alone moves the cutoff up by 3.7% and the supply alone
by 1.3%. The bias block bench at fast_hot gives legs 1.9 to 2.8% over their ratios
to the master, because the master's cascode runs in triode at 70 C, and the DAC
4.9% under its ideal at code 8, mostly the follower's gate current on the iref pin.
The gm_cell bench at fast_hot gives gm per leg current up 0.5 to 1.0% from 1.2 to
1.32 V. Of that, about 0.2% is the tails' own current and the rest the pairs' body
effect, since their n-well sits on vdd. We measured this in a scratch operating point of
the gm_cell at fast_hot, outside the committed benches. Cutting the body effect needs the pairs in a
well of their own, a change of the drawn integrator that is not made.

With the 0.3 um gm_cell mirror (see Supply rejection), the trim bench gives
104.2 Hz at fast_hot with code 4, 96.2 Hz at slow_cold with code 8 and 98.9 Hz at
typical with code 6. At fast_hot the drift from the trim point to the corner is
still 6.2%, but the trim point itself fell from 99.96 to 98.10 Hz. The row is met
with 0.8 Hz to spare, and that margin rests on where code 4 lands.

6. The rail servos (Bias block with rail servos), trimmed at 100 Hz. The drift
   from the trim point at fast_hot fell to 2.8%, but code 4 landed at 101.81 Hz, so
   the whole run gave 104.68 Hz at fast_hot, 99.58 Hz at slow_cold and 101.08 Hz at
   typical. Met, with less spare than before, and our own 96 to 104 Hz row missed.
7. The same with the trim aimed at 99.3 Hz, which centres the mean drift of the
   three corners. The whole run on commit 668f103 gives 100.68 Hz at fast_hot with
   code 3, 99.58 Hz at slow_cold with code 8 and 101.08 Hz at typical with code 6.
   Met, and cutoff_spare met. With the larger DAC units (commit d16c3c5) the same
   codes give 100.71, 99.57 and 101.08 Hz.

Trim split
~~~~~~~~~~

The trim bench's split at each corner, from its printed figures. The follower
design's figures come from trim runs on commit e53862f, the rail servos' from
their whole sign-off run on commit 668f103.

.. list-table::
   :header-rows: 1

   * - Corner
     - Design
     - Code
     - At the trim point
     - Corner's temperature, 1.2 V
     - 27 C, corner's supply
     - At the corner
     - Drift
   * - fast_hot
     - Followers
     - 4
     - 98.10 Hz
     - 101.92 Hz
     - 99.46 Hz
     - 104.20 Hz
     - +6.2%
   * - fast_hot
     - Rail servos
     - 3
     - 97.79 Hz
     - 99.36 Hz
     - 98.52 Hz
     - 100.68 Hz
     - +3.0%
   * - slow_cold
     - Followers
     - 8
     - 98.83 Hz
     - 98.44 Hz
     - 97.42 Hz
     - 96.24 Hz
     - -2.6%
   * - slow_cold
     - Rail servos
     - 8
     - 100.26 Hz
     - 100.32 Hz
     - 99.49 Hz
     - 99.58 Hz
     - -0.7%
   * - typical
     - Followers
     - 6
     - 98.89 Hz
     - 98.88 Hz
     - 98.88 Hz
     - 98.88 Hz
     - 0
   * - typical
     - Rail servos
     - 6
     - 101.08 Hz
     - 101.08 Hz
     - 101.08 Hz
     - 101.08 Hz
     - 0

The bias block alone, in scratch operating points with each stage diode as its
leg's load, copies Iref as follows (bank current against its ideal, change from
27 C and 1.2 V at the same process and code 8; code 4 agrees within 0.02 points).

.. list-table::
   :header-rows: 1

   * - Process
     - 1.08 V
     - 1.32 V
     - 0 C
     - 70 C
   * - tt
     - -0.06%
     - +0.07%
     - -0.01%
     - +0.05%
   * - ss
     - -0.06%
     - +0.05%
     - -0.03%
     - +0.06%
   * - ff
     - -0.15%
     - +0.19%
     - +0.07%
     - +0.02%

So the bank is flat within the plan's ±0.3% over supply at every process, and flat
over temperature. It does not fall with temperature as the plan allows.

At fast_hot the temperature alone now moves the cutoff by +1.6% and the supply
alone by +0.7%. The bias block alone rises 0.28% from 27 C and 1.2 V to fast_hot at
code 8 (scratch operating points of the bias block), so most of the rest is the
core: +1.05% over temperature with ideal PTAT currents (case C1 of the design
review) and the gm_cell's supply term, which is not cut. The bank does not fall with
temperature as the plan allows. The trim target takes up the mean instead.

Cutoff over mismatch
--------------------

The locked row cutoff_mismatch asks for 95 to 105 Hz over 10 mismatch samples a
corner, each trimmed on its own. Figures are from whole sign-off runs.

1. The follower design (design review, D8): 103.0 to 109.5 Hz over 12 samples at
   fast_hot, from a run outside the row.
2. The rail servos, trimmed at 100 Hz: 95.25 to 105.02 Hz, missed at fast_hot
   sample 7.
3. The rail servos, trimmed at 99.3 Hz: 96.46 to 104.69 Hz. Met, with 0.31 Hz to
   spare at fast_hot sample 4.
4. The same with 2 pF on the gate line, which moves every later device's mismatch
   draw (Margins that fell): 97.48 to 104.05 Hz on commit 668f103. Met, with
   0.95 Hz to spare at fast_hot sample 1. The die-to-die drift (Trimmed cutoff over
   mismatch at fast_hot) is still there, so the spare depends on the draw.
5. DAC and reference units of four times the area (Code step over mismatch with the
   rail servos), which narrows the untrimmed spread: 97.24 to 102.49 Hz on commit
   d16c3c5. Met, with 2.5 Hz to spare at fast_hot.

Margins that fell
-----------------

Figures of binding rows in the whole runs of the rail-servo design against the
follower design's.

- Supply rejection. The run before the 2 pF gate-line capacitor gave 52.80 dB at
  slow_cold sample 19 against 53.36 dB, and the runs on commits 668f103 and d16c3c5
  give 53.90 and 53.91 dB at slow_cold sample 1. The kit draws every device's mismatch in netlist
  order, and the bias block comes before the integrators, so any change of the bias
  block's devices gives every integrator device another draw for the same sample
  number. The figure was set by the integrators in the follower
  design (Supply rejection, above). Over 100 samples a corner
  (``make mismatch MISMATCH_BENCHES=psrr`` on commit 3920cad, before the 2 pF
  gate-line capacitor) the mean is 65.8, 62.6 and 67.7 dB at typical, slow_cold and
  fast_hot against 65.9, 61.4 and 67.5 dB for the follower design, but the worst is
  53.9, 51.3 and 57.3 dB against 55.1, 52.7 and 58.5 dB, and the deviation at
  slow_cold grew from 4.2 to 5.2 dB. Sample 80 is the worst at every corner. We have
  not traced it, so a share of the bias block in the spread is not ruled out.
- Code step over mismatch, 4.03% at typical sample 7 and then 4.08% at typical
  sample 1 on commit 668f103, against 3.89%. Larger DAC units (Code step over
  mismatch with the rail servos) bring it to 3.81% on commit d16c3c5.
- Power, 53.4 nW at typical against 45.6 nW. The bias block bench gives the bias
  block's own supply current at typical as 15.3 nA against 9.3 nA before, for the
  servos, their tails and the bias lines. The plan's target is 60 nW.

Reference loss at fast_hot
--------------------------

The row is the project's own. With Iref cut for 120 ms, the filter may keep at
most a third of its supply current. Figures are from the iref loss bench at
fast_hot.

1. The servo amplifier draft above. 40%, not landed.
2. An NMOS switch of 0.15 x 10 um in series with the master rail's lift, with its
   gate on the iref pin. 53.8%. The pin falls only to 87 mV, because the reference
   cascode ties it to the reference rail, and an LV NMOS at 70 C on the fast
   process still conducts at that gate voltage. In normal operation the switch
   also raised the master rail by 9.5 mV at fast_hot, where the headroom row is
   already missed. Dropped.
3. The same switch under both lifts, the reference rail's too. 55.4%, dropped for
   the same reasons.

The present design gives 72.5% at fast_hot, 6.0% at typical and 0.6% at slow_cold.
Node probes of the present design 125 ms after the cut show why. The master's drain
falls to 25 mV above its rail, and its follower holds the gate line only 83 mV
under the drain, since the sink, whose gate is on the reference rail, still
carries current there. The master's Vgs goes from -49 mV to -59 mV, and a bank
unit at fast_hot keeps about three quarters of its current for that step. Turning the bank off
needs about -150 mV, so the gate line needs a sink that grows when Iref is lost,
or a servo with range below its nominal point.

4. The rail servos (Bias block with rail servos). With Iref cut the pin falls, the
   reference servo's sink turns off and its rail rises until the bank stops. The
   whole sign-off run on commit d16c3c5 gives 19.7% at fast_hot, 1.2% at typical and 0.1% at
   slow_cold. Met. The rest at fast_hot is the rail sinks' leakage with their
   gates at vss.

Headroom
--------

The row is the project's own. It asks every signal-path and bias device for at
least 4 UT + 50 mV of Vds, from the headroom bench.

1. The 2 x 4 um pair unit left the smallest stage's pair at 0.09 V at fast_hot
   (see Input pair headroom against tail headroom).
2. The 1 x 28 um unit met the row for the core, with 7.5 mV at fast_hot.
3. The cascoded bank meets it at typical with 0.2 mV to spare, and misses it at
   slow_cold (-60 mV on the cascodes of the 2.4 nA INT1 legs, whose drains sit on a
   0.5 V PMOS diode) and at fast_hot (-149 mV on the master's cascode).
4. The servo amplifier draft above. Its scratch runs left the INT1 legs' cascodes
   at 47 to 60 mV of Vds at slow_cold, under the 144 mV bar, and the amplifiers'
   output devices at 128 to 152 mV at fast_hot, under 168 mV. Not landed.

The present design gives 0.2 mV at typical, -58 mV at slow_cold and -149 mV at
fast_hot in its whole sign-off run, now on the extracted integrator. At slow_cold
the stack of lifted rail, bottom device, cascode and PMOS stage diode needs about
1.16 V from a 1.08 V supply, so the INT1 stage diode or the rail has to move.

The 0.3 um gm_cell mirror (see Supply rejection) moved the stage diode. It needs
about 60 mV less Vsg at slow_cold, and the headroom bench then gives 2.6 mV there,
on the cascodes of the INT1 legs (147 mV of Vds against a bar of 144 mV). Typical
keeps 0.2 mV and fast_hot reads -149.8 mV on the master's cascode. At fast_hot the
smallest stage diode, INT1's 0.17 nA second stage, keeps 52 mV of margin (71 mV
before), and the pairs of that stage keep 2.7 mV.

5. The rail servos (Bias block with rail servos). The master's drain sits at the
   turnaround diode's level, so its cascode saturates, and the rails sit at 0.20
   to 0.23 V at slow_cold. The whole sign-off run on commit d16c3c5 gives 2.8 mV at
   fast_hot (an integrator device), 20.4 mV at slow_cold (the INT1 legs' cascodes)
   and 60.7 mV at typical. Met. The servos' own devices are reported apart as
   servo_margin_mv, which is -127.9 mV at fast_hot on the tails' diode.

Supply rejection
----------------

The own row psrr_goal asks for at least 46 dB over 20 mismatch samples at each
corner, from the psrr bench. The last whole sign-off run gave 42.69 dB at slow_cold
sample 19. The scratch figures of attempts 2 and 3 come from copies of that run's
slow_cold samples 19 and 7 with the extracted integrator's devices resized, so the
layout was not redrawn for them.

1. Pair units of 4 x 28 um instead of 1 x 28 um in stages 1 and 3, in a scratch bias
   block that is not the committed one. 48.8 dB at slow_cold.
2. The same pair units on the committed design, as a scratch copy. 53.1 dB at sample
   19 and 50.0 dB at sample 7. Not landed. A wider unit lowers the pairs' Vsg, which
   is also their Vsd, by about n UT ln 4. The cell is shared, so INT2's 0.39 nA first
   stage, which has 24 mV of headroom margin at fast_hot, would fall under the bar.
   It also only lifts the tails' Vsd by about 30 mV, while the tails' saturation
   voltage is the cause.
3. Wider mirror devices in stages 1 and 3, as scratch copies. Samples 19 and 7 gave
   65.8 and 56.3 dB at 0.3 um, 65.9 and 57.3 dB at 0.45 um, 65.9 and 57.5 dB at
   0.6 um and 65.9 and 57.7 dB at 1 um. Widening stage 2 as well changed them by
   under 0.6 dB. The gain is whole at 0.3 um, where other paths take over.
4. Mirror devices of 0.3 x 100 um in all three stages of the gm_cell, drawn. In
   scratch copies of all 20 samples the worst was 56.2 dB at slow_cold, 62.5 dB at
   fast_hot and 59.9 dB at typical. On the drawn and extracted integrator the psrr
   bench gave the figures below. Met, and landed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before, whole sign-off run
     - After, psrr bench
   * - slow_cold
     - 42.69 dB (sample 19)
     - 53.36 dB (sample 19)
   * - fast_hot
     - 62.74 dB (sample 7)
     - 58.49 dB (sample 19)
   * - typical
     - 60.30 dB (sample 7)
     - 55.13 dB (sample 19)

The new extraction numbers its devices in another order, so a sample number draws
other mismatch than before. The drawn design's sample 19 with the mirror set back to
0.15 um in a scratch copy gave 48.09 dB at slow_cold, 58.63 dB at fast_hot and
55.07 dB at typical. The change gains 5.3 dB at slow_cold on the same draw and leaves
the other two corners within 0.15 dB. At typical that sample is set by the pair
wells, which sit on vdd (61.8 dB with only the stage 3 wells rippled).

The same change lifts the stage lines by about 60 mV at slow_cold, because the wider
diode needs less Vsg. The cascodes of the 2.4 nA INT1 legs in the bias block then
get 147 mV of Vds instead of 86 mV.

The other rows, from their benches on the drawn design:

.. list-table::
   :header-rows: 1

   * - Row
     - slow_cold
     - fast_hot
     - typical
   * - cutoff (trim bench)
     - 96.2 Hz
     - 104.2 Hz
     - 98.9 Hz
   * - slope
     - -29.65 dB/dec
     - -28.03 dB/dec
     - -28.98 dB/dec
   * - function_typical
     - not judged
     - not judged
     - 106.3 Hz
   * - thd at 60 mV
     - 0.41%
     - 0.42%
     - 0.40%
   * - noise
     - 53.7 uVrms
     - 60.4 uVrms
     - 58.3 uVrms
   * - headroom
     - 2.6 mV
     - -149.8 mV
     - 0.2 mV
   * - cmfb_stability (100 ms transient)
     - 73.2 deg
     - 75.2 deg
     - 72.9 deg
   * - code_step
     - 4.15%
     - 3.31%
     - 3.53%

The startup bench gave 12.4 ms at slow_cold and the power bench 45.6 nW at typical.

Spread of the untrimmed cutoff
------------------------------

The own row cutoff_spread asks for a sigma over mean of at most 5% of the untrimmed
cutoff at code 8 over 10 samples at every corner. It must hold over 30 samples at its
worst corner, slow_cold, too.

1. The 1.2 x 100 um gm_cell mirror. The whole run gave 3.7 to 4.6% over ten samples,
   met, but 5.48% over 30 samples at slow_cold (``signoff sim ... response --corner
   slow_cold --samples 30``). Missed.
2. A 2.4 x 100 um mirror, eight times the first area. 5.04% over samples 0 to 30 at
   slow_cold (scratch copy of the extracted netlist). Missed.
3. The 1.2 x 100 um mirror and a doublet unit of 1 x 56 um, twice the pair area and
   half the W/L. 4.25% over samples 0 to 30 at slow_cold (scratch), with the typical
   cutoff moved by -0.3% only. Landed, with the bank designed again (gm per leg
   current follows the leg current). The figures of the landed design are in the
   README's results.

Headroom at both ends of the supply
-----------------------------------

The own row headroom_supply_ends runs the headroom bench at 1.08 and 1.32 V at each
corner. At ff, 70 C and 1.08 V the pair of INT1's second stage, the 0.17 nA stage,
runs at Vsd = Vsg under the bar of 168 mV. Its well sits on vdd, so the body effect,
and with it the Vsg, shrinks at the low supply. The cell is shared by every stage, and
a larger Vsg in every stage takes the same from the stage tails at slow_cold.

1. A second-stage gm_cell with a 1 x 42 um unit, in scratch copies (schematic):
   -20.3 mV at that crossing, against -32.4 mV for the 1 x 28 um unit. It moved the
   typical cutoff by -2.6%, because the bank is designed for one cell.
2. A second-stage unit of 0.5 x 28 um: -19.1 mV, typical cutoff -2.8%.
3. A second-stage unit of 1 x 56 um: -11.7 mV, typical cutoff -5.6%.
4. The 1 x 56 um unit in every stage, landed for the spread: -11.1 mV at that crossing
   (schematic), while the INT1 stage 3 tails at slow_cold and 1.08 V keep 5.5 mV.

The row stays missed and is given out_of_reach with these records. A longer unit in
every stage would take the tails at slow_cold under their bar, and a cell for the
second stage alone needs the bank designed for two cells. The pair still has about
4 UT of Vsd there, so it stays saturated, and the trimmed cutoff holds at that
crossing (crossings record).

Margins that fell with the start-up path, the larger gm_cell devices and the new bank
------------------------------------------------------------------------------------

Figures of the whole run on commit 88c0ea0 (README, Results) against the whole run
on commit d16c3c5 before it.

- Power, 58.0 nW at typical against 53.4 nW. The start-up path draws nothing at rest.
  The new bank carries 11.2 nA at code 8 against 10.0 nA and the stage tails 17.9 nA
  against 15.9 nA (design script), because each node's capacitance is now the
  extracted one and the larger stages take more current for their gm. The plan's
  budget is 60 nW.
- Trimmed cutoff, 99.2 to 102.1 Hz against 99.6 to 101.1 Hz, and over mismatch 97.0 to
  103.0 Hz against 97.2 to 102.5 Hz. The drift from the trim point at fast_hot is
  +2.3%, where the wider mirror alone had raised it to +3.4%, and the code chosen at
  fast_hot rose from 3 to 5. The high end of the range moved 0.5 Hz nearer the limit.
- Supply rejection, 51.2 dB at slow_cold sample 19 against 53.9 dB at sample 1. The
  56 um pairs sit at about 18 mV more Vsg at slow_cold (headroom bench, scratch
  schematic runs), which the stage tails lose
  in Vsd, and the tails' output conductance was the path of the ripple before (Supply
  ripple through the INT1 tails at slow_cold). This path was not traced in the new
  design. The 100-sample record of the old design had its worst at 51.3 dB.
- Passband, -0.29 dB against -0.20 dB at fast_hot, and noise, 60.3 uVrms against
  60.0 uVrms at fast_hot. Both remain far inside their limits.
- Code step, 3.61% against 3.47%, and 3.85% against 3.81% over mismatch. The new bank
  has other finger counts, so every device's mismatch draw moved.
- Model, 0.33 dB against 0.08 dB at fast_hot. The model's one slope factor a stage
  fits the 56 um pairs less well nearer moderate inversion, and its cutoff stands 2 to
  5% above the transistors'.
- Headroom, 0.5 mV at slow_cold on an INT1 stage tail against 2.8 mV at fast_hot,
  since the longer pair unit raised the tail node.

Slope and THD gained: -29.02 dB/dec against -29.48 dB/dec at slow_cold, and 0.37%
against 0.42% at 60 mV.

Rows over mismatch beyond ten samples
-------------------------------------

Each row over mismatch that this design moved ran once over 30 fixed-seed samples at
its worst corner, on the design of the whole run on commit 59acc52, whose start-up
ran at a 10 us step and which gave the same figures as commit 88c0ea0 within
0.03 Hz and 0.03 points. Every run's
operating point was a DC solution that its start-up reached within the 5 mV bound.

.. list-table::
   :header-rows: 1

   * - Row
     - Run
     - Worst over 30 samples
   * - cutoff_spread
     - ``signoff sim signoff/icefall_step.toml response psrr --corner slow_cold --samples 30``
     - 4.75% sigma over mean (limit 5%)
   * - psrr, psrr_goal
     - the same run
     - 51.24 dB at sample 19, the whole run's worst (limits 40 and 46 dB)
   * - code_step_mismatch
     - ``signoff sim signoff/icefall_step.toml tune --corner typical --samples 30``
     - 3.92% at sample 28 (limit 4.5%)
   * - cutoff_mismatch, settled_outputs, settled_bias
     - ``make trim_record``, every corner (records note)
     - 96.47 to 104.36 Hz, with 0.64 Hz to spare at fast_hot sample 29. Start-ups within 0.14 mV on the outputs and 0.43 mV on the bias.

All are met. The cutoff's spread and the trimmed cutoff at fast_hot hold with little to
spare. The spread's next group of devices is the pairs once more (design log, Spread of
the untrimmed cutoff over mismatch), and the fast_hot high end moves with the drift of
+2.3% from the trim point.
