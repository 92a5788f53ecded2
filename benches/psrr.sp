icefall-step supply rejection
.include benches/testbench.spice

* Ripple on vdd, and on the code pins tied to it.
vvdd vdd vss dc {vdd} ac 1
vdrive drive vss dc 0 ac 0

.control
ac dec 20 1 1k
wrdata psrr.dat vdb(outp,outn)
.endc
.end
