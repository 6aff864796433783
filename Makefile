VENV := build/venv
PYTHON := $(VENV)/bin/python
DYNAMIC_RUN := build/signoff/keipipe.sim.dynamic/spec/dynamic/tt

# The benches' post scripts call python3, which must be the one with the requirements.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all sim test noise clean

all: build/keipipe_correct.vvp $(VENV)/ready

build/keipipe_correct.vvp: rtl/keipipe_correct.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

test: all
	$(PYTHON) -m unittest discover -s tests -t .
	yosys -q -p "read_slang rtl/keipipe_correct.sv; synth -top keipipe_correct; select -assert-none t:\$$dlatch t:\$$_DLATCH_*"

sim: all
	signoff sim signoff/keipipe.toml dynamic --corner tt
	$(PYTHON) benches/spectrum_plot.py $(DYNAMIC_RUN) build/plots/spectrum.png

# Recorded outside CI: the front end's noise estimate at each corner (doc/design_notes.md)
noise: all
	signoff sim records/noise.toml noise --corner tt,slow,fast -j 3

clean:
	rm -rf build
