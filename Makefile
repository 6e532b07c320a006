# -----------------------------------------------------------------------------
# Makefile  KEDRO simulation, tests and sign-off
# -----------------------------------------------------------------------------

PYTHON   ?= python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS  := tt slow_cold fast_hot
BLOCKS   := comp_step comp_dc resistor_tc skip clock stage pump_open offset
DRAWN    := kedro_stage kedro_comp kedro_div
PICTURES := kedro_stage kedro_stage_hv kedro_comp kedro_div kedro_div_apd
DESIGN   := signoff/design/kedro_design.toml
CROSSINGS := weak,hot_mim_high,cold_mim_high,hot_low_supply
RUNS     := 24

.PHONY: pump test pytest signoff layout layout-png tables blocks offset race startup-crossings ripple-load sweeps curves datasheet clean

# ============================================================================
# Main job and tests
# ============================================================================

# Whole pump in regulation at the typical corner, with its figures
pump: layout
	signoff sim signoff/kedro.toml regulation --corner tt --samples 0

# Measurement tests, then every sign-off configuration whole
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, and each starts up to 24 runs at
# once, which holds every long run of the largest, so the cores stay busy
# until the last long run ends instead of waiting for runs in waves.
# About 28 long runs of 0.3 to 0.85 GB each then share the cores. Each log
# is printed whole at the end.
signoff: layout
	@mkdir -p build
	@pids=""; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config, log in build/$$name.signoff.log"; \
	  signoff run -j $(RUNS) $$config > build/$$name.signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; cat build/$$(basename $$config .toml).signoff.log; \
	done; \
	exit $$status

# Drawn blocks, and their pictures for the documents. The stage and divider
# scripts also draw the APD variant's cells.
layout:
	@for script in $(DRAWN); do $(PYTHON) layout/$$script.py || exit 1; done

layout-png: layout
	$(PYTHON) layout/kedro_png.py $(PICTURES)

# ============================================================================
# Design work, outside CI
# ============================================================================

tables:
	$(PYTHON) scripts/gmid_tables.py

blocks:
	@for bench in $(BLOCKS); do \
	  for corner in $(CORNERS); do \
	    echo "== $$bench $$corner"; \
	    $(PYTHON) scripts/blockrun.py benches/blocks/$$bench.sp $$corner || exit 1; \
	  done; \
	done
	@for corner in $(CORNERS); do \
	  echo "== clock phases $$corner"; \
	  $(PYTHON) -m pump_measure clock --dir build/blocks/clock/$$corner --gclk gclk --ph1 ph1 --ph2 ph2 --after 2u || exit 1; \
	done

# Output offset from comparator and divider mismatch, 40 samples a corner
offset: layout
	$(PYTHON) scripts/offset_runs.py $(CORNERS) --samples 40

# Start-up peak and time at the four crossings
startup-crossings: layout
	signoff sim $(DESIGN) startup --corner $(CROSSINGS) --samples 0 -j 4 --out build/startup_crossings

# Ripple at tt with the divider alone, 5 uA and 10 uA
ripple-load: layout
	signoff sim $(DESIGN) regulation --corner tt --samples 0 --at rload=1e12,1meg,500k -j 3 --out build/ripple_load

# REQ edges swept across a CLK edge at the skip gate, about 100 bursts a corner
race:
	$(PYTHON) scripts/race_runs.py $(CORNERS)

# Model sweeps and the ripple estimate, from the model testbench at each corner
sweeps: layout
	signoff sim signoff/kedro.toml model --out build/sweeps
	$(PYTHON) -m pump_model.sweeps build/sweeps doc

# Start-up and burst curves from the pump testbenches at tt
curves: layout
	signoff sim signoff/kedro.toml regulation startup --corner tt --samples 0 --out build/curves
	$(PYTHON) scripts/plot_curves.py build/curves doc

# Every plot of the datasheet
datasheet: layout-png sweeps curves

clean:
	rm -rf build
