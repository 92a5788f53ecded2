icefall-step supply rejection
.include benches/testbench.spice

* Ripple on vdd, and on the code pins tied to it.
vvdd vdd vss dc {vdd} ac 1
vdrive drive vss dc 0 ac 0

.control
* Newton's method and gmin and source stepping are off, since Newton's method
* failed at slow_cold, so the operating point comes from a 20 ms transient from zero.
optran 0 0 0 10u 20m 0
ac dec 20 1 1k
wrdata psrr.dat vdb(outp,outn)
.endc
.end
