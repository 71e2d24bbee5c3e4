# =============================================================================
# Makefile  Build, operating points and tests of the MUDEX channel
# =============================================================================

PDK_ROOT   ?= /opt/pdk
PYTHON     ?= python3
PYTHON_EXE ?= $(PYTHON)
SIGNOFF    ?= signoff

KIT_HD     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY    := $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE  := $(KIT_HD)/spice/sky130_fd_sc_hd.spice
KIT_VLOG   := $(KIT_HD)/verilog
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

BUILD      := build
SEQ        := $(BUILD)/seq
LIMITS     := signoff/mudex.limits.toml
CORNERS    := tt ss_hot ss_cold ff_hot ff_cold
OP_BLOCKS  := csa pz shaper bias
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))
DRAWN_GDS  := $(BUILD)/layout/core.gds

# Files each operating-point deck needs, ahead of its own body
OP_CELLS_csa    := cells/csa.sp cells/reset.sp
OP_CELLS_pz     := cells/pz.sp
OP_CELLS_shaper := cells/shaper.sp cells/buffer.sp
OP_CELLS_bias   := cells/bias.sp

export TMPDIR ?= /tmp

.PHONY: all setup rtl synth layout extract antenna mim picture op function unit test crossings gating flow plots model-records model-corners wake-record clean

all: rtl synth layout extract

# -----------------------------------------------------------------------------
# Tools
# -----------------------------------------------------------------------------

# The EDA tools and the PDK come with the machine. Debian and PyPI supply the
# rest, and a missing tool stops the build here.
setup:
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make > /dev/null
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check pytest
	@for tool in $(SIGNOFF) ngspice iverilog vvp yosys magic openroad; do \
	    command -v $$tool > /dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -d $(PDK_ROOT)/sky130A || { echo "missing PDK under $(PDK_ROOT)"; exit 1; }

# -----------------------------------------------------------------------------
# Sequencer
# -----------------------------------------------------------------------------

rtl: $(SEQ)/seq_cosim.vvp

$(SEQ)/seq_cosim.vvp: rtl/seq.sv benches/cosim/seq_cosim.sv | $(SEQ)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -I$(KIT_VLOG) -s seq_cosim -o $@ \
	    $(KIT_VLOG)/primitives.v $(KIT_VLOG)/sky130_fd_sc_hd.v $^

synth: $(SEQ)/seq.sp

$(SEQ)/seq.json: rtl/seq.sv flow/synth.tcl | $(SEQ)
	LIBERTY=$(LIBERTY) OUTPUT=$(SEQ) yosys -q -l $(SEQ)/synth.log -c flow/synth.tcl

$(SEQ)/seq.sp: $(SEQ)/seq.json scripts/spice_netlist.py
	$(PYTHON) scripts/spice_netlist.py $< seq $(KIT_SPICE) $@

$(SEQ):
	mkdir -p $@

# -----------------------------------------------------------------------------
# Layout of the core
# -----------------------------------------------------------------------------

layout: $(BUILD)/layout/core.gds

$(BUILD)/layout/core.gds: layout/core.tcl
	mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > $(@D)/magic.log 2>&1
	@test -s $@ || { tail -20 $(@D)/magic.log; exit 1; }

# Magic extracts each finger as a device of its own. The channel simulates
# the extraction with the fingers merged back into the schematic's devices,
# which runs several times faster and computes the same.
extract: $(BUILD)/extracted/core_merged.spice

$(BUILD)/extracted/core.spice: $(BUILD)/layout/core.gds signoff/core.toml cells/core.sp cells/csa.sp cells/reset.sp cells/pz.sp
	$(SIGNOFF) extract signoff/core.toml core

$(BUILD)/extracted/core_merged.spice: $(BUILD)/extracted/core.spice scripts/merge_fingers.py
	$(PYTHON) scripts/merge_fingers.py cells/core.sp core $< $@

# Magic's antenna check on every drawn layout, which signoff does not make on
# an analog block. It reads the GDS files as they are and draws none of them.
antenna:
	$(PYTHON) scripts/antenna.py --rcfile $(MAGICRC) --script layout/antenna.tcl \
	    --work $(BUILD)/antenna $(DRAWN_GDS)

