BASE_PYTHON ?= python3
VENV = build/venv
PYTHON = $(VENV)/bin/python
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
SIGNOFF ?= signoff
CONFIG = signoff/lo.toml
CORNER ?= tt
REVIEW = core_dc core_step code_settle code_jump supply_step sum_amp_start steer_op ladder_dc comp_delay comp_push reg_line latch_drive rail_dip
CROSSING_BENCHES = core_dc steer_op ladder_dc comp_delay comp_push reg_line stab latch_drive osc
CROSSINGS = slow,fast_hot_low,slow_hot_low,typical_hot_low,fast_cold_high,fast_passives_slow,slow_passives_fast

.PHONY: setup run test bench review layout crossings trim-mismatch duty-mismatch logic flow datasheet clean

setup: $(VENV)/setup.stamp

# a virtual environment of the project's own, since the system python may refuse pip
$(VENV)/setup.stamp: requirements.txt
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

run: setup layout
	$(SIGNOFF) sim $(CONFIG) wave --corner tt
	$(PYTHON) scripts/plot_wave.py build/signoff/lo.sim.wave/spec/wave/tt doc/lo_wave.png

layout: build/gds/lo_core.gds doc/lo_core_layout.png

# The kit's PCell library writes a module into the temporary folder and deletes it after loading,
# so two builds that share one folder race; each build gets a folder of its own.
build/gds/lo_core.gds: scripts/draw_core.py $(VENV)/setup.stamp
	mkdir -p build/tmp
	folder=$$(mktemp -d "$(CURDIR)/build/tmp/layout.XXXXXX") && \
	  TMPDIR=$$folder $(PYTHON) scripts/draw_core.py; status=$$?; rm -rf "$$folder"; exit $$status

doc/lo_core_layout.png: build/gds/lo_core.gds scripts/plot_layout.py
	$(PYTHON) scripts/plot_layout.py build/gds/lo_core.gds $@

test: setup layout
	$(PYTHON) scripts/tie_distance.py build/gds/lo_core.gds
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIG) signoff/lo_core.toml; do \
	  start=$$(date +%s); $(SIGNOFF) run $$config; status=$$?; \
	  echo "$$config wall time: $$(( $$(date +%s) - start )) s"; [ $$status -eq 0 ] || exit $$status; \
	done
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending

bench: setup
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

review: setup
	@for bench in $(REVIEW); do \
	  for corner in tt slow fast; do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --schematic || exit 1; \
	  done; \
	done

crossings: setup
	@for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim benches/crossings.toml $$bench --corner $(CROSSINGS) --schematic --out build/crossings/$$bench || exit 1; \
	done

trim-mismatch: setup
	$(SIGNOFF) sim benches/mismatch.toml trim --corner tt,slow,fast --samples 6 --out build/trim_mismatch

duty-mismatch: setup layout
	$(SIGNOFF) sim benches/duty_mismatch.toml duty core_dc --corner tt,slow,fast --samples 30 --out build/duty_mismatch

logic: setup
	$(PYTHON) scripts/logic_bench.py

flow: setup
	bash scripts/flow.sh build/flow
	$(PYTHON) scripts/plot_layout.py build/flow/results/ihp-sg13g2/lo_cal/base/6_final.gds doc/lo_cal_layout.png 600 600

datasheet: setup
	$(PYTHON) scripts/plot_datasheet.py --spec build/signoff/lo/spec

clean:
	rm -rf build
