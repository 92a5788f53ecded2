icefall-step vcm pin tolerance
* vcm steps from 0.50 to 0.60 V in 25 mV steps, and the input common mode follows it.
* Each step writes its response beside vcm and the output common mode at rest.
.include benches/pins.spice

vvdd vdd vss {vdd}
vdrive drive vss dc 0 ac 1

.control
* Newton's method and gmin and source stepping are off, since Newton's method
* failed at slow_cold, so the operating point comes from a 20 ms transient from zero.
optran 0 0 0 10u 20m 0
* Each AC run keeps its operating point as a plot of its own, op1 for the first.
option keepopinfo
let step = 0
while step < 5
  let level = 0.5 + 0.025 * step
  alter vvcm dc = $&level
  ac dec 20 1 1k
  let number = step + 1
  set opplot = op{$&number}
  let rest = ({$opplot}.v(outp) + {$opplot}.v(outn)) / 2
  let output_cm = 0 * real(frequency) + rest
  let vcm_level = 0 * real(frequency) + level
  set file = pins_vcm_{$&step}.dat
  wrdata $file vdb(outp,outn) vcm_level output_cm
  let step = step + 1
end
.endc
.end
