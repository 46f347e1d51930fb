PYTHON ?= python3
PYTHON_EXE ?= python3
, := ,
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl array layout extract merged modulated layout-plot python test sim plots logic flow signoff clean

all: rtl array

# RTL FOR CO-SIMULATION
rtl: build/rtl/hulvar_ctrl.vvp

build/rtl/hulvar_ctrl.vvp: rtl/hulvar_ctrl.sv tests/logic/build_vvp.sh
	bash tests/logic/build_vvp.sh $@

# ARRAY NETLIST
# spice/hulvar_array.spice is generated; the build fails when the committed copy is stale
array:
	mkdir -p build/design
	$(PYTHON) design/array.py --out build/design/hulvar_array.spice --tcl build/design/hulvar_array_sizes.tcl \
		> build/design/schedule.txt
	cmp build/design/hulvar_array.spice spice/hulvar_array.spice

# ARRAY LAYOUT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/hulvar_array.gds

build/design/hulvar_array_sizes.tcl: design/array.py design/classe.py spice/hulvar_core.spice
	$(MAKE) array

# the folder is emptied first, because Magic would otherwise draw over the cells it saved last time
build/layout/hulvar_array.gds: layout/hulvar_array.tcl build/design/hulvar_array_sizes.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/hulvar_array.tcl > magic.log 2>&1 \
		|| (tail -20 magic.log; exit 1)
	$(PYTHON_EXE) layout/extblock.py $@

# Magic's extraction of the array twice: with wire resistance (layout/extract.toml) and on
# capacitance alone (layout/extract_c.toml), which signoff writes to the same file
extract: layout
	$(SIGNOFF) extract layout/extract.toml
	mkdir -p build/extracted/rc
	mv build/extracted/hulvar_array.spice build/extracted/rc/hulvar_array.spice
	$(SIGNOFF) extract layout/extract_c.toml

# The core benches simulate the lumped resistive netlist (signoff/hulvar.toml), every wire node
# folded and each net a tree of its device terminals. The array's own configuration simulates the
# resistive extraction reduced with each device's fingers as m copies. The capacitance-only merge
# is kept for the comparisons in the design notes. Every reduction is removed when its admittance
# at RFOUT and PA_D leaves the extraction's by more than merge_check allows.
REDUCED := build/extracted/hulvar_array_rc.spice build/extracted/hulvar_array_lumped.spice

merged: extract
	$(PYTHON) layout/merge.py build/extracted/hulvar_array.spice build/extracted/hulvar_array_merged.spice
	$(PYTHON) layout/merge.py build/extracted/rc/hulvar_array.spice build/extracted/hulvar_array_rc.spice
	$(PYTHON) layout/merge.py --lumped build/extracted/rc/hulvar_array.spice build/extracted/hulvar_array_lumped.spice
	$(PYTHON) layout/merge_check.py build/extracted/rc/hulvar_array.spice $(REDUCED) build/merge_check \
		|| (rm -f $(REDUCED); exit 1)

# the core under a code sequence that the EVM's own signal picks, against the model's table, outside
# CI: each corner fits the table by the model bench's block runs, then simulates 1.8 us of the core
# on one thread, about 25 minutes
MODULATED_CORNERS := tt ss_hot
MODULATED_INTERVALS := 17
MODULATED_CELLS := "hulvar_enable", "hulvar_driver", "hulvar_switch", "hulvar_array", "hulvar_detector", "sg13g2_buf_4"

modulated: array merged
	mkdir -p build/modulated
	cp signoff/hulvar.toml build/modulated/hulvar_modulated.toml
	printf '%s\n' '' '[[bench]]' 'name = "modulated"' 'minutes = 90' \
		'command = "python3 bench/modulated.py --intervals $(MODULATED_INTERVALS)"' \
		'cell = [$(MODULATED_CELLS)]' >> build/modulated/hulvar_modulated.toml
	status=0; pids=""; \
	for corner in $(MODULATED_CORNERS); do \
		$(SIGNOFF) sim build/modulated/hulvar_modulated.toml modulated --corner $$corner --out build/modulated/$$corner \
			> build/modulated/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	grep -h '^modulated ' $(foreach corner,$(MODULATED_CORNERS),build/modulated/$(corner).log); \
	exit $$status

# doc/hulvar_array.png is committed; this redraws it
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/hulvar_array.gds doc/hulvar_array.png

# PYTHON PACKAGES
# each target installs what it imports, or stops with one line naming what is missing
define need_python
	@$(PYTHON) -c "import $(1)" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check --no-cache-dir $(2) \
		>/dev/null 2>&1 || { echo "missing Python packages for $(PYTHON): $(2) (pip install failed)"; exit 1; }
endef

python:
	$(call need_python,numpy,numpy)

# TESTS
test: rtl
	$(call need_python,numpy$(,)pytest,numpy pytest)
	$(PYTHON) -m pytest -q tests

# ONE BENCH AT ONE CORNER
BENCH ?= top
CORNER ?= tt

sim: python rtl array merged
	$(SIGNOFF) sim signoff/hulvar.toml $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)_$(CORNER)

# DATASHEET CURVES
# from the sign-off run in RUN, named by LABEL in the plots
RUN ?= build/signoff/hulvar
LABEL ?= sign-off run in $(RUN)

plots:
	$(call need_python,numpy$(,)matplotlib,numpy matplotlib)
	$(PYTHON) doc/plots.py --run $(RUN) --label "$(LABEL)"

logic:
	bash tests/logic/run_logic.sh build/logic

# CONTROL LOGIC LAYOUT
flow:
	bash flow/run_flow.sh build/flow

# SIGN-OFF
# The configurations run side by side, because the array's serial checks (DRC, LVS, extraction)
# would otherwise leave cores idle; each one's output is printed whole once both have ended, and
# the target fails if either fails. A fault's copy of the project leaves out other runs' folders.
signoff: python rtl array merged
	@mkdir -p build/signoff
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( $(SIGNOFF) run $$config > build/signoff/$$name.out 2>&1; echo $$? > build/signoff/$$name.status ) & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; \
		cat build/signoff/$$name.out; \
		[ "$$(cat build/signoff/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
