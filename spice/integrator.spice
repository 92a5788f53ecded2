.subckt integrator vdd vss in1p in1n in2p in2n in3p in3n outp outn vcm bias1 bias2 bias3 bias_cmfb
+ control load_gate

* STAGES
xstage1 vdd in1p in1n outp outn bias1 gm_cell
xstage2 vdd in2p in2n outp outn bias2 gm_cell
xstage3 vdd in3p in3n outp outn bias3 gm_cell

* LOADS
* Four control-diode units each, so the CMFB leg is a quarter of the stage legs.
* The level above joins load_gate to control, which leaves a point to open the
* common-mode loop in the stability testbench.
xload_p outp load_gate vss vss sg13_lv_nmos w=0.6u l=200u ng=4
xload_n outn load_gate vss vss sg13_lv_nmos w=0.6u l=200u ng=4

* COMMON MODE
xcmfb vdd vss outp outn vcm bias_cmfb control cmfb

* CAPACITORS
* 20 pF a side as four 5 pF units at 1.5 fF/um2, bottom plate on vss. The kit's
* PCell stops at 8 pF, and the layout interleaves the two sides' units.
xcap_p1 outp vss cap_cmim w=57.735u l=57.735u
xcap_p2 outp vss cap_cmim w=57.735u l=57.735u
xcap_p3 outp vss cap_cmim w=57.735u l=57.735u
xcap_p4 outp vss cap_cmim w=57.735u l=57.735u
xcap_n1 outn vss cap_cmim w=57.735u l=57.735u
xcap_n2 outn vss cap_cmim w=57.735u l=57.735u
xcap_n3 outn vss cap_cmim w=57.735u l=57.735u
xcap_n4 outn vss cap_cmim w=57.735u l=57.735u
.ends integrator
