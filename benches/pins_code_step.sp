icefall-step code changes while running
* A 10 mV differential input is held while the code steps from 8 to 9 at 5 ms, to 0
* at 45 ms, to 15 at 85 ms and back to 8 at 125 ms. Each pin moves in 10 us.
.include benches/pins.spice

vvdd vdd vss {vdd}
vdrive drive vss dc 0.01

.control
* Newton's method and gmin and source stepping are off, since Newton's method
* failed at slow_cold, so the operating point comes from a 20 ms transient from zero.
optran 0 0 0 10u 20m 0
alter @vlevel0[pwl] = [ 0 0 5m 0 5.01m 1 45m 1 45.01m 0 85m 0 85.01m 1 125m 1 125.01m 0 165m 0 ]
alter @vlevel1[pwl] = [ 0 0 85m 0 85.01m 1 125m 1 125.01m 0 165m 0 ]
alter @vlevel2[pwl] = [ 0 0 85m 0 85.01m 1 125m 1 125.01m 0 165m 0 ]
alter @vlevel3[pwl] = [ 0 1 45m 1 45.01m 0 85m 0 85.01m 1 165m 1 ]
save outp outn vcm level0 level1 level2 level3
tran 20u 165m 0 100u
let code = v(level0) + 2 * v(level1) + 4 * v(level2) + 8 * v(level3)
let output_cm = (v(outp) + v(outn)) / 2 - v(vcm)
wrdata pins_code_step.dat v(outp,outn) output_cm code
.endc
.end
