VENV := build/venv
PYTHON := $(VENV)/bin/python
TOOLS := PATH=$(abspath $(VENV))/bin:$$PATH
CONFIG := signoff/icefall_step.toml
SIM := build/signoff/icefall_step.sim
GDS := build/gds/integrator.gds

.PHONY: all response plots design test signoff pending clean

all: response

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# MAIN JOB
# The filter at typical, its figures and its response plot
response: $(VENV)/ready $(GDS)
	$(TOOLS) signoff sim $(CONFIG) response --corner typical
	$(PYTHON) -m icefall.plot response $(SIM).response/spec/response/typical build/response.png

# The committed response plot is the main job's plot
plots: response
	cp build/response.png doc/response.png

# DESIGN
design: $(VENV)/ready
	$(PYTHON) -m icefall.design

# LAYOUT
# The integrator's GDS from the kit's PCells, and its picture for the docs
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: gds rules layout_png

# Every bench runs the extracted integrator, so each target that simulates needs the GDS.
# The gds target draws it again whatever its age, as the layout fault needs.
$(GDS): layout/integrator.py
	$(KLAYOUT) -r layout/integrator.py

gds:
	$(KLAYOUT) -r layout/integrator.py

# Our own measure of LU.b and the wide-metal spacing rules
rules: $(VENV)/ready gds
	$(PYTHON) layout/rules.py build/gds/integrator.gds

layout_png: gds
	$(KLAYOUT) -r layout/picture.py

# MODEL
# The Verilog-A model compiled for ngspice's OSDI interface
.PHONY: model

model: build/model/icefall_step.osdi

build/model/icefall_step.osdi: model/icefall_step.va
	mkdir -p build/model
	openvaf $< -o $@

# TESTS
test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
signoff: $(VENV)/ready $(GDS)
	$(TOOLS) signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build

# CROSSINGS AND MISMATCH
# Runs outside sign-off, each of which writes its own section of doc/crossings.rst
CROSSINGS_CONFIG := crossings/icefall_step_crossings.toml
CROSSINGS := fast_hot_low_supply slow_cold_high_supply fast_hot_slow_passives slow_cold_fast_passives
SHORT_BENCHES := trim response headroom stability startup
MAIN_CORNERS := typical,slow_cold,fast_hot
SAMPLES := 100
JOBS := 2
MISMATCH_BENCHES := psrr tune
STAMP = { echo "date = $$(date -u '+%Y-%m-%d %H:%M UTC')"; echo "signoff = $$(signoff --version)"; \
	echo "commit = $$(git describe --always --dirty)"; }

.PHONY: crossings mismatch

# One run at a time, each in its own folder, with its log and exit status beside it
crossings: $(VENV)/ready $(GDS)
	rm -rf build/crossings
	mkdir -p build/crossings
	$(STAMP) > build/crossings/stamp
	for corner in $(CROSSINGS); do \
	  for bench in $(SHORT_BENCHES); do \
	    echo "$$bench at $$corner"; \
	    $(TOOLS) signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner -j 1 \
	      --out build/crossings/$$corner.$$bench > build/crossings/$$corner.$$bench.log 2>&1; \
	    echo $$? > build/crossings/$$corner.$$bench.exit; \
	  done; \
	done
	$(PYTHON) -m icefall.crossings crossings build/crossings

# A missed row also ends signoff sim with exit status 1, so the generator reads the samples
mismatch: $(VENV)/ready $(GDS)
	rm -rf build/mismatch
	mkdir -p build/mismatch
	$(STAMP) > build/mismatch/stamp
	$(TOOLS) signoff sim $(CONFIG) $(MISMATCH_BENCHES) --corner $(MAIN_CORNERS) --samples $(SAMPLES) -j $(JOBS) \
	  --out build/mismatch/runs > build/mismatch/sim.log 2>&1; echo $$? > build/mismatch/exit
	$(PYTHON) -m icefall.crossings mismatch build/mismatch --samples $(SAMPLES) --benches "$(MISMATCH_BENCHES)"

# PINS
# The pins benches at the sign-off corners, outside CI. The figures go into the README's
# pin table and the datasheet, each with the run's stamp.
PINS_CONFIG := crossings/icefall_step_pins.toml
PINS_BENCHES := pins_rest pins_swing pins_input_cm pins_vcm pins_code_step

.PHONY: pins

pins: $(VENV)/ready $(GDS)
	rm -rf build/pins
	$(TOOLS) signoff sim $(PINS_CONFIG) $(PINS_BENCHES) --corner $(MAIN_CORNERS) -j $(JOBS) \
	  --out build/pins > build/pins.log 2>&1; echo $$? > build/pins.exit
	mv build/pins.log build/pins/sim.log
	mv build/pins.exit build/pins/exit
	$(STAMP) > build/pins/stamp
	cat build/pins/stamp
	$(PYTHON) -m icefall.pins summary build/pins > build/pins/summary.txt; status=$$?; \
	  cat build/pins/summary.txt; test $$status = 0 && test "$$(cat build/pins/exit)" = 0

# EXAMPLE
# The plain ngspice example deck at typical, with the kit's own start-up file
.PHONY: example

