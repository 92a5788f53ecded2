.subckt bias vdd vss iref code0 code1 code2 code3 int1_stage1 int1_stage2 int1_stage3 int2_stage1 int2_stage2 int2_stage3
+ int3_stage1 int3_stage2 int1_cmfb int2_cmfb int3_cmfb ref_follower_out ref_gate master_follower_out master_gate

* REFERENCE
* The followers' sources and the gate lines they drive are ports, joined by the level
* above, so that the stability testbench can open each servo loop.
* Each NMOS mirror has its sources on a lifted rail, because at fast_hot a bank unit
* needs a gate about 50 mV below its source. A follower servo sets the gate line, and
* cascodes hold every bottom device at the drain voltage of its input device.
Xreference_cascode iref ref_cascode_gate ref_tap vss sg13_lv_nmos w=9u l=10u ng=30  $ one finger a unit
Xreference ref_tap ref_gate ref_rail vss sg13_lv_nmos w=9u l=60u ng=30  $ 30 DAC units
Xreference_lift ref_rail ref_rail vss vss sg13_lv_nmos w=0.3u l=200u ng=2  $ Iref and all 37 units

* REFERENCE SERVO
* The follower's gate is on the high-impedance input, and thin-oxide gate current
* grows steeply with Vgs, so a longer or harder-driven follower takes a visible part of
* Iref. This size takes 1.0% of Iref at slow_cold, 1.9% at typical and 3.5% at
* fast_hot, and still leaves the master's cascode in triode at fast_hot.
Xreference_follower ref_follower_drain iref ref_follower_out vss sg13_lv_nmos w=0.15u l=200u
Xreference_follower_load ref_follower_drain ref_follower_drain vdd vdd sg13_lv_pmos w=0.3u l=20u
Xreference_sink ref_gate ref_rail vss vss sg13_lv_nmos w=0.15u l=200u  $ about 2.2 nA
Xreference_compensation iref ref_gate cap_cmim w=25.8u l=25.8u  $ 1 pF, MOS caps leak here

* REFERENCE CASCODE BIAS
* Fed from the follower, not from the DAC, so that a dead DAC cannot hold the cascodes off.
Xreference_cascode_feed ref_cascode_gate ref_follower_drain vdd vdd sg13_lv_pmos w=0.15u l=100u  $ about a tenth of the follower
Xreference_cascode_bias ref_cascode_gate ref_cascode_gate ref_rail vss sg13_lv_nmos w=0.15u l=200u  $ units at 65 to 110 mV

* DAC
* 18 um2 units for a 3% step match, one cascode finger a unit
Xfixed_cascode dac_out ref_cascode_gate fixed_tap vss sg13_lv_nmos w=6.6u l=10u ng=22
Xfixed_unit1 fixed_tap ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed_unit2 fixed_tap ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed_unit3 fixed_tap ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed_unit4 fixed_tap ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed_unit5 fixed_tap ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed_unit6 fixed_tap ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed_unit7 fixed_tap ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed_unit8 fixed_tap ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed_unit9 fixed_tap ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed_unit10 fixed_tap ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed_unit11 fixed_tap ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed_unit12 fixed_tap ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed_unit13 fixed_tap ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed_unit14 fixed_tap ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed_unit15 fixed_tap ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed_unit16 fixed_tap ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed_unit17 fixed_tap ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed_unit18 fixed_tap ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed_unit19 fixed_tap ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed_unit20 fixed_tap ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed_unit21 fixed_tap ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xfixed_unit22 fixed_tap ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u

* BIT 0
Xbit0_cascode bit0_drain ref_cascode_gate bit0_tap vss sg13_lv_nmos w=0.3u l=10u ng=1
Xbit0_unit1 bit0_tap ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xbit0_steer dac_out code0 bit0_drain vss sg13_lv_nmos w=0.15u l=1u
Xbit0_dump vdd dump0 bit0_drain vss sg13_lv_nmos w=0.15u l=1u

* BIT 1
Xbit1_cascode bit1_drain ref_cascode_gate bit1_tap vss sg13_lv_nmos w=0.6u l=10u ng=2
Xbit1_unit1 bit1_tap ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xbit1_unit2 bit1_tap ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xbit1_steer dac_out code1 bit1_drain vss sg13_lv_nmos w=0.15u l=1u
Xbit1_dump vdd dump1 bit1_drain vss sg13_lv_nmos w=0.15u l=1u

