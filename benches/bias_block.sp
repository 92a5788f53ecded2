bias block bench

* SUPPLIES
* The operating points come from a transient, which reads each source's waveform, so
* every source is a flat PWL until the start-up transient gives it its steps.
Vdd vdd 0 pwl(0 {vdd} 1 {vdd})
Vload load_supply 0 pwl(0 {vdd} 1 {vdd})
Vreference reference_supply 0 pwl(0 {vdd} 1 {vdd})
Vvcm vcm 0 pwl(0 0.55 1 0.55)

* PTAT REFERENCE
* 2 nA at 27 C, a 10% step at 90 ms, a 30 mV compliance below its own supply, and
* 100 fF of pin wiring
Breference reference_supply reference_out
+ I = 2n*(temper+273.15)/300.15*(1+0.1*u(time-90m))*(1-exp(-max(v(reference_supply)-v(reference_out),0)/30m))
Vreference_meter reference_out iref 0
Creference_pin reference_out 0 100f
Btemperature temperature 0 V = temper

* CODE
Vcode0 code0 0 pwl(0 0 1 0)
Vcode1 code1 0 pwl(0 0 1 0)
Vcode2 code2 0 pwl(0 0 1 0)
Vcode3 code3 0 pwl(0 {vdd} 1 {vdd})

Xbias vdd 0 iref vcm code0 code1 code2 code3 int1_stage1 int1_stage2 int1_stage3 int2_stage1 int2_stage2
+ int2_stage3 int3_stage1 int3_stage2 int1_cmfb int2_cmfb int3_cmfb ref_drive ref_drive master_drive master_drive
+ bias

* STAGE DIODES
* Each leg drives the PMOS diode of its block, on a supply of its own so that the
* block's own supply current can be read apart from the legs
Vmeter_int1_stage1 load_supply load_int1_stage1 0
Xload_int1_stage1 int1_stage1 int1_stage1 load_int1_stage1 load_int1_stage1 sg13_lv_pmos w=1.2u l=100u
Vmeter_int1_stage2 load_supply load_int1_stage2 0
Xload_int1_stage2 int1_stage2 int1_stage2 load_int1_stage2 load_int1_stage2 sg13_lv_pmos w=1.2u l=100u
Vmeter_int1_stage3 load_supply load_int1_stage3 0
Xload_int1_stage3 int1_stage3 int1_stage3 load_int1_stage3 load_int1_stage3 sg13_lv_pmos w=1.2u l=100u
Vmeter_int2_stage1 load_supply load_int2_stage1 0
Xload_int2_stage1 int2_stage1 int2_stage1 load_int2_stage1 load_int2_stage1 sg13_lv_pmos w=1.2u l=100u
Vmeter_int2_stage2 load_supply load_int2_stage2 0
Xload_int2_stage2 int2_stage2 int2_stage2 load_int2_stage2 load_int2_stage2 sg13_lv_pmos w=1.2u l=100u
Vmeter_int2_stage3 load_supply load_int2_stage3 0
Xload_int2_stage3 int2_stage3 int2_stage3 load_int2_stage3 load_int2_stage3 sg13_lv_pmos w=1.2u l=100u
Vmeter_int3_stage1 load_supply load_int3_stage1 0
Xload_int3_stage1 int3_stage1 int3_stage1 load_int3_stage1 load_int3_stage1 sg13_lv_pmos w=1.2u l=100u
Vmeter_int3_stage2 load_supply load_int3_stage2 0
Xload_int3_stage2 int3_stage2 int3_stage2 load_int3_stage2 load_int3_stage2 sg13_lv_pmos w=1.2u l=100u
Vmeter_int1_cmfb load_supply load_int1_cmfb 0
Xload_int1_cmfb int1_cmfb int1_cmfb load_int1_cmfb load_int1_cmfb sg13_lv_pmos w=0.15u l=30u
Vmeter_int2_cmfb load_supply load_int2_cmfb 0
Xload_int2_cmfb int2_cmfb int2_cmfb load_int2_cmfb load_int2_cmfb sg13_lv_pmos w=0.15u l=30u
Vmeter_int3_cmfb load_supply load_int3_cmfb 0
Xload_int3_cmfb int3_cmfb int3_cmfb load_int3_cmfb load_int3_cmfb sg13_lv_pmos w=0.15u l=30u

