PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
MAGIC := PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PYTHONPATH := $(CURDIR)
export PYTHON_EXE := $(KLAYOUT_PYTHON)

.PHONY: setup layout model lub lub-kit sim test check signoff plot record cost twotone-transistor currents detector-sweep supply pd-cw crossings bare-pins pad-cap clean

# PYTHON PACKAGES
# A stamp under build/ marks a machine whose Python already imports every package of requirements.txt.
setup: build/requirements.stamp

build/requirements.stamp: requirements.txt
	@mkdir -p build
	@$(PYTHON) -c "import numpy, scipy, skrf, pytest, matplotlib" 2>/dev/null \
		|| $(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@$(PYTHON) -c "import numpy, scipy, skrf, pytest, matplotlib"
	@touch $@

# LAYOUT
# Magic runs in an empty folder, so no stale .mag file is drawn over.
layout: build/gds/isalna_core.gds

build/gds/isalna_core.gds: $(wildcard layout/*.tcl)
	rm -rf build/layout && mkdir -p build/layout build/gds build/lef
	cd build/layout && $(MAGIC) ../../layout/isalna_core.tcl > magic.log 2>&1
	@grep -q "^isalna_core written" build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/add_extblock.py build/layout/isalna_core.gds
	mv build/layout/isalna_core.lef build/lef/isalna_core.lef
	mv build/layout/isalna_core.gds $@

# MODEL
model: build/model/isalna.osdi

build/model/isalna.osdi: model/isalna.va
	mkdir -p build/model
	openvaf $< -o $@

lub: layout
	$(KLAYOUT_PYTHON) layout/check_lub.py build/gds/isalna_core.gds isalna_core

# Outside CI: the kit's LU.b, as signoff runs it, on an N+ strip tied at one end only
lub-kit:
	mkdir -p build/lub
	$(KLAYOUT_PYTHON) tests/cases/lub_two_shapes.py build/lub/lub_two_shapes.gds
	signoff run tests/cases/lub_two_shapes.toml --only drc

sim: setup layout model
	signoff sim signoff/isalna.toml rf rf_l2 stab dc startup --corner tt --samples 0

# The LEF test reads the drawn core, so the layout comes first.
test: setup layout
	$(PYTHON) -m pytest -q tests

check: test lub signoff

signoff: setup layout model
	@echo "== signoff/pending"; cat signoff/pending
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done

plot: setup layout
	signoff sim signoff/isalna.toml codes codes_l2 --corner tt -j 2 --out build/plot
	$(PYTHON) doc/plots/codes.py build/plot/spec/codes/tt doc/plots/codes_tt.png
	$(PYTHON) doc/plots/codes.py build/plot/spec/codes_l2/tt doc/plots/codes_l2_tt.png --band l2
	$(KLAYOUT_PYTHON) doc/plots/layout.py build/gds/isalna_core.gds doc/plots/layout.png

# The trim record, the datasheet's rows table and the plots of the rf and twotone benches are taken
# from a whole sign-off run of isalna.toml.
RUN ?= build/signoff/isalna
RUN_NAME ?= $(RUN)

record: setup
	@mkdir -p build
	$(PYTHON) doc/trim_run.py $(RUN) "$(RUN_NAME)" > build/trim-run.md
	mv build/trim-run.md doc/trim-run.md
	$(PYTHON) doc/rows_table.py $(RUN) doc/datasheet.md
	$(PYTHON) doc/plots/readings.py $(RUN) doc/plots/readings.png
	$(PYTHON) doc/plots/readings.py $(RUN) doc/plots/readings_l2.png --band l2
	$(PYTHON) doc/plots/response.py $(RUN)/spec/rf/tt doc/plots/response_tt.png
	$(PYTHON) doc/plots/response.py $(RUN)/spec/rf_l2/tt doc/plots/response_l2_tt.png --band l2
	$(PYTHON) doc/plots/twotone.py $(RUN)/spec/twotone/tt doc/plots/twotone_tt.png
	$(PYTHON) doc/plots/twotone.py $(RUN)/spec/twotone/tt doc/plots/twotone_l2_tt.png --band l2

# CPU minutes by bench, from the same run and the core's own run beside it
CORE_RUN ?= $(dir $(RUN))isalna_core

cost:
	$(PYTHON) doc/cpu_table.py $(RUN) $(CORE_RUN)

twotone-transistor: setup layout
	signoff sim signoff/isalna.toml twotone_transistor --corner tt,slow_cold -j 2 --out build/twotone_transistor

currents: setup layout
	signoff sim signoff/isalna.toml currents --corner tt,slow_cold,slow_hot,fast_cold,fast_hot -j 5 --out build/currents

detector-sweep: setup layout
	signoff sim signoff/isalna.toml detector_sweep --corner tt,slow_cold,slow_hot,fast_cold,fast_hot -j 5

# Outside CI: the die's supply impedance through the package, at tt and the two extremes
supply: layout
	signoff sim signoff/isalna.toml supply --corner tt,slow_hot,fast_cold -j 2 --out build/supply

# Outside CI: CW gain through the turn-on at tt
pd-cw: setup layout
	signoff sim signoff/isalna.toml pd_cw --corner tt --out build/pd_cw

JOBS ?= 8
CROSSINGS := ff_low_hot_bcs,ss_low_cold_bcs,ff_high_cold_wcs,ss_high_hot_wcs

crossings: setup layout
	signoff sim crossings/isalna.toml bias_block detector_sweep rf stab dc startup \
		--corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings

clean:
	rm -rf build

# Outside CI: the committed tree with the package's wires and pads made negligible, at the five
# corners, for the record of the bare die against the die in its package (doc/notes/package.md).
# signoff sim exits non-zero here, since the die tuned in its package misses s11_l2 on ideal pins.
BARE := build/bare

bare-pins: setup
	rm -rf $(BARE) && mkdir -p $(BARE)/tree
	git archive HEAD | tar -x -C $(BARE)/tree
	cd $(BARE)/tree && patch -p1 < ../../../tests/cases/bare_pins.patch
	$(MAKE) -C $(BARE)/tree layout model
	cd $(BARE)/tree && signoff sim signoff/isalna.toml rf rf_l2 stab dc \
		--corner tt,slow_cold,slow_hot,fast_cold,fast_hot --samples 0 -j $(JOBS) --out ../run

# Outside CI: Magic's capacitance of the kit's 70 um bondpad, the package's cpad
pad-cap:
	rm -rf build/pad && mkdir -p build/pad
	cd build/pad && KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd out=pad70.gds -r ../../board/pad/bondpad.py
	cd build/pad && $(MAGIC) ../../board/pad/extract.tcl > magic.log 2>&1
	@grep -i "sub " build/pad/pad70.spice || { tail -20 build/pad/magic.log; exit 1; }
