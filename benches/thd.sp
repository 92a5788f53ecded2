icefall-step distortion at 30 Hz
.include benches/testbench.spice

.param vin_peak=0.06
vvdd vdd vss {vdd}
vdrive drive vss dc 0 sin(0 {vin_peak} 30)

.control
* The run starts from the state 20 ms into a start-up from zero. The AC benches,
* whose operating point is the DC solution, show that state within a few millivolts
* of it at every corner, and the measurement below starts well after it.
optran 0 0 0 10u 20m 0
* Seven periods. The first four settle, the last three are measured.
tran 20u 233.4m 0 50u
wrdata thd.dat v(outp,outn)
.endc
.end
