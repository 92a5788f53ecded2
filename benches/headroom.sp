icefall-step headroom of every device
* Each device's Vds at the end of a transient of the filter at rest goes to
* headroom.txt, one line a device, for the post script. The vector is dropped
* after each line, so a device that ngspice cannot find leaves its value empty.
.include benches/testbench.spice

vvdd vdd vss {vdd}
vdrive drive vss dc 0

.control
* The bias servos have a second, dead operating point at slow_cold, so the
* operating point comes from a 20 ms transient from zero.
optran 0 0 0 10u 20m 0
tran 100u 20m
let last = length(time) - 1

* COMMON MODE OFFSETS
let cm_offset_int1_mv = 1e3 * ((v(outp)[last] + v(outn)[last]) / 2 - v(vcm)[last])
echo "cm_offset_int1_mv = $&cm_offset_int1_mv"
let cm_offset_int2_mv = 1e3 * ((v(xdut.v2p)[last] + v(xdut.v2n)[last]) / 2 - v(vcm)[last])
echo "cm_offset_int2_mv = $&cm_offset_int2_mv"
let cm_offset_int3_mv = 1e3 * ((v(xdut.v3p)[last] + v(xdut.v3n)[last]) / 2 - v(vcm)[last])
echo "cm_offset_int3_mv = $&cm_offset_int3_mv"

