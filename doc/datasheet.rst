icefall-step datasheet
======================

icefall-step is an order-1.5 fractional-step Butterworth low-pass filter for the
EEG and EOG channel of a wearable biopotential chip, in IHP SG13G2. It runs from
the chip's 1.2 V logic rail, is trimmed by a 4-bit code to a 100 Hz cutoff and falls
at -27.4 to -29.0 dB/dec from 100 Hz to 1 kHz. It draws 58.0 nW at typical,
including its CMFB loops and mirror bank but not the reference current.

The filter is fully differential. Its three OTA-C integrators each hold their output
common mode at vcm with their own CMFB loop, so ripple on the shared rail reaches
the differential output only through mismatch. The IP holds no synthesised logic.
The code pins drive the bias block's current steering through four inverters drawn
as transistors, and the chip's own register holds the code, so the IP has no logic
bench, no logic flow and no logic fault.

Block diagram
-------------

::

   inp, inn --+--------------+--------------+
              | G0           | G1           | G2
              v              v              v
           [INT3] --V3'--> [INT2] --V2--> [INT1] --+--> outp, outn
              ^              ^              ^      |
              +--------------+--------------+------+   -Vout into every integrator

   iref, code0..3 --> [bias: steering DAC, mirror bank with rail servos]
                          |
                          +--> one current per input stage and CMFB
   vcm --> the CMFB of each integrator

