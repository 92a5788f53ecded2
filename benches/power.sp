icefall-step idle power
.include benches/testbench.spice

vvdd vdd vss {vdd}
vdrive drive vss dc 0

.control
* Newton's method and gmin and source stepping are off, since Newton's method
* failed at slow_cold, so the operating point comes from a 20 ms transient from zero.
optran 0 0 0 10u 20m 0
tran 100u 40m
meas tran supply_current avg i(vvdd) from=30m to=40m
meas tran supply_voltage avg v(vdd) from=30m to=40m
let power_nw = -supply_current * supply_voltage * 1e9
echo "power_nw = $&power_nw"
.endc
.end
