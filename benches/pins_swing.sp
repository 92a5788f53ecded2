icefall-step output swing at 30 Hz
* The peak differential input steps from 60 to 180 mV in 20 mV steps, each held for
* two periods. Each step falls on a zero crossing, and the second period of each is
* measured.
.include benches/pins.spice

vvdd vdd vss {vdd}
vcarrier carrier vss dc 0 sin(0 1 30)
vamplitude amplitude vss pwl(0 0.06 66.667m 0.06 66.677m 0.08 133.333m 0.08 133.343m 0.1
+ 200m 0.1 200.01m 0.12 266.667m 0.12 266.677m 0.14 333.333m 0.14 333.343m 0.16
+ 400m 0.16 400.01m 0.18 466.667m 0.18)
bdrive drive vss v=v(amplitude)*v(carrier)

.control
* Newton's method and gmin and source stepping are off, since Newton's method
* failed at slow_cold, so the operating point comes from a 20 ms transient from zero.
optran 0 0 0 10u 20m 0
save outp outn amplitude
tran 20u 466.667m 0 50u
wrdata pins_swing.dat v(outp,outn) v(amplitude)
.endc
.end
