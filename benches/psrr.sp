icefall-step supply rejection
.include benches/testbench.spice

* Ripple on vdd, and on the code pins tied to it.
vvdd vdd vss dc {vdd} ac 1
vdrive drive vss dc 0 ac 0

.control
* Newton's method and gmin and source stepping are off, since Newton's method
* fails at slow_cold, so the operating point comes from a 20 ms transient from zero.
* It has settled: at slow_cold a 150 ms transient moves the cutoff by 0.013% in the
* response bench and the largest code step by under 0.001 points in the tune bench.
optran 0 0 0 10u 20m 0
ac dec 20 1 1k
wrdata psrr.dat vdb(outp,outn)
.endc
.end
