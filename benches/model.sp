icefall-step model response at the nominal code
* The Verilog-A model in place of the filter, in the testbench's surroundings. The
* model bench compiles icefall_step.osdi and writes its parameters into
* model_parameters.spice beside this deck.
.include model_parameters.spice
vvss vss 0 0
vvdd vdd vss {vdd}
vdrive drive vss dc 0 ac 1
.include benches/surroundings.spice
ndut inp inn outp outn vcm vss icefall_step_model

* REFERENCE PIN
* The model has no bias bank, so the reference current would find no path to vss
* and leave the operating point singular. A resistor takes the bank's place.
riref_input iref vss 100meg

.control
pre_osdi icefall_step.osdi
ac dec 40 1 10k
wrdata model_response.dat vdb(outp,outn)
.endc
.end
