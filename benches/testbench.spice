* DEVICE UNDER TEST
.include spice/integrator.spice
.include spice/icefall_step.spice
xdut vdd vss inp inn outp outn vcm iref code0 code1 code2 code3 icefall_step
vvss vss 0 0

* OPERATING POINT
* Without a hint ngspice's operating point lands on a dead state of the CMFB loops at
* slow_cold, with the outputs near vss. The startup bench shows that the circuit
* itself starts from a supply ramp.
.nodeset v(outp)=0.55 v(outn)=0.55 v(xdut.xopen.v2p)=0.55 v(xdut.xopen.v2n)=0.55
+ v(xdut.xopen.v3p)=0.55 v(xdut.xopen.v3n)=0.55

.include benches/surroundings.spice