example:
	rm -rf build/example
	mkdir -p build/example
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/example/
	cd build/example && PDK=ihp-sg13g2 ngspice -b ../../examples/filter.sp > filter.log 2>&1
	grep -E "^(gain_1hz_db|fc_hz) " build/example/filter.log

# DATASHEET PLOTS
# The trimmed response and the input noise density at the three corners, from the trim
# and noise benches of the filter's configuration, without the trim's mismatch samples
.PHONY: datasheet_plots

datasheet_plots: $(VENV)/ready $(GDS)
	rm -rf build/plots
	$(TOOLS) signoff sim $(CONFIG) trim noise --corner $(MAIN_CORNERS) --samples 0 -j $(JOBS) --out build/plots
	$(STAMP) > build/plots/stamp
	cat build/plots/stamp
	$(PYTHON) -m icefall.plot trimmed build/plots doc/response_corners.png
	$(PYTHON) -m icefall.plot noise build/plots doc/noise_corners.png

# RECORDS
# Long records outside CI, on the Verilog-A model but for the trim over mismatch. Each
# target writes its own section of doc/records.rst, and the model's their plots in doc/,
# from runs kept under build/records.
RECORDS_CONFIG := crossings/icefall_step_records.toml
RECORDS := build/records
RECORD := $(PYTHON) -m icefall.records_doc

.PHONY: thd_sweep code_sweep wide_response trim_record

# A missed row also ends signoff sim with exit status 1, so each run keeps its status
# for the generator, which reads the figures of every run
thd_sweep: $(VENV)/ready $(GDS)
	rm -rf $(RECORDS)/thd
	mkdir -p $(RECORDS)/thd
	$(STAMP) > $(RECORDS)/thd/stamp
	$(TOOLS) signoff sim $(RECORDS_CONFIG) model_thd --corner $(MAIN_CORNERS) -j $(JOBS) \
	  --out $(RECORDS)/thd/model > $(RECORDS)/thd/model.log 2>&1; echo $$? > $(RECORDS)/thd/model.exit
	$(TOOLS) signoff sim $(CONFIG) thd --corner $(MAIN_CORNERS) --at vin_peak=0.06,0.1 -j $(JOBS) \
	  --out $(RECORDS)/thd/transistors > $(RECORDS)/thd/transistors.log 2>&1; echo $$? > $(RECORDS)/thd/transistors.exit
	$(RECORD) thd_sweep $(RECORDS)/thd

# The tune bench also has a mismatch row, whose samples --samples 0 leaves out
code_sweep: $(VENV)/ready $(GDS)
	rm -rf $(RECORDS)/codes
	mkdir -p $(RECORDS)/codes
	$(STAMP) > $(RECORDS)/codes/stamp
	$(TOOLS) signoff sim $(RECORDS_CONFIG) model_codes --corner $(MAIN_CORNERS) -j $(JOBS) \
	  --out $(RECORDS)/codes/model > $(RECORDS)/codes/model.log 2>&1; echo $$? > $(RECORDS)/codes/model.exit
	$(TOOLS) signoff sim $(CONFIG) trim tune --corner $(MAIN_CORNERS) --samples 0 -j $(JOBS) \
	  --out $(RECORDS)/codes/transistors > $(RECORDS)/codes/transistors.log 2>&1; echo $$? > $(RECORDS)/codes/transistors.exit
	$(RECORD) code_sweep $(RECORDS)/codes

# The model runs at the code that the trim bench chose, so the trim runs first. The
# trim bench also has a mismatch row, whose samples --samples 0 leaves out.
wide_response: $(VENV)/ready $(GDS)
	rm -rf $(RECORDS)/wide
	mkdir -p $(RECORDS)/wide
	$(STAMP) > $(RECORDS)/wide/stamp
	$(TOOLS) signoff sim $(CONFIG) trim --corner typical --samples 0 -j 1 \
	  --out $(RECORDS)/wide/transistors > $(RECORDS)/wide/trim.log 2>&1; echo $$? > $(RECORDS)/wide/trim.exit
	$(RECORD) trim_code $(RECORDS)/wide > $(RECORDS)/wide/code
	$(TOOLS) signoff sim $(RECORDS_CONFIG) model_wide --corner typical --at code=$$(cat $(RECORDS)/wide/code) -j 1 \
	  --out $(RECORDS)/wide/model > $(RECORDS)/wide/model.log 2>&1; echo $$? > $(RECORDS)/wide/model.exit
	$(RECORD) wide_response $(RECORDS)/wide

# The trim bench on the transistors over 30 mismatch samples, with no plot. A missed row or
# a failed die also ends signoff sim with exit status 1, and the generator reads each die's log.
trim_record: $(VENV)/ready $(GDS)
	rm -rf $(RECORDS)/trim
	mkdir -p $(RECORDS)/trim
	$(STAMP) > $(RECORDS)/trim/stamp
	$(TOOLS) signoff sim $(CONFIG) trim --corner $(MAIN_CORNERS) --samples 30 -j $(JOBS) \
	  --out $(RECORDS)/trim/runs > $(RECORDS)/trim/trim.log 2>&1; echo $$? > $(RECORDS)/trim/trim.exit
	$(RECORD) trim_record $(RECORDS)/trim
