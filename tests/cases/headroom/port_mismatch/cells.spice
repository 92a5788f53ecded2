.subckt buffer vdd vss in out
xdown out in vss vss sg13_lv_nmos w=1u l=1u
.ends buffer

.subckt top vdd vss in out
xfirst vdd vss in out spare buffer
.ends top
