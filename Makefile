CONFIG := signoff/nyapipe.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: sim test unit signoff bench switch logic-check crossed clean layout datasheet

# Stage bench at one corner, printing its figures
sim:
	signoff sim $(CONFIG) stage --corner $(CORNER)

# One bench at one corner: make bench BENCH=loop CORNER=ss_cold
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

# Layout of the opamp, drawn from the circuit files
layout:
	$${PYTHON_EXE:-$(PYTHON)} layout/prop_amp.py build/layout/prop_amp.gds

signoff: layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: unit signoff

# Datasheet and its plots from the last sign-off run
datasheet:
	$(PYTHON) doc/datasheet.py build/signoff/nyapipe

clean:
	rm -rf build

# Benches that no row uses, at every corner
switch:
	signoff sim $(CONFIG) switch --corner tt,ss_hot,ss_cold,ff_cold

logic-check:
	signoff sim $(CONFIG) logic_check --corner tt,ss_hot,ss_cold,ff_cold

# Each block's shortest bench at the crossings beyond the locked corners
crossed: layout
	signoff sim tests/cases/crossed_corners.toml loop boost replica startup switch logic_check stage \
	  --corner ff_hot_low,ss_rc_low,ff_rc_high --out build/signoff/crossed
