* DEVICE UNDER TEST
.include spice/integrator.spice
.include spice/icefall_step.spice
xdut vdd vss inp inn outp outn vcm iref code0 code1 code2 code3 icefall_step
vvss vss 0 0

* OPERATING POINT
* The same hint as the filter testbench, which keeps the CMFB loops off their dead
* state at slow_cold.
.nodeset v(outp)=0.55 v(outn)=0.55 v(xdut.xopen.v2p)=0.55 v(xdut.xopen.v2n)=0.55
+ v(xdut.xopen.v3p)=0.55 v(xdut.xopen.v3n)=0.55

* COMMON MODE REFERENCE
vvcm vcm vss 0.55

.include benches/reference.spice

* CUTOFF CODE
* Each pin is vdd times its level source, so a deck can ramp a pin as a share of vdd
* or step the code with real edges. The levels are flat PWL sources that a deck
* alters after the operating point.
.param level0=0 level1=0 level2=0 level3=1
vlevel0 level0 vss pwl(0 {level0} 1 {level0})
vlevel1 level1 vss pwl(0 {level1} 1 {level1})
vlevel2 level2 vss pwl(0 {level2} 1 {level2})
vlevel3 level3 vss pwl(0 {level3} 1 {level3})
bcode0 code0 vss v=v(vdd)*v(level0)
bcode1 code1 vss v=v(vdd)*v(level1)
bcode2 code2 vss v=v(vdd)*v(level2)
bcode3 code3 vss v=v(vdd)*v(level3)

* SOURCE
* The differential drive v(drive) is split about vcm plus an input common-mode
* offset, 10 kOhm per side.
vinput_offset input_cm vcm 0
esource_p source_p input_cm drive vss 0.5
esource_n source_n input_cm drive vss -0.5
rsource_p source_p inp 10k
rsource_n source_n inn 10k

* LOAD
cload_p outp vss 1p
cload_n outn vss 1p
