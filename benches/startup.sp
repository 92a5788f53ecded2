icefall-step start-up from a supply ramp
.include benches/testbench.spice

* Code 0 gives the smallest currents, so the slowest start.
.param bit0=0 bit1=0 bit2=0 bit3=0

vvdd vdd vss pwl(0 0 100u {vdd})
vdrive drive vss dc 0

.control
tran 10u 150m 0 200u uic
wrdata startup.dat v(outp) v(outn) v(xdut.xopen.v2p) v(xdut.xopen.v2n) v(xdut.xopen.v3p) v(xdut.xopen.v3n)
.endc
.end