# The kit's MIM cell extracted alone, against the plate capacitance that the
# pending row core_mim_extraction gives for Magic's count above the device.
mim:
	$(PYTHON) scripts/mim_extraction.py --rcfile $(MAGICRC) --script layout/mim_extraction.tcl \
	    --pending signoff/pending --work $(BUILD)/mim

# The picture needs the KLayout module, which $(PYTHON_EXE) provides.
picture: doc/core_layout.png

doc/core_layout.png: $(BUILD)/layout/core.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

# -----------------------------------------------------------------------------
# Operating points of every block at every corner
# -----------------------------------------------------------------------------

op: doc/op_points.txt

doc/op_points.txt: scripts/op_table.py $(foreach c,$(CORNERS),$(foreach b,$(OP_BLOCKS),$(BUILD)/op/$(c)/$(b).log))
	$(PYTHON) scripts/op_table.py $(BUILD)/op "$(CORNERS)" "$(OP_BLOCKS)" > $@

define op_rule
$(BUILD)/op/$(1)/$(2).log: benches/op/$(2).sp $(OP_CELLS_$(2)) $(LIMITS) scripts/corner_header.py
	mkdir -p $$(@D)
	printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > $$(@D)/.spiceinit
	{ head -n 1 benches/op/$(2).sp; \
	  $(PYTHON) scripts/corner_header.py $(LIMITS) $(1); \
	  cat $(OP_CELLS_$(2)); tail -n +2 benches/op/$(2).sp; } > $$(@D)/$(2).sp
	cd $$(@D) && ngspice -b $(2).sp > $(2).log 2> $(2).err
endef
$(foreach c,$(CORNERS),$(foreach b,$(OP_BLOCKS),$(eval $(call op_rule,$(c),$(b)))))

# -----------------------------------------------------------------------------
# Main job and tests
# -----------------------------------------------------------------------------

function: all
	$(SIGNOFF) sim signoff/mudex.toml function --corner tt

unit:
	$(PYTHON) -m pytest -q tests

test: all antenna mim unit
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

# The crossings of the specification's ranges, outside CI. The figures are
# recorded in doc/crossings.rst.
crossings: all
	$(SIGNOFF) run crossings/crossings.toml

# The kit-cell sequencer through its whole wake and past ready, outside CI.
# The figures are recorded in the datasheet.
gating: all
	$(SIGNOFF) run records/records.toml

# Datasheet plots from the last run of signoff/mudex.toml, whose name RUN gives
# (make plots RUN="CI run at commit ...")
plots:
	$(PYTHON) scripts/plots.py $(BUILD)/signoff/mudex/spec "$(RUN)" doc

# The sequencer through the kit's stock OpenROAD flow, as the bench flow of
# signoff/mudex.toml runs it in CI. Recorded in doc/flow.rst.
flow:
	flow/flow.sh $(BUILD)/flow

# The model's sweeps and their transistor points, outside CI, at one corner
# (RECORD_CORNER). The tables go to doc/model_records_<corner>.txt with the
# command and commit that made them, and so does a failed run.
RECORD_CORNER ?= tt
RECORD_OUT    := $(BUILD)/model_records/$(RECORD_CORNER)
RECORD_DOC    := doc/model_records_$(RECORD_CORNER).txt
RECORD_CMD    := $(SIGNOFF) sim records/model.toml model_records --corner $(RECORD_CORNER) --out $(RECORD_OUT) -j 1

model-records: all
	rm -rf $(RECORD_OUT)
	mkdir -p $(RECORD_OUT)
	{ echo "Generated by make model-records (benches/model_records.py), not edited by hand."; \
	  echo "Command: $(RECORD_CMD)"; \
	  echo "Commit:  $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!$(RECORD_DOC)' || echo ', with uncommitted changes')"; \
	  echo; } > $(RECORD_DOC)
	$(RECORD_CMD) > $(RECORD_OUT).log 2>&1; status=$$?; \
	  log=$(RECORD_OUT)/spec/model_records/$(RECORD_CORNER)/command.log; \
	  if [ $$status -eq 0 ] && [ -s $$log ]; then cat $$log >> $(RECORD_DOC); \
	  else { echo "FAILED with exit status $$status:"; tail -n 20 $(RECORD_OUT).log; } >> $(RECORD_DOC); exit 1; fi