* BIT 2
Xbit2_cascode bit2_drain ref_cascode_gate bit2_tap vss sg13_lv_nmos w=1.2u l=10u ng=4
Xbit2_unit1 bit2_tap ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xbit2_unit2 bit2_tap ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xbit2_unit3 bit2_tap ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xbit2_unit4 bit2_tap ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xbit2_steer dac_out code2 bit2_drain vss sg13_lv_nmos w=0.15u l=1u
Xbit2_dump vdd dump2 bit2_drain vss sg13_lv_nmos w=0.15u l=1u

* BIT 3
Xbit3_cascode bit3_drain ref_cascode_gate bit3_tap vss sg13_lv_nmos w=2.4u l=10u ng=8
Xbit3_unit1 bit3_tap ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xbit3_unit2 bit3_tap ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xbit3_unit3 bit3_tap ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xbit3_unit4 bit3_tap ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xbit3_unit5 bit3_tap ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xbit3_unit6 bit3_tap ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xbit3_unit7 bit3_tap ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
Xbit3_unit8 bit3_tap ref_gate ref_rail vss sg13_lv_nmos w=0.3u l=60u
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
Xturn_diode dac_out dac_out vdd vdd sg13_lv_pmos w=1u l=20u  $ Vsg 0.22 V at fast_hot, 0.37 V at slow_cold
Xturn_mirror master_drain dac_out vdd vdd sg13_lv_pmos w=1u l=20u

* MASTER
Xmaster_cascode master_drain master_cascode_gate master_tap vss sg13_lv_nmos w=24.6u l=10u ng=82
Xmaster master_tap master_gate master_rail vss sg13_lv_nmos w=24.6u l=40u ng=82  $ unit finger 0.3 x 40 um
Xmaster_lift master_rail master_rail vss vss sg13_lv_nmos w=0.6u l=200u ng=4  $ master and legs

* MASTER SERVO
Xmaster_follower master_follower_drain master_drain master_follower_out vss sg13_lv_nmos w=0.15u l=200u
Xmaster_follower_load master_follower_drain master_follower_drain vdd vdd sg13_lv_pmos w=0.3u l=20u
Xmaster_sink master_gate ref_rail vss vss sg13_lv_nmos w=0.15u l=200u  $ independent of the legs
Xmaster_compensation master_drain master_gate cap_cmim w=129u l=129u  $ 25 pF, Miller across the master

* MASTER CASCODE BIAS
Xmaster_cascode_feed master_cascode_gate master_follower_drain vdd vdd sg13_lv_pmos w=0.15u l=100u
Xmaster_cascode_bias master_cascode_gate master_cascode_gate master_rail vss sg13_lv_nmos w=0.15u l=200u

