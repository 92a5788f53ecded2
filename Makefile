VENV := build/venv
PYTHON := $(VENV)/bin/python
TOOLS := PATH=$(abspath $(VENV))/bin:$$PATH
CONFIG := signoff/icefall_step.toml
SIM := build/signoff/icefall_step.sim

.PHONY: all response plots design test signoff pending headroom clean

all: response

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# MAIN JOB
# The filter at typical, its figures and its response plot
response: $(VENV)/ready
	$(TOOLS) signoff sim $(CONFIG) response --corner typical
	$(PYTHON) -m icefall.plot response $(SIM).response/spec/response/typical build/response.png

# The committed response plot is the main job's plot
plots: response
	cp build/response.png doc/response.png

# DESIGN
design: $(VENV)/ready
	$(PYTHON) -m icefall.design

headroom: $(VENV)/ready
	$(PYTHON) -m icefall.headroom > benches/headroom.sp

# LAYOUT
# The integrator's GDS from the kit's PCells, and its picture for the docs
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: gds rules layout_png

gds:
	$(KLAYOUT) -r layout/integrator.py

# Our own measure of LU.b and the wide-metal spacing rules
rules: $(VENV)/ready gds
	$(PYTHON) layout/rules.py build/gds/integrator.gds

layout_png: gds
	$(KLAYOUT) -r layout/picture.py

# TESTS
test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
signoff: $(VENV)/ready
	$(TOOLS) signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
