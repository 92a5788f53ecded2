icefall-step response at the nominal code
.include benches/testbench.spice

vvdd vdd vss {vdd}
vdrive drive vss dc 0 ac 1

.control
* Newton's method and gmin and source stepping are off, since Newton's method
* failed at slow_cold, so the operating point comes from a 20 ms transient from zero.
optran 0 0 0 10u 20m 0
ac dec 40 1 10k
wrdata response.dat vdb(outp,outn)
.endc
.end
