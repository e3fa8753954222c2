CONFIG := signoff/nyapipe.toml
CORNER ?= tt
PYTHON ?= python3
PARAMS ?= build/signoff/nyapipe/spec/pipeline/tt/parameters.json

.PHONY: sim test unit signoff bench switch logic-check crossed clean layout pipeline pipeline-long \
	sequencer flow datasheet

# Stage bench at one corner, printing its figures
sim: layout
	signoff sim $(CONFIG) stage --corner $(CORNER)

# One bench at one corner: make bench BENCH=loop CORNER=ss_cold
bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

# Sequencer testbenches in Icarus and its OpenROAD flow, in build/tb and build/flow
sequencer:
	$(PYTHON) tb/run_sequencer.py

flow:
	$(PYTHON) flow/run_flow.py

# Layout of the opamp, drawn from the circuit files
layout:
	$${PYTHON_EXE:-$(PYTHON)} layout/prop_amp.py build/layout/prop_amp.gds

# Every configuration at once, each into its own log, printed when all have ended
signoff: layout
	@mkdir -p build/signoff; pids=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/signoff/$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	status=0; \
	for entry in $$pids; do \
	  wait $${entry%%:*} || status=1; \
	  echo "== signoff run signoff/$${entry#*:}.toml"; cat build/signoff/$${entry#*:}.log; \
	done; \
	exit $$status

test: unit signoff

# Datasheet and its plots from the last sign-off run
datasheet:
	$(PYTHON) doc/datasheet.py build/signoff/nyapipe

clean:
	rm -rf build

# Benches that no row uses, at every corner
switch: layout
	signoff sim $(CONFIG) switch --corner tt,ss_hot,ss_cold,ff_cold

logic-check: layout
	signoff sim $(CONFIG) logic_check --corner tt,ss_hot,ss_cold,ff_cold

# Each block's shortest bench at the crossings beyond the locked corners
crossed: layout
	signoff sim tests/cases/crossed_corners.toml loop boost replica startup switch logic_check stage \
	  --corner ff_hot_low,ss_rc_low,ff_rc_high --out build/signoff/crossed

# Model pipeline, 4096-point spectrum: make pipeline PARAMS=file.json
pipeline:
	$(PYTHON) model/pipeline.py $(PARAMS)

# Long model records, written into doc/pipeline_model.rst even when a run fails
pipeline-long:
	$(PYTHON) model/pipeline_report.py $(PARAMS) doc/pipeline_model.rst
