.subckt bias vdd vss iref vcm code0 code1 code2 code3 int1_stage1 int1_stage2 int1_stage3 int2_stage1 int2_stage2
+ int2_stage3 int3_stage1 int3_stage2 int1_cmfb int2_cmfb int3_cmfb ref_drive ref_sink_gate master_drive master_sink_gate

* Long LV NMOS at 20 to 80 pA a finger needs a gate about 85 mV below its source at
* fast_hot and 95 mV above it at slow_cold, so no mirror of the bank can be a diode.
* Every bank device shares one static gate line, and a servo sets each mirror's
* source rail instead: the reference servo holds the iref pin near vcm and the master
* servo holds the master's drain at the turnaround diode's level. The drive and sink
* gate of each servo are ports, joined by the level above, so that the stability
* testbench can open the loops.

* GATE LINE
Xgate_feed gate_line dac_out vdd vdd sg13_lv_pmos w=1u l=40u  $ half the DAC current
Xgate_diode gate_line gate_line vss vss sg13_lv_nmos w=0.15u l=1000u  $ 0.24 V at fast_hot, 0.36 V at slow_cold
Xgate_filter gate_line vss cap_cmim w=36.5u l=36.5u  $ 2 pF, without which a code step at slow_cold was too stiff to simulate

* REFERENCE
Xreference_cascode iref ref_cascode_gate ref_tap vss sg13_lv_nmos w=9u l=10u ng=30  $ one finger a unit
Xreference ref_tap gate_line ref_rail vss sg13_lv_nmos w=18u l=120u ng=30  $ 30 DAC units
Xref_cascode_feed ref_cascode_gate dac_out vdd vdd sg13_lv_pmos w=1u l=80u
Xref_cascode_bias ref_cascode_gate ref_cascode_gate ref_rail vss sg13_lv_nmos w=0.15u l=800u  $ units at 150 mV or more
Xref_compensation iref vss cap_cmim w=51.6u l=51.6u  $ 4 pF, the loop's dominant pole

* REFERENCE SERVO
* The input device is 256 times weaker than the vcm side, so the pin settles about
* 0.12 V above vcm, where the reference cascode keeps its saturation at fast_hot.
Xref_servo_in ref_servo_mirror iref ref_servo_tail vss sg13_lv_nmos w=0.15u l=80u  $ 12 um2 of thin gate on the pin
Xref_servo_set vdd vcm ref_servo_tail vss sg13_lv_nmos w=2.4u l=5u
Xref_servo_tail ref_servo_tail aux vss vss sg13_lv_nmos w=0.3u l=50u ng=2
Xref_servo_load ref_servo_mirror ref_servo_mirror vdd vdd sg13_lv_pmos w=0.6u l=5u
Xref_servo_copy ref_drive ref_servo_mirror vdd vdd sg13_lv_pmos w=2.4u l=5u ng=4
Xref_drive ref_drive ref_drive vss vss sg13_lv_nmos w=0.15u l=400u
Xref_rail_sink ref_rail ref_sink_gate vss vss sg13_lv_nmos w=0.45u l=400u ng=3  $ range of 3 times the rail current

* SERVO TAILS
* The tails follow the DAC current. A rise of the reference's current would raise
* them and pull its rail further down, a positive path as fast as the loop itself,
* so the 5 pF filter slows it well below the loop's unity gain.
Xturn_aux aux dac_out vdd vdd sg13_lv_pmos w=1u l=80u
Xaux aux aux vss vss sg13_lv_nmos w=0.15u l=50u
Xaux_filter aux vss cap_cmim w=57.7u l=57.7u  $ 5 pF

* START-UP
* With the bias dead, Iref lifts the pin towards its source's supply, and the kicks
* feed the servo tails and the gate line. At rest they sit at a Vsg of about 0.12 V.
* Two kicks in series left a floating middle node, whose charge chose between two
* operating points 1% apart in cutoff at slow_cold, so each kick is one long device.
Xkick_aux aux vcm iref vdd sg13_lv_pmos w=0.15u l=200u
Xkick_gate gate_line vcm iref vdd sg13_lv_pmos w=0.15u l=500u  $ a stronger kick made the slow_cold start-up too stiff to simulate

