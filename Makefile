VENV := build/venv
PYTHON := $(VENV)/bin/python
DYNAMIC_RUN := build/signoff/keipipe.sim.dynamic/spec/dynamic/tt

# The benches' post scripts call python3, which must be the one with the requirements.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all sim test noise mismatch drift wake clean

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

# RECORDED RUNS
# Outside CI, with their figures in doc/design_notes.md: the front end's noise estimate at
# each corner, fixed-seed mismatch runs at typical and the dead-start run.
noise: all
	signoff sim records/noise.toml noise --corner tt,slow,fast -j 3

mismatch: all
	-signoff sim signoff/keipipe.toml sha_line --samples 20 -j 3 --out build/mismatch/sha_line
	-signoff sim signoff/keipipe.toml residue --samples 20 -j 3 --out build/mismatch/residue
	-signoff sim signoff/keipipe.toml static --samples 5 -j 3 --out build/mismatch/static

# A missed row stops signoff sim with an error, so the runs go on past it, and drift.py fails
# if any sample gave no figure.
drift: all
	-signoff sim signoff/keipipe.toml offset --samples 20 -j 3 --out build/drift/nominal
	-signoff sim signoff/keipipe.toml offset --samples 20 -j 3 --at temp=-40 --out build/drift/cold
	-signoff sim signoff/keipipe.toml offset --samples 20 -j 3 --at temp=85 --out build/drift/hot
	$(PYTHON) benches/drift.py build/drift/nominal build/drift/cold build/drift/hot

wake: all
	signoff sim signoff/keipipe.toml wake --corner tt --at vdd=2.7 --out build/wake

clean:
	rm -rf build
