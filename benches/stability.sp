icefall-step loop gain of the CMFB loops and the bias rail servos
* The filter is the top level of every other bench with its five loop joins brought
* out, so its wire loads and its drawn integrators are the same. Each loop is opened
* in turn by Middlebrook's double injection at its join, which keeps the loading of
* the driven line. Each rail servo is opened between its drive diode and its rail
* sink's gate, at codes 0, 8 and 15, because the rails' currents follow the code.
.include spice/integrator.spice
.include spice/icefall_step.spice
xdut vdd vss inp inn outp outn vcm iref code0 code1 code2 code3
+ int1_driver int1_line int2_driver int2_line int3_driver int3_line
+ ref_driver ref_line master_driver master_line icefall_step_open
vvss vss 0 0
vvdd vdd vss {vdd}
vdrive drive vss dc 0
.include benches/surroundings.spice

* INJECTION POINTS
vinject_int1 int1_line int1_driver dc 0 ac 0
vinject_int2 int2_line int2_driver dc 0 ac 0
vinject_int3 int3_line int3_driver dc 0 ac 0
vinject_ref ref_line ref_driver dc 0 ac 0
vinject_master master_line master_driver dc 0 ac 0
iinject_int1 vss int1_driver dc 0 ac 0
iinject_int2 vss int2_driver dc 0 ac 0
iinject_int3 vss int3_driver dc 0 ac 0
iinject_ref vss ref_driver dc 0 ac 0
iinject_master vss master_driver dc 0 ac 0

.control
foreach code 8 0 15
  let b0 = $code - 2 * floor($code / 2)
  let b1 = floor($code / 2) - 2 * floor($code / 4)
  let b2 = floor($code / 4) - 2 * floor($code / 8)
  let b3 = floor($code / 8)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  reset

  * the CMFB loops at the nominal code only
  if $code = 8
    set loops = ( int1 int2 int3 ref master )
  else
    set loops = ( ref master )
  end

  foreach loop $loops
    * voltage injection
    alter vinject_{$loop} acmag = 1
    ac dec 20 0.1 100k
    let voltage_ratio = -v({$loop}_driver) / v({$loop}_line)
    set voltage_plot = $curplot
    alter vinject_{$loop} acmag = 0

    * current injection
    alter iinject_{$loop} acmag = 1
    ac dec 20 0.1 100k
    let into_line = -i(vinject_{$loop})
    let current_ratio = (1 - into_line) / into_line
    alter iinject_{$loop} acmag = 0

    let a = {$voltage_plot}.voltage_ratio
    let loop_gain = (a * current_ratio - 1) / (a + current_ratio + 2)
    wrdata stability_{$loop}_code{$code}.dat loop_gain
  end
end
.endc
.end