* DAC
* 72 um2 units, so that the major carry's step keeps 0.7 points of the code step
* row over mismatch, and one cascode finger a unit
Xfixed_cascode dac_out ref_cascode_gate fixed_tap vss sg13_lv_nmos w=6.6u l=10u ng=22
Xfixed_unit1 fixed_tap gate_line ref_rail vss sg13_lv_nmos w=0.6u l=120u
Xfixed_unit2 fixed_tap gate_line ref_rail vss sg13_lv_nmos w=0.6u l=120u
Xfixed_unit3 fixed_tap gate_line ref_rail vss sg13_lv_nmos w=0.6u l=120u
Xfixed_unit4 fixed_tap gate_line ref_rail vss sg13_lv_nmos w=0.6u l=120u
Xfixed_unit5 fixed_tap gate_line ref_rail vss sg13_lv_nmos w=0.6u l=120u
Xfixed_unit6 fixed_tap gate_line ref_rail vss sg13_lv_nmos w=0.6u l=120u
Xfixed_unit7 fixed_tap gate_line ref_rail vss sg13_lv_nmos w=0.6u l=120u
Xfixed_unit8 fixed_tap gate_line ref_rail vss sg13_lv_nmos w=0.6u l=120u
Xfixed_unit9 fixed_tap gate_line ref_rail vss sg13_lv_nmos w=0.6u l=120u
Xfixed_unit10 fixed_tap gate_line ref_rail vss sg13_lv_nmos w=0.6u l=120u
Xfixed_unit11 fixed_tap gate_line ref_rail vss sg13_lv_nmos w=0.6u l=120u
Xfixed_unit12 fixed_tap gate_line ref_rail vss sg13_lv_nmos w=0.6u l=120u
Xfixed_unit13 fixed_tap gate_line ref_rail vss sg13_lv_nmos w=0.6u l=120u
Xfixed_unit14 fixed_tap gate_line ref_rail vss sg13_lv_nmos w=0.6u l=120u
Xfixed_unit15 fixed_tap gate_line ref_rail vss sg13_lv_nmos w=0.6u l=120u
Xfixed_unit16 fixed_tap gate_line ref_rail vss sg13_lv_nmos w=0.6u l=120u
Xfixed_unit17 fixed_tap gate_line ref_rail vss sg13_lv_nmos w=0.6u l=120u
Xfixed_unit18 fixed_tap gate_line ref_rail vss sg13_lv_nmos w=0.6u l=120u
Xfixed_unit19 fixed_tap gate_line ref_rail vss sg13_lv_nmos w=0.6u l=120u
Xfixed_unit20 fixed_tap gate_line ref_rail vss sg13_lv_nmos w=0.6u l=120u
Xfixed_unit21 fixed_tap gate_line ref_rail vss sg13_lv_nmos w=0.6u l=120u
Xfixed_unit22 fixed_tap gate_line ref_rail vss sg13_lv_nmos w=0.6u l=120u

* BIT 0
Xbit0_cascode bit0_drain ref_cascode_gate bit0_tap vss sg13_lv_nmos w=0.3u l=10u ng=1
Xbit0_unit1 bit0_tap gate_line ref_rail vss sg13_lv_nmos w=0.6u l=120u
Xbit0_steer dac_out code0 bit0_drain vss sg13_lv_nmos w=0.15u l=1u
Xbit0_dump vdd dump0 bit0_drain vss sg13_lv_nmos w=0.15u l=1u

* BIT 1
Xbit1_cascode bit1_drain ref_cascode_gate bit1_tap vss sg13_lv_nmos w=0.6u l=10u ng=2
Xbit1_unit1 bit1_tap gate_line ref_rail vss sg13_lv_nmos w=0.6u l=120u
Xbit1_unit2 bit1_tap gate_line ref_rail vss sg13_lv_nmos w=0.6u l=120u
Xbit1_steer dac_out code1 bit1_drain vss sg13_lv_nmos w=0.15u l=1u
Xbit1_dump vdd dump1 bit1_drain vss sg13_lv_nmos w=0.15u l=1u

