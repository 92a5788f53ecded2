icefall-step supply current with the reference current cut
* The filter runs at the nominal code until 20 ms, when Iref falls to zero over 1 ms.
* The share is the supply current from 140 to 150 ms against that from 10 to 20 ms.
.include benches/testbench.spice

vvdd vdd vss {vdd}
vdrive drive vss dc 0

.control
* The run starts from the state 20 ms into a start-up from zero. The AC benches,
* whose operating point is the DC solution, show that state within a few millivolts
* of it at every corner, and the measurement below starts well after it.
optran 0 0 0 10u 20m 0
alter @vreference_enable[pwl] = [ 0 1 20m 1 21m 0 1 0 ]
tran 100u 150m
meas tran running avg i(vvdd) from=10m to=20m
meas tran cut avg i(vvdd) from=140m to=150m
let iref_loss_share_pct = 100 * cut / running
echo "iref_loss_share_pct = $&iref_loss_share_pct"
.endc
.end
