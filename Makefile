SIGNOFF ?= signoff
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CONFIGS := signoff/pga_core.toml signoff/saicds_pga.toml
WAVE_RUNS := build/signoff/saicds_pga.sim.wave/spec/wave
MODEL_SOURCES := model/spectrum.sv model/saicds_pga.sv
MODEL_PARAMS := tests/cases/model_params.txt
STEEP_PARAMS := tests/cases/model_params_steep.txt
MODEL_RUN := build/model/run
DATASHEET_RUNS := build/signoff/saicds_pga.sim
DATASHEET_MODEL ?= yes
ifneq ($(DATASHEET_MODEL),yes)
ifneq ($(DATASHEET_MODEL),no)
$(error DATASHEET_MODEL must be yes or no, not '$(DATASHEET_MODEL)')
endif
endif
DATASHEET_LABEL = signoff sim at $(shell git describe --always --dirty 2>/dev/null || echo "a tree outside git")

.PHONY: sim datasheet layout layout-png pn-table test unit model-test model rules signoff crossings settled-check sweep-modes netlist clean tools-spice tools-sim tools-layout tools-model

# Wave bench at the typical corner in both ranges, with the staircase and sine plot
sim: tools-sim layout
	$(SIGNOFF) sim signoff/saicds_pga.toml wave --corner tt --samples 0
	$(PYTHON) scripts/plot_wave.py $(WAVE_RUNS)/tt_gain_8/wave.txt $(WAVE_RUNS)/tt_gain_2/wave.txt --vdd 3.3 -o doc/wave_tt.png

# Datasheet plots at the typical corner. DATASHEET_MODEL=no leaves out the model bench, and then
# doc/datasheet_spectrum.png stays as it was.
datasheet: tools-sim layout $(if $(filter yes,$(DATASHEET_MODEL)),model)
	$(SIGNOFF) sim signoff/saicds_pga.toml wave --corner tt --samples 0
	$(SIGNOFF) sim signoff/saicds_pga.toml settle --corner tt --samples 0
	$(SIGNOFF) sim signoff/saicds_pga.toml loops --corner tt --samples 0
ifeq ($(DATASHEET_MODEL),yes)
	$(SIGNOFF) sim signoff/saicds_pga.toml model --corner tt --samples 0
	$(PYTHON) scripts/plot_datasheet.py --wave $(DATASHEET_RUNS).wave/spec/wave --settle $(DATASHEET_RUNS).settle/spec/settle \
		--loops $(DATASHEET_RUNS).loops/spec/loops --spectrum $(DATASHEET_RUNS).model/spec/model/tt/model_output.txt \
		--run "$(DATASHEET_LABEL)" -o doc
else
	@echo "datasheet: DATASHEET_MODEL=no, so the model bench is not run and doc/datasheet_spectrum.png is not remade" >&2
	$(PYTHON) scripts/plot_datasheet.py --wave $(DATASHEET_RUNS).wave/spec/wave --settle $(DATASHEET_RUNS).settle/spec/settle \
		--loops $(DATASHEET_RUNS).loops/spec/loops --run "$(DATASHEET_LABEL)" -o doc
endif

tools-spice:
	@command -v ngspice >/dev/null || { echo "sim: ngspice is not on PATH" >&2; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "sim: $(SIGNOFF) is not on PATH" >&2; exit 1; }

tools-sim: tools-spice
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	@$(PYTHON) -c "import matplotlib" || { echo "sim: matplotlib could not be installed" >&2; exit 1; }

# The drawn core, from the kit's PCells
# The kit's PCell loader writes and deletes a fixed file name in the temporary folder, so two
# builds at once (the planted faults) need a folder each.
layout: tools-layout
	mkdir -p build/tmp
	TMPDIR=$(CURDIR)/build/tmp $(LAYOUT_PYTHON) layout/pga_core.py -o build/gds/pga_core.gds

tools-layout:
	@test -d "$${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/klayout/python" || { echo "layout: no IHP SG13G2 KLayout PCells under PDK_ROOT" >&2; exit 1; }
	@$(LAYOUT_PYTHON) -c "import klayout.db" 2>/dev/null || $(LAYOUT_PYTHON) -m pip install -q klayout
	@$(LAYOUT_PYTHON) -c "import klayout.db" || { echo "layout: the klayout module could not be installed" >&2; exit 1; }

