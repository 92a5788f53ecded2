icefall-step common-mode loop gain of each integrator
* The filter is wired here as in icefall_step, except that each integrator's
* load_gate is fed from its control line through an injection point. Each loop
* is opened in turn by Middlebrook's double injection, so the loading of the
* control diode by the load gates is kept.
.include spice/integrator.spice
vvss vss 0 0
vvcm vcm vss 0.55
vvdd vdd vss {vdd}
.include benches/reference.spice
esource_p inp vcm vss vss 0
esource_n inn vcm vss vss 0
cload_p outp vss 1p
cload_n outn vss 1p

* FILTER AT THE NOMINAL CODE
xbias vdd vss iref vss vss vss vdd
+ int1_stage1 int1_stage2 int1_stage3 int2_stage1 int2_stage2 int2_stage3
+ int3_stage1 int3_stage2 int1_cmfb int2_cmfb int3_cmfb bias
xint1 vdd vss v2p v2n inp inn outn outp outp outn vcm
+ int1_stage1 int1_stage2 int1_stage3 int1_cmfb control1 gate1 integrator
xint2 vdd vss v3p v3n inp inn outn outp v2p v2n vcm
+ int2_stage1 int2_stage2 int2_stage3 int2_cmfb control2 gate2 integrator
xint3 vdd vss inp inn outn outp vcm vcm v3p v3n vcm
+ int3_stage1 int3_stage2 vdd int3_cmfb control3 gate3 integrator

* INJECTION POINTS
vinject1 gate1 control1 dc 0 ac 0
vinject2 gate2 control2 dc 0 ac 0
vinject3 gate3 control3 dc 0 ac 0
iinject1 vss control1 dc 0 ac 0
iinject2 vss control2 dc 0 ac 0
iinject3 vss control3 dc 0 ac 0

.control
* The bias servos have a second, dead operating point at slow_cold, so the
* operating point comes from a 20 ms transient from zero.
optran 0 0 0 10u 20m 0
let loop = 1
while loop < 4
  set vsource = vinject{$&loop}
  set isource = iinject{$&loop}
  set control = control{$&loop}
  set gate = gate{$&loop}

  * voltage injection
  alter $vsource acmag = 1
  alter $isource acmag = 0
  ac dec 20 1 100k
  let voltage_ratio = -v($control) / v($gate)
  set voltage_plot = $curplot

  * current injection
  alter $vsource acmag = 0
  alter $isource acmag = 1
  ac dec 20 1 100k
  let into_gate = -i($vsource)
  let current_ratio = (1 - into_gate) / into_gate

  let a = {$voltage_plot}.voltage_ratio
  let loop_gain = (a * current_ratio - 1) / (a + current_ratio + 2)
  set file = stability_{$&loop}.dat
  wrdata $file loop_gain
  alter $isource acmag = 0
  let loop = loop + 1
end
.endc
.end
