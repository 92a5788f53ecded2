# icefall-step

icefall-step is an order-1.5 fractional-step Butterworth low-pass filter for the
EEG and EOG channel of a wearable biopotential chip, in IHP SG13G2. It runs from
the chip's 1.2 V logic rail (1.08 to 1.32 V, 0 to 70 C) and is trimmed by a 4-bit
code to a 100 Hz cutoff. In the last whole sign-off run at the typical, slow_cold
and fast_hot corners, the trimmed cutoff stayed within 99.2 to 102.1 Hz against
95 to 105 Hz, and within 97.0 to 103.0 Hz over ten mismatch samples a corner, each
trimmed on its own. The slope from 100 Hz to 1 kHz was -27.4 to -29.0 dB/dec, the
THD at 60 mV peak at most 0.37%, the input noise at most 60.3 uVrms and the power
58.0 nW at typical. Every binding row of the specification was met, and every row of
our own but one, the headroom at the low end of the supply at the fast corner, which
stands out of reach after three recorded attempts. The Verilog-A model stayed within
0.33 dB of the transistors. The two stretch rows (55 dB of supply rejection and 2%
THD at 100 mV) were missed (see Results).

The filter is fully differential, and each of its three integrators holds its
output common mode with its own CMFB loop, so ripple on the shared rail reaches the
differential output only through mismatch. The IP holds no synthesised logic. The
code pins drive the bias block's current steering through four inverters drawn as
transistors in spice/bias.spice, and the chip's own register holds the code, so the
IP has no logic bench, no logic flow and no logic fault.

