icefall-step pins at rest and the code pin threshold
* The filter rests at code 8 for 10 ms. Then code3 falls to vss over 100 ms, rests for
* 10 ms and rises back to vdd over 100 ms, with the other code pins at vss.
.include benches/pins.spice

vvdd vdd vss {vdd}
vdrive drive vss dc 0

.control
* Newton's method and gmin and source stepping are off, since Newton's method
* failed at slow_cold, so the operating point comes from a 20 ms transient from zero.
optran 0 0 0 10u 20m 0
save iref outp outn vcm code3 @n.xdut.xopen.xbias.xmaster.nsg13_lv_nmos[ids]
alter @vlevel3[pwl] = [ 0 1 10m 1 110m 0 120m 0 220m 1 230m 1 ]
tran 20u 230m 0 50u
let master_current = @n.xdut.xopen.xbias.xmaster.nsg13_lv_nmos[ids]
let code3_v = v(code3)
let output_cm = (v(outp) + v(outn)) / 2
wrdata pins_rest.dat v(iref) output_cm v(vcm) code3_v master_current
.endc
.end
