.subckt stage vdd in out bias
xtail tail bias vdd vdd sg13_lv_pmos w=0.15u l=100u
xinput out in tail vdd sg13_lv_pmos w=1u l=24u
.ends stage

.subckt cmfb vdd vss out control
xcontrol control control vss vss sg13_lv_nmos w=0.15u l=200u
xsense sense sense vss vss sg13_lv_nmos w=0.15u l=200u
xsense_pair sense out vdd vdd sg13_lv_pmos w=2u l=24u
.ends cmfb

.subckt inverter vdd vss in out
xup out in vdd vdd sg13_lv_pmos w=0.15u l=2u
xdown out in vss vss sg13_lv_nmos w=0.15u l=100u
.ends inverter

.subckt integrator vdd vss in out bias1 bias2 bias3
xstage1 vdd in out bias1 stage
xstage3 vdd in out bias3 stage
xcmfb vdd vss out control cmfb
xload out control vss vss sg13_lv_nmos w=0.6u l=200u
.ends integrator

.subckt bias vdd vss code out
xunit drain gate vss vss sg13_lv_nmos w=0.3u l=60u
xbit_steer out code drain vss sg13_lv_nmos w=0.15u l=1u
xbit_dump vdd code_bar drain vss sg13_lv_nmos w=0.15u l=1u
xcode vdd vss code code_bar inverter
xcompensation gate out gate gate sg13_lv_pmos w=30u l=30u
xfixed_unit1 tap gate rail vss sg13_lv_nmos w=0.3u l=60u
xfixed_cascode out cascode_gate tap vss sg13_lv_nmos w=0.3u l=10u
xint1_stage2 leg_tap gate rail vss sg13_lv_nmos w=2.1u l=40u ng=7
xint1_stage2_cascode out cascode_gate leg_tap vss sg13_lv_nmos w=2.1u l=10u ng=7
xmaster_lift rail rail vss vss sg13_lv_nmos w=0.6u l=200u ng=4
.ends bias

.subckt filter vdd vss in out code
xbias vdd vss code bias_out bias
xint1 vdd vss in mid bias_out bias_out bias_out integrator
xint3 vdd vss mid out bias_out bias_out vdd integrator
.ends filter