Each integrator is a tanh-doublet transconductor of three input stages with PMOS
pairs of width ratio 5, NMOS loads under a differential-difference-pair CMFB, and
two 20 pF MIM capacitors. The three integrators realise the second-order
continued-fraction approximation of s^0.5 in inverse-follow-the-leader-feedback
form with input distribution (I. E. Sacu and M. Alci, "Low-power OTA-C Based
Tuneable Fractional Order Filters", 2018, section 2.1). The bias block scales
Iref by (22 + code)/30 and copies it to every stage.

The bias block scales Iref in a current-steering DAC and copies the result to a
bank of cascoded long NMOS legs, one for each stage and CMFB. All bank devices
share one static gate line, and a servo sets each mirror's source rail: one holds
the iref pin 0.12 V above vcm, so that the reference takes exactly Iref, and the
other holds the master's drain at the turnaround diode's level, so that the
master takes exactly the DAC's current. With Iref lost, both rails rise and the
bank turns off. Two small start-up devices, off at rest, feed the servos while the
bias is dead and Iref lifts the pin.

Each CMFB holds a start-up path for its integrator. After power-up the outputs stand
at vss, since the capacitors' bottom plates sit there. While the output common mode
lies well under vcm, the CMFB's sense branch lifts the gates of two NMOS followers,
which charge both outputs from vdd. At rest the followers sit at a Vgs of about
-0.5 V. From a 100 us supply ramp at code 0, every integrator's outputs settle within
5 mV after at most 11.3 ms.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 1.08 to 1.32 V, shared with the chip's logic
   * - vss
     - supply
     - Ground and substrate
   * - inp, inn
     - input
     - Differential input at a common mode of vcm, 60 mV peak differential full
       scale
   * - outp, outn
     - output
     - Differential output at vcm, high impedance, for a gate load of at most
       1 pF a side and no resistance
   * - vcm
     - input
     - Common-mode reference, 0.55 V, gate input only
   * - iref
     - input
     - PTAT reference current, 2 nA at 27 C, sourced into the pin from the
       reference's own supply, with at most 100 fF on the pin
   * - code0 to code3
     - input
     - Cutoff code at CMOS levels of vdd, code3 the MSB. Code 8 is nominal

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Condition
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - 0 to 70 C
   * - Source
     - 10 kOhm on each input
   * - Load
     - 1 pF on each output
   * - vcm
     - 0.55 V
   * - Reference
     - 2 nA at 27 C, proportional to absolute temperature
   * - Code
     - Chosen once at 27 C and 1.2 V, then held

Every figure below assumes these conditions. The three corners are typical (tt,
1.20 V, 27 C, typical passives), slow_cold (ss, 1.08 V, 0 C, wcs passives with MIM
capacitance 10% high) and fast_hot (ff, 1.32 V, 70 C, bcs passives with MIM
capacitance 10% low).

Pin characteristics
-------------------

The pins benches (crossings/icefall_step_pins.toml, ``make pins``) measure what a user
needs at each pin. They are records outside CI, not sign-off rows. The figures below
come from ``make pins`` on commit 668f103 (25 December 2026, 14:40 UTC, signoff 1.6c;
the tree differed from the commit only in README.md and doc/datasheet.rst), on the
extracted integrators and the bias schematic, with the 10 kOhm source and 1 pF load
of every other figure. Minimum and maximum are over the three corners, with the
corner named, and typical is the typical corner.

.. list-table::
   :header-rows: 1

   * - Pin
     - Quantity
     - Minimum
     - Typical
     - Maximum
   * - iref
     - Pin voltage at code 8, at rest
     - 0.659 V (fast_hot)
     - 0.671 V
     - 0.674 V (slow_cold)
   * - vcm
     - Range swept, over which the next two rows hold
     - 0.50 V
     - 0.55 V
     - 0.60 V
   * - vcm
     - Cutoff shift over that range, against vcm = 0.55 V
     - -0.41% (slow_cold)
     - -0.26%
     - -0.26% (typical)
   * - vcm
     - Output common mode minus vcm over that range
     - 1.5 mV (slow_cold)
     - 4.5 mV
     - 10.4 mV (fast_hot)
   * - inp, inn
     - Lower end of the input common-mode range
     - 0.296 V (slow_cold)
     - 0.349 V
     - 0.462 V (fast_hot)
   * - inp, inn
     - Upper end of the input common-mode range
     - 0.693 V (slow_cold)
     - 0.751 V
     - 0.752 V (fast_hot)
   * - outp, outn
     - Output common mode minus vcm, vcm = 0.55 V
     - 1.2 mV (slow_cold)
     - 4.3 mV
     - 10.2 mV (fast_hot)
   * - outp, outn
     - Swing, peak differential output at 2% THD at 30 Hz
     - 76.2 mV (slow_cold)
     - 83.7 mV
     - 97.1 mV (fast_hot)
   * - code0 to code3
     - Switching threshold, pin falling
     - 0.580 V, 0.54 vdd (slow_cold)
     - 0.721 V, 0.60 vdd
     - 0.888 V, 0.67 vdd (fast_hot)
   * - code0 to code3
     - Switching threshold, pin rising
     - 0.581 V, 0.54 vdd (slow_cold)
     - 0.723 V, 0.60 vdd
     - 0.890 V, 0.67 vdd (fast_hot)
   * - code0 to code3
     - Largest output common-mode step when the code changes while running
     - 6.3 mV (slow_cold)
     - 7.7 mV
     - 7.7 mV (typical)

Over all three corners the input common mode may therefore lie from 0.462 to
0.693 V, that is from 88 mV under to 143 mV over vcm. The code may change while
the filter runs. The cutoff moves to its new value, and the output common mode moves
by at most 7.7 mV. The largest differential output step that the pins run measured
does not hold on the present circuit, so the table no longer gives it. The benches
work as follows.

- iref and output common mode. The filter rests at code 8 for 10 ms after its
  operating point, and the figures are means over the second 5 ms.
- Swing. A 30 Hz sine steps from 60 to 180 mV peak differential input in 20 mV
  steps, two periods each, and the THD and the fundamental of the second period are
  measured. The 2% point lies between two steps by linear interpolation, so the
  swing is set by distortion, not by clipping. The input at that point is 82.8 mV
  at slow_cold, 90.5 mV at typical and 104.9 mV at fast_hot.
- Input common-mode range. The input common mode steps from 300 mV under vcm to
  300 mV over it in 50 mV steps, with vcm at 0.55 V, and each step runs an AC
  analysis. Each end lies where the cutoff first moves by 1% or the 10 Hz gain by
  0.1 dB from their values at vcm, by linear interpolation between steps.
- vcm tolerance. vcm steps from 0.50 to 0.60 V in 25 mV steps with the input common
  mode on vcm. The 10 Hz gain moved by at most 0.005 dB, and the CMFB loops held
  the output common mode within 10.4 mV of vcm.
- Code thresholds. code3 falls from vdd to vss over 100 ms with the other code pins
  at vss (code 8 to code 0) and rises again over 100 ms. The threshold is the pin
  voltage at which the master current of the bias bank is half way between its
  code 8 and code 0 values (1.98 and 1.45 nA at typical). Only code3 is swept,
  because the four code pins drive identical inverters and steering switches.
  Drive them at full CMOS levels.
- Code change while running. With a 10 mV differential input held, the code steps
  from 8 to 9, 9 to 0, 0 to 15 and 15 to 8, each pin moving in 10 us. The table
  gives the largest departure of the output common mode from its final value over
  the four steps, which was the step from 0 to 15 at every corner.
  The differential output never left a 0.5 mV band around its final value. The
  output common mode came back within 0.5 mV in at most 1.7 ms, and the 8 to 9 step
  moved it by at most 0.53 mV. The bias bank's servos ring after a step (design
  log), so these common-mode steps are about twice the follower design's.

