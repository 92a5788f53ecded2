icefall-step model distortion at 30 Hz against amplitude
* The Verilog-A model in the testbench's surroundings, as in the model deck, driven
* by a 30 Hz sine at each amplitude of the sweep. The records bench writes the sweep
* line, icefall_step.osdi and model_parameters.spice into the run's folder.
.include model_parameters.spice
.param vin_peak=0.06
vvss vss 0 0
vvdd vdd vss {vdd}
vdrive drive vss dc 0 sin(0 {vin_peak} 30)
.include benches/surroundings.spice
ndut inp inn outp outn vcm vss icefall_step_model

* REFERENCE PIN
* As in the model deck, a resistor takes the bank's place.
riref_input iref vss 100meg

.control
pre_osdi icefall_step.osdi
* Seven periods at each amplitude, as in the transistor THD bench
foreach millivolts 60 100
  alterparam vin_peak = {$millivolts}m
  reset
  tran 20u 233.4m 0 50u
  set file = thd_{$millivolts}mv.dat
  wrdata $file v(outp,outn)
end
.endc
.end
