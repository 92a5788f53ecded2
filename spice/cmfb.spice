.subckt cmfb vdd vss outp outn vcm bias control

* BIAS MIRROR
xdiode bias bias vdd vdd sg13_lv_pmos w=0.15u l=30u ng=1
xtail_p tail_p bias vdd vdd sg13_lv_pmos w=0.15u l=30u ng=1
xtail_n tail_n bias vdd vdd sg13_lv_pmos w=0.15u l=30u ng=1

* DIFFERENCE PAIRS
* Units of 1 x 28 um, half the gm_cell's length, so the CMFB tails keep more Vsd
* than the stage tails at slow_cold.
xsense_p sense outp tail_p vdd sg13_lv_pmos w=2u l=28u ng=2
xref_p control vcm tail_p vdd sg13_lv_pmos w=2u l=28u ng=2
xsense_n sense outn tail_n vdd sg13_lv_pmos w=2u l=28u ng=2
xref_n control vcm tail_n vdd sg13_lv_pmos w=2u l=28u ng=2

* CONTROL DIODE
* The control diode sets the integrator's loads, four times its size. The 200 um
* length lifts Vgs for headroom and brings the loads towards moderate inversion,
* where their noise current per ampere is lower.
xcontrol control control vss vss sg13_lv_nmos w=0.15u l=200u ng=1

* START-UP
* The sense branch sinks into a device on the control diode's gate that can take
* 2.5 to 6 times the control current, so at rest it sits in triode, the sense node
* stays within about 60 mV of vss and both start-up followers are off at a Vgs of
* about -0.5 V. While the output common mode lies well under vcm the control current
* falls away, the sense current lifts the sense node towards the CMFB tails, and the
* followers charge both outputs from vdd at several nanoamps, where the stage tails
* alone slewed INT3 at 20 V/s.
* At 0.15 x 50 um the sense device took only 1.6 times the control current at
* slow_cold, and mismatch turned the path on at rest at about 3 sigma. A copy of
* four control diodes drew 0.36 nA of gate current from the control node at
* fast_hot and lifted the output common mode by 17 mV.
xsense sense control vss vss sg13_lv_nmos w=0.3u l=50u
xstart_p vdd sense outp vss sg13_lv_nmos w=0.15u l=10u
xstart_n vdd sense outn vss sg13_lv_nmos w=0.15u l=10u
xsense_filter sense vss cap_cmim w=8u l=8u  $ 96 fF, without which half the start-up runs stopped ngspice
.ends cmfb