Results
-------

The table is copied from spec/table.md of the last whole sign-off run, made on
25 December 2026 on commit 88c0ea0 with signoff 1.6c
(``signoff run signoff/icefall_step.toml``). Its verdict was SIGNOFF OPEN, with 25
of 26 spec items met, the one missed row on the pending list, and the three planted
faults caught. In every transistor row the three integrators ran as extracted by
Magic from the drawn layout and the bias block, which is not drawn, as its schematic,
so signoff labels the figures "on the schematic". The Netlist column says which
netlist each figure comes from. Worst is the worst value over the three corners and,
where a row draws mismatch samples, over its samples.

.. list-table::
   :header-rows: 1

   * - Name
     - Row
     - Limit
     - Worst
     - Where
     - Status
     - Netlist
   * - cutoff
     - -3 dB cutoff with the code chosen at 27 C and 1.2 V for the corner's process, then held
     - at least 95 Hz, at most 105 Hz
     - 102.07 Hz
     - fast_hot
     - met on the schematic
     - extracted integrators, bias schematic
   * - cutoff_mismatch
     - -3 dB cutoff over mismatch, each sample with its own code chosen at 27 C and 1.2 V, then held
     - at least 95 Hz, at most 105 Hz
     - 97.011 Hz
     - slow_cold sample 1
     - met on the schematic
     - extracted integrators, bias schematic
   * - slope
     - least-squares slope of magnitude in dB against log frequency, five log-spaced points from 100 Hz to 1 kHz, untrimmed
     - at least -30.3 dB/dec, at most -24.3 dB/dec
     - -29.023 dB/dec
     - slow_cold
     - met on the schematic
     - extracted integrators, bias schematic
   * - function_typical
     - -3 dB cutoff at the nominal code, untrimmed
     - at least 102 Hz, at most 114 Hz
     - 106.66 Hz
     - typical
     - met on the schematic
     - extracted integrators, bias schematic
   * - passband
     - differential gain at 10 Hz, untrimmed
     - at least -1 dB, at most 1 dB
     - -0.28986 dB
     - fast_hot
     - met on the schematic
     - extracted integrators, bias schematic
   * - psrr
     - supply to differential output rejection, worst from 1 Hz to 1 kHz and over mismatch
     - at least 40 dB
     - 51.236 dB
     - slow_cold sample 19
     - met on the schematic
     - extracted integrators, bias schematic
   * - psrr_stretch
     - stretch goal for the supply rejection
     - at least 55 dB
     - 51.236 dB
     - slow_cold sample 19
     - missed on the schematic (stretch)
     - extracted integrators, bias schematic
   * - thd
     - THD at 30 Hz and 60 mV peak differential
     - at most 2 %
     - 0.37352 %
     - fast_hot vin_peak=0.06
     - met on the schematic
     - extracted integrators, bias schematic
   * - thd_stretch
     - THD at 30 Hz and 100 mV peak differential
     - at most 2 %
     - 3.959 %
     - slow_cold vin_peak=0.1
     - missed on the schematic (stretch)
     - extracted integrators, bias schematic
   * - noise
     - input-referred noise from 0.5 to 100 Hz, from .noise
     - at most 100 uVrms
     - 60.275 uVrms
     - fast_hot
     - met on the schematic
     - extracted integrators, bias schematic
   * - power
     - mean supply power from a transient, CMFB and mirror bank included, reference current excluded
     - at most 150 nW
     - 58.002 nW
     - typical
     - met on the schematic
     - extracted integrators, bias schematic
   * - code_range_low
     - cutoff at code 0 against the nominal code
     - at most -20 %
     - -26.384 %
     - fast_hot
     - met on the schematic
     - extracted integrators, bias schematic
   * - code_range_high
     - cutoff at code 15 against the nominal code
     - at least 20 %
     - 23.676 %
     - fast_hot
     - met on the schematic
     - extracted integrators, bias schematic
   * - code_step
     - largest cutoff step between neighbouring codes, as a share of the nominal cutoff
     - at most 4.5 %
     - 3.6114 %
     - typical
     - met on the schematic
     - extracted integrators, bias schematic
   * - code_step_mismatch
     - largest cutoff step between neighbouring codes over mismatch
     - at most 4.5 %
     - 3.8515 %
     - typical sample 1
     - met on the schematic
     - extracted integrators, bias schematic
   * - cmfb_stability
     - worst phase margin of the three CMFB loops
     - at least 45 deg
     - 71.419 deg
     - typical
     - met on the schematic
     - extracted integrators, bias schematic
   * - startup
     - time from the end of a 100 us supply ramp, at code 0, until both sides of every integrator's output stay within 5 mV of their final values
     - at most 100 ms
     - 11.331 ms
     - slow_cold
     - met on the schematic
     - extracted integrators, bias schematic
   * - model
     - largest magnitude difference between the Verilog-A model and the transistors, 10 Hz to 1 kHz
     - at most 1 dB
     - 0.33395 dB
     - fast_hot
     - met on the schematic
     - Verilog-A model beside the extracted integrators and bias schematic
   * - cutoff_spare
     - -3 dB cutoff after the trim of row cutoff, with 1 Hz to spare on each side of the specification's window
     - at least 96 Hz, at most 104 Hz
     - 102.07 Hz
     - fast_hot
     - met on the schematic
     - extracted integrators, bias schematic
   * - headroom
     - smallest Vds - (4 UT + 50 mV) over every signal-path and bias device but the servo amplifiers' own and the start-up path's sense device, at the operating point at rest
     - at least 0 mV
     - 0.47902 mV
     - slow_cold
     - met on the schematic
     - extracted integrators, bias schematic
   * - headroom_supply_ends
     - the headroom row at both ends of the supply, at each corner's process and temperature
     - at least 0 mV
     - -8.1825 mV
     - fast_hot vdd=1.08
     - missed on the schematic
     - extracted integrators, bias schematic
   * - cutoff_spread
     - spread of the untrimmed cutoff at the nominal code over mismatch, sigma over mean
     - at most 0.05
     - 0.048299
     - slow_cold, sigma/mean of 10 samples
     - met on the schematic
     - extracted integrators, bias schematic
   * - settled_outputs
     - largest distance of either side of any integrator output, 25 ms into the start-up from zero, from the DC operating point on which every run of the trim is taken
     - at most 5 mV
     - 0.11799 mV
     - slow_cold sample 5
     - met on the schematic
     - extracted integrators, bias schematic
   * - settled_bias
     - largest distance of the bias gate line and rails, 25 ms into the start-up from zero, from the DC operating point on which every run of the trim is taken
     - at most 5 mV
     - 0.36389 mV
     - slow_cold sample 10
     - met on the schematic
     - extracted integrators, bias schematic
   * - psrr_goal
     - supply to differential output rejection with 6 dB over the locked row, worst from 1 Hz to 1 kHz and over mismatch
     - at least 46 dB
     - 51.236 dB
     - slow_cold sample 19
     - met on the schematic
     - extracted integrators, bias schematic
   * - servo_stability
     - worst phase margin of the two bias rail servo loops at codes 0, 8 and 15
     - at least 45 deg
     - 53.458 deg
     - typical
     - met on the schematic
     - extracted integrators, bias schematic
   * - iref_loss
     - supply current with Iref cut for 120 ms, against the current with Iref, at the nominal code
     - at most 33.3 %
     - 20.239 %
     - fast_hot
     - met on the schematic
     - extracted integrators, bias schematic
   * - model_cutoff
     - -3 dB cutoff of the Verilog-A model at the nominal code, untrimmed, with its parameters from block benches
     - at least 102 Hz, at most 114 Hz
     - 108.83 Hz
     - typical
     - met on the schematic
     - Verilog-A model beside the extracted integrators and bias schematic

