.subckt stage vdd in out bias
xdiode bias bias vdd vdd sg13_lv_pmos w=0.15u l=100u
xtail_a tail_a bias vdd vdd sg13_lv_pmos w=0.15u l=100u
xinput out in tail_a vdd sg13_lv_pmos w=1u l=24u
.ends stage

.subckt cmfb vdd vss out vcm control
xtail tail vdd vdd vdd sg13_lv_pmos w=0.15u l=30u
xsense_pair sense out tail vdd sg13_lv_pmos w=2u l=28u
xref_pair control vcm tail vdd sg13_lv_pmos w=2u l=28u
xcontrol control control vss vss sg13_lv_nmos w=0.15u l=200u
xsense sense control vss vss sg13_lv_nmos w=0.15u l=50u
xstart vdd sense out vss sg13_lv_nmos w=0.15u l=10u
.ends cmfb

.subckt servo_amplifier vdd vss plus minus out
xplus mirror plus vdd vdd sg13_lv_pmos w=0.5u l=5u
xminus out minus vdd vdd sg13_lv_pmos w=0.5u l=5u
xmirror mirror mirror vss vss sg13_lv_nmos w=0.15u l=100u
xoutput out mirror vss vss sg13_lv_nmos w=0.15u l=100u
.ends servo_amplifier

.subckt inverter vdd vss in out
xup out in vdd vdd sg13_lv_pmos w=0.15u l=2u
xdown out in vss vss sg13_lv_nmos w=0.15u l=100u
.ends inverter

.subckt bias vdd vss vcm code stage cmfb
xreference ref_gate ref_gate rail vss sg13_lv_nmos w=9u l=60u ng=30
xreference_lift rail rail vss vss sg13_lv_nmos w=0.3u l=200u
xreference_sense sense_tap ref_gate rail vss sg13_lv_nmos w=0.3u l=60u
xreference_amplifier vdd vss ref_gate sense_tap ref_gate servo_amplifier
xfixed_unit1 fixed_tap ref_gate rail vss sg13_lv_nmos w=0.3u l=60u
xfixed_cascode dac_out cascode_gate fixed_tap vss sg13_lv_nmos w=0.3u l=20u
xbit0_unit1 bit0_tap ref_gate rail vss sg13_lv_nmos w=0.3u l=60u
xbit0_steer dac_out code bit0_tap vss sg13_lv_nmos w=0.15u l=1u
xbit0_dump vdd code_bar bit0_tap vss sg13_lv_nmos w=0.15u l=1u
xinverter0 vdd vss code code_bar inverter
xmaster master_tap master_gate rail vss sg13_lv_nmos w=24.6u l=80u ng=82
xmaster_cascode dac_out cascode_gate master_tap vss sg13_lv_nmos w=24.6u l=20u ng=82
xmaster_amplifier vdd vss dac_out vcm master_gate servo_amplifier
xint1_stage1 stage_tap master_gate rail vss sg13_lv_nmos w=30u l=80u ng=100
xint1_stage1_cascode stage cascode_gate stage_tap vss sg13_lv_nmos w=30u l=20u ng=100
xint1_cmfb cmfb_tap master_gate rail vss sg13_lv_nmos w=15.6u l=80u ng=52
xint1_cmfb_cascode cmfb cascode_gate cmfb_tap vss sg13_lv_nmos w=15.6u l=20u ng=52
xcompensation ref_gate rail cap_cmim w=44.7u l=44.7u
xref_servo_in servo_mirror sense_tap servo_tail vss sg13_lv_nmos w=0.15u l=80u
xref_drive drive drive vss vss sg13_lv_nmos w=0.15u l=400u
xref_rail_sink rail drive vss vss sg13_lv_nmos w=0.45u l=400u ng=3
xaux aux aux vss vss sg13_lv_nmos w=0.15u l=50u
xkick_aux aux vcm sense_tap vdd sg13_lv_pmos w=0.15u l=100u
.ends bias

.subckt filter_open vdd vss in out vcm code control1 control3
xbias vdd vss vcm code stage cmfb bias
xint1 vdd vss in mid vcm stage stage control1 integrator
xint3 vdd vss mid out vcm stage vdd control3 integrator
.ends filter_open

.subckt filter vdd vss in out vcm code
xopen vdd vss in out vcm code control1 control3 filter_open
.ends filter
