icefall-step input-referred noise
.include benches/testbench.spice

vvdd vdd vss {vdd}
vdrive drive vss dc 0 ac 1

.control
noise v(outp,outn) vdrive dec 20 0.5 100
let vn_uvrms = inoise_total * 1e6
echo "vn_uvrms = $&vn_uvrms"

* Density for the datasheet plot
wrdata noise.dat noise1.inoise_spectrum
.endc
.end