The pins figures, the 100-sample supply rejection and the model records below were
made on the commits that they name, before the start-up path, the larger gm_cell
devices and the new bank, and are not rerun. The trim over 30 mismatch samples a
corner is in the records note (Trim over mismatch).

Not built yet
-------------

signoff/pending lists one row out of reach and what the specification's later work
still needs, and no release is cut while it does.

.. list-table::
   :header-rows: 1

   * - Item
     - State
   * - headroom_supply_ends
     - Out of reach after three recorded attempts. The pair of INT1's second stage reads -8.2 mV under 4 UT + 50 mV at ff, 70 C and 1.08 V, with about 4 UT of Vsd.
   * - bias_layout
     - The bias block is not drawn, so every figure reads on the schematic.
   * - order_select
     - The order select for alpha 0.3 is not built.
   * - cascade_form
     - The order-2.5 cascade is not built.
   * - highpass_form
     - The high-pass form is not built.

Plots
-----

Response after trim
~~~~~~~~~~~~~~~~~~~

.. image:: response_corners.png
   :width: 480

The trim bench at each corner, with the code that its search at 27 C and 1.2 V
chose, on the extracted integrators and the bias schematic. The grey band is the
95 to 105 Hz window of row cutoff. ``make datasheet_plots`` writes the plot from its
own run of the trim and noise benches (``signoff sim signoff/icefall_step.toml trim
noise``), made on 25 December 2026 at 20:22 UTC on commit 88c0ea0 with signoff 1.6c,
with only documents changed in the tree. That run chose the same codes and gave the
same cutoffs as the last whole run (99.2, 99.9 and 102.1 Hz).

