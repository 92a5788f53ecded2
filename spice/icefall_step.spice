.subckt icefall_step_open vdd vss inp inn outp outn vcm iref code0 code1 code2 code3
+ int1_control int1_load_gate int2_control int2_load_gate int3_control int3_load_gate
+ ref_drive ref_sink_gate master_drive master_sink_gate

* BIAS
xbias vdd vss iref vcm code0 code1 code2 code3
+ int1_stage1 int1_stage2 int1_stage3 int2_stage1 int2_stage2 int2_stage3
+ int3_stage1 int3_stage2 int1_cmfb int2_cmfb int3_cmfb
+ ref_drive ref_sink_gate master_drive master_sink_gate bias

* INTEGRATORS
* Each takes V(k+1), the input and the inverted output, so the feedback stage
* has its inputs crossed.
xint1 vdd vss v2p v2n inp inn outn outp outp outn vcm
+ int1_stage1 int1_stage2 int1_stage3 int1_cmfb int1_control int1_load_gate integrator
xint2 vdd vss v3p v3n inp inn outn outp v2p v2n vcm
+ int2_stage1 int2_stage2 int2_stage3 int2_cmfb int2_control int2_load_gate integrator

* INT3 leaves its third stage unbiased, with its gates on vcm and its
* mirror on vdd, so its tails are off.
xint3 vdd vss inp inn outn outp vcm vcm v3p v3n vcm
+ int3_stage1 int3_stage2 vdd int3_cmfb int3_control int3_load_gate integrator

* WIRE LOADS
* Estimated routing from the bank to each stage mirror, and between integrators.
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
cwire_inp inp vss 60f
cwire_inn inn vss 60f
.ends icefall_step_open

.subckt icefall_step vdd vss inp inn outp outn vcm iref code0 code1 code2 code3

* Each CMFB drives its integrator's loads and each bias servo its rail sink. The
* stability testbench opens these joins through icefall_step_open.
xopen vdd vss inp inn outp outn vcm iref code0 code1 code2 code3
+ int1_control int1_control int2_control int2_control int3_control int3_control
+ ref_drive ref_drive master_drive master_drive icefall_step_open
.ends icefall_step
