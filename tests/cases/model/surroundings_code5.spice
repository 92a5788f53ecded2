* CUTOFF CODE
.param bit0=1 bit1=0 bit2=1 bit3=0

* LOAD
cload_p outp vss 2p
cload_n outn vss 2p
