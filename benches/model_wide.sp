icefall-step model response from 0.1 Hz to 10 kHz
* The model deck from a decade lower. The records bench writes icefall_step.osdi
* and model_parameters.spice at one code into the run's folder.
.include model_parameters.spice
vvss vss 0 0
vvdd vdd vss {vdd}
vdrive drive vss dc 0 ac 1
.include benches/surroundings.spice
ndut inp inn outp outn vcm vss icefall_step_model

* REFERENCE PIN
* As in the model deck, a resistor takes the bank's place.
riref_input iref vss 100meg

.control
pre_osdi icefall_step.osdi
ac dec 40 0.1 10k
wrdata model_wide.dat vdb(outp,outn)
.endc
.end
