// ---------------------------------------------------------------------------
// corner_typical.sv  provisional typical figures typed from design tables
// ---------------------------------------------------------------------------
// Drawn R and C are those of design/elements.csv, the rppd bulk capacitance
// that of the two halves of each resistor in the stage netlists, hinv and
// the gates those of design/kit.py at tt_27C_1v20, and the wires the
// estimated loads of the netlists. A package of the same names generated
// from simulation takes the place of this file.
//
// The switch figure of 810 fF a side holds the two gates on each node of
// phase_switch (one on, one dummy). A tap_mux output carries one gate, so
// the mux takes half of it a gate, and a pad with its three gates gets the
// full figure and a half.

`timescale 1ns/1ps

package ppf_corner;

  // phase_switch and tap_mux gates
  localparam real SWITCH_OHM        = 77.2;
  localparam real SWITCH_FARAD      = 810.0e-15;
  localparam real MUX_OHM           = 77.2;
  localparam real MUX_FARAD         = 405.0e-15;

  // stage elements, drawn
  localparam real R1_1              = 12727.7;
  localparam real C1_1              = 1.14955e-12;
  localparam real R2_1              = 8643.33;
  localparam real C2_1              = 0.780668e-12;
  localparam real R1_2              = 29979.0;
  localparam real C1_2              = 2.70852e-12;
  localparam real R2_2              = 29786.3;
  localparam real C2_2              = 2.69070e-12;
  localparam real R1_3              = 70633.6;
  localparam real C1_3              = 6.38112e-12;
  localparam real R2_3              = 82692.7;
  localparam real C2_3              = 7.46877e-12;

  // rppd to bulk, whole resistor
  localparam real R1_BULK_FARAD_1   = 7.20e-15;
  localparam real R2_BULK_FARAD_1   = 4.97e-15;
  localparam real R1_BULK_FARAD_2   = 16.60e-15;
  localparam real R2_BULK_FARAD_2   = 16.50e-15;
  localparam real R1_BULK_FARAD_3   = 38.75e-15;
  localparam real R2_BULK_FARAD_3   = 45.33e-15;

  // hinv at its trip point
  localparam real GM                = 5.05e-3;
  localparam real RO                = 6.63e3;
  localparam real CIN               = 309.0e-15;
  localparam real CGD               = 29.6e-15;
  localparam real CDG               = 118.0e-15;
  localparam real COUT              = 40.9e-15;

  // wires
  localparam real DRIVE_WIRE_FARAD  = 40.0e-15;
  localparam real GATE_WIRE_FARAD_1 = 0.0;
  localparam real GATE_WIRE_FARAD_2 = 0.0;
  localparam real GATE_WIRE_FARAD_3 = 0.0;
  localparam real OUT_WIRE_FARAD_1  = 50.0e-15;
  localparam real OUT_WIRE_FARAD_2  = 35.0e-15;
  localparam real OUT_WIRE_FARAD_3  = 0.0;

endpackage
