.subckt integrator vdd vss in out vcm bias1 bias3 control

* STAGES
xstage1 vdd in out bias1 stage
xstage3 vdd in out bias3 stage

* LOADS
xload out control vss vss sg13_lv_nmos w=0.6u l=200u ng=4
xmoscap vss out vss vss sg13_lv_nmos w=10u l=10u

* COMMON MODE
xcmfb vdd vss out vcm control cmfb

xcap out vss cap_cmim w=57.735u l=57.735u
.ends integrator