Input noise density
~~~~~~~~~~~~~~~~~~~

.. image:: noise_corners.png
   :width: 480

Input-referred noise density from ``.noise`` at code 8, on the extracted
integrators and the bias schematic, from the same run of ``make datasheet_plots``.
The legend gives each corner's integrated noise as the noise bench printed it, the
same figures as row noise in the last whole run.

Integrator layout
~~~~~~~~~~~~~~~~~

.. image:: integrator_layout.png
   :width: 480

One integrator (three gm_cell input stages with 1 x 56 um pair units, the CMFB with
its start-up path, and two 20 pF MIM arrays), drawn by layout/integrator.py from the
kit's PCells. The same cell serves all three integrators. It measures 275.2 x
248.1 um, 68,265 um2, so the three integrators take 0.205 mm2. ``make layout_png``
draws the picture from the GDS. Its configuration (``signoff run
signoff/integrator.toml``) passed DRC, LVS and extraction with the verdict SIGNOFF
PASS, with a CMFB phase margin of 70.3 to 74.3 deg on the extracted cell.

THD against amplitude
~~~~~~~~~~~~~~~~~~~~~

.. image:: thd_amplitude.png
   :width: 480

THD at 30 Hz against peak differential input from 10 to 150 mV on the Verilog-A
model at code 8, with the transistor THD bench's 60 and 100 mV points beside it.
``make thd_sweep`` makes the plot and its section of the model records note, which
names its run. The model reaches 2% at 91 mV at typical, 83 mV at slow_cold and
107 mV at fast_hot. At 60 mV it gives 0.48 to 0.51% where the transistors give 0.39
to 0.42%, and at 100 mV it misses the 2% stretch row at typical and slow_cold, as
the transistors do.

