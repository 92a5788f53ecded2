bias block bench

* SUPPLIES
* Every supply ramps in 100 us, so the transient below is the start-up. The operating
* points take the DC values.
Vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})
Vload load_supply 0 dc {vdd} pwl(0 0 100u {vdd})
Vreference reference_supply 0 dc {vdd} pwl(0 0 100u {vdd})

* PTAT REFERENCE
* 2 nA at 27 C, a 10% step at 16 ms, and a 30 mV compliance below its own supply
Breference reference_supply reference_out
+ I = 2n*(temper+273.15)/300.15*(1+0.1*u(time-16m))*(1-exp(-max(v(reference_supply)-v(reference_out),0)/30m))
Vreference_meter reference_out iref 0
Btemperature temperature 0 V = temper

* CODE
* Code 8, then code 9 at 10 ms. The operating points alter the DC values.
Vcode0 code0 0 dc 0 pwl(0 0 10m 0 10.01m {vdd})
Vcode1 code1 0 dc 0 pwl(0 0 100u 0)
Vcode2 code2 0 dc 0 pwl(0 0 100u 0)
Vcode3 code3 0 dc {vdd} pwl(0 0 100u {vdd})

Xbias vdd 0 iref code0 code1 code2 code3 int1_stage1 int1_stage2 int1_stage3 int2_stage1 int2_stage2 int2_stage3
+ int3_stage1 int3_stage2 int1_cmfb int2_cmfb int3_cmfb bias

* STAGE DIODES
* One diode-connected PMOS per leg, on a supply of its own so that the block's own
* supply current can be read apart from the legs
Vmeter_int1_stage1 load_supply load_int1_stage1 0
Xload_int1_stage1 int1_stage1 int1_stage1 load_int1_stage1 load_int1_stage1 sg13_lv_pmos w=0.15u l=20u
Vmeter_int1_stage2 load_supply load_int1_stage2 0
Xload_int1_stage2 int1_stage2 int1_stage2 load_int1_stage2 load_int1_stage2 sg13_lv_pmos w=0.15u l=20u
Vmeter_int1_stage3 load_supply load_int1_stage3 0
Xload_int1_stage3 int1_stage3 int1_stage3 load_int1_stage3 load_int1_stage3 sg13_lv_pmos w=0.15u l=20u
Vmeter_int2_stage1 load_supply load_int2_stage1 0
Xload_int2_stage1 int2_stage1 int2_stage1 load_int2_stage1 load_int2_stage1 sg13_lv_pmos w=0.15u l=20u
Vmeter_int2_stage2 load_supply load_int2_stage2 0
Xload_int2_stage2 int2_stage2 int2_stage2 load_int2_stage2 load_int2_stage2 sg13_lv_pmos w=0.15u l=20u
Vmeter_int2_stage3 load_supply load_int2_stage3 0
Xload_int2_stage3 int2_stage3 int2_stage3 load_int2_stage3 load_int2_stage3 sg13_lv_pmos w=0.15u l=20u
Vmeter_int3_stage1 load_supply load_int3_stage1 0
Xload_int3_stage1 int3_stage1 int3_stage1 load_int3_stage1 load_int3_stage1 sg13_lv_pmos w=0.15u l=20u
Vmeter_int3_stage2 load_supply load_int3_stage2 0
Xload_int3_stage2 int3_stage2 int3_stage2 load_int3_stage2 load_int3_stage2 sg13_lv_pmos w=0.15u l=20u
Vmeter_int1_cmfb load_supply load_int1_cmfb 0
Xload_int1_cmfb int1_cmfb int1_cmfb load_int1_cmfb load_int1_cmfb sg13_lv_pmos w=0.15u l=20u
Vmeter_int2_cmfb load_supply load_int2_cmfb 0
Xload_int2_cmfb int2_cmfb int2_cmfb load_int2_cmfb load_int2_cmfb sg13_lv_pmos w=0.15u l=20u
Vmeter_int3_cmfb load_supply load_int3_cmfb 0
Xload_int3_cmfb int3_cmfb int3_cmfb load_int3_cmfb load_int3_cmfb sg13_lv_pmos w=0.15u l=20u

.control
set legs = ( int1_stage1 int1_stage2 int1_stage3 int2_stage1 int2_stage2 int2_stage3 int3_stage1 int3_stage2 int1_cmfb int2_cmfb int3_cmfb )
let supply_value = @vdd[dc]
let master_fingers = 71
let fingers_int1_stage1 = 85
let fingers_int1_stage2 = 6
let fingers_int1_stage3 = 85
let fingers_int2_stage1 = 13
let fingers_int2_stage2 = 19
let fingers_int2_stage3 = 32
let fingers_int3_stage1 = 20
let fingers_int3_stage2 = 20
let fingers_int1_cmfb = 44
let fingers_int2_cmfb = 16
let fingers_int3_cmfb = 10
set worst_margin = 1
set worst_device = none
set worst_code = none

* CODE SWEEP
* Master current and headroom at codes 0, 8 and 15
foreach code 0 8 15
  if $code = 0
    alter vcode0 dc = 0
    alter vcode1 dc = 0
    alter vcode2 dc = 0
    alter vcode3 dc = 0
  end
  if $code = 8
    alter vcode0 dc = 0
    alter vcode1 dc = 0
    alter vcode2 dc = 0
    alter vcode3 dc = $&supply_value
  end
  if $code = 15
    alter vcode0 dc = $&supply_value
    alter vcode1 dc = $&supply_value
    alter vcode2 dc = $&supply_value
    alter vcode3 dc = $&supply_value
  end
  op
  let supply = v(vdd)
  let reference = i(vreference_meter)
  let master = @n.xbias.xmaster.nsg13_lv_nmos[ide]
  let unit = reference/30
  let ideal = (22 + $code)/30
  let master_na = master*1e9
  let dac_error = (master/reference/ideal - 1)*100
  echo "master_code{$code}_na = $&master_na"
  echo "dac_code{$code}_error_pct = $&dac_error"

