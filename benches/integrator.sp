icefall-step integrator output conductance and stage currents
* The filter's three integrators, each with its inputs on vcm, on the bias bank at
* the surroundings' code. A meter in every stage line reads the leg current into
* the stage's own mirror diode, and a differential test current at 1 Hz reads each
* output's conductance per side, which is what is left when the stages' gm sees no
* input.
.include spice/integrator.spice
vvss vss 0 0
vvdd vdd vss {vdd}
vdrive drive vss dc 0 ac 0
.include benches/surroundings.spice

* BIAS
xbias vdd vss iref vcm code0 code1 code2 code3
+ int1_stage1 int1_stage2 int1_stage3 int2_stage1 int2_stage2 int2_stage3
+ int3_stage1 int3_stage2 int1_cmfb int2_cmfb int3_cmfb
+ ref_drive ref_drive master_drive master_drive bias

* LEG METERS
vmeter_int1_stage1 int1_stage1_pin int1_stage1 0
vmeter_int1_stage2 int1_stage2_pin int1_stage2 0
vmeter_int1_stage3 int1_stage3_pin int1_stage3 0
vmeter_int2_stage1 int2_stage1_pin int2_stage1 0
vmeter_int2_stage2 int2_stage2_pin int2_stage2 0
vmeter_int2_stage3 int2_stage3_pin int2_stage3 0
vmeter_int3_stage1 int3_stage1_pin int3_stage1 0
vmeter_int3_stage2 int3_stage2_pin int3_stage2 0

* INTEGRATORS
* INT1 drives the surroundings' 1 pF loads, as in the filter. INT3 leaves its third
* stage unbiased, as the top level does.
xint1 vdd vss vcm vcm vcm vcm vcm vcm outp outn vcm
+ int1_stage1_pin int1_stage2_pin int1_stage3_pin int1_cmfb int1_control int1_control integrator
xint2 vdd vss vcm vcm vcm vcm vcm vcm v2p v2n vcm
+ int2_stage1_pin int2_stage2_pin int2_stage3_pin int2_cmfb int2_control int2_control integrator
xint3 vdd vss vcm vcm vcm vcm vcm vcm v3p v3n vcm
+ int3_stage1_pin int3_stage2_pin vdd int3_cmfb int3_control int3_control integrator

* WIRE LOADS
* As in the top level
cwire_int1_stage1 int1_stage1 vss 30f
cwire_int1_stage2 int1_stage2 vss 30f
cwire_int1_stage3 int1_stage3 vss 30f
cwire_int2_stage1 int2_stage1 vss 30f
cwire_int2_stage2 int2_stage2 vss 30f
cwire_int2_stage3 int2_stage3 vss 30f
cwire_int3_stage1 int3_stage1 vss 30f
cwire_int3_stage2 int3_stage2 vss 30f
cwire_int1_cmfb int1_cmfb vss 30f
cwire_int2_cmfb int2_cmfb vss 30f
cwire_int3_cmfb int3_cmfb vss 30f

* TEST CURRENTS
itest1_p vss outp dc 0 ac 1
itest1_n outn vss dc 0 ac 1
itest2_p vss v2p dc 0 ac 1
itest2_n v2n vss dc 0 ac 1
itest3_p vss v3p dc 0 ac 1
itest3_n v3n vss dc 0 ac 1

.nodeset v(outp)=0.55 v(outn)=0.55 v(v2p)=0.55 v(v2n)=0.55 v(v3p)=0.55 v(v3n)=0.55

.control
* Each integrator here has no feedback around it, so its outputs have no DC point
* that Newton's method finds, unlike the filter's. The operating point is the end of
* a 20 ms transient from zero, and the AC run keeps it as plot op1, so that one
* transient serves both.
optran 0 0 0 10u 20m 0
option keepopinfo

* CONDUCTANCE
* The test currents of all three outputs at once, since a differential current
* reaches the shared bias lines only through mismatch
ac lin 1 1 1
let conductance1_ns = 1e9 * real(2 / (v(outp) - v(outn)))
let conductance2_ns = 1e9 * real(2 / (v(v2p) - v(v2n)))
let conductance3_ns = 1e9 * real(2 / (v(v3p) - v(v3n)))
echo "conductance1_ns = $&conductance1_ns"
echo "conductance2_ns = $&conductance2_ns"
echo "conductance3_ns = $&conductance3_ns"

* LEG CURRENTS
setplot op1
set legs = ( int1_stage1 int1_stage2 int1_stage3 int2_stage1 int2_stage2 int2_stage3 int3_stage1 int3_stage2 )
foreach leg $legs
  let leg_na = i(vmeter_{$leg}) * 1e9
  echo "{$leg}_na = $&leg_na"
end
.endc
.end
