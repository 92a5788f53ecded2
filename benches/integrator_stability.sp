icefall-step integrator common-mode loop gain, one integrator alone
* One integrator at INT1's design currents from bench sources, with its inputs
* at vcm and 1 pF on each output. The CMFB loop is opened between control and
* load_gate by Middlebrook's double injection, as in the filter's stability bench.
.include spice/integrator.spice
.include spice/gm_cell.spice
.include spice/cmfb.spice
vvss vss 0 0
vvcm vcm vss 0.55
vvdd vdd vss {vdd}
cload_p outp vss 1p
cload_n outn vss 1p

* BIAS CURRENTS
* Pulled out of each pin into vss, as the bias bank's NMOS legs do
ibias1 bias1 vss 2.44n
ibias2 bias2 vss 0.17n
ibias3 bias3 vss 2.44n
ibias_cmfb bias_cmfb vss 1.27n

xdut vdd vss vcm vcm vcm vcm vcm vcm outp outn vcm bias1 bias2 bias3 bias_cmfb
+ control load_gate integrator

* INJECTION POINT
vinject load_gate control dc 0 ac 0
iinject vss control dc 0 ac 0

.control
set num_threads=1
* ngspice's own operating point fails here and lands with the outputs near vss,
* so the operating point comes from a 20 ms transient from zero.
optran 0 0 0 10u 20m 0

* voltage injection
alter vinject acmag = 1
alter iinject acmag = 0
ac dec 20 1 100k
let voltage_ratio = -v(control) / v(load_gate)
set voltage_plot = $curplot

* current injection
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 20 1 100k
let into_gate = -i(vinject)
let current_ratio = (1 - into_gate) / into_gate

* PHASE MARGIN
let a = {$voltage_plot}.voltage_ratio
let loop_gain = (a * current_ratio - 1) / (a + current_ratio + 2)
let gain_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
meas ac unity_hz when gain_db = 0 fall = 1
meas ac unity_phase_deg find phase_deg when gain_db = 0 fall = 1
let phase_margin = 180 + unity_phase_deg
let dc_gain = gain_db[0]
echo "loop_gain_dc_db = $&dc_gain"
echo "phase_margin_deg = $&phase_margin"
.endc
.end
