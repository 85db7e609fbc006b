// ---------------------------------------------------------------------------
// ppf_stage.sv  one polyphase stage, four phases
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module ppf_stage
  import ppf_network::*;
#(
    parameter int  NUMBER     = 1,
    parameter int  DRIVE_NET  = DRIVE,
    parameter real R1         = 30.0e3,
    parameter real C1         = 2.71e-12,
    parameter real R2         = 30.0e3,
    parameter real C2         = 2.71e-12,
    parameter real R1_BULK    = 0.0,      // rppd to bulk, whole resistor
    parameter real R2_BULK    = 0.0,
    parameter real GM         = 5.0e-3,
    parameter real RO         = 6.6e3,
    parameter real CIN        = 0.0,
    parameter real CGD        = 0.0,
    parameter real CDG        = 0.0,
    parameter real COUT       = 0.0,
    parameter real GATE_WIRE  = 0.0,
    parameter real OUT_WIRE   = 0.0
) ();

  // H(s) = -(R2/R1)(1 - jsR1C1)/(1 + sR2C2), zero at -ZERO_HZ
  localparam real PI      = 3.14159265358979323846;
  localparam real ZERO_HZ = 1.0 / (2.0 * PI * R1 * C1);
  localparam real POLE_HZ = 1.0 / (2.0 * PI * R2 * C2);
  localparam real GAIN    = R2 / R1;

  localparam int GATE_NET   = gate_net(NUMBER);
  localparam int OUTPUT_NET = output_net(NUMBER);

  initial begin
    int drive, lagging, gate, out;
    for (int phase = 0; phase < PHASES; phase++) begin
      drive   = node(DRIVE_NET, phase);
      lagging = node(DRIVE_NET, phase + 1);
      gate    = node(GATE_NET, phase);
      out     = node(OUTPUT_NET, phase);

      // input branch, C1 from the lagging drive point (k + 90)
      conductance(drive, gate, 1.0 / R1);
      capacitance(lagging, gate, C1);

      // feedback branch
      conductance(out, gate, 1.0 / R2);
      capacitance(out, gate, C2);

      // rppd bulk, half at each end
      capacitance(drive, GROUND, R1_BULK / 2.0);
      capacitance(gate, GROUND, R1_BULK / 2.0);
      capacitance(out, GROUND, R2_BULK / 2.0);
      capacitance(gate, GROUND, R2_BULK / 2.0);

      // hinv two-port, currents into the inverter
      transfer(gate, gate, 0.0, CIN);
      transfer(gate, out, 0.0, -CGD);
      transfer(out, gate, GM, -CDG);
      transfer(out, out, 1.0 / RO, COUT);

      // wires
      capacitance(gate, GROUND, GATE_WIRE);
      capacitance(out, GROUND, OUT_WIRE);
    end
  end

endmodule
