# ---------------------------------------------------------------------------
# Makefile : Tobkick builds, benches and sign-off
# ---------------------------------------------------------------------------
CORNER  ?= tt
CONFIG  := signoff/tobkick.toml
PYTHON  ?= python3
BUILD   := build

.PHONY: all rtl layout xo chirp rn pull clock bias powerup driver slicer test signoff clean

all: rtl

# ---------------------------------------------------------------------------
# Sequencer for d_cosim
# ---------------------------------------------------------------------------
rtl: $(BUILD)/rtl/tobkick_ctrl.vvp

$(BUILD)/rtl/tobkick_ctrl.vvp: rtl/tobkick_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# ---------------------------------------------------------------------------
# Layout of the Pierce core
# ---------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/xo_core.gds

$(BUILD)/layout/xo_core.gds: layout/xo_core.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null

# ---------------------------------------------------------------------------
# Benches at one corner
# ---------------------------------------------------------------------------
xo clock powerup: rtl
	signoff sim $(CONFIG) $@ --corner $(CORNER)

chirp rn pull bias driver slicer:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
