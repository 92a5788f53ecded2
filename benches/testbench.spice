* DEVICE UNDER TEST
.include spice/integrator.spice
.include spice/icefall_step.spice
xdut vdd vss inp inn outp outn vcm iref code0 code1 code2 code3 icefall_step
vvss vss 0 0

.include benches/surroundings.spice