# The model bench at every corner, outside CI. Its figures and the verdict
# of each row go to doc/model_corners.txt with the command and commit that
# made them. A missed row is recorded and the next corner runs, while a run
# that prints no figures stops the target.
CORNERS_OUT := $(BUILD)/model_corners
CORNERS_DOC := doc/model_corners.txt
CORNERS_CMD  = $(SIGNOFF) sim signoff/mudex.toml model --corner $$corner --out $(CORNERS_OUT)/$$corner -j 1

model-corners: all
	rm -rf $(CORNERS_OUT)
	mkdir -p $(CORNERS_OUT)
	{ echo "Generated by make model-corners (benches/model_run.py), not edited by hand."; \
	  echo "Command: $(SIGNOFF) sim signoff/mudex.toml model --corner CORNER --out $(CORNERS_OUT)/CORNER -j 1"; \
	  echo "Commit:  $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!$(CORNERS_DOC)' || echo ', with uncommitted changes')"; } > $(CORNERS_DOC)
	@for corner in $(CORNERS); do \
	  echo "== $$corner"; \
	  $(CORNERS_CMD) > $(CORNERS_OUT)/$$corner.log 2>&1; status=$$?; \
	  log=$(CORNERS_OUT)/$$corner/spec/model/$$corner/command.log; \
	  { echo; echo "Corner $$corner"; echo; } >> $(CORNERS_DOC); \
	  if [ -s $$log ] && grep -q '^agree_pct = ' $$log; then \
	    grep ' = ' $$log >> $(CORNERS_DOC); grep '^row ' $(CORNERS_OUT)/$$corner.log >> $(CORNERS_DOC); \
	  else { echo "FAILED with exit status $$status:"; tail -n 20 $(CORNERS_OUT)/$$corner.log; } >> $(CORNERS_DOC); exit 1; fi; \
	done

# The whole 126 us wake at every corner beside the short wake of CI, both
# against the static reference, outside CI. Each corner's figures go to
# doc/wake_record.txt with the commands and commit that made them, and a run
# that prints no figures stops the target.
WAKE_OUT := $(BUILD)/wake_record
WAKE_DOC := doc/wake_record.txt
WAKE_WHOLE_CMD := $(SIGNOFF) sim records/wake.toml wake_whole --out $(WAKE_OUT)/whole -j 5
WAKE_SHORT_CMD := $(SIGNOFF) sim signoff/mudex.toml wake --samples 0 --out $(WAKE_OUT)/short -j 5

wake-record: all
	rm -rf $(WAKE_OUT)
	mkdir -p $(WAKE_OUT)
	{ echo "Generated by make wake-record (benches/wake_run.py), not edited by hand."; \
	  echo "Commands: $(WAKE_WHOLE_CMD)"; \
	  echo "          $(WAKE_SHORT_CMD)"; \
	  echo "Commit:   $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!$(WAKE_DOC)' || echo ', with uncommitted changes')"; } > $(WAKE_DOC)
	$(WAKE_WHOLE_CMD) > $(WAKE_OUT)/whole.log 2>&1 || true
	$(WAKE_SHORT_CMD) > $(WAKE_OUT)/short.log 2>&1 || true
	@for corner in $(CORNERS); do \
	  { echo; echo "Corner $$corner"; } >> $(WAKE_DOC); \
	  for form in whole short; do \
	    bench=$$([ $$form = whole ] && echo wake_whole || echo wake); \
	    log=$(WAKE_OUT)/$$form/spec/$$bench/$$corner/command.log; \
	    if [ -s $$log ] && grep -q '^wake_us = ' $$log; then \
	      { echo; echo "  $$form"; sed 's/^/    /' $$log; } >> $(WAKE_DOC); \
	    else { echo "  $$form FAILED:"; tail -n 20 $(WAKE_OUT)/$$form.log; } >> $(WAKE_DOC); exit 1; fi; \
	  done; \
	done

clean:
	rm -rf $(BUILD)
