.param bit0=0 bit1=0 bit2=0 bit3=1
cload_p outp vss 1p
cload_n outn vss 1.5p
