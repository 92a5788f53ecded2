icefall-step idle power
.include benches/testbench.spice

vvdd vdd vss {vdd}
vdrive drive vss dc 0

.control
* The run starts from the state 20 ms into a start-up from zero. The AC benches,
* whose operating point is the DC solution, show that state within a few millivolts
* of it at every corner, and the measurement below starts well after it.
optran 0 0 0 10u 20m 0
tran 100u 40m
meas tran supply_current avg i(vvdd) from=30m to=40m
meas tran supply_voltage avg v(vdd) from=30m to=40m
let power_nw = -supply_current * supply_voltage * 1e9
echo "power_nw = $&power_nw"
.endc
.end