* Off-switch leakage: into the steering drains at code 0, out of the dump sources at code 15
  if $code = 0
    let off = @n.xbias.xbit0_steer.nsg13_lv_nmos[ide] + @n.xbias.xbit1_steer.nsg13_lv_nmos[ide] + @n.xbias.xbit2_steer.nsg13_lv_nmos[ide] + @n.xbias.xbit3_steer.nsg13_lv_nmos[ide]
    let leak = abs(off)/unit*100
    echo "dac_off_leak_code0_pct = $&leak"
  end
  if $code = 15
    let off = @n.xbias.xbit0_dump.nsg13_lv_nmos[ise] + @n.xbias.xbit1_dump.nsg13_lv_nmos[ise] + @n.xbias.xbit2_dump.nsg13_lv_nmos[ise] + @n.xbias.xbit3_dump.nsg13_lv_nmos[ise]
    let leak = abs(off)/unit*100
    echo "dac_off_leak_code15_pct = $&leak"
  end

* LEGS
  if $code = 8
    let supply_current = -i(vdd)*1e9
    echo "supply_na = $&supply_current"
    let iref_pin = v(iref)
    echo "iref_pin_v = $&iref_pin"
    set master_at_code8 = $&master
    let worst_leg = 0
    foreach leg $legs
      let leg_current = i(vmeter_{$leg})
      let leg_na = leg_current*1e9
      let ratio_error = (leg_current/master/(fingers_{$leg}/master_fingers) - 1)*100
      if abs(ratio_error) gt worst_leg
        let worst_leg = abs(ratio_error)
      end
      echo "{$leg}_na = $&leg_na"
      echo "{$leg}_error_pct = $&ratio_error"
    end
    echo "leg_error_max_pct = $&worst_leg"
  end

* HEADROOM
* Vds minus 4 UT + 50 mV of every device whose current matters. Switches and
* inverters are left out: they sit in triode by design.
  let kelvin = v(temperature) + 273.15
  let need = 4*8.617333e-5*kelvin + 0.05
  let margin_reference = v(iref) - v(xbias.ref_rail) - need
  let margin_reference_follower = v(vdd) - v(xbias.ref_gate) - need
  let margin_reference_sink = v(xbias.ref_gate) - need
  let margin_reference_lift = v(xbias.ref_rail) - need
  let margin_fixed_units = v(xbias.dac_out) - v(xbias.ref_rail) - need
  let margin_bit0_unit = v(xbias.bit0_drain) - v(xbias.ref_rail) - need
  let margin_bit1_unit = v(xbias.bit1_drain) - v(xbias.ref_rail) - need
  let margin_bit2_unit = v(xbias.bit2_drain) - v(xbias.ref_rail) - need
  let margin_bit3_unit = v(xbias.bit3_drain) - v(xbias.ref_rail) - need
  let margin_turn_diode = v(vdd) - v(xbias.dac_out) - need
  let margin_turn_mirror = v(vdd) - v(xbias.master_drain) - need
  let margin_master = v(xbias.master_drain) - v(xbias.master_rail) - need
  let margin_master_follower = v(vdd) - v(xbias.master_gate) - need
  let margin_master_sink = v(xbias.master_gate) - need
  let margin_master_lift = v(xbias.master_rail) - need
  foreach leg $legs
    let margin_{$leg} = v({$leg}) - v(xbias.master_rail) - need
  end
  foreach device reference reference_follower reference_sink reference_lift fixed_units bit0_unit bit1_unit bit2_unit bit3_unit turn_diode turn_mirror master master_follower master_sink master_lift $legs
    let this_margin = margin_$device
    if this_margin lt $worst_margin
      set worst_margin = $&this_margin
      set worst_device = $device
      set worst_code = $code
    end
  end
end
let margin_mv = $worst_margin*1000
echo "margin_mv = $&margin_mv"
echo "worst headroom: $worst_device at code $worst_code"

* START-UP AND STEPS
* Supply ramp at 0, code 8 to 9 at 10 ms, Iref +10% at 16 ms
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = $&supply_value
save @n.xbias.xmaster.nsg13_lv_nmos[ide] vdd#branch
tran 5u 22m 0 5u
let master = @n.xbias.xmaster.nsg13_lv_nmos[ide]
meas tran settled find master at=9.9m
meas tran before_code find master at=9.99m
meas tran after_code find master at=15.99m
meas tran peak_code max master from=10m to=15.99m
meas tran after_reference find master at=21.99m
meas tran peak_reference max master from=16m to=21.99m
meas tran supply_average avg i(vdd) from=8m to=9.9m
let startup_error = (settled/$master_at_code8 - 1)*100
let outside = abs(master - settled) gt 0.01*settled
let before_step = time lt 10e-3
let startup_ms = vecmax(time*outside*before_step)*1000
let code_overshoot = (peak_code - after_code)/(after_code - before_code)*100
let reference_overshoot = (peak_reference - after_reference)/(after_reference - after_code)*100
let power = -supply_average*supply_value*1e9
echo "startup_ms = $&startup_ms"
echo "startup_error_pct = $&startup_error"
echo "code_step_overshoot_pct = $&code_overshoot"
echo "iref_step_overshoot_pct = $&reference_overshoot"
echo "power_nw = $&power"
.endc
.end