* BIT 2
Xbit2_cascode bit2_drain ref_cascode_gate bit2_tap vss sg13_lv_nmos w=1.2u l=10u ng=4
Xbit2_unit1 bit2_tap gate_line ref_rail vss sg13_lv_nmos w=0.6u l=120u
Xbit2_unit2 bit2_tap gate_line ref_rail vss sg13_lv_nmos w=0.6u l=120u
Xbit2_unit3 bit2_tap gate_line ref_rail vss sg13_lv_nmos w=0.6u l=120u
Xbit2_unit4 bit2_tap gate_line ref_rail vss sg13_lv_nmos w=0.6u l=120u
Xbit2_steer dac_out code2 bit2_drain vss sg13_lv_nmos w=0.15u l=1u
Xbit2_dump vdd dump2 bit2_drain vss sg13_lv_nmos w=0.15u l=1u

* BIT 3
Xbit3_cascode bit3_drain ref_cascode_gate bit3_tap vss sg13_lv_nmos w=2.4u l=10u ng=8
Xbit3_unit1 bit3_tap gate_line ref_rail vss sg13_lv_nmos w=0.6u l=120u
Xbit3_unit2 bit3_tap gate_line ref_rail vss sg13_lv_nmos w=0.6u l=120u
Xbit3_unit3 bit3_tap gate_line ref_rail vss sg13_lv_nmos w=0.6u l=120u
Xbit3_unit4 bit3_tap gate_line ref_rail vss sg13_lv_nmos w=0.6u l=120u
Xbit3_unit5 bit3_tap gate_line ref_rail vss sg13_lv_nmos w=0.6u l=120u
Xbit3_unit6 bit3_tap gate_line ref_rail vss sg13_lv_nmos w=0.6u l=120u
Xbit3_unit7 bit3_tap gate_line ref_rail vss sg13_lv_nmos w=0.6u l=120u
Xbit3_unit8 bit3_tap gate_line ref_rail vss sg13_lv_nmos w=0.6u l=120u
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
* At L = 40 um the pair loses 0.8% of its current to its own gates at fast_hot, where
* 100 um lost 3 to 5%. Four times the old pair's area halves its mismatch.
Xturn_diode dac_out dac_out vdd vdd sg13_lv_pmos w=2u l=40u ng=2
Xturn_mirror master_drain dac_out vdd vdd sg13_lv_pmos w=2u l=40u ng=2

* MASTER
Xmaster_cascode master_drain master_cascode_gate master_tap vss sg13_lv_nmos w=28.8u l=10u ng=96
Xmaster master_tap gate_line master_rail vss sg13_lv_nmos w=28.8u l=40u ng=96  $ unit finger 0.3 x 40 um
Xmaster_cascode_feed master_cascode_gate dac_out vdd vdd sg13_lv_pmos w=1u l=80u
Xmaster_cascode_bias master_cascode_gate master_cascode_gate master_rail vss sg13_lv_nmos w=0.15u l=800u
Xmaster_compensation master_drain vdd cap_cmim w=51.6u l=51.6u  $ 4 pF to vdd, which the drain follows

* MASTER SERVO
Xmaster_servo_in master_servo_mirror master_drain master_servo_tail vss sg13_lv_nmos w=0.15u l=5u
Xmaster_servo_set vdd dac_out master_servo_tail vss sg13_lv_nmos w=0.15u l=5u
Xmaster_servo_tail master_servo_tail aux vss vss sg13_lv_nmos w=0.6u l=50u ng=4
Xmaster_servo_load master_servo_mirror master_servo_mirror vdd vdd sg13_lv_pmos w=0.6u l=5u
Xmaster_servo_copy master_drive master_servo_mirror vdd vdd sg13_lv_pmos w=2.4u l=5u ng=4
Xmaster_drive master_drive master_drive vss vss sg13_lv_nmos w=0.15u l=200u
Xmaster_rail_sink master_rail master_sink_gate vss vss sg13_lv_nmos w=0.6u l=200u ng=4  $ range of 2 times the rail current

