SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/saicds_pga.toml
WAVE_RUNS := build/signoff/saicds_pga.sim.wave/spec/wave

.PHONY: sim test unit signoff netlist clean

# Wave bench at the typical corner in both ranges, with the staircase and sine plot
sim:
	$(SIGNOFF) sim $(CONFIG) wave --corner tt --samples 0
	$(PYTHON) scripts/plot_wave.py $(WAVE_RUNS)/tt_gain_8/wave.txt $(WAVE_RUNS)/tt_gain_2/wave.txt --vdd 3.3 -o doc/wave_tt.png

test: unit signoff

unit:
	mkdir -p build
	$(PYTHON) scripts/gen_cap_array.py build/cap_array.sp
	cmp build/cap_array.sp spice/cap_array.sp
	$(PYTHON) -m pytest -q tests

# The verdict's exit code stands; the pending list is printed either way.
signoff:
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

netlist:
	$(PYTHON) scripts/gen_cap_array.py

clean:
	rm -rf build spec
