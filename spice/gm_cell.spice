.subckt gm_cell vdd inp inn outp outn bias

* BIAS MIRROR
* Long devices keep Vsg above 0.2 V at fast_hot even for the 0.16 nA stage.
* At 100 um the tails run near moderate inversion, which cuts their differential
* noise, since an unequal pair passes two thirds of its tail noise to the output.
* The same two thirds of any difference between the tails' output conductances
* reach the output as supply ripple. At 0.15 um wide the 2.4 nA tails sat at the
* edge of saturation at slow_cold, and 0.3 um lowers their saturation voltage.
xdiode bias bias vdd vdd sg13_lv_pmos w=0.3u l=100u ng=1
xtail_a tail_a bias vdd vdd sg13_lv_pmos w=0.3u l=100u ng=1
xtail_b tail_b bias vdd vdd sg13_lv_pmos w=0.3u l=100u ng=1

* DOUBLET PAIRS
* Width ratio m = 5 in units of 1 x 28 um. The unit sets Vsd = Vsg of the pairs,
* which must stay above 4 UT + 50 mV at fast_hot on the smallest stage while the
* tails keep 0.17 V at slow_cold on the largest.
* The inn devices drain into outp, so the cell is non-inverting.
xa_inp outn inp tail_a vdd sg13_lv_pmos w=5u l=28u ng=5
xa_inn outp inn tail_a vdd sg13_lv_pmos w=1u l=28u ng=1
xb_inp outn inp tail_b vdd sg13_lv_pmos w=1u l=28u ng=1
xb_inn outp inn tail_b vdd sg13_lv_pmos w=5u l=28u ng=5
.ends gm_cell
