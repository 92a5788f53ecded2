* COMMON MODE REFERENCE
vvcm vcm vss 0.55

.include benches/reference.spice

* CUTOFF CODE
* A set bit ties its pin to vdd, so supply ripple reaches the pins as on chip.
.param bit0=0 bit1=0 bit2=0 bit3=1
ecode0 code0 vss vdd vss {bit0}
ecode1 code1 vss vdd vss {bit1}
ecode2 code2 vss vdd vss {bit2}
ecode3 code3 vss vdd vss {bit3}

* SOURCE
* The differential drive v(drive) is split about vcm, 10 kOhm per side.
esource_p source_p vcm drive vss 0.5
esource_n source_n vcm drive vss -0.5
rsource_p source_p inp 10k
rsource_n source_n inn 10k

* LOAD
cload_p outp vss 1p
cload_n outn vss 1p