layout-png: layout
	$(LAYOUT_PYTHON) scripts/plot_layout.py build/gds/pga_core.gds -o doc/pga_core_layout.png

# P/N balance of the extracted core
pn-table: layout
	$(SIGNOFF) extract signoff/pga_core.toml
	$(PYTHON) scripts/pn_table.py build/extracted/pga_core.spice --run "$(shell git describe --always --dirty 2>/dev/null || echo "a tree outside git")" \
		--command "make pn-table" -o doc/pn_table.rst

test: unit model-test rules signoff

unit:
	mkdir -p build
	$(PYTHON) scripts/gen_cap_array.py build/cap_array.sp
	cmp build/cap_array.sp spice/cap_array.sp
	$(PYTHON) -m pytest -q tests

tools-model:
	@command -v iverilog >/dev/null || { echo "model: iverilog is not on PATH" >&2; exit 1; }
	@command -v vvp >/dev/null || { echo "model: vvp is not on PATH" >&2; exit 1; }

# The model's testbench fails on a non-zero exit of vvp ($fatal) or a closing line with failures
model-test: tools-model
	mkdir -p build/model
	iverilog -g2012 -o build/model/tb $(MODEL_SOURCES) model/tb_saicds_pga.sv
	status=0; vvp -n build/model/tb +params=$(MODEL_PARAMS) +steep_params=$(STEEP_PARAMS) >build/model/tb.log 2>&1 || status=$$?; \
	cat build/model/tb.log; \
	test $$status -eq 0 || { echo "model-test: vvp exited with $$status" >&2; exit 1; }
	grep -q '^checks passed: [1-9][0-9]* failed: 0$$' build/model/tb.log || { echo "model-test: no passing closing line" >&2; exit 1; }

# Runner of the model for scripts: vvp -n $(MODEL_RUN) +params=FILE +input=FILE +output=FILE [+thd_bin=K]
model: $(MODEL_RUN)

$(MODEL_RUN): $(MODEL_SOURCES) model/run_saicds_pga.sv | tools-model
	mkdir -p build/model
	iverilog -g2012 -o $@ $(MODEL_SOURCES) model/run_saicds_pga.sv

# Our own measurement of LU.b and the wide-metal spacing on the drawn core
rules: layout
	$(PYTHON) scripts/layout_rules.py build/gds/pga_core.gds

# Each configuration's verdict stands; the pending list is printed either way, and then the
# simulation cost of the runs, bench by bench (a log it cannot read fails the target).
signoff: layout model
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== simulation cost"; $(PYTHON) scripts/sim_cost.py $(foreach config,$(CONFIGS),build/signoff/$(basename $(notdir $(config)))) || status=1; \
	exit $$status

# Shortest bench of each block at the crossings of the ranges, outside CI
crossings: layout
	$(PYTHON) scripts/crossings_config.py signoff/saicds_pga.toml -o build/crossings.toml
	$(SIGNOFF) run build/crossings.toml --only spec -j 3

# dcgain's offset against the settled zero level of the wave record, outside CI
SETTLED_CORNERS ?= tt,ss_cold,ss_hot,ff_hot
SETTLED_JOBS ?= 2
settled-check: tools-spice layout
	$(SIGNOFF) sim signoff/saicds_pga.toml dcgain wave --corner $(SETTLED_CORNERS) --samples 0 -j $(SETTLED_JOBS) --out build/signoff/settled
	$(PYTHON) scripts/settled_check.py build/signoff/settled/spec --corners $(SETTLED_CORNERS)

# The mismatch rows of gain 32 at every corner, outside CI; doc/sweep_modes.rst records them,
# misses too. Rerun it whenever the core changes.
SWEEP_JOBS ?= 2
sweep-modes: tools-spice layout
	$(PYTHON) scripts/sweep_modes.py --jobs $(SWEEP_JOBS) --commit "$(shell git describe --always --dirty 2>/dev/null || echo "a tree outside git")"

netlist:
	$(PYTHON) scripts/gen_cap_array.py

clean:
	rm -rf build spec
