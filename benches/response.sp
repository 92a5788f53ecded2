icefall-step response at the nominal code
.include benches/testbench.spice

vvdd vdd vss {vdd}
vdrive drive vss dc 0 ac 1

.control
* Newton's method and gmin and source stepping are off, since Newton's method
* fails at slow_cold, so the operating point comes from a 20 ms transient from zero.
* It has settled: at slow_cold a 150 ms transient moves the cutoff by 0.013% in the
* response bench and the largest code step by under 0.001 points in the tune bench.
optran 0 0 0 10u 20m 0
ac dec 40 1 10k
wrdata response.dat vdb(outp,outn)
.endc
.end
