.subckt top vdd vss in out
Mdown out in vss vss sg13_lv_nmos w=1u l=1u
.ends top
