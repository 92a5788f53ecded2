icefall-step start-up from a supply ramp
.include benches/testbench.spice

vvdd vdd vss pwl(0 0 100u {vdd})
vdrive drive vss dc 0

.control
tran 10u 150m 0 200u uic
wrdata startup.dat v(outp) v(outn)
.endc
.end