* LEGS
* Finger counts and design currents at code 8 from the design script. Every leg has
* one cascode finger a unit, so each bottom device sees the master's drain voltage
* as long as the master's cascode saturates, which it does not at fast_hot.
Xint1_stage1_cascode int1_stage1 master_cascode_gate int1_stage1_tap vss sg13_lv_nmos w=30u l=10u ng=100
Xint1_stage1 int1_stage1_tap master_gate master_rail vss sg13_lv_nmos w=30u l=40u ng=100  $ 2.44 nA
Xint1_stage2_cascode int1_stage2 master_cascode_gate int1_stage2_tap vss sg13_lv_nmos w=2.1u l=10u ng=7
Xint1_stage2 int1_stage2_tap master_gate master_rail vss sg13_lv_nmos w=2.1u l=40u ng=7  $ 0.17 nA
Xint1_stage3_cascode int1_stage3 master_cascode_gate int1_stage3_tap vss sg13_lv_nmos w=30u l=10u ng=100
Xint1_stage3 int1_stage3_tap master_gate master_rail vss sg13_lv_nmos w=30u l=40u ng=100  $ 2.44 nA
Xint2_stage1_cascode int2_stage1 master_cascode_gate int2_stage1_tap vss sg13_lv_nmos w=4.8u l=10u ng=16
Xint2_stage1 int2_stage1_tap master_gate master_rail vss sg13_lv_nmos w=4.8u l=40u ng=16  $ 0.39 nA
Xint2_stage2_cascode int2_stage2 master_cascode_gate int2_stage2_tap vss sg13_lv_nmos w=6.6u l=10u ng=22
Xint2_stage2 int2_stage2_tap master_gate master_rail vss sg13_lv_nmos w=6.6u l=40u ng=22  $ 0.54 nA
Xint2_stage3_cascode int2_stage3 master_cascode_gate int2_stage3_tap vss sg13_lv_nmos w=11.1u l=10u ng=37
Xint2_stage3 int2_stage3_tap master_gate master_rail vss sg13_lv_nmos w=11.1u l=40u ng=37  $ 0.90 nA
Xint3_stage1_cascode int3_stage1 master_cascode_gate int3_stage1_tap vss sg13_lv_nmos w=6.6u l=10u ng=22
Xint3_stage1 int3_stage1_tap master_gate master_rail vss sg13_lv_nmos w=6.6u l=40u ng=22  $ 0.54 nA
Xint3_stage2_cascode int3_stage2 master_cascode_gate int3_stage2_tap vss sg13_lv_nmos w=6.6u l=10u ng=22
Xint3_stage2 int3_stage2_tap master_gate master_rail vss sg13_lv_nmos w=6.6u l=40u ng=22  $ 0.54 nA
Xint1_cmfb_cascode int1_cmfb master_cascode_gate int1_cmfb_tap vss sg13_lv_nmos w=15.6u l=10u ng=52
Xint1_cmfb int1_cmfb_tap master_gate master_rail vss sg13_lv_nmos w=15.6u l=40u ng=52  $ 1.27 nA
Xint2_cmfb_cascode int2_cmfb master_cascode_gate int2_cmfb_tap vss sg13_lv_nmos w=5.7u l=10u ng=19
Xint2_cmfb int2_cmfb_tap master_gate master_rail vss sg13_lv_nmos w=5.7u l=40u ng=19  $ 0.46 nA
Xint3_cmfb_cascode int3_cmfb master_cascode_gate int3_cmfb_tap vss sg13_lv_nmos w=3.3u l=10u ng=11
Xint3_cmfb int3_cmfb_tap master_gate master_rail vss sg13_lv_nmos w=3.3u l=40u ng=11  $ 0.27 nA

* WIRE LOADS
* Lines that run along the bank get 50 fF, local nets 5 fF.
cwire_ref_gate ref_gate vss 50f
cwire_ref_rail ref_rail vss 50f
cwire_ref_cascode_gate ref_cascode_gate vss 50f
cwire_master_gate master_gate vss 50f
cwire_master_rail master_rail vss 50f
cwire_master_cascode_gate master_cascode_gate vss 50f
cwire_dac_out dac_out vss 50f
cwire_ref_tap ref_tap vss 5f
cwire_ref_follower_drain ref_follower_drain vss 5f
cwire_fixed_tap fixed_tap vss 5f
cwire_master_drain master_drain vss 5f
cwire_master_tap master_tap vss 5f
cwire_master_follower_drain master_follower_drain vss 5f
cwire_bit0_tap bit0_tap vss 5f
cwire_bit0_drain bit0_drain vss 5f
cwire_bit1_tap bit1_tap vss 5f
cwire_bit1_drain bit1_drain vss 5f
cwire_bit2_tap bit2_tap vss 5f
cwire_bit2_drain bit2_drain vss 5f
cwire_bit3_tap bit3_tap vss 5f
cwire_bit3_drain bit3_drain vss 5f
cwire_dump0 dump0 vss 5f
cwire_dump1 dump1 vss 5f
cwire_dump2 dump2 vss 5f
cwire_dump3 dump3 vss 5f
cwire_int1_stage1_tap int1_stage1_tap vss 5f
cwire_int1_stage2_tap int1_stage2_tap vss 5f
cwire_int1_stage3_tap int1_stage3_tap vss 5f
cwire_int2_stage1_tap int2_stage1_tap vss 5f
cwire_int2_stage2_tap int2_stage2_tap vss 5f
cwire_int2_stage3_tap int2_stage3_tap vss 5f
cwire_int3_stage1_tap int3_stage1_tap vss 5f
cwire_int3_stage2_tap int3_stage2_tap vss 5f
cwire_int1_cmfb_tap int1_cmfb_tap vss 5f
cwire_int2_cmfb_tap int2_cmfb_tap vss 5f
cwire_int3_cmfb_tap int3_cmfb_tap vss 5f
.ends bias
