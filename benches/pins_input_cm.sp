icefall-step input common-mode range
* The input common mode steps from 300 mV under vcm to 300 mV over it in 50 mV steps,
* with vcm itself held at 0.55 V. Each step writes its response beside its input
* common mode.
.include benches/pins.spice

vvdd vdd vss {vdd}
vdrive drive vss dc 0 ac 1

.control
* Newton's method and gmin and source stepping are off, since Newton's method
* failed at slow_cold, so the operating point comes from a 20 ms transient from zero.
optran 0 0 0 10u 20m 0
let step = 0
while step < 13
  let offset = -0.3 + 0.05 * step
  alter vinput_offset dc = $&offset
  ac dec 20 1 1k
  let input_cm = 0 * real(frequency) + 0.55 + offset
  set file = pins_input_cm_{$&step}.dat
  wrdata $file vdb(outp,outn) input_cm
  let step = step + 1
end
.endc
.end
