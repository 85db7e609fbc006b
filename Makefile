# ---------------------------------------------------------------------------
# Makefile  build, main job and tests of hinvpolyphase
# ---------------------------------------------------------------------------

PYTHON  ?= python3
# Python with KLayout's klayout module (the machine image sets PYTHON_EXE)
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUN_TT  := build/signoff/hinvpolyphase.sim.ac/spec

include rtl/rtl.mk

.PHONY: all run test pytest signoff design layout picture logic clean

all: rtl layout

# ---------------------------------------------------------------------------
# Main job: response at typical
# ---------------------------------------------------------------------------

# signoff sim exits non-zero when a row is missed, and irr is missed by
# design (signoff/pending), so its status is not taken. The plot step fails
# when the run left no response behind.
run: all
	-signoff sim signoff/hinvpolyphase.toml ac --corner tt_27C_1v20
	cat $(RUN_TT)/table.md
	$(PYTHON) bench/measure.py plot $(RUN_TT)/ac/tt_27C_1v20 --output doc/response_tt.png

design:
	$(PYTHON) design/elements.py

# ---------------------------------------------------------------------------
# Drawn core
# ---------------------------------------------------------------------------

# layout/core.py draws the core from the kit's PCells, with the sizes of
# design/elements.csv and spice/hinv.spice; it takes under a second, so it
# always runs (a planted fault in the script must reach the GDS).
layout:
	$(KLAYOUT_PYTHON) layout/core.py build/core.gds

# doc/core_layout.png is generated: layout/picture.py draws build/core.gds
# with KLayout's LayoutView, headless, in the kit's layer colours.
picture: layout
	$(KLAYOUT_PYTHON) layout/picture.py build/core.gds doc/core_layout.png 900

# ---------------------------------------------------------------------------
# Controller testbench
# ---------------------------------------------------------------------------

# ppf_ctrl around the real-number model, and the reset test, in Icarus; the
# logs go to build/logic.
logic:
	bash -e -o pipefail tb/logic.sh

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q design/tests tests

signoff: all
	cat signoff/pending
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build/signoff build/ppf_ctrl.vvp build/core.gds build/extracted build/logic