* DEVICES
echo -n > headroom.txt
let vds = @n.xdut.xbias.xreference_cascode.nsg13_lv_nmos[vds]
echo "margin xdut.xbias.xreference_cascode $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xbias.xreference_lift.nsg13_lv_nmos[vds]
echo "margin xdut.xbias.xreference_lift $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xbias.xreference_follower.nsg13_lv_nmos[vds]
echo "margin xdut.xbias.xreference_follower $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xbias.xreference_follower_load.nsg13_lv_pmos[vds]
echo "margin xdut.xbias.xreference_follower_load $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xbias.xreference_sink.nsg13_lv_nmos[vds]
echo "margin xdut.xbias.xreference_sink $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xbias.xreference_cascode_feed.nsg13_lv_pmos[vds]
echo "margin xdut.xbias.xreference_cascode_feed $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xbias.xreference_cascode_bias.nsg13_lv_nmos[vds]
echo "margin xdut.xbias.xreference_cascode_bias $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xbias.xfixed_cascode.nsg13_lv_nmos[vds]
echo "margin xdut.xbias.xfixed_cascode $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xbias.xbit0_cascode.nsg13_lv_nmos[vds]
echo "margin xdut.xbias.xbit0_cascode $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xbias.xbit1_cascode.nsg13_lv_nmos[vds]
echo "margin xdut.xbias.xbit1_cascode $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xbias.xbit2_cascode.nsg13_lv_nmos[vds]
echo "margin xdut.xbias.xbit2_cascode $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xbias.xbit3_cascode.nsg13_lv_nmos[vds]
echo "margin xdut.xbias.xbit3_cascode $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xbias.xturn_diode.nsg13_lv_pmos[vds]
echo "margin xdut.xbias.xturn_diode $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xbias.xturn_mirror.nsg13_lv_pmos[vds]
echo "margin xdut.xbias.xturn_mirror $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xbias.xmaster_cascode.nsg13_lv_nmos[vds]
echo "margin xdut.xbias.xmaster_cascode $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xbias.xmaster_lift.nsg13_lv_nmos[vds]
echo "margin xdut.xbias.xmaster_lift $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xbias.xmaster_follower.nsg13_lv_nmos[vds]
echo "margin xdut.xbias.xmaster_follower $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xbias.xmaster_follower_load.nsg13_lv_pmos[vds]
echo "margin xdut.xbias.xmaster_follower_load $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xbias.xmaster_sink.nsg13_lv_nmos[vds]
echo "margin xdut.xbias.xmaster_sink $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xbias.xmaster_cascode_feed.nsg13_lv_pmos[vds]
echo "margin xdut.xbias.xmaster_cascode_feed $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xbias.xmaster_cascode_bias.nsg13_lv_nmos[vds]
echo "margin xdut.xbias.xmaster_cascode_bias $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xbias.xint1_stage1_cascode.nsg13_lv_nmos[vds]
echo "margin xdut.xbias.xint1_stage1_cascode $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xbias.xint1_stage2_cascode.nsg13_lv_nmos[vds]
echo "margin xdut.xbias.xint1_stage2_cascode $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xbias.xint1_stage3_cascode.nsg13_lv_nmos[vds]
echo "margin xdut.xbias.xint1_stage3_cascode $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xbias.xint2_stage1_cascode.nsg13_lv_nmos[vds]
echo "margin xdut.xbias.xint2_stage1_cascode $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xbias.xint2_stage2_cascode.nsg13_lv_nmos[vds]
echo "margin xdut.xbias.xint2_stage2_cascode $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xbias.xint2_stage3_cascode.nsg13_lv_nmos[vds]
echo "margin xdut.xbias.xint2_stage3_cascode $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xbias.xint3_stage1_cascode.nsg13_lv_nmos[vds]
echo "margin xdut.xbias.xint3_stage1_cascode $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xbias.xint3_stage2_cascode.nsg13_lv_nmos[vds]
echo "margin xdut.xbias.xint3_stage2_cascode $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xbias.xint1_cmfb_cascode.nsg13_lv_nmos[vds]
echo "margin xdut.xbias.xint1_cmfb_cascode $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xbias.xint2_cmfb_cascode.nsg13_lv_nmos[vds]
echo "margin xdut.xbias.xint2_cmfb_cascode $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xbias.xint3_cmfb_cascode.nsg13_lv_nmos[vds]
echo "margin xdut.xbias.xint3_cmfb_cascode $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint1.xstage1.xdiode.nsg13_lv_pmos[vds]
echo "margin xdut.xint1.xstage1.xdiode $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint1.xstage1.xtail_a.nsg13_lv_pmos[vds]
echo "margin xdut.xint1.xstage1.xtail_a $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint1.xstage1.xtail_b.nsg13_lv_pmos[vds]
echo "margin xdut.xint1.xstage1.xtail_b $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint1.xstage1.xa_inp.nsg13_lv_pmos[vds]
echo "margin xdut.xint1.xstage1.xa_inp $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint1.xstage1.xa_inn.nsg13_lv_pmos[vds]
echo "margin xdut.xint1.xstage1.xa_inn $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint1.xstage1.xb_inp.nsg13_lv_pmos[vds]
echo "margin xdut.xint1.xstage1.xb_inp $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint1.xstage1.xb_inn.nsg13_lv_pmos[vds]
echo "margin xdut.xint1.xstage1.xb_inn $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint1.xstage2.xdiode.nsg13_lv_pmos[vds]
echo "margin xdut.xint1.xstage2.xdiode $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint1.xstage2.xtail_a.nsg13_lv_pmos[vds]
echo "margin xdut.xint1.xstage2.xtail_a $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint1.xstage2.xtail_b.nsg13_lv_pmos[vds]
echo "margin xdut.xint1.xstage2.xtail_b $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint1.xstage2.xa_inp.nsg13_lv_pmos[vds]
echo "margin xdut.xint1.xstage2.xa_inp $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint1.xstage2.xa_inn.nsg13_lv_pmos[vds]
echo "margin xdut.xint1.xstage2.xa_inn $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint1.xstage2.xb_inp.nsg13_lv_pmos[vds]
echo "margin xdut.xint1.xstage2.xb_inp $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint1.xstage2.xb_inn.nsg13_lv_pmos[vds]
echo "margin xdut.xint1.xstage2.xb_inn $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint1.xstage3.xdiode.nsg13_lv_pmos[vds]
echo "margin xdut.xint1.xstage3.xdiode $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint1.xstage3.xtail_a.nsg13_lv_pmos[vds]
echo "margin xdut.xint1.xstage3.xtail_a $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint1.xstage3.xtail_b.nsg13_lv_pmos[vds]
echo "margin xdut.xint1.xstage3.xtail_b $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint1.xstage3.xa_inp.nsg13_lv_pmos[vds]
echo "margin xdut.xint1.xstage3.xa_inp $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint1.xstage3.xa_inn.nsg13_lv_pmos[vds]
echo "margin xdut.xint1.xstage3.xa_inn $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint1.xstage3.xb_inp.nsg13_lv_pmos[vds]
echo "margin xdut.xint1.xstage3.xb_inp $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint1.xstage3.xb_inn.nsg13_lv_pmos[vds]
echo "margin xdut.xint1.xstage3.xb_inn $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint1.xload_p.nsg13_lv_nmos[vds]
echo "margin xdut.xint1.xload_p $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint1.xload_n.nsg13_lv_nmos[vds]
echo "margin xdut.xint1.xload_n $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint1.xcmfb.xdiode.nsg13_lv_pmos[vds]
echo "margin xdut.xint1.xcmfb.xdiode $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint1.xcmfb.xtail_p.nsg13_lv_pmos[vds]
echo "margin xdut.xint1.xcmfb.xtail_p $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint1.xcmfb.xtail_n.nsg13_lv_pmos[vds]
echo "margin xdut.xint1.xcmfb.xtail_n $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint1.xcmfb.xsense_p.nsg13_lv_pmos[vds]
echo "margin xdut.xint1.xcmfb.xsense_p $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint1.xcmfb.xref_p.nsg13_lv_pmos[vds]
echo "margin xdut.xint1.xcmfb.xref_p $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint1.xcmfb.xsense_n.nsg13_lv_pmos[vds]
echo "margin xdut.xint1.xcmfb.xsense_n $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint1.xcmfb.xref_n.nsg13_lv_pmos[vds]
echo "margin xdut.xint1.xcmfb.xref_n $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint1.xcmfb.xcontrol.nsg13_lv_nmos[vds]
echo "cmfb_diode xdut.xint1.xcmfb.xcontrol $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint1.xcmfb.xsense.nsg13_lv_nmos[vds]
echo "cmfb_diode xdut.xint1.xcmfb.xsense $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint2.xstage1.xdiode.nsg13_lv_pmos[vds]
echo "margin xdut.xint2.xstage1.xdiode $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint2.xstage1.xtail_a.nsg13_lv_pmos[vds]
echo "margin xdut.xint2.xstage1.xtail_a $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint2.xstage1.xtail_b.nsg13_lv_pmos[vds]
echo "margin xdut.xint2.xstage1.xtail_b $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint2.xstage1.xa_inp.nsg13_lv_pmos[vds]
echo "margin xdut.xint2.xstage1.xa_inp $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint2.xstage1.xa_inn.nsg13_lv_pmos[vds]
echo "margin xdut.xint2.xstage1.xa_inn $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint2.xstage1.xb_inp.nsg13_lv_pmos[vds]
echo "margin xdut.xint2.xstage1.xb_inp $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint2.xstage1.xb_inn.nsg13_lv_pmos[vds]
echo "margin xdut.xint2.xstage1.xb_inn $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint2.xstage2.xdiode.nsg13_lv_pmos[vds]
echo "margin xdut.xint2.xstage2.xdiode $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint2.xstage2.xtail_a.nsg13_lv_pmos[vds]
echo "margin xdut.xint2.xstage2.xtail_a $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint2.xstage2.xtail_b.nsg13_lv_pmos[vds]
echo "margin xdut.xint2.xstage2.xtail_b $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint2.xstage2.xa_inp.nsg13_lv_pmos[vds]
echo "margin xdut.xint2.xstage2.xa_inp $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint2.xstage2.xa_inn.nsg13_lv_pmos[vds]
echo "margin xdut.xint2.xstage2.xa_inn $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint2.xstage2.xb_inp.nsg13_lv_pmos[vds]
echo "margin xdut.xint2.xstage2.xb_inp $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint2.xstage2.xb_inn.nsg13_lv_pmos[vds]
echo "margin xdut.xint2.xstage2.xb_inn $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint2.xstage3.xdiode.nsg13_lv_pmos[vds]
echo "margin xdut.xint2.xstage3.xdiode $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint2.xstage3.xtail_a.nsg13_lv_pmos[vds]
echo "margin xdut.xint2.xstage3.xtail_a $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint2.xstage3.xtail_b.nsg13_lv_pmos[vds]
echo "margin xdut.xint2.xstage3.xtail_b $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint2.xstage3.xa_inp.nsg13_lv_pmos[vds]
echo "margin xdut.xint2.xstage3.xa_inp $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint2.xstage3.xa_inn.nsg13_lv_pmos[vds]
echo "margin xdut.xint2.xstage3.xa_inn $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint2.xstage3.xb_inp.nsg13_lv_pmos[vds]
echo "margin xdut.xint2.xstage3.xb_inp $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint2.xstage3.xb_inn.nsg13_lv_pmos[vds]
echo "margin xdut.xint2.xstage3.xb_inn $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint2.xload_p.nsg13_lv_nmos[vds]
echo "margin xdut.xint2.xload_p $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint2.xload_n.nsg13_lv_nmos[vds]
echo "margin xdut.xint2.xload_n $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint2.xcmfb.xdiode.nsg13_lv_pmos[vds]
echo "margin xdut.xint2.xcmfb.xdiode $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint2.xcmfb.xtail_p.nsg13_lv_pmos[vds]
echo "margin xdut.xint2.xcmfb.xtail_p $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint2.xcmfb.xtail_n.nsg13_lv_pmos[vds]
echo "margin xdut.xint2.xcmfb.xtail_n $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint2.xcmfb.xsense_p.nsg13_lv_pmos[vds]
echo "margin xdut.xint2.xcmfb.xsense_p $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint2.xcmfb.xref_p.nsg13_lv_pmos[vds]
echo "margin xdut.xint2.xcmfb.xref_p $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint2.xcmfb.xsense_n.nsg13_lv_pmos[vds]
echo "margin xdut.xint2.xcmfb.xsense_n $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint2.xcmfb.xref_n.nsg13_lv_pmos[vds]
echo "margin xdut.xint2.xcmfb.xref_n $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint2.xcmfb.xcontrol.nsg13_lv_nmos[vds]
echo "cmfb_diode xdut.xint2.xcmfb.xcontrol $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint2.xcmfb.xsense.nsg13_lv_nmos[vds]
echo "cmfb_diode xdut.xint2.xcmfb.xsense $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint3.xstage1.xdiode.nsg13_lv_pmos[vds]
echo "margin xdut.xint3.xstage1.xdiode $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint3.xstage1.xtail_a.nsg13_lv_pmos[vds]
echo "margin xdut.xint3.xstage1.xtail_a $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint3.xstage1.xtail_b.nsg13_lv_pmos[vds]
echo "margin xdut.xint3.xstage1.xtail_b $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint3.xstage1.xa_inp.nsg13_lv_pmos[vds]
echo "margin xdut.xint3.xstage1.xa_inp $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint3.xstage1.xa_inn.nsg13_lv_pmos[vds]
echo "margin xdut.xint3.xstage1.xa_inn $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint3.xstage1.xb_inp.nsg13_lv_pmos[vds]
echo "margin xdut.xint3.xstage1.xb_inp $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint3.xstage1.xb_inn.nsg13_lv_pmos[vds]
echo "margin xdut.xint3.xstage1.xb_inn $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint3.xstage2.xdiode.nsg13_lv_pmos[vds]
echo "margin xdut.xint3.xstage2.xdiode $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint3.xstage2.xtail_a.nsg13_lv_pmos[vds]
echo "margin xdut.xint3.xstage2.xtail_a $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint3.xstage2.xtail_b.nsg13_lv_pmos[vds]
echo "margin xdut.xint3.xstage2.xtail_b $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint3.xstage2.xa_inp.nsg13_lv_pmos[vds]
echo "margin xdut.xint3.xstage2.xa_inp $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint3.xstage2.xa_inn.nsg13_lv_pmos[vds]
echo "margin xdut.xint3.xstage2.xa_inn $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint3.xstage2.xb_inp.nsg13_lv_pmos[vds]
echo "margin xdut.xint3.xstage2.xb_inp $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint3.xstage2.xb_inn.nsg13_lv_pmos[vds]
echo "margin xdut.xint3.xstage2.xb_inn $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint3.xload_p.nsg13_lv_nmos[vds]
echo "margin xdut.xint3.xload_p $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint3.xload_n.nsg13_lv_nmos[vds]
echo "margin xdut.xint3.xload_n $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint3.xcmfb.xdiode.nsg13_lv_pmos[vds]
echo "margin xdut.xint3.xcmfb.xdiode $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint3.xcmfb.xtail_p.nsg13_lv_pmos[vds]
echo "margin xdut.xint3.xcmfb.xtail_p $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint3.xcmfb.xtail_n.nsg13_lv_pmos[vds]
echo "margin xdut.xint3.xcmfb.xtail_n $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint3.xcmfb.xsense_p.nsg13_lv_pmos[vds]
echo "margin xdut.xint3.xcmfb.xsense_p $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint3.xcmfb.xref_p.nsg13_lv_pmos[vds]
echo "margin xdut.xint3.xcmfb.xref_p $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint3.xcmfb.xsense_n.nsg13_lv_pmos[vds]
echo "margin xdut.xint3.xcmfb.xsense_n $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint3.xcmfb.xref_n.nsg13_lv_pmos[vds]
echo "margin xdut.xint3.xcmfb.xref_n $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint3.xcmfb.xcontrol.nsg13_lv_nmos[vds]
echo "cmfb_diode xdut.xint3.xcmfb.xcontrol $&vds" >> headroom.txt
unlet vds
let vds = @n.xdut.xint3.xcmfb.xsense.nsg13_lv_nmos[vds]
echo "cmfb_diode xdut.xint3.xcmfb.xsense $&vds" >> headroom.txt
unlet vds

* END OF RECORD
* The post script takes a missing end line or an early stop as a failed run.
let stop = time[last]
echo "end $&stop" >> headroom.txt
.endc
.end
