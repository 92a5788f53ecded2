.subckt bias vdd vss iref code0 code1 code2 code3 int1_stage1 int1_stage2 int1_stage3 int2_stage1 int2_stage2 int2_stage3
+ int3_stage1 int3_stage2 int1_cmfb int2_cmfb int3_cmfb

* REFERENCE
* Each NMOS mirror has its sources on a lifted rail. At fast_hot its gate line sits
* below that rail, and the servo's sink still needs room under the gate line.
Xreference iref ref_gate ref_rail vss sg13_lv_nmos w=9u l=60u ng=30  $ 30 DAC units
Xreference_follower vdd iref ref_gate vss sg13_lv_nmos w=0.15u l=200u  $ servo, holds iref one Vgs above the gate
Xreference_sink ref_gate ref_rail vss vss sg13_lv_nmos w=0.15u l=200u  $ half the lift current
Xreference_lift ref_rail ref_rail vss vss sg13_lv_nmos w=0.3u l=200u ng=2  $ Iref and all 37 units
* Long followers and lifts keep their gates small, because thin-oxide gate leakage
* reaches several pA per um2 at 0.3 V and 70 C.
* The servo rings against the gate line without this cap, which bypasses the
* follower. Its gate sits 0.1 to 0.4 V above its well, in accumulation.
Xreference_compensation ref_gate iref ref_gate ref_gate sg13_lv_pmos w=30u l=30u

* DAC
* 18 um2 units for a 3% step match
Xfixed1 dac_out ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed2 dac_out ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed3 dac_out ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed4 dac_out ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed5 dac_out ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed6 dac_out ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed7 dac_out ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed8 dac_out ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed9 dac_out ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed10 dac_out ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed11 dac_out ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed12 dac_out ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed13 dac_out ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed14 dac_out ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed15 dac_out ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed16 dac_out ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed17 dac_out ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed18 dac_out ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed19 dac_out ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed20 dac_out ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed21 dac_out ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed22 dac_out ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u

* BIT 0
Xbit0_unit1 bit0_drain ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xbit0_steer dac_out code0 bit0_drain vss sg13_lv_nmos w=0.15u l=1u
Xbit0_dump vdd dump0 bit0_drain vss sg13_lv_nmos w=0.15u l=1u

* BIT 1
Xbit1_unit1 bit1_drain ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xbit1_unit2 bit1_drain ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xbit1_steer dac_out code1 bit1_drain vss sg13_lv_nmos w=0.15u l=1u
Xbit1_dump vdd dump1 bit1_drain vss sg13_lv_nmos w=0.15u l=1u

* BIT 2
Xbit2_unit1 bit2_drain ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xbit2_unit2 bit2_drain ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xbit2_unit3 bit2_drain ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xbit2_unit4 bit2_drain ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xbit2_steer dac_out code2 bit2_drain vss sg13_lv_nmos w=0.15u l=1u
Xbit2_dump vdd dump2 bit2_drain vss sg13_lv_nmos w=0.15u l=1u

* BIT 3
Xbit3_unit1 bit3_drain ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xbit3_unit2 bit3_drain ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xbit3_unit3 bit3_drain ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xbit3_unit4 bit3_drain ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xbit3_unit5 bit3_drain ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xbit3_unit6 bit3_drain ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xbit3_unit7 bit3_drain ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xbit3_unit8 bit3_drain ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xbit3_steer dac_out code3 bit3_drain vss sg13_lv_nmos w=0.15u l=1u
Xbit3_dump vdd dump3 bit3_drain vss sg13_lv_nmos w=0.15u l=1u

* INVERTERS
* A long pull-down, because LV NMOS leaks 0.6 nA at Vgs = 0 in a 0.15 x 20 um device at fast_hot
Xinverter0_up dump0 code0 vdd vdd sg13_lv_pmos w=0.15u l=2u
Xinverter0_down dump0 code0 vss vss sg13_lv_nmos w=0.15u l=100u
Xinverter1_up dump1 code1 vdd vdd sg13_lv_pmos w=0.15u l=2u
Xinverter1_down dump1 code1 vss vss sg13_lv_nmos w=0.15u l=100u
Xinverter2_up dump2 code2 vdd vdd sg13_lv_pmos w=0.15u l=2u
Xinverter2_down dump2 code2 vss vss sg13_lv_nmos w=0.15u l=100u
Xinverter3_up dump3 code3 vdd vdd sg13_lv_pmos w=0.15u l=2u
Xinverter3_down dump3 code3 vss vss sg13_lv_nmos w=0.15u l=100u

* TURNAROUND
Xturn_diode dac_out dac_out vdd vdd sg13_lv_pmos w=1u l=20u  $ Vsg 0.23 V at fast_hot, 0.4 V at slow_cold
Xturn_mirror master_drain dac_out vdd vdd sg13_lv_pmos w=1u l=20u

* MASTER
Xmaster master_drain master_gate master_rail vss sg13_lv_nmos w=21.3u l=40u ng=71  $ unit finger 0.3 x 40 um
Xmaster_follower vdd master_drain master_gate vss sg13_lv_nmos w=0.15u l=200u  $ servo
Xmaster_sink master_gate ref_rail vss vss sg13_lv_nmos w=0.15u l=200u  $ follower bias, independent of the legs
Xmaster_lift master_rail master_rail vss vss sg13_lv_nmos w=0.6u l=200u ng=4  $ master and legs
Xmaster_compensation master_gate master_drain master_gate master_gate sg13_lv_pmos w=40u l=40u  $ gate line about 4.5 pF

* LEGS
* Currents at code 8 with the design script's finger counts. The kit's long-channel NMOS gains 25 to 35%
* of current per volt of Vds at any length, so each ratio follows its drain voltage.
Xint1_stage1 int1_stage1 master_gate master_rail vss sg13_lv_nmos w=25.5u l=40u ng=85  $ 2.39 nA
Xint1_stage2 int1_stage2 master_gate master_rail vss sg13_lv_nmos w=1.8u l=40u ng=6  $ 0.17 nA
Xint1_stage3 int1_stage3 master_gate master_rail vss sg13_lv_nmos w=25.5u l=40u ng=85  $ 2.39 nA
Xint2_stage1 int2_stage1 master_gate master_rail vss sg13_lv_nmos w=3.9u l=40u ng=13  $ 0.37 nA
Xint2_stage2 int2_stage2 master_gate master_rail vss sg13_lv_nmos w=5.7u l=40u ng=19  $ 0.54 nA
Xint2_stage3 int2_stage3 master_gate master_rail vss sg13_lv_nmos w=9.6u l=40u ng=32  $ 0.90 nA
Xint3_stage1 int3_stage1 master_gate master_rail vss sg13_lv_nmos w=6u l=40u ng=20  $ 0.56 nA
Xint3_stage2 int3_stage2 master_gate master_rail vss sg13_lv_nmos w=6u l=40u ng=20  $ 0.56 nA
Xint1_cmfb int1_cmfb master_gate master_rail vss sg13_lv_nmos w=13.2u l=40u ng=44  $ 1.24 nA
Xint2_cmfb int2_cmfb master_gate master_rail vss sg13_lv_nmos w=4.8u l=40u ng=16  $ 0.45 nA
Xint3_cmfb int3_cmfb master_gate master_rail vss sg13_lv_nmos w=3u l=40u ng=10  $ 0.28 nA
.ends bias