Cutoff against code
~~~~~~~~~~~~~~~~~~~

.. image:: cutoff_code.png
   :width: 480

The model's cutoff at every code from 0 to 15 at the three corners, each code with
its own parameters from the bias bank, beside the tune bench's cutoffs on the
transistors and the code that the trim bench chose. ``make code_sweep`` makes the
plot and its section of the model records note, which names its run. That run was
on commit 0a297f9, before the start-up path, the larger gm_cell devices and the new
bank, and it is not rerun. On that circuit the model stayed within 1.1% of the tune
bench at every code and corner. The stars mark the codes that the trim bench chose
on that circuit. At fast_hot the last whole run chose another code (Choosing the
code).

Response from 0.1 Hz to 10 kHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: response_wide.png
   :width: 480

The model's response at typical at code 8 and at the trimmed code 6, against the
design's order-1.5 step low-pass with the continued-fraction approximation of
s^0.5 and against the exact fractional form. ``make wide_response`` makes the plot
and its section of the model records note. From 1 Hz to 1 kHz the model lies within
0.53 dB of the approximated ideal at 108 Hz at code 8, and within 0.28 dB of the
approximated ideal at the 99.3 Hz trim target at code 6.

Model
-----

model/icefall_step.va models the filter core as three integrators, each a sum of
tanh-doublet stages into its node capacitance and output conductance. A stage of
two pairs of width ratio m = 5, tail current I_B and slope factor n gives::

   I_out = I_B [tanh((x - ln m)/2) + tanh((x + ln m)/2)],   x = Vid / (n UT)

The model bench takes every parameter from block simulations at its corner, at
code 8, and compares the model's magnitude with the transistors' from 10 Hz to
1 kHz. The whole run of the Results section gave these figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - error_db
     - Model cutoff
     - Transistor cutoff
   * - typical
     - 0.131 dB
     - 108.83 Hz
     - 106.66 Hz
   * - slow_cold
     - 0.055 dB
     - 100.70 Hz
     - 99.94 Hz
   * - fast_hot
     - 0.334 dB
     - 119.35 Hz
     - 113.42 Hz

