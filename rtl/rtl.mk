# ---------------------------------------------------------------------------
# rtl.mk  Icarus build of ppf_ctrl for d_cosim
# ---------------------------------------------------------------------------

IVERILOG    ?= iverilog
PYTHON      ?= python3
RTL_SOURCES := rtl/ppf_band.sv rtl/ppf_ctrl.sv

.PHONY: rtl
rtl: build/ppf_ctrl.vvp

# The decode package is committed, so that the flow and the benches read it
# without a build, and tests/test_band_decode.py holds it to the table. It is
# written on every make rtl, because a copied tree need not keep the times
# that make compares.
rtl/ppf_band.sv: FORCE
	$(PYTHON) rtl/band_decode.py design/band_table.csv $@

.PHONY: FORCE
FORCE:

# ngspice's ivlng loads this file into its own libvvp, which must come from
# the same Icarus release as the iverilog that compiles it.
build/ppf_ctrl.vvp: $(RTL_SOURCES) rtl/rtl.mk
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s ppf_ctrl -o $@ $(RTL_SOURCES)
