.subckt top vdd vss in out
xfirst vdd vss in out amplifier
.ends top