* LEGS
* Finger counts and design currents at code 8 from the design script. Every leg has
* one cascode finger a unit, so each bottom device works at the master's Vds.
Xint1_stage1_cascode int1_stage1 master_cascode_gate int1_stage1_tap vss sg13_lv_nmos w=41.4u l=10u ng=138
Xint1_stage1 int1_stage1_tap gate_line master_rail vss sg13_lv_nmos w=41.4u l=40u ng=138  $ 2.88 nA
Xint1_stage2_cascode int1_stage2 master_cascode_gate int1_stage2_tap vss sg13_lv_nmos w=2.7u l=10u ng=9
Xint1_stage2 int1_stage2_tap gate_line master_rail vss sg13_lv_nmos w=2.7u l=40u ng=9  $ 0.19 nA
Xint1_stage3_cascode int1_stage3 master_cascode_gate int1_stage3_tap vss sg13_lv_nmos w=41.4u l=10u ng=138
Xint1_stage3 int1_stage3_tap gate_line master_rail vss sg13_lv_nmos w=41.4u l=40u ng=138  $ 2.88 nA
Xint2_stage1_cascode int2_stage1 master_cascode_gate int2_stage1_tap vss sg13_lv_nmos w=6.6u l=10u ng=22
Xint2_stage1 int2_stage1_tap gate_line master_rail vss sg13_lv_nmos w=6.6u l=40u ng=22  $ 0.46 nA
Xint2_stage2_cascode int2_stage2 master_cascode_gate int2_stage2_tap vss sg13_lv_nmos w=8.4u l=10u ng=28
Xint2_stage2 int2_stage2_tap gate_line master_rail vss sg13_lv_nmos w=8.4u l=40u ng=28  $ 0.58 nA
Xint2_stage3_cascode int2_stage3 master_cascode_gate int2_stage3_tap vss sg13_lv_nmos w=14.1u l=10u ng=47
Xint2_stage3 int2_stage3_tap gate_line master_rail vss sg13_lv_nmos w=14.1u l=40u ng=47  $ 0.98 nA
Xint3_stage1_cascode int3_stage1 master_cascode_gate int3_stage1_tap vss sg13_lv_nmos w=7.2u l=10u ng=24
Xint3_stage1 int3_stage1_tap gate_line master_rail vss sg13_lv_nmos w=7.2u l=40u ng=24  $ 0.50 nA
Xint3_stage2_cascode int3_stage2 master_cascode_gate int3_stage2_tap vss sg13_lv_nmos w=7.2u l=10u ng=24
Xint3_stage2 int3_stage2_tap gate_line master_rail vss sg13_lv_nmos w=7.2u l=40u ng=24  $ 0.50 nA
Xint1_cmfb_cascode int1_cmfb master_cascode_gate int1_cmfb_tap vss sg13_lv_nmos w=21.3u l=10u ng=71
Xint1_cmfb int1_cmfb_tap gate_line master_rail vss sg13_lv_nmos w=21.3u l=40u ng=71  $ 1.48 nA
Xint2_cmfb_cascode int2_cmfb master_cascode_gate int2_cmfb_tap vss sg13_lv_nmos w=7.2u l=10u ng=24
Xint2_cmfb int2_cmfb_tap gate_line master_rail vss sg13_lv_nmos w=7.2u l=40u ng=24  $ 0.50 nA
Xint3_cmfb_cascode int3_cmfb master_cascode_gate int3_cmfb_tap vss sg13_lv_nmos w=3.6u l=10u ng=12
Xint3_cmfb int3_cmfb_tap gate_line master_rail vss sg13_lv_nmos w=3.6u l=40u ng=12  $ 0.25 nA

* WIRE LOADS
* Lines that run along the bank get 50 fF, local nets 5 fF.
cwire_gate_line gate_line vss 50f
cwire_ref_rail ref_rail vss 50f
cwire_ref_cascode_gate ref_cascode_gate vss 50f
cwire_master_rail master_rail vss 50f
cwire_master_cascode_gate master_cascode_gate vss 50f
cwire_dac_out dac_out vss 50f
cwire_aux aux vss 50f
cwire_ref_tap ref_tap vss 5f
cwire_ref_servo_mirror ref_servo_mirror vss 5f
cwire_ref_servo_tail ref_servo_tail vss 5f
cwire_ref_drive ref_drive vss 5f
cwire_fixed_tap fixed_tap vss 5f
cwire_master_drain master_drain vss 5f
cwire_master_tap master_tap vss 5f
cwire_master_servo_mirror master_servo_mirror vss 5f
cwire_master_servo_tail master_servo_tail vss 5f
cwire_master_drive master_drive vss 5f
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
