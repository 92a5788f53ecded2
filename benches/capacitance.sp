icefall-step node capacitance of the three integrators
* A differential test current at 100 kHz, where every gm is negligible beside
* the node's admittance, gives each node's capacitance per side.
.include benches/testbench.spice

vvdd vdd vss {vdd}
vdrive drive vss dc 0 ac 0
itest1_p vss outp dc 0 ac 0
itest1_n outn vss dc 0 ac 0
itest2_p vss xdut.xopen.v2p dc 0 ac 0
itest2_n xdut.xopen.v2n vss dc 0 ac 0
itest3_p vss xdut.xopen.v3p dc 0 ac 0
itest3_n xdut.xopen.v3n vss dc 0 ac 0

.control
let omega = 2 * pi * 100e3

alter itest1_p acmag = 1
alter itest1_n acmag = 1
ac lin 1 100k 100k
let node1_pf = 2e12 / (omega * abs(v(outp) - v(outn)))
echo "node1_pf = $&node1_pf"
alter itest1_p acmag = 0
alter itest1_n acmag = 0

alter itest2_p acmag = 1
alter itest2_n acmag = 1
ac lin 1 100k 100k
let node2_pf = 2e12 / (omega * abs(v(xdut.xopen.v2p) - v(xdut.xopen.v2n)))
echo "node2_pf = $&node2_pf"
alter itest2_p acmag = 0
alter itest2_n acmag = 0

alter itest3_p acmag = 1
alter itest3_n acmag = 1
ac lin 1 100k 100k
let node3_pf = 2e12 / (omega * abs(v(xdut.xopen.v3p) - v(xdut.xopen.v3n)))
echo "node3_pf = $&node3_pf"

.endc
.end
