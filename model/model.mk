# ---------------------------------------------------------------------------
# model.mk  Icarus build and unit tests of the real-number model
# ---------------------------------------------------------------------------

MODEL_CORNER  ?= model/corner_typical.sv
# model/sources.f lists the model's files in compile order; the model bench
# reads the same list.
MODEL_SOURCES := $(shell cat model/sources.f)

.PHONY: model model-test

# gain runner at the corner given, for example
#   make model MODEL_CORNER=build/corner_ss.sv
#   vvp -n build/model/gain_tb.vvp +frequency_hz=2e6 +trim=7 +tap=2 +band=0
model: build/model/gain_tb.vvp

build/model/gain_tb.vvp: $(MODEL_CORNER) $(MODEL_SOURCES) model/gain_tb.sv model/model.mk
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s gain_tb -o $@ $(MODEL_CORNER) $(MODEL_SOURCES) model/gain_tb.sv

model-test:
	$(PYTHON) -m pytest -q tests/test_model.py