The order-1.5 step low-pass c1/(s^0.5 (s + c2) + c3) takes the second-order
continued-fraction approximation of s^0.5 and is realised as three OTA-C
integrators in inverse-follow-the-leader-feedback form with input distribution
(I. E. Sacu and M. Alci, "Low-power OTA-C Based Tuneable Fractional Order
Filters", 2018, section 2.1). Each integrator is a tanh-doublet transconductor
with PMOS input pairs of width ratio 5 (section 3 of the same paper), NMOS loads
under a differential-difference-pair CMFB, and two 20 pF MIM capacitors. The
integrator is drawn in KLayout from the kit's PCells and every figure below runs on
its extracted netlist.

```
 inp, inn --+--------------+--------------+
            | G0           | G1           | G2
            v              v              v
         [INT3] --V3'--> [INT2] --V2--> [INT1] --+--> outp, outn
            ^              ^              ^      |
            +--------------+--------------+------+   -Vout into every integrator

 iref, code[3:0] --> [bias: steering DAC and cascoded NMOS mirror bank with rail servos] --> one current per stage and CMFB
 vcm --> the CMFB of each integrator
```

## Results

The table is copied from spec/table.md of the whole sign-off run of 25 December
2026 on commit 88c0ea0 (`signoff run signoff/icefall_step.toml`, signoff 1.6c) at
the typical, slow_cold and fast_hot corners. The three integrators ran as extracted
by Magic from build/gds/integrator.gds, and the bias block, which is not drawn, as
its schematic, so signoff labels each figure "on the schematic". Its verdict was
SIGNOFF OPEN, with 25 of 26 spec items met, the one missed row on the pending list,
and the three planted faults caught. The Name column is the row's name in the
sign-off configuration. signoff/pending lists the missed row with its reason and
what is not built yet: the bias block's layout, the order select and the two
further forms.

Beyond CI's ten samples, we ran the rows over mismatch that this design moved at
their worst corner over 30 samples, and the trim over 30 samples at every corner
(`make trim_record`, in the records note). The figures are in the design log
(Margins that fell) and the records note. The records of the pins figures, the corner
plots, the 100-sample supply rejection and the model records below were made on the
commits that they name, before the start-up path, the larger gm_cell devices and the
new bank, and are not rerun.

| Name | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| cutoff | -3 dB cutoff with the code chosen at 27 C and 1.2 V for the corner's process, then held | at least 95, at most 105 | 102.07 | Hz | fast_hot | 99.191 | 102.07 | met on the schematic |
| cutoff_mismatch | -3 dB cutoff over mismatch, each sample with its own code chosen at 27 C and 1.2 V, then held | at least 95, at most 105 | 97.011 | Hz | slow_cold sample 1 | 97.011 | 102.97 | met on the schematic |
| slope | least-squares slope of magnitude in dB against log frequency, five log-spaced points from 100 Hz to 1 kHz, untrimmed | at least -30.3, at most -24.3 | -29.023 | dB/dec | slow_cold | -29.023 | -27.406 | met on the schematic |
| function_typical | -3 dB cutoff at the nominal code, untrimmed | at least 102, at most 114 | 106.66 | Hz | typical | 106.66 | 106.66 | met on the schematic |
| passband | differential gain at 10 Hz, untrimmed | at least -1, at most 1 | -0.28986 | dB | fast_hot | -0.28986 | -0.15157 | met on the schematic |
| psrr | supply to differential output rejection, worst from 1 Hz to 1 kHz and over mismatch | at least 40 | 51.236 | dB | slow_cold sample 19 | 51.236 | 75.242 | met on the schematic |
| psrr_stretch | stretch goal for the supply rejection | at least 55 | 51.236 | dB | slow_cold sample 19 | 51.236 | 75.242 | missed on the schematic (stretch) |
| thd | THD at 30 Hz and 60 mV peak differential | at most 2 | 0.37352 | % | fast_hot vin_peak=0.06 | 0.33279 | 0.37352 | met on the schematic |
| thd_stretch | THD at 30 Hz and 100 mV peak differential | at most 2 | 3.959 | % | slow_cold vin_peak=0.1 | 1.4891 | 3.959 | missed on the schematic (stretch) |
| noise | input-referred noise from 0.5 to 100 Hz, from .noise | at most 100 | 60.275 | uVrms | fast_hot | 54.956 | 60.275 | met on the schematic |
| power | mean supply power from a transient, CMFB and mirror bank included, reference current excluded | at most 150 | 58.002 | nW | typical | 58.002 | 58.002 | met on the schematic |
| code_range_low | cutoff at code 0 against the nominal code | at most -20 | -26.384 | % | fast_hot | -27.635 | -26.384 | met on the schematic |
| code_range_high | cutoff at code 15 against the nominal code | at least 20 | 23.676 | % | fast_hot | 23.676 | 24.563 | met on the schematic |
| code_step | largest cutoff step between neighbouring codes, as a share of the nominal cutoff | at most 4.5 | 3.6114 | % | typical | 3.4572 | 3.6114 | met on the schematic |
| code_step_mismatch | largest cutoff step between neighbouring codes over mismatch | at most 4.5 | 3.8515 | % | typical sample 1 | 3.5428 | 3.8515 | met on the schematic |
| cmfb_stability | worst phase margin of the three CMFB loops | at least 45 | 71.419 | deg | typical | 71.419 | 74.086 | met on the schematic |
| startup | time from the end of a 100 us supply ramp, at code 0, until both sides of every integrator's output stay within 5 mV of their final values | at most 100 | 11.331 | ms | slow_cold | 3.0341 | 11.331 | met on the schematic |
| model | largest magnitude difference between the Verilog-A model and the transistors, 10 Hz to 1 kHz | at most 1 | 0.33395 | dB | fast_hot | 0.05456 | 0.33395 | met on the schematic |
| cutoff_spare | -3 dB cutoff after the trim of row cutoff, with 1 Hz to spare on each side of the specification's window | at least 96, at most 104 | 102.07 | Hz | fast_hot | 99.191 | 102.07 | met on the schematic |
| headroom | smallest Vds - (4 UT + 50 mV) over every signal-path and bias device but the servo amplifiers' own and the start-up path's sense device, at the operating point at rest | at least 0 | 0.47902 | mV | slow_cold | 0.47902 | 60.697 | met on the schematic |
| headroom_supply_ends | the headroom row at both ends of the supply, at each corner's process and temperature | at least 0 | -8.1825 | mV | fast_hot vdd=1.08 | -8.1825 | 72.608 | missed on the schematic |
| cutoff_spread | spread of the untrimmed cutoff at the nominal code over mismatch, sigma over mean | at most 0.05 | 0.048299 |  | slow_cold, sigma/mean of 10 samples | 0.03979 | 0.048299 | met on the schematic |
| settled_outputs | largest distance of either side of any integrator output, 25 ms into the start-up from zero, from the DC operating point on which every run of the trim is taken | at most 5 | 0.11799 | mV | slow_cold sample 5 | 0.009496 | 0.11799 | met on the schematic |
| settled_bias | largest distance of the bias gate line and rails, 25 ms into the start-up from zero, from the DC operating point on which every run of the trim is taken | at most 5 | 0.36389 | mV | slow_cold sample 10 | 0.011956 | 0.36389 | met on the schematic |
| psrr_goal | supply to differential output rejection with 6 dB over the locked row, worst from 1 Hz to 1 kHz and over mismatch | at least 46 | 51.236 | dB | slow_cold sample 19 | 51.236 | 75.242 | met on the schematic |
| servo_stability | worst phase margin of the two bias rail servo loops at codes 0, 8 and 15 | at least 45 | 53.458 | deg | typical | 53.458 | 54.067 | met on the schematic |
| iref_loss | supply current with Iref cut for 120 ms, against the current with Iref, at the nominal code | at most 33.3 | 20.239 | % | fast_hot | 0.10407 | 20.239 | met on the schematic |
| model_cutoff | -3 dB cutoff of the Verilog-A model at the nominal code, untrimmed, with its parameters from block benches | at least 102, at most 114 | 108.83 | Hz | typical | 108.83 | 108.83 | met on the schematic |

The integrator's own configuration (`signoff run signoff/integrator.toml`) passed
DRC, LVS and extraction, with a CMFB phase margin of 70.3 to 74.3 deg on the extracted
cell, and its verdict was SIGNOFF PASS. Our own rule check (`make rules`) found no
violation of LU.b or of the wide-metal spacing rules in the same GDS.

![Response at typical, code 8](doc/response.png)

doc/response.png is written by `make plots` from the main job.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V, shared with the chip's logic |
| vss | supply | Ground and substrate |
| inp, inn | input | Differential input at a common mode of vcm, 60 mV peak differential full scale, from a source of 10 kOhm a side |
| outp, outn | output | Differential output at vcm, high impedance, for a gate load of at most 1 pF a side |
| vcm | input | Common-mode reference, 0.55 V, gate input only |
| iref | input | PTAT reference current, 2 nA at 27 C, sourced into the pin from the reference's own supply. Every figure assumes at most 100 fF on the pin |
| code0 to code3 | input | Cutoff code at CMOS levels of vdd, code3 the MSB. Code 8 is nominal |

Every figure in this file and in the datasheet assumes a 10 kOhm source resistance
on each input and a 1 pF load on each output, as in benches/surroundings.spice.

## Corners

| Corner | Process | vdd | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| typical | tt | 1.20 V | 27 C | typ |
| slow_cold | ss | 1.08 V | 0 C | wcs (MIM capacitance +10%) |
| fast_hot | ff | 1.32 V | 70 C | bcs (MIM capacitance -10%) |

## Pins

The pins benches (crossings/icefall_step_pins.toml, `make pins`) measure what a user
needs at each pin. They are records outside CI, not sign-off rows. The figures below
come from `make pins` on commit 668f103 (25 December 2026, 14:40 UTC, signoff 1.6c;
the tree differed from the commit only in README.md and doc/datasheet.rst), on the
extracted integrators and the bias schematic, with the 10 kOhm source and 1 pF load
of every other figure. Minimum and maximum are over the three corners, with the
corner named, and typical is the typical corner.

| Pin | Quantity | Minimum | Typical | Maximum |
|---|---|---|---|---|
| iref | Pin voltage at code 8, at rest | 0.659 V (fast_hot) | 0.671 V | 0.674 V (slow_cold) |
| vcm | Range swept, over which the next two rows hold | 0.50 V | 0.55 V | 0.60 V |
| vcm | Cutoff shift over that range, against vcm = 0.55 V | -0.41% (slow_cold) | -0.26% | -0.26% (typical) |
| vcm | Output common mode minus vcm over that range | 1.5 mV (slow_cold) | 4.5 mV | 10.4 mV (fast_hot) |
| inp, inn | Lower end of the input common-mode range | 0.296 V (slow_cold) | 0.349 V | 0.462 V (fast_hot) |
| inp, inn | Upper end of the input common-mode range | 0.693 V (slow_cold) | 0.751 V | 0.752 V (fast_hot) |
| outp, outn | Output common mode minus vcm, vcm = 0.55 V | 1.2 mV (slow_cold) | 4.3 mV | 10.2 mV (fast_hot) |
| outp, outn | Swing, peak differential output at 2% THD at 30 Hz | 76.2 mV (slow_cold) | 83.7 mV | 97.1 mV (fast_hot) |
| code0 to code3 | Switching threshold, pin falling | 0.580 V, 0.54 vdd (slow_cold) | 0.721 V, 0.60 vdd | 0.888 V, 0.67 vdd (fast_hot) |
| code0 to code3 | Switching threshold, pin rising | 0.581 V, 0.54 vdd (slow_cold) | 0.723 V, 0.60 vdd | 0.890 V, 0.67 vdd (fast_hot) |
| code0 to code3 | Largest output common-mode step when the code changes while running | 6.3 mV (slow_cold) | 7.7 mV | 7.7 mV (typical) |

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

## Instantiating the filter

The top level is one subcircuit, with its ports in this order:

```
.subckt icefall_step vdd vss inp inn outp outn vcm iref code0 code1 code2 code3
```

A deck loads the kit's MOS and capacitor libraries at its corner and then includes
the blocks before the top level, in this order:

| Order | File | Contents |
|---|---|---|
| 1 | cornerMOSlv.lib (mos_tt, mos_ss or mos_ff) | The kit's LV MOS models |
| 2 | cornerCAP.lib (cap_typ, cap_wcs or cap_bcs) | The kit's MIM capacitor |
| 3 | spice/gm_cell.spice | Tanh-doublet input stage |
| 4 | spice/cmfb.spice | Differential-difference CMFB amplifier |
| 5 | spice/integrator.spice | One integrator (schematic), or the extracted integrator from `signoff extract` |
| 6 | spice/bias.spice | Reference, steering DAC, mirror bank and code inverters |
| 7 | spice/icefall_step.spice | Top level |

examples/filter.sp is a plain ngspice deck that runs the filter at typical and
code 8 on the schematic integrator, with no signoff. `make example` copies the
kit's .spiceinit beside it, runs it and prints the gain at 1 Hz and the -3 dB
cutoff. The deck names the kit's library lines and shows the operating-point hint
and the `optran` line of a 20 ms start-up from zero, because without them ngspice can
land on a dead state of the CMFB loops. The benches take a longer start-up and then
solve the operating point by Newton's method (see Start-up and operating points). symbol/icefall_step.sym is an xschem symbol with
the same pins in the same order, for users' schematics.

## Trim

The cutoff scales with (22 + code)/30, so code 8 gives the nominal bias and each
step moves the cutoff by about 3.3% of nominal. The code is chosen once per die at
27 C and 1.2 V and then held. We choose it by successive approximation, as a
production trim would: from the top bit down, each bit is kept where the -3 dB
cutoff with it stays at or under the trim target, and the code found is then
compared with the code above it, so the nearer of the two to the target is taken.
That is five measurements at the most, and the cutoffs tried must rise with the
code. The trim target is 99.3 Hz, 0.7% under 100 Hz, because from 27 C and 1.2 V
the trimmed cutoff moved by about -0.7% to slow_cold, 0 to typical and +2.8 to
3.0% to fast_hot, and 0.7% was about their mean (design log, Trim split). In the last
whole run the nominal die moved by -0.6%, 0 and +2.3%, whose mean of 0.6% keeps the
target within 0.1% of centre.

icefall/trim.py does this in the trim bench. It runs benches/response.sp at 27 C
and 1.2 V at the corner's process for each code tried, picks the code, and then
runs the response at the corner with that code held. Row cutoff_mismatch runs the
same search on each of ten mismatch samples a corner. The last whole run chose
code 6 at typical, code 8 at slow_cold and code 5 at fast_hot.

## Start-up and operating points

After power-up each integrator's outputs stand at vss, since the capacitors' bottom
plates sit there. Each CMFB holds a start-up path. While the output common mode lies
well under vcm, the CMFB's sense branch lifts the gates of two NMOS followers, which
charge both outputs from vdd at several nanoamps. At rest the followers sit at a Vgs
of about -0.5 V and draw about 3 pA from vdd per integrator at fast_hot. From a
100 us supply ramp at code 0, the slowest code, both sides of every integrator's
output stay within 5 mV of their final values after at most 11.3 ms (row startup).

Every AC bench (response, psrr, noise, tune, stability, the trim search, the model's
transistor side, and the capacitance and headroom benches) takes its operating point
from DC analysis. It runs the filter's start-up from zero for 25 ms, puts a nodeset on
every node from its end, and solves the circuit by Newton's method alone. A run fails
where ngspice falls back to a transient, and where the start-up stood more than 5 mV
from the DC solution on either side of any integrator output, the bias gate line or a
bias rail. Each run prints these distances as settle_outputs_mv, settle_bias_mv and
settle_master_vgs_mv, and the rows settled_outputs and settled_bias hold every run of
the trim to the bound over ten samples at every corner. Where the start-up stops
ngspice with a too small timestep at its 20 us step, it runs again at 10 and then at
5 us. The transient benches (thd, power, iref_loss) start from ngspice's own 20 ms
transient start, and measure 10 to 133 ms after it.

## Model

model/icefall_step.va is a Verilog-A model of the filter core, for records too
long for the transistors such as THD against amplitude. It is written as the
circuit's equations. Each of the three integrators sums tanh-doublet stages into
its node capacitance and output conductance on each side. A stage is two pairs of
width ratio m = 5 with tail current I_B and slope factor n, whose differential
output current is

    I_out = I_B [tanh((x - ln m)/2) + tanh((x + ln m)/2)],   x = Vid / (n UT)

so its gm at rest is 4m/(1 + m)² I_B/(n UT). The stages are wired in IFLF form
with the input distribution exactly as in the top level, and INT3's third stage
is off. The model has the pins inp, inn, outp, outn, vcm and vss, and no bias
block or code pins.

`make model` compiles it with OpenVAF into build/model/icefall_step.osdi. The model
bench (`signoff sim signoff/icefall_step.toml model --corner typical`, the command
python3 -m icefall.model) compiles it again into its own run folder, takes every
parameter from block simulations at the same corner, writes them there as
model_parameters.spice and compares the model with the transistors:

| Parameter | Block bench | How |
|---|---|---|
| I_B of each stage | benches/integrator.sp | The bias bank's leg current into the stage's own mirror diode, times the gm_cell's tail-to-leg ratio |
| n of each stage | benches/gm_cell.sp | gm per leg current and tail per leg current at the stage's own leg current, n = 4m/(1 + m)² I_tail/(UT gm) |
| Node capacitance | benches/capacitance.sp | Per side in the whole filter, less the testbench's 1 pF load on node 1, which the model deck adds again |
| Output conductance | benches/integrator.sp | Real part of each output's admittance per side at 1 Hz, with the three integrators' inputs on vcm |

Every bench runs at code 8. The transistor side of the comparison is the response
bench, which runs untrimmed at the nominal code, and using the trimmed code would
need the transistor trim search inside the model bench. The model deck
(benches/model.sp) puts the model into the testbench's surroundings, with 10 kOhm
per input side and 1 pF per output.

The bench prints error_db, the largest magnitude difference from 10 Hz to 1 kHz
against benches/response.sp at the same corner, and the model's cutoff fc_hz,
which at code 8 is also fc_untrimmed_hz. The whole sign-off run of the Results
section gave these, on the extracted integrator and the bias schematic:

| Corner | error_db | Model fc_hz | Transistor fc | Row model (at most 1 dB) |
|---|---|---|---|---|
| typical | 0.131 | 108.83 Hz | 106.66 Hz | met |
| slow_cold | 0.055 | 100.70 Hz | 99.94 Hz | met |
| fast_hot | 0.334 | 119.35 Hz | 113.42 Hz | met |

With the 56 um pair unit the larger stages run nearer moderate inversion, where the
tanh doublet of one slope factor fits them less well, and the model's cutoff stands
2 to 5% above the transistors', where it stood within 1% before (design log).

Our own row model_cutoff holds the model's untrimmed cutoff to 102 to 114 Hz at
typical, so that the model follows a circuit fault. In the same run the faults
check applied tests/faults/short_int3_leg.patch to a copy of the project, and the
model's cutoff fell to 86.01 Hz at typical, so the row failed as it should. The
shortened leg shows in the model as INT3's second-stage tail falling from 0.476 to
0.437 nA.

## Use

Two commands do all the set-up on a new machine. Both install the Python
packages of requirements.txt into build/venv first.

| Command | What it does |
|---|---|
| `make response` | Simulates the whole filter at the typical corner and code 8, prints its cutoff, slope and 10 Hz gain, and writes build/response.png |
| `make test` | Runs the tests of the design script, the bank's finger counts in the netlist, the measurements, the trim search, the headroom bench's netlist reader and device rules, the plots and the symbol's pins |

`make design` prints the design script's gains, time constants, stage
transconductances and bank finger counts. `make gds` draws the integrator into
build/gds/integrator.gds, `make rules` checks it with layout/rules.py and
`make layout_png` redraws doc/integrator_layout.png. `make signoff` runs the whole
sign-off of the filter. `make crossings` and `make mismatch` run the records too long
for CI and write doc/crossings.rst.
`make thd_sweep` runs the model's THD against amplitude at the three corners beside
the transistors' 60 and 100 mV points. `make code_sweep` runs the model's cutoff at
every code beside the trim and tune benches. `make wide_response` runs the model from
0.1 Hz to 10 kHz at typical against the ideal response. `make trim_record` runs the
trim on the transistors over 30 mismatch samples at each corner. Each writes its own
section of doc/records.rst, and the model records their plots in doc/.
`make pins` runs the pins benches at the three
corners and prints their figures (see Pins), in 9 to 14 minutes with two runs at a
time. `make example` runs the example deck
without signoff. `make datasheet_plots` runs the trim and noise benches at the three
corners and redraws doc/response_corners.png and doc/noise_corners.png for the
datasheet.

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2 kit
under $PDK_ROOT, KLayout 0.30 with the kit's PCells, Python 3.11, and `signoff`,
the project's sign-off command. The
last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is
signed off. Open items that the verdict allows stand in signoff/pending, each
with its reason.

## Files

| Folder | Contents |
|---|---|
| spice | The blocks: gm_cell, cmfb, integrator, bias and the top level icefall_step, with its open form for the stability bench |
| layout | The integrator's layout script, our own rule check and the picture script |
| benches | ngspice testbenches, one for each group of rows, and block benches |
| icefall | Design script, measurements, post scripts, the bench runner with its start-up and operating point, the trim search, the tune and headroom benches |
| signoff | The filter's and the integrator's sign-off configurations, the locked limits and the pending list |
| model | The Verilog-A model of the filter core |
| crossings | The configurations of the crossings run, the pins benches and the model records, all outside CI |
| examples | A plain ngspice deck of the filter at typical |
| symbol | The xschem symbol of the top level |
| tests | Tests, their input cases and the planted faults |
| doc | Datasheet, design review, design log, the crossings note, the records note, the records of attempts at missed rows, the plots and the layout picture |
