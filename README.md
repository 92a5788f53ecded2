# icefall-step

icefall-step is an order-1.5 fractional-step Butterworth low-pass filter for the
EEG and EOG channel of a wearable biopotential chip, in IHP SG13G2. It cuts off at
100 Hz after a 4-bit trim and falls at an asymptotic -30 dB/dec, from the chip's
1.2 V logic rail (1.08 to 1.32 V, 0 to 70 C), at about 50 nW. The filter is fully
differential, and each of its three integrators holds its output common mode
with its own CMFB loop, so ripple on the shared rail reaches the differential
output only through mismatch.

The order-1.5 step low-pass c1/(s^0.5 (s + c2) + c3) takes the second-order
continued-fraction approximation of s^0.5 and is realised as three OTA-C
integrators in inverse-follow-the-leader-feedback form with input distribution
(I. E. Sacu and M. Alci, "Low-power OTA-C Based Tuneable Fractional Order
Filters", 2018, section 2.1). Each integrator is a tanh-doublet transconductor
with PMOS input pairs of width ratio 5 (section 3 of the same paper), NMOS loads
under a differential-difference-pair CMFB, and two 20 pF MIM capacitors.

```
 inp, inn --+--------------+--------------+
            | G0           | G1           | G2
            v              v              v
         [INT3] --V3'--> [INT2] --V2--> [INT1] --+--> outp, outn
            ^              ^              ^      |
            +--------------+--------------+------+   -Vout into every integrator

 iref, code[3:0] --> [bias: steering DAC and NMOS mirror bank] --> one current per stage and CMFB
 vcm --> the CMFB of each integrator
```

## Results

RESULTS_TABLE

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V, shared with the chip's logic |
| vss | supply | Ground and substrate |
| inp, inn | input | Differential input at a common mode of vcm, 60 mV peak differential full scale |
| outp, outn | output | Differential output at vcm, high impedance, for a gate load of at most 1 pF a side |
| vcm | input | Common-mode reference, 0.55 V, gate input only |
| iref | input | PTAT reference current, 2 nA at 27 C, sourced into the pin from the reference's own supply |
| code0 to code3 | input | Cutoff code at CMOS levels of vdd, code3 the MSB. Code 8 is nominal |

The cutoff scales with (22 + code)/30. The code is chosen once per die at 27 C
and 1.2 V and then held.

## Use

Two commands do all the set-up on a new machine. Both install the Python
packages of requirements.txt into build/venv first.

| Command | What it does |
|---|---|
| `make response` | Simulates the whole filter at the typical corner and code 8, prints its cutoff, slope and 10 Hz gain, and writes build/response.png |
| `make test` | Runs the tests of the design script, the measurements and the generated headroom deck |

`make design` prints the design script's gains, time constants, stage
transconductances and bank finger counts. `make signoff` runs the whole sign-off.

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2 kit
under $PDK_ROOT, Python 3.11, and `signoff`, the project's sign-off command. The
last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is
signed off. Open items that the verdict allows stand in signoff/pending, each
with its reason.

## Files

| Folder | Contents |
|---|---|
| spice | The blocks: gm_cell, cmfb, integrator, bias and the top level icefall_step |
| benches | ngspice testbenches, one for each group of rows, and block benches |
| icefall | Design script, measurements, post scripts, the trim search and the headroom deck generator |
| signoff | The sign-off configuration, the locked limits and the pending list |
| tests | Tests, their input cases and the planted faults |
| doc | Design review and design log |
