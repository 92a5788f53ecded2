.subckt cmfb vdd vss outp outn vcm bias control

* BIAS MIRROR
xdiode bias bias vdd vdd sg13_lv_pmos w=0.15u l=30u ng=1
xtail_p tail_p bias vdd vdd sg13_lv_pmos w=0.15u l=30u ng=1
xtail_n tail_n bias vdd vdd sg13_lv_pmos w=0.15u l=30u ng=1

* DIFFERENCE PAIRS
* Same unit as the gm_cell pairs, so the output nodes see a matched Vsg.
xsense_p sense outp tail_p vdd sg13_lv_pmos w=2u l=28u ng=2
xref_p control vcm tail_p vdd sg13_lv_pmos w=2u l=28u ng=2
xsense_n sense outn tail_n vdd sg13_lv_pmos w=2u l=28u ng=2
xref_n control vcm tail_n vdd sg13_lv_pmos w=2u l=28u ng=2

* NMOS DIODES
* The control diode sets the integrator's loads, four times its size. The 200 um
* length lifts Vgs for headroom and brings the loads towards moderate inversion,
* where their noise current per ampere is lower.
xcontrol control control vss vss sg13_lv_nmos w=0.15u l=200u ng=1
xsense sense sense vss vss sg13_lv_nmos w=0.15u l=200u ng=1
.ends cmfb
