icefall-step example at the typical corner, code 8
* Run from the project root with the kit's start-up file in the working folder:
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b examples/filter.sp
* or use make example.

* KIT
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27

* FILTER
* Blocks first, the top level last. The integrator here is its schematic, with
* estimated wire loads, not the extracted layout.
.include ../spice/gm_cell.spice
.include ../spice/cmfb.spice
.include ../spice/integrator.spice
.include ../spice/bias.spice
.include ../spice/icefall_step.spice
xfilter vdd vss inp inn outp outn vcm iref code0 code1 code2 code3 icefall_step

* SUPPLIES AND REFERENCES
vvdd vdd 0 1.2
vvss vss 0 0
vvcm vcm vss 0.55

* PTAT REFERENCE
* 2 nA at 27 C into the pin, from its own 1.2 V supply, stopping within about 30 mV of it
vreference reference_supply vss 1.2
breference reference_supply iref i=2n*(temper+273.15)/300.15*(1-exp(-max(v(reference_supply)-v(iref),0)/30m))
creference_pin iref vss 100f

* CODE 8
vcode0 code0 vss 0
vcode1 code1 vss 0
vcode2 code2 vss 0
vcode3 code3 vss 1.2

* SOURCE AND LOAD
* 10 kOhm a side about vcm, and 1 pF on each output
vdrive drive vss dc 0 ac 1
esource_p source_p vcm drive vss 0.5
esource_n source_n vcm drive vss -0.5
rsource_p source_p inp 10k
rsource_n source_n inn 10k
cload_p outp vss 1p
cload_n outn vss 1p

* OPERATING POINT
* Without this hint the operating point can land on a dead state of the CMFB loops.
.nodeset v(outp)=0.55 v(outn)=0.55 v(xfilter.xopen.v2p)=0.55 v(xfilter.xopen.v2n)=0.55
+ v(xfilter.xopen.v3p)=0.55 v(xfilter.xopen.v3n)=0.55
.option reltol=1e-4 method=gear

.control
set num_threads=1
* Where Newton's method fails, the operating point comes from a 20 ms transient.
optran 0 0 0 10u 20m 0
ac dec 40 1 10k
let gain_db = vdb(outp,outn)
meas ac gain_1hz_db find gain_db at=1
let target = gain_1hz_db - 3
meas ac fc_hz when gain_db=$&target fall=1
.endc
.end
