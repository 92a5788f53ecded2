icefall-step gm_cell transconductance per leg current
* The outputs are held at vcm, the inputs are driven about vcm, and the bias
* pin takes a bank leg's current. gm is d(I(outp) - I(outn))/dVid at Vid = 0,
* and each tail carries half of I(outp) + I(outn) there.

.include spice/gm_cell.spice
xdut vdd inp inn outp outn bias gm_cell
vvdd vdd 0 {vdd}
.param leg_current=1n
ileg bias 0 {leg_current}
vvcm vcm 0 0.55
vdifference difference 0 0
einp inp vcm difference 0 0.5
einn inn vcm difference 0 -0.5
voutp outp vcm 0
voutn outn vcm 0

.control
foreach picoamps 180 1000 2600
  alterparam leg_current = {$picoamps}p
  reset
  dc vdifference -0.2 0.2 2m
  let output = i(voutp) - i(voutn)
  let gm = deriv(output)
  let zero = length(gm) / 2 - 0.5
  let ratio = gm[zero] / ($picoamps * 1e-12)
  echo "gm_per_leg_current_{$picoamps}pa = $&ratio"
  let tails = (i(voutp) + i(voutn)) / 2
  let tail_ratio = tails[zero] / ($picoamps * 1e-12)
  echo "tail_per_leg_current_{$picoamps}pa = $&tail_ratio"
end
.endc
.end
