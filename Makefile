# ---------------------------------------------------------------------------
# Makefile : Tobkick builds, benches and sign-off
# ---------------------------------------------------------------------------
CORNER  ?= tt
CONFIG  := signoff/tobkick.toml
PYTHON  ?= python3
BUILD   := build

.PHONY: all rtl layout extracted xo chirp lag rn pull clock bias ready powerup handover handover_clock driver slicer ampdet seq flow model-startup startup-sweep test signoff datasheet clean

all: rtl

# ---------------------------------------------------------------------------
# Sequencer for d_cosim
# ---------------------------------------------------------------------------
rtl: $(BUILD)/rtl/tobkick_ctrl.vvp $(BUILD)/rtl/tobkick_qual_short.vvp

$(BUILD)/rtl/tobkick_ctrl.vvp: rtl/tobkick_ctrl.sv rtl/tobkick_qual.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s tobkick_ctrl -o $@ $^

# The handover and handover_clock benches count 192 slicer cycles to the
# hand-over, not the product's count, so a deck of 13 to 15 us sees both
# edges with the boost settled before its fall, and the boost's sequencing
# of its stages after each.
$(BUILD)/rtl/tobkick_qual_short.vvp: rtl/tobkick_qual.sv Makefile
	mkdir -p $(dir $@)
	iverilog -g2012 -s tobkick_qual -P tobkick_qual.HANDOVER=192 -o $@ $(filter %.sv,$^)

# ---------------------------------------------------------------------------
# Layout of the Pierce core
# ---------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/xo_core.gds

$(BUILD)/layout/xo_core.gds: layout/xo_core.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null

# Magic writes every finger as a device, and the whole-circuit benches
# simulate the core with its fingers merged back into nf.
extracted: $(BUILD)/extracted/xo_core_merged.spice

$(BUILD)/extracted/xo_core_merged.spice: $(BUILD)/layout/xo_core.gds tools/merge_fingers.py
	signoff extract --out $(BUILD)/extract signoff/xo_core.toml xo_core
	$(PYTHON) tools/merge_fingers.py $(BUILD)/extracted/xo_core.spice $@

# ---------------------------------------------------------------------------
# Benches at one corner
# ---------------------------------------------------------------------------
xo clock ready powerup handover handover_clock: rtl extracted
	signoff sim $(CONFIG) $@ --corner $(CORNER)

chirp lag:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

rn pull bias driver slicer ampdet: extracted
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# ---------------------------------------------------------------------------
# Logic benches and the OpenROAD flow
# ---------------------------------------------------------------------------
seq flow:
	signoff sim $(CONFIG) $@ --corner tt

# ---------------------------------------------------------------------------
# Start-up model
# ---------------------------------------------------------------------------
N         ?= 6
MODEL_OUT := $(BUILD)/model/run_$(CORNER)

# The start-up of the case is printed even when the bench fails after its
# record is written, and the target then fails with the bench.
model-startup: rtl extracted
	mkdir -p $(BUILD)/model
	signoff sim $(CONFIG) model --corner $(CORNER) --out $(MODEL_OUT); \
	status=$$?; \
	$(PYTHON) -m tobkick.model startup --data $(MODEL_OUT)/spec/model/$(CORNER)/model.json --n $(N) && exit $$status

startup-sweep: rtl extracted
	$(PYTHON) -m tobkick.sweep

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test: rtl
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	$(PYTHON) -m pytest -q tests

signoff: rtl extracted
	signoff run $(CONFIG)
	signoff run signoff/xo_core.toml

# ---------------------------------------------------------------------------
# Datasheet tables and curves from the last sign-off run
# ---------------------------------------------------------------------------
RUN ?= sign-off run of commit $(shell git rev-parse --short HEAD 2>/dev/null)

datasheet:
	PYTHONPATH=. $(PYTHON) tools/datasheet.py --signoff $(BUILD)/signoff --run "$(RUN)"

clean:
	rm -rf $(BUILD)
