# KULTA receiver channel

CONFIG := signoff/kulta.toml
PYTHON ?= python3
CORNER ?= tt

.PHONY: all logic flow pulse tables trim speed test pytest signoff bench report datasheet clean crossed walk-mismatch delay-split layout draw layout-plot extract walk-model long-record nodesets

all: pulse

# Run the pulse test on the whole channel
pulse: extract
	signoff sim $(CONFIG) pulse --corner $(CORNER)

# Run the control register's bench and reset test in Icarus
logic:
	$(PYTHON) -m kulta.logic --out build/logic --check

# Take the control register through the stock OpenROAD flow
flow:
	$(PYTHON) -m kulta.flow --out build/flow

# Write gm/IC tables at typical
tables:
	$(PYTHON) -m kulta.tables --corner tt --out build/tables

# Find the WALK code at typical
trim:
	$(PYTHON) -m kulta.trim --out build/trim

# Run one bench, e.g. make bench BENCH=ac CORNER=ss_hot
bench: extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run each block's shortest bench at the crossed corners, outside CI
crossed: extract
	$(PYTHON) -m kulta.crossed --out build/crossed

# Run walk over every band under mismatch at typical, outside CI
walk-mismatch: extract
	signoff sim $(CONFIG) walk --corner tt --samples 10

# Split the delay spread under mismatch by block at ss_hot, outside CI
delay-split: extract
	$(PYTHON) -m kulta.split --corner ss_hot --samples 20 --out build/split

# Draw the model's 200-point walk curve at one corner, e.g. make walk-model CORNER=ss_hot
walk-model: extract
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/walk_model_$(CORNER)
	$(PYTHON) -m kulta.walkplot build/walk_model_$(CORNER)/spec/model/$(CORNER) build/walk_model_$(CORNER).png --corner "at $(CORNER)"

# Single-shot jitter and false alarms from the model over a long record at tt, outside CI
long-record: extract
	signoff sim $(CONFIG) model --corner tt --out build/long_record/model
	signoff sim $(CONFIG) ac --corner tt --out build/long_record/ac
	$(PYTHON) -m kulta.record --model build/long_record/model/spec/model/tt --ac build/long_record/ac/spec/ac/tt --out build/long_record/record

# Write the nodesets of tt, ss_cold and ff_cold at every gain code from their
# nominal operating points; rerun after any change to the cells or the
# extraction
nodesets: extract
	for corner in tt ss_cold ff_cold; do \
	  signoff sim $(CONFIG) nodeset --corner $$corner --out build/nodeset/$$corner || exit 1; \
	  for code in 00 01 10 11; do \
	    $(PYTHON) -m kulta.nodeset build/nodeset/$$corner/spec/nodeset/$$corner/operating_point_$$code.ic benches/nodeset/$${corner}_$$code.inc --corner "$$corner, code $$code" || exit 1; \
	  done; \
	done

# Write the echo shape
benches/echo.inc: kulta/echo.py
	$(PYTHON) -m kulta.echo

# Draw the quad and the TIA into build/layout
KLAYOUT ?= klayout
KLAYOUT_ENV = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# Draw, then stand in for the collector route skew that signoff cannot
# extract: measure the straight and crossed routes in the written GDS
layout: draw
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/routes.py

draw:
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/core.py

# Extract the quad and the TIA with Magic through signoff, then merge each MOS device's
# parallel fingers back into one device for the channel's benches (the
# channel's configuration names the merged netlist)
extract: layout
	signoff extract signoff/kulta.toml quad
	signoff extract signoff/tia.toml tia
	$(PYTHON) -m kulta.merge build/extracted/tia.spice build/extracted/tia_merged.spice

# Plot the drawn cells for the docs
layout-plot: layout
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/plot.py

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout extract
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: pytest signoff

clean:
	rm -rf build

# Write the README's results table from the last full run
report:
	$(PYTHON) -m kulta.report

# Write the datasheet's tables and plots from a full run, e.g.
# make datasheet RUN=build/signoff/kulta RUN_NAME="the CI run of ..."
RUN ?= build/signoff/kulta
RUN_NAME ?=
datasheet:
	$(PYTHON) -m kulta.sheet --run $(RUN) $(if $(RUN_NAME),--name "$(RUN_NAME)")

# Time one 80 ns whole-channel transient at tt
speed: extract
	$(PYTHON) -m kulta.speed
