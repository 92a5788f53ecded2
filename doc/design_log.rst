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
- Fix. Every NMOS mirror gets cascodes of matched current density, so each
  bottom device sees the same drain voltage.

DAC off switches leak by tunnelling
-----------------------------------

At fast_hot an off steering switch leaked 1.1 to 1.3 pA, 6.4% of a 76 pA unit.

- Cause. Gate to drain tunnelling in the thin oxide at about -1.1 V, with the
  gate at vss and the drain on the dump at vdd.
- Fix. A smaller gate to drain voltage on the off switch.
