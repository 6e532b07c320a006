# -----------------------------------------------------------------------------
# Makefile  KEDRO simulation, tests and sign-off
# -----------------------------------------------------------------------------

PYTHON   ?= python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN     := signoff/kedro.toml
OTHERS   := signoff/kedro_apd.toml signoff/crossings.toml $(filter-out $(MAIN) signoff/kedro_apd.toml signoff/crossings.toml,$(CONFIGS))
CORNERS  := tt slow_cold fast_hot
BLOCKS   := comp_step comp_dc resistor_tc skip clock stage pump_open offset
DRAWN    := kedro_stage kedro_comp kedro_div kedro_clkgen kedro_skip
PICTURES := kedro_stage kedro_stage_hv kedro_comp kedro_div kedro_div_apd kedro_clkgen kedro_skip
DESIGN   := design/kedro_design.toml
CROSSINGS := weak,hot_mim_high,cold_mim_high,hot_low_supply
COMMA    := ,

# One ngspice run a core, and about 1 GB of memory each
CORES    := $(shell nproc)
MEMORY   := $(shell awk '/MemAvailable/ {print int($$2 / 1048576)}' /proc/meminfo)
JOBS     := $(shell jobs=$$(( $(CORES) < $(MEMORY) ? $(CORES) : $(MEMORY) )); echo $$(( jobs > 0 ? jobs : 1 )))

.PHONY: pump test pytest signoff layout layout-png tables blocks offset race state startup-crossings startup-rails ripple-load disturb apd-10ua sweeps curves datasheet clean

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

# No more ngspice runs are alive at once than JOBS, across every
# configuration, because runs that share a core take up to three times the
# CPU.
# With four or more, the main configuration takes five eighths of them and
# the others run one after another beside it, which ends both lanes at about
# the same time. Each log is printed whole at the end.
signoff: layout
	@mkdir -p build
	@main=$$(( $(JOBS) >= 4 ? ($(JOBS) * 5 + 4) / 8 : $(JOBS) )); \
	others=$$(( $(JOBS) >= 4 ? $(JOBS) - main : $(JOBS) )); \
	echo "signoff: $(JOBS) runs at once, $$main for $(MAIN) and $$others for the others"; \
	run() { name=$$(basename $$1 .toml); echo "signoff run -j $$2 $$1, log in build/$$name.signoff.log"; \
	        signoff run -j $$2 $$1 > build/$$name.signoff.log 2>&1; }; \
	lane() { status=0; for config in $(OTHERS); do run $$config $$others || status=1; done; return $$status; }; \
	if [ $(JOBS) -ge 4 ]; then \
	  run $(MAIN) $$main & first=$$!; lane & second=$$!; \
	  status=0; wait $$first || status=1; wait $$second || status=1; \
	else \
	  status=0; run $(MAIN) $$main || status=1; lane || status=1; \
	fi; \
	for config in $(MAIN) $(OTHERS); do \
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

# Pump state at the end of start-up at every corner, typed out for the
# regulation, load regulation and APD steady testbenches
# (seven runs, then four)
STATE_RUN = make state at commit $(shell git describe --always --dirty)
state: layout
	signoff sim $(MAIN) startup --corner tt,slow_cold,fast_hot --samples 0 -j 3 --out build/state/kedro & \
	signoff sim $(DESIGN) startup --corner $(CROSSINGS) --samples 0 -j 4 --out build/state/crossings & \
	wait
	@# The APD rows are not set at weak, where its steady window misses, so
	@# the exit status is left to the state script, which reads every run.
	-signoff sim signoff/kedro_apd.toml apd_startup --corner tt,slow_cold,fast_hot,weak --samples 0 -j 4 --out build/state/apd
	$(PYTHON) scripts/pump_state.py benches/state/kedro_state.spice --before 79.9u --run "$(STATE_RUN)" \
	  $(foreach corner,tt slow_cold fast_hot,$(corner)=build/state/kedro/spec/startup/$(corner)) \
	  $(foreach corner,$(subst $(COMMA), ,$(CROSSINGS)),$(corner)=build/state/crossings/spec/startup/$(corner))
	$(PYTHON) scripts/pump_state.py benches/state/kedro_apd_state.spice --before 84.9u --run "$(STATE_RUN)" \
	  $(foreach corner,tt slow_cold fast_hot weak,$(corner)=build/state/apd/spec/apd_startup/$(corner))

# Start-up peak, time and stress margin at the four crossings
startup-crossings: layout
	signoff sim $(DESIGN) startup --corner $(CROSSINGS) --samples 0 -j 4 --out build/startup_crossings

# Start-up at fast_hot with 1 nH and 0.5 Ohm in each rail
startup-rails: layout
	signoff sim $(DESIGN) startup_rails --corner fast_hot --samples 0 --out build/startup_rails

# Ripple at tt with the divider alone, 5 uA and 10 uA
ripple-load: layout
	signoff sim $(DESIGN) regulation --corner tt --samples 0 --at rload=1e12,1meg,500k -j 3 --out build/ripple_load

# Regulation from the start-up state at tt and fast_hot, undisturbed with the
# idle chain's drift, then disturbed at 20 us: EN low for 0.5 and 1 us, 5 mV
# peak to peak of VREF ripple at 100 kHz, and a load step from 5 to 10 uA
disturb: layout
	signoff sim $(DESIGN) idle_chain --corner tt,fast_hot --samples 0 -j 2 --out build/disturb/none
	signoff sim $(DESIGN) disturb --corner tt,fast_hot --samples 0 --at en_low=0.5u,1u -j 4 --out build/disturb/en_low
	signoff sim $(DESIGN) disturb --corner tt,fast_hot --samples 0 --at vref_ripple=5m -j 2 --out build/disturb/vref_ripple
	signoff sim $(DESIGN) disturb --corner tt,fast_hot --samples 0 --at istep=5u -j 2 --out build/disturb/load_step

# APD variant started into 10 uA at the weak crossing
apd-10ua: layout
	signoff sim $(DESIGN) apd_startup --corner weak_10ua --samples 0 --out build/apd_10ua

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
