VENV := build/venv
PYTHON := $(VENV)/bin/python
DYNAMIC_RUN := build/signoff/keipipe.sim.dynamic/spec/dynamic/tt

# The benches' post scripts call python3, which must be the one with the requirements.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all sim test noise mismatch drift wake crossings clean layout-plot

all: build/keipipe_correct.vvp $(VENV)/ready build/gds/sha.gds build/pex/sha.spice

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Magic keeps going after a Tcl error, so the build checks that the GDS and the centroids appeared.
build/gds/sha.gds: layout/sha.tcl layout/extblock.py
	@mkdir -p build/layout build/gds
	rm -f build/layout/sha.gds build/layout/centroids.txt $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sha.tcl </dev/null >build/layout/magic.log 2>&1
	test -s build/layout/sha.gds && test -s build/layout/centroids.txt || { tail -20 build/layout/magic.log; exit 1; }
	klayout -zz -r layout/extblock.py -rd source=build/layout/sha.gds -rd target=$@

# Magic extracts every finger as a device of its own, which triples the sha's share of each
# converter run. The simulated netlist merges the parallel fingers and keeps every capacitor.
build/pex/sha.spice: build/gds/sha.gds layout/merge_fingers.py
	@mkdir -p build/pex
	signoff extract layout/extract.toml sha
	python3 layout/merge_fingers.py build/extracted/sha.spice $@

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

# The committed picture of the layout, remade by hand after a layout change
layout-plot: build/gds/sha.gds
	klayout -zz -r layout/plot.py -rd source=build/gds/sha.gds -rd target=doc/sha_layout.png

# signoff/keipipe.toml gives sha_line, residue and static no sampled rows, so --samples would
# run their corners without mismatch. records/mismatch.toml adds the sampled rows, and the
# nominal tt run comes along with them. A missed row stops signoff sim with an error, so the
# runs go on past it, and mismatch.py fails after its table if a sample gave no figure.
mismatch: all
	-signoff sim records/mismatch.toml static --corner tt -j 3 --out build/mismatch/static
	-signoff sim records/mismatch.toml sha_line --corner tt -j 3 --out build/mismatch/sha_line
	-signoff sim records/mismatch.toml residue --corner tt -j 3 --out build/mismatch/residue
	$(PYTHON) benches/mismatch.py static build/mismatch/static 5
	$(PYTHON) benches/mismatch.py sha_line build/mismatch/sha_line 20
	$(PYTHON) benches/mismatch.py residue build/mismatch/residue 20

# A missed row stops signoff sim with an error, so the runs go on past it. mismatch.py lists a
# sample that gave no figure with its cause, and drift.py then fails.
drift: all
	-signoff sim signoff/keipipe.toml offset --samples 20 -j 3 --out build/drift/nominal
	-signoff sim signoff/keipipe.toml offset --samples 20 -j 3 --at temp=-40 --out build/drift/cold
	-signoff sim signoff/keipipe.toml offset --samples 20 -j 3 --at temp=85 --out build/drift/hot
	$(PYTHON) benches/mismatch.py drift build/drift/nominal build/drift/cold build/drift/hot 20
	$(PYTHON) benches/drift.py build/drift/nominal build/drift/cold build/drift/hot

wake: all
	signoff sim signoff/keipipe.toml wake --corner tt --at vdd=2.7 --out build/wake

# The block benches at the crossings of records/crossings.toml, the locked slow corner among
# them. Every bench runs whatever another gave, and the target fails at the end if a row was
# missed or a run gave no figure. The comparator's rows are sigma rows over samples, and
# --samples 0 runs it once a crossing, without mismatch, for its thresholds.
CROSSINGS := slow,ss_cold_3v6,ff_hot_2v7,ff_cold_3v6,ss_hot_2v7,ss_passives_bcs,ff_passives_wcs
CROSSING_BENCHES := clkgen lshift bias comparator residue sha_line

crossings: all
	@failed=""; \
	for bench in $(CROSSING_BENCHES); do \
		signoff sim records/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j 2 --out build/crossings/$$bench || failed="$$failed $$bench"; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings failed:$$failed"; exit 1; fi; \
	echo "crossings: every row met at every crossing"

clean:
	rm -rf build