The parameters below are copied from model_parameters.spice of each corner's model
bench in that run. Every tail current comes from the bias bank at code 8 in the
integrator bench, n from the gm_cell bench at the stage's own leg current, the
node capacitance from the capacitance bench, and the output conductance from the
integrator bench at 1 Hz.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - typical
     - slow_cold
     - fast_hot
   * - INT1 stage 1 tail
     - nA
     - 2.755
     - 2.544
     - 3.052
   * - INT1 stage 2 tail
     - nA
     - 0.178
     - 0.166
     - 0.210
   * - INT1 stage 3 tail
     - nA
     - 2.755
     - 2.544
     - 3.052
   * - INT2 stage 1 tail
     - nA
     - 0.437
     - 0.405
     - 0.494
   * - INT2 stage 2 tail
     - nA
     - 0.556
     - 0.516
     - 0.625
   * - INT2 stage 3 tail
     - nA
     - 0.935
     - 0.866
     - 1.042
   * - INT3 stage 1 tail
     - nA
     - 0.476
     - 0.442
     - 0.538
   * - INT3 stage 2 tail
     - nA
     - 0.476
     - 0.442
     - 0.538
   * - INT1 stage 1 slope factor n
     - 
     - 1.306
     - 1.313
     - 1.300
   * - INT1 stage 2 slope factor n
     - 
     - 1.173
     - 1.181
     - 1.213
   * - INT1 stage 3 slope factor n
     - 
     - 1.306
     - 1.313
     - 1.300
   * - INT2 stage 1 slope factor n
     - 
     - 1.187
     - 1.195
     - 1.201
   * - INT2 stage 2 slope factor n
     - 
     - 1.194
     - 1.202
     - 1.203
   * - INT2 stage 3 slope factor n
     - 
     - 1.215
     - 1.223
     - 1.217
   * - INT3 stage 1 slope factor n
     - 
     - 1.190
     - 1.197
     - 1.201
   * - INT3 stage 2 slope factor n
     - 
     - 1.190
     - 1.197
     - 1.201
   * - Node 1 capacitance a side
     - pF
     - 22.73
     - 24.75
     - 20.72
   * - Node 2 capacitance a side
     - pF
     - 21.23
     - 23.24
     - 19.23
   * - Node 3 capacitance a side
     - pF
     - 21.05
     - 23.06
     - 19.04
   * - Node 1 output conductance a side
     - nS
     - 0.296
     - 0.278
     - 0.378
   * - Node 2 output conductance a side
     - nS
     - 0.118
     - 0.109
     - 0.184
   * - Node 3 output conductance a side
     - nS
     - 0.064
     - 0.057
     - 0.129

In the same run the faults check applied tests/faults/short_int3_leg.patch, a
shortened INT3 bank leg, and the model's untrimmed cutoff at typical fell to
86.01 Hz, outside the 102 to 114 Hz of our own row model_cutoff, so the model
follows a fault in the circuit.

Using the filter
----------------

The top level is one subcircuit::

   .subckt icefall_step vdd vss inp inn outp outn vcm iref code0 code1 code2 code3

A deck loads the kit's cornerMOSlv.lib and cornerCAP.lib at its corner and then
includes spice/gm_cell.spice, spice/cmfb.spice, spice/integrator.spice,
spice/bias.spice and spice/icefall_step.spice, in that order. examples/filter.sp
is a complete plain ngspice deck at typical, and ``make example`` runs it and prints
the cutoff. Two lines of that deck matter in every simulation of the filter. The
``.nodeset`` hint on the integrator outputs and the ``optran`` line keep the
operating point off a dead state of the CMFB loops, which ngspice finds at
slow_cold without them. The project's benches go further: they solve the operating
point by Newton's method from the end of a 25 ms start-up and check that the
start-up came within 5 mV of it. symbol/icefall_step.sym is the xschem symbol, with the
subcircuit's pins in the same order.

Choosing the code
~~~~~~~~~~~~~~~~~

The cutoff scales with (22 + code)/30. Code 8 is nominal, each step moves the
cutoff by about 3.3% of nominal, and codes 0 and 15 move it by -24.8% to -27.6%
and +22.6% to +24.3% over the corners (rows code_range_low and code_range_high).
We choose the code once per die at 27 C and 1.2 V and then hold it. The trim
target is 99.3 Hz at 27 C and 1.2 V, 0.7% under 100 Hz, because from there the
trimmed cutoff moves by about -0.7% to slow_cold, 0 to typical and +2.8 to 3.0% to
fast_hot, and 0.7% is about their mean. The search is a successive approximation over the four bits,
each kept where the cutoff stays at or under the target, and the nearer of the code
found and the code above it is taken. icefall/trim.py does the same on the
transistors in the trim bench. The last whole run (commit 88c0ea0) chose code 6 at
typical, 8 at slow_cold and 5 at fast_hot. The cutoff then held 99.2 to 102.1 Hz
over the three corners, with 102.1 Hz at fast_hot (row cutoff), and 97.0 to 103.0 Hz
over ten mismatch samples a corner, each trimmed on its own (row cutoff_mismatch).
