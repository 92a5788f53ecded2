* A differential pair with its tail, as a leaf cell
.subckt pair vdd inp inn outp outn
+ tail_bias
XTAIL tail tail_bias vdd vdd sg13_lv_pmos w=0.15u l=100u ng=1  $ tail
xleft outn inp tail vdd sg13_lv_pmos w=1u l=24u
xright outp inn tail vdd
+ sg13_lv_pmos w=1u l=24u
cwire tail vdd 5f
.ends pair
