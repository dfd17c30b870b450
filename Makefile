PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD := build
CELLS := cb_bitcell cb_inlatch cb_nand2 cb_nand3 cb_inv cb_wldrv cb_precharge cb_colmux cb_write cb_dout
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE
CORNERS := tt ss_cold ff_hot sf_cold fs_hot

.PHONY: all netlists layout logic test kit-rules signoff macro model-params flow check crossings clean

all: netlists layout

# SCHEMATICS
# xschem exits 1 with no netlist where HOME has no .xschem, so each run gets one.
$(BUILD)/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(BUILD)/xschem_home/.xschem
	HOME=$(abspath $(BUILD)/xschem_home) xschem -n -s -q -x \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o $(@D) $<
	@test -s $@

netlists: $(NETLISTS) $(BUILD)/logic/macro_client.vvp

# LAYOUT
BLOCKS := cb_bitcell cb_precharge cb_colmux cb_write cb_dout
LAYOUTS := $(BLOCKS) cb_colslice
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Magic waits at its prompt when a script fails, so its input is closed, and
# the old GDS goes first so that a failed script leaves none.
$(BUILD)/layout/%.gds: layout/%.tcl
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@

# The slice places the blocks from their .mag files.
$(BUILD)/layout/cb_colslice.gds: $(BLOCKS:%=$(BUILD)/layout/%.gds)

# A row of three slices, extracted flat for the bitline loads of the middle one.
$(BUILD)/layout/row/cb_colslice_row.spice: layout/cb_colslice_row.tcl $(BUILD)/layout/cb_colslice.gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@

layout: $(LAYOUTS:%=$(BUILD)/layout/%.gds) $(BUILD)/layout/row/cb_colslice_row.spice

# LOGIC
logic:
	bash tests/logic/run_seq_tb.sh $(BUILD)/logic

# TESTS
test: netlists kit-rules
	$(PYTHON) -m pytest -q tests
	bash tests/logic/run_seq_tb.sh $(BUILD)/logic

# Our own measurement of LU.b and the wide-line spaces on the drawn cells.
kit-rules: $(BUILD)/layout/cb_bitcell.gds $(BUILD)/layout/cb_colslice.gds
	$(PYTHON_EXE) measure/kit_rules.py $^

# MODEL PARAMETERS
# The logic bench runs the model on these files. They are refreshed from the
# model bench at every corner and committed.
model-params: netlists layout
	@for corner in $(CORNERS); do \
	  signoff sim signoff/cutover_bank.toml model --corner $$corner \
	    --out $(BUILD)/model-params/$$corner || exit 1; \
	  { echo "# copied by make model-params from signoff sim ... model --corner $$corner"; \
	    cat $(BUILD)/model-params/$$corner/spec/model/$$corner/cb_macro_params.txt; } > model/params/$$corner.txt; \
	done

# FLOW
# The stock OpenROAD flow of the sequencer, into build/flow.
flow:
	bash flow/run_flow.sh

# The benches simulate the drawn cells extracted, so they need the layouts too.
macro: netlists layout
	signoff sim signoff/cutover_bank.toml macro --corner tt

# SIGN-OFF
# Every configuration in signoff/ runs whole; pending items are printed with the verdict.
signoff: netlists layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "pending items of signoff/pending:"; cat signoff/pending; \
	  echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

check: test signoff

# CROSSINGS
# Outside CI, recorded in doc/crossings.md.
crossings: netlists layout
	bash bench/crossings.sh $(BUILD)/crossings

clean:
	rm -rf $(BUILD)

# BENCH CLIENT
$(BUILD)/logic/macro_client.vvp: rtl/cb_seq.sv bench/macro_client.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^
