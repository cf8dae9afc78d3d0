include rtl/build.mk
include layout/layout.mk
include flow/flow.mk

# XSCHEM NETLISTS
# xschem needs ~/.xschem to exist, or it may exit with no netlist where HOME is empty.
XSCHEM_RC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BLOCKS    := didtra_precharge didtra_transfer didtra_converter didtra_schmitt
NETLISTS  := $(foreach name,$(BLOCKS) didtra_cell,build/xschem/$(name).spice)

.PHONY: netlists
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(HOME)/.xschem build/xschem
	@rm -f $@
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEM_RC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o ../build/xschem -N $*.spice $*.sch >/dev/null
	@test -s $@ && grep -qi '^\.subckt $* ' $@ || { echo "no netlist for $*"; rm -f $@; exit 1; }

build/xschem/didtra_cell.spice: $(foreach name,$(BLOCKS),xschem/$(name).sch xschem/$(name).sym)

# REAL-NUMBER MODEL PARAMETERS
# The committed parameters of the model, from the block runs of the model_ts bench at tt in both ranges
MODEL_PARAMS_RUNS    := build/model_params
MODEL_PARAMS_COMMAND := signoff sim signoff/didtra.toml model_ts --corner tt -j 2 --out $(MODEL_PARAMS_RUNS)

.PHONY: model-params
model-params: netlists layout
	$(MODEL_PARAMS_COMMAND)
	PYTHONPATH=benches python3 -m didtra_bench.cell_parameters --svh model/didtra_cell_tt.svh \
	  --command '$(MODEL_PARAMS_COMMAND)' \
	  $(MODEL_PARAMS_RUNS)/spec/model_ts/tt_fine_0 $(MODEL_PARAMS_RUNS)/spec/model_ts/tt_fine_1

# RUNS
.PHONY: test signoff run
test: cosim netlists layout
	python3 -m pytest -q tests
	$(MAKE) signoff

signoff: cosim netlists layout
	@echo "Pending rows (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/didtra.toml
	signoff run signoff/didtra_cell.toml

run: cosim netlists layout
	signoff sim signoff/didtra.toml row --corner tt
	@for range in 0 1; do \
	  echo "fine = $$range: Cf of 15, 22, 40 and 80 fF on cells 0 to 3"; \
	  grep '^cell' build/signoff/didtra.sim.row/spec/row/tt_fine_$$range/run.log || exit 1; \
	done

# DATASHEET
# Runs too long for CI, recorded in doc/data: the Cf sweep, and the tables and mismatch samples
# of a whole signoff run of both configurations (SIGNOFF names its build folder).
SIGNOFF ?= build/signoff

.PHONY: curves record plots
curves: netlists layout
	python3 doc/record.py curves tt slow fast

record:
	python3 doc/record.py signoff $(SIGNOFF)

plots:
	python3 doc/plots.py
