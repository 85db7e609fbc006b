// ---------------------------------------------------------------------------
// ppf_stage.sv  one polyphase stage, four phases
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module ppf_stage
  import ppf_network::*;
#(
    parameter int  NUMBER     = 1,
    parameter int  DRIVE_NET  = DRIVE,
    parameter real R1         = 30.0e3,   // whole chain, every trim segment in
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
) (
    input logic [3:0] code,
    input logic [2:0] setting
);

  // H(s) = -(R2/R1)(1 - jsR1C1)/(1 + sR2C2), zero at -ZERO_HZ, whole chains
  localparam real PI      = 3.14159265358979323846;
  localparam real ZERO_HZ = 1.0 / (2.0 * PI * R1 * C1);
  localparam real POLE_HZ = 1.0 / (2.0 * PI * R2 * C2);
  localparam real GAIN    = R2 / R1;

  localparam int GATE_NET   = gate_net(NUMBER);
  localparam int OUTPUT_NET = output_net(NUMBER);
  localparam int FULL_CODE  = 15;

  // ---------------------------------------------------------------------------
  // Trim
  // ---------------------------------------------------------------------------

  // R1 and R2 as stamped, 0 before the first code
  real r1_ohm = 0.0;
  real r2_ohm = 0.0;

  // The code table gives R against nominal, and R1 and R2 are the whole
  // chains, so the ratio to code 15 (every segment in) scales them.
  function automatic real chain_ohm(input real whole, input int chain, input logic [3:0] at);
    return whole * ppf_corner::trim_factor(NUMBER, chain, at)
         / ppf_corner::trim_factor(NUMBER, chain, FULL_CODE);
  endfunction

  task automatic retrim(input logic [3:0] at);
    real r1, r2;
    int  drive, gate, out;
    r1 = chain_ohm(R1, 1, at);
    r2 = chain_ohm(R2, 2, at);
    if (!(r1 > 0.0) || !(r2 > 0.0))
      $fatal(1, "ppf_stage: stage %0d has no trim factor for code %0d", NUMBER, at);
    if (r1 == r1_ohm && r2 == r2_ohm)
      return;
    for (int phase = 0; phase < PHASES; phase++) begin
      drive = node(DRIVE_NET, phase);
      gate  = node(GATE_NET, phase);
      out   = node(OUTPUT_NET, phase);
      if (r1_ohm > 0.0) begin
        conductance(drive, gate, -1.0 / r1_ohm);
        conductance(out, gate, -1.0 / r2_ohm);
      end
      conductance(drive, gate, 1.0 / r1);
      conductance(out, gate, 1.0 / r2);
    end
    r1_ohm = r1;
    r2_ohm = r2;
  endtask

  // ---------------------------------------------------------------------------
  // Band
  // ---------------------------------------------------------------------------

  // C1, C2 and the bank switches' capacitance to ground beyond setting 0's
  // at the gate, drive and output nodes, as stamped, valid once banked
  real c1_farad         = 0.0;
  real c2_farad         = 0.0;
  real gate_side_farad  = 0.0;
  real drive_side_farad = 0.0;
  real out_side_farad   = 0.0;
  bit  banked           = 0;

  // The corner package holds every setting's figures and the parameters hold
  // setting 0's, so a setting stamps its difference to setting 0. The
  // switches' on-resistance is not modelled, because the network has no
  // plate nodes.
  function automatic real band_change(input int quantity, input logic [2:0] at);
    return ppf_corner::band_farad(NUMBER, quantity, at) - ppf_corner::band_farad(NUMBER, quantity, 0);
  endfunction

  task automatic bank_farads(input logic [2:0] at, output real c1, output real c2,
                             output real gate_side, output real drive_side, output real out_side);
    if (!(ppf_corner::band_farad(NUMBER, 1, at) > 0.0) || !(ppf_corner::band_farad(NUMBER, 2, at) > 0.0))
      $fatal(1, "ppf_stage: stage %0d has no bank figures for BAND %0d", NUMBER, at);
    c1         = C1 + band_change(1, at);
    c2         = C2 + band_change(2, at);
    gate_side  = band_change(3, at);
    drive_side = band_change(4, at);
    out_side   = band_change(5, at);
    if (!(c1 > 0.0) || !(c2 > 0.0))
      $fatal(1, "ppf_stage: stage %0d has no bank figures for BAND %0d", NUMBER, at);
  endtask

  task automatic reband(input logic [2:0] at);
    real c1, c2, gate_side, drive_side, out_side;
    int  drive, lagging, gate, out;
    bank_farads(at, c1, c2, gate_side, drive_side, out_side);
    if (c1 == c1_farad && c2 == c2_farad && gate_side == gate_side_farad
        && drive_side == drive_side_farad && out_side == out_side_farad)
      return;
    for (int phase = 0; phase < PHASES; phase++) begin
      drive   = node(DRIVE_NET, phase);
      lagging = node(DRIVE_NET, phase + 1);
      gate    = node(GATE_NET, phase);
      out     = node(OUTPUT_NET, phase);
      capacitance(lagging, gate, c1 - c1_farad);
      capacitance(out, gate, c2 - c2_farad);
      capacitance(gate, GROUND, gate_side - gate_side_farad);
      capacitance(drive, GROUND, drive_side - drive_side_farad);
      capacitance(out, GROUND, out_side - out_side_farad);
    end
    c1_farad         = c1;
    c2_farad         = c2;
    gate_side_farad  = gate_side;
    drive_side_farad = drive_side;
    out_side_farad   = out_side;
  endtask

  // ---------------------------------------------------------------------------
  // Fixed stamps
  // ---------------------------------------------------------------------------

  // C1 and C2 of the first setting go in among the fixed stamps, in the
  // order that they held before the banks, and the switches' difference to
  // setting 0 after them, so setting 0 sums to the same matrix bit for bit.
  // A setting change seen before this block has run is left to it.
  initial begin
    int drive, lagging, gate, out;
    bank_farads(setting, c1_farad, c2_farad, gate_side_farad, drive_side_farad, out_side_farad);
    banked = 1;
    for (int phase = 0; phase < PHASES; phase++) begin
      drive   = node(DRIVE_NET, phase);
      lagging = node(DRIVE_NET, phase + 1);
      gate    = node(GATE_NET, phase);
      out     = node(OUTPUT_NET, phase);

      // C1 from the lagging drive point (k + 90), C2 across the inverter
      capacitance(lagging, gate, c1_farad);
      capacitance(out, gate, c2_farad);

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

      // bank switches beyond setting 0
      capacitance(gate, GROUND, gate_side_farad);
      capacitance(drive, GROUND, drive_side_farad);
      capacitance(out, GROUND, out_side_farad);
    end
    retrim(code);
  end

  always @(code)
    retrim(code);

  always @(setting)
    if (banked)
      reband(setting);

endmodule
