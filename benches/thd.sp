icefall-step distortion at 30 Hz
.include benches/testbench.spice

.param vin_peak=0.06
vvdd vdd vss {vdd}
vdrive drive vss dc 0 sin(0 {vin_peak} 30)

.control
* Newton's method and gmin and source stepping are off, since Newton's method
* failed at slow_cold, so the operating point comes from a 20 ms transient from zero.
optran 0 0 0 10u 20m 0
* Seven periods. The first four settle, the last three are measured.
tran 20u 233.4m 0 50u
wrdata thd.dat v(outp,outn)
.endc
.end
