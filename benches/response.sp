icefall-step response at the nominal code
.include benches/testbench.spice

vvdd vdd vss {vdd}
vdrive drive vss dc 0 ac 1

.control
ac dec 40 1 10k
wrdata response.dat vdb(outp,outn)
.endc
.end