.control
* The servos have a second, dead operating point at slow_cold, so the operating
* point comes from a 20 ms transient from zero.
optran 0 0 0 10u 20m 0
set legs = ( int1_stage1 int1_stage2 int1_stage3 int2_stage1 int2_stage2 int2_stage3 int3_stage1 int3_stage2 int1_cmfb int2_cmfb int3_cmfb )
let master_fingers = 96
let fingers_int1_stage1 = 138
let fingers_int1_stage2 = 9
let fingers_int1_stage3 = 138
let fingers_int2_stage1 = 22
let fingers_int2_stage2 = 28
let fingers_int2_stage3 = 47
let fingers_int3_stage1 = 24
let fingers_int3_stage2 = 24
let fingers_int1_cmfb = 71
let fingers_int2_cmfb = 24
let fingers_int3_cmfb = 12

* CODE SWEEP
* Master current at codes 0, 8 and 15
op
let supply_now = v(vdd)
set supply = "$&supply_now"

foreach code 0 8 15
  let low = 0*vector(4)
  let low[2] = 1
  let high = low
  let high[1] = $supply
  let high[3] = $supply
  if $code = 0
    alter @vcode0[pwl] = low
    alter @vcode1[pwl] = low
    alter @vcode2[pwl] = low
    alter @vcode3[pwl] = low
  end
  if $code = 8
    alter @vcode0[pwl] = low
    alter @vcode1[pwl] = low
    alter @vcode2[pwl] = low
    alter @vcode3[pwl] = high
  end
  if $code = 15
    alter @vcode0[pwl] = high
    alter @vcode1[pwl] = high
    alter @vcode2[pwl] = high
    alter @vcode3[pwl] = high
  end
  op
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
end

* START-UP AND STEPS
* Supply ramp at 0, code 8 to 9 at 60 ms, Iref +10% at 90 ms
let ramp = 0*vector(4)
let ramp[0] = 0
let ramp[1] = 0
let ramp[2] = 100e-6
let ramp[3] = $supply
alter @vdd[pwl] = ramp
alter @vload[pwl] = ramp
alter @vreference[pwl] = ramp
alter @vcode3[pwl] = ramp
let step = 0*vector(4)
let step[0] = 60e-3
let step[1] = 0
let step[2] = 60.01e-3
let step[3] = $supply
let low = 0*vector(4)
let low[2] = 1
alter @vcode0[pwl] = step
alter @vcode1[pwl] = low
alter @vcode2[pwl] = low
save @n.xbias.xmaster.nsg13_lv_nmos[ide] vdd#branch
tran 10u 120m 0 10u uic
let master = @n.xbias.xmaster.nsg13_lv_nmos[ide]
meas tran settled find master at=59.9m
meas tran before_code find master at=59.99m
meas tran after_code find master at=89.99m
meas tran peak_code max master from=60m to=89.99m
meas tran after_reference find master at=119.99m
meas tran peak_reference max master from=90m to=119.99m
meas tran supply_average avg i(vdd) from=50m to=59.9m
let startup_error = (settled/$master_at_code8 - 1)*100
let outside = abs(master - settled) gt 0.01*settled
let before_step = time lt 60e-3
let startup_ms = vecmax(time*outside*before_step)*1000
let code_overshoot = (peak_code - after_code)/(after_code - before_code)*100
let reference_overshoot = (peak_reference - after_reference)/(after_reference - after_code)*100
let power = -supply_average*$supply*1e9
echo "startup_ms = $&startup_ms"
echo "startup_error_pct = $&startup_error"
echo "code_step_overshoot_pct = $&code_overshoot"
echo "iref_step_overshoot_pct = $&reference_overshoot"
echo "power_nw = $&power"
.endc
.end
