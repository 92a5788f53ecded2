.subckt gm_cell vdd inp inn outp outn bias

* BIAS MIRROR
* The mirror sets the stage's tail current, and its threshold mismatch set most of
* the untrimmed cutoff's spread over dies. At 1.2 x 100 um it has four times the
* area of the 0.3 x 100 um mirror before it, which halved that spread. The same
* area at 0.6 x 200 um lost 8 to 15% of the tail current against the diode in the
* kit's model, so the width grows and the length stays.
* Two thirds of any difference between the tails' currents or output conductances
* reach the output, as noise and as supply ripple, since the pairs are unequal.
xdiode bias bias vdd vdd sg13_lv_pmos w=1.2u l=100u ng=1
xtail_a tail_a bias vdd vdd sg13_lv_pmos w=1.2u l=100u ng=1
xtail_b tail_b bias vdd vdd sg13_lv_pmos w=1.2u l=100u ng=1

* DOUBLET PAIRS
* Width ratio m = 5 in units of 1 x 56 um. The unit sets Vsd = Vsg of the pairs,
* which must stay above 4 UT + 50 mV at fast_hot on the smallest stage while the
* tails keep 0.14 V at slow_cold on the largest. The pairs' offsets move each
* stage's gm, so after the mirror they set most of the cutoff's spread over dies,
* and the 56 um unit cut it from 5.4 to 4.3% at slow_cold against 1 x 28 um.
* The inn devices drain into outp, so the cell is non-inverting.
xa_inp outn inp tail_a vdd sg13_lv_pmos w=5u l=56u ng=5
xa_inn outp inn tail_a vdd sg13_lv_pmos w=1u l=56u ng=1
xb_inp outn inp tail_b vdd sg13_lv_pmos w=1u l=56u ng=1
xb_inn outp inn tail_b vdd sg13_lv_pmos w=5u l=56u ng=5
.ends gm_cell
