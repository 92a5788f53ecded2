.SUBCKT top vdd vss inp inn outp outn bias
xfirst vdd inp inn outp outn bias pair
xsecond vdd outp outn inp inn bias pair
* LOADS
xload_p outp bias vss vss sg13_lv_nmos w=0.6u l=200u ng=4
xcap outp vss cap_cmim w=10u l=10u
.ENDS
