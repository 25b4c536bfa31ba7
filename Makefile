# rhotrim build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := ref_drive ladder bias follower trim_string trim_mux coarse_mux preamp strongarm srlatch level_shifter
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all setup netlist cosim test signoff check staircase crossed layout layout_png model_trips model_longrun wake_png calibrate clean

all: netlist

# Python packages that the benches and tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

netlist: $(NETLISTS) cosim

# xschem needs a ~/.xschem folder, and its undo files clash when several start at once
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist -N $*.spice $<
	@test -s $@

# calibration logic for d_cosim in the macro benches, and its pins' reset state for the operating point
COSIM_SOURCES := benches/common/logic_cosim.sv rtl/rhotrim_logic.sv rtl/rhotrim_merge.sv

cosim: build/logic/rhotrim_logic_cosim.vvp build/logic/rhotrim_calibrate_cosim.vvp build/logic/rhotrim_merge_cosim.vvp \
	build/logic/register_reset.sp

build/logic/rhotrim_logic_cosim.vvp: $(COSIM_SOURCES)
	@mkdir -p build/logic
	iverilog -g2012 -s rhotrim_logic_cosim -o $@ $^

build/logic/rhotrim_calibrate_cosim.vvp: benches/common/calibrate_cosim.sv rtl/rhotrim_logic.sv rtl/rhotrim_merge.sv
	@mkdir -p build/logic
	iverilog -g2012 -s rhotrim_calibrate_cosim -o $@ $^

build/logic/rhotrim_merge_cosim.vvp: benches/common/merge_cosim.sv rtl/rhotrim_merge.sv
	@mkdir -p build/logic
	iverilog -g2012 -s rhotrim_merge_cosim -o $@ $^

build/logic/register_reset.sp: benches/common/logic_cosim_reset.sv $(COSIM_SOURCES)
	@mkdir -p build/logic
	iverilog -g2012 -s logic_cosim_reset -o build/logic/logic_cosim_reset.vvp $^
	vvp -n build/logic/logic_cosim_reset.vvp +out=$@.part
	mv $@.part $@

test: setup netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist layout
	signoff run -j $(shell nproc) signoff/rhotrim.toml
	signoff run -j $(shell nproc) signoff/comparator.toml

# what CI runs: tests, both whole sign-offs, the pending list, and a verdict of PASS or OPEN for each
check: test layout
	@mkdir -p build
	signoff run -j $(shell nproc) signoff/rhotrim.toml 2>&1 | tee build/signoff.log
	signoff run -j $(shell nproc) signoff/comparator.toml 2>&1 | tee build/comparator.log
	@echo "pending items:"
	@cat signoff/pending
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'
	@tail -n 1 build/comparator.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

staircase: setup netlist layout
	signoff sim signoff/rhotrim.toml staircase --corner tt --at fclk_mhz=200
	$(PYTHON) -m rhotrim.plot_staircase build/signoff/rhotrim.sim.staircase/spec/staircase doc/staircase_tt.png

# wake-up waveforms at ss_cold, committed with their generator
wake_png: setup netlist layout
	signoff sim signoff/rhotrim.toml wake --corner ss_cold --at record_ns=304.5 --out build/wake_png
	$(PYTHON) -m rhotrim.plot_wake build/wake_png/spec/wake/ss_cold*/wake.txt doc/wake_ss_cold.png \
		--title "wake at ss_cold (make wake_png)"

# One search by the logic on the transistors at tt, one mismatch sample, outside CI. The trim bench runs
# its search on the model of the same sample first, for comparison. signoff takes 0 or at least 2
# samples, and the report reads the first. It is written even when a row fails, and make then fails.
CALIBRATE_SEED := 1
calibrate: setup netlist layout
	signoff sim signoff/rhotrim.toml trim --corner tt --samples 2 --seed $(CALIBRATE_SEED) --out build/calibrate_trim
	signoff sim benches/calibrate.toml calibrate --corner tt --samples 2 --seed $(CALIBRATE_SEED) --out build/calibrate; \
		status=$$?; \
		$(PYTHON) -m rhotrim.calibrate_post build/calibrate/spec/calibrate --trim build/calibrate_trim/spec/trim \
			--plot doc/calibrate_tt.png && exit $$status

# comparator core in Magic, with the EXTBlock that Magic leaves out of the GDS
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: build/layout/comparator.gds

build/layout/comparator.gds: layout/comparator.tcl layout/extblock.py
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/comparator.tcl > magic.log 2>&1 \
		|| (tail -n 20 magic.log; false)
	@grep -q '^comparator:' build/layout/magic.log || (tail -n 20 build/layout/magic.log; false)
	$(KLAYOUT_PYTHON) layout/extblock.py $@

# picture of the drawn comparator, committed with its generator
layout_png: build/layout/comparator.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/comparator.gds doc/comparator_layout.png

# crossed corners (slow and cold with typical passives, fast and hot at low supply, passives against
# transistors, logic supply against analog supply), outside CI; the results are in the datasheet
PASSIVES := ss_cold_typ,ff_hot_lv,ss_cold_fastpass,ss_hot_fastpass,ff_hot_slowpass
crossed: setup netlist layout
	signoff sim -j $(shell nproc) benches/crossed.toml latch noise powerdown stability startup staircase trim \
		--corner $(PASSIVES) --out build/crossed
	signoff sim -j $(shell nproc) benches/crossed.toml wake --corner ff_hot_lv,ss_cold_fastpass --out build/crossed_wake
	signoff sim -j $(shell nproc) benches/crossed.toml powerdown staircase switches level_shifter --corner ff_hot_logic_low \
		--out build/crossed_logic_low
	signoff sim -j $(shell nproc) benches/crossed.toml staircase wake switches level_shifter --corner ss_cold_logic_high \
		--out build/crossed_logic_high

# Model against transistors at tt, and its plot of trip against fine code, outside CI
model_trips: setup netlist layout
	signoff sim signoff/rhotrim.toml model --corner tt --out build/model_trips
	$(PYTHON) -m rhotrim.plot_model --command "make model_trips" trips \
		build/model_trips/spec/model/tt/points.json doc/model_trips.png

# Code histograms, DNL and INL, and calibration statistics over 1000 dies and 1000 pairs shifted down
# and up on the model of each corner, outside CI. The table records failures too.
LONGRUN := build/model_longrun/spec/longrun
model_longrun: setup netlist layout
	signoff sim -j 2 benches/model.toml longrun --out build/model_longrun > build/model_longrun.log 2>&1; \
		status=$$?; cat build/model_longrun.log; exit $$status
	$(PYTHON) -m rhotrim.plot_model --command "make model_longrun" longrun \
		$(LONGRUN)/tt $(LONGRUN)/ss_cold $(LONGRUN)/ss_hot $(LONGRUN)/ff_hot \
		--table doc/model_longrun.md --linearity doc/model_linearity.png --calibration doc/model_calibration.png \
		--linearity4 doc/model_linearity4.png

clean:
	rm -rf build
