* integrator in the form that Magic extracts, with a dummy and some drains and sources swapped
.subckt integrator vdd vss in out vcm bias1 bias3 control
X0 vdd vdd vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=24u
X1 xcmfb_sense control vss vss sg13_lv_nmos w=0.15u l=50u
X2 out vss cap_cmim l=57.735u w=57.735u
X3 xstage3_tail_a in out vdd sg13_lv_pmos w=1u l=24u
X4 bias1 bias1 vdd vdd sg13_lv_pmos w=0.15u l=100u
X5 vdd bias3 xstage3_tail_a vdd sg13_lv_pmos w=0.15u l=100u
X6 xcmfb_tail vcm control vdd sg13_lv_pmos w=2u l=28u
X7 out control vss vss sg13_lv_nmos w=0.6u l=200u ng=4
X8 control control vss vss sg13_lv_nmos w=0.15u l=200u
X9 xstage1_tail_a bias1 vdd vdd sg13_lv_pmos w=0.15u l=100u
X10 out in xstage1_tail_a vdd sg13_lv_pmos w=1u l=24u
X11 bias3 bias3 vdd vdd sg13_lv_pmos w=0.15u l=100u
X12 xcmfb_sense out xcmfb_tail vdd sg13_lv_pmos w=2u l=28u
X13 vss out vss vss sg13_lv_nmos w=10u l=10u
X14 xcmfb_tail vdd vdd vdd sg13_lv_pmos w=0.15u l=30u
Cw0 out xstage1_tail_a 1.2e-16
X20 out xcmfb_sense vdd vss sg13_lv_nmos w=0.15u l=10u
.ends integrator
