// ---------------------------------------------------------------------------
// ppf_model.sv  real-number model of hinvpolyphase
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module ppf_model
  import ppf_network::*;
#(
    parameter real STEP_NS           = 0.5,
    parameter real SOURCE_OHM        = 1.0e3,
    parameter real SWITCH_OHM        = ppf_corner::SWITCH_OHM,
    parameter real SWITCH_FARAD      = ppf_corner::SWITCH_FARAD,
    parameter real MUX_OHM           = ppf_corner::MUX_OHM,
    parameter real MUX_FARAD         = ppf_corner::MUX_FARAD,
    parameter real LOAD_FARAD        = 1.0e-12,
    parameter real PAD_FARAD         = 10.0e-12,
    parameter real PAD_WIRE_FARAD    = ppf_corner::PAD_WIRE_FARAD,
    parameter real R1_1              = ppf_corner::R1_1,
    parameter real C1_1              = ppf_corner::C1_1,
    parameter real R2_1              = ppf_corner::R2_1,
    parameter real C2_1              = ppf_corner::C2_1,
    parameter real R1_2              = ppf_corner::R1_2,
    parameter real C1_2              = ppf_corner::C1_2,
    parameter real R2_2              = ppf_corner::R2_2,
    parameter real C2_2              = ppf_corner::C2_2,
    parameter real R1_3              = ppf_corner::R1_3,
    parameter real C1_3              = ppf_corner::C1_3,
    parameter real R2_3              = ppf_corner::R2_3,
    parameter real C2_3              = ppf_corner::C2_3,
    parameter real R1_BULK_FARAD_1   = ppf_corner::R1_BULK_FARAD_1,
    parameter real R2_BULK_FARAD_1   = ppf_corner::R2_BULK_FARAD_1,
    parameter real R1_BULK_FARAD_2   = ppf_corner::R1_BULK_FARAD_2,
    parameter real R2_BULK_FARAD_2   = ppf_corner::R2_BULK_FARAD_2,
    parameter real R1_BULK_FARAD_3   = ppf_corner::R1_BULK_FARAD_3,
    parameter real R2_BULK_FARAD_3   = ppf_corner::R2_BULK_FARAD_3,
    parameter real GM                = ppf_corner::GM,
    parameter real RO                = ppf_corner::RO,
    parameter real CIN               = ppf_corner::CIN,
    parameter real CGD               = ppf_corner::CGD,
    parameter real CDG               = ppf_corner::CDG,
    parameter real COUT              = ppf_corner::COUT,
    parameter real DRIVE_WIRE_FARAD  = ppf_corner::DRIVE_WIRE_FARAD,
    parameter real GATE_WIRE_FARAD_1 = ppf_corner::GATE_WIRE_FARAD_1,
    parameter real GATE_WIRE_FARAD_2 = ppf_corner::GATE_WIRE_FARAD_2,
    parameter real GATE_WIRE_FARAD_3 = ppf_corner::GATE_WIRE_FARAD_3,
    parameter real OUT_WIRE_FARAD_1  = ppf_corner::OUT_WIRE_FARAD_1,
    parameter real OUT_WIRE_FARAD_2  = ppf_corner::OUT_WIRE_FARAD_2,
    parameter real OUT_WIRE_FARAD_3  = ppf_corner::OUT_WIRE_FARAD_3
) (
    input  real        in0, in90, in180, in270,
    input  logic       swap,
    input  logic [3:1] sel,
    input  logic [3:0] trim,
    input  logic [2:0] band,
    output real        out0, out90, out180, out270,
    output real        pad0, pad90, pad180, pad270
);

  real        path0, path90, path180, path270;
  logic [3:0] code;
  logic [2:0] setting;

  // An unknown trim or band bit reads as clear, as an unknown sel bit does in
  // ppf_mux. The reserved BAND codes 5 to 7 stop the simulation in ppf_stage,
  // because ppf_ctrl ignores a BAND write of them.
  assign code    = {trim[3] === 1'b1, trim[2] === 1'b1, trim[1] === 1'b1, trim[0] === 1'b1};
  assign setting = {band[2] === 1'b1, band[1] === 1'b1, band[0] === 1'b1};

  // ---------------------------------------------------------------------------
  // Blocks
  // ---------------------------------------------------------------------------

  ppf_switch #(
      .OHM(SWITCH_OHM), .FARAD(SWITCH_FARAD), .WIRE_FARAD(DRIVE_WIRE_FARAD)
  ) switch (
      .swap, .in0, .in90, .in180, .in270, .path0, .path90, .path180, .path270
  );

  ppf_stage #(
      .NUMBER(1), .DRIVE_NET(DRIVE),
      .R1(R1_1), .C1(C1_1), .R2(R2_1), .C2(C2_1),
      .R1_BULK(R1_BULK_FARAD_1), .R2_BULK(R2_BULK_FARAD_1),
      .GM(GM), .RO(RO), .CIN(CIN), .CGD(CGD), .CDG(CDG), .COUT(COUT),
      .GATE_WIRE(GATE_WIRE_FARAD_1), .OUT_WIRE(OUT_WIRE_FARAD_1)
  ) stage1 (
      .code, .setting
  );

  ppf_stage #(
      .NUMBER(2), .DRIVE_NET(output_net(1)),
      .R1(R1_2), .C1(C1_2), .R2(R2_2), .C2(C2_2),
      .R1_BULK(R1_BULK_FARAD_2), .R2_BULK(R2_BULK_FARAD_2),
      .GM(GM), .RO(RO), .CIN(CIN), .CGD(CGD), .CDG(CDG), .COUT(COUT),
      .GATE_WIRE(GATE_WIRE_FARAD_2), .OUT_WIRE(OUT_WIRE_FARAD_2)
  ) stage2 (
      .code, .setting
  );

  ppf_stage #(
      .NUMBER(3), .DRIVE_NET(output_net(2)),
      .R1(R1_3), .C1(C1_3), .R2(R2_3), .C2(C2_3),
      .R1_BULK(R1_BULK_FARAD_3), .R2_BULK(R2_BULK_FARAD_3),
      .GM(GM), .RO(RO), .CIN(CIN), .CGD(CGD), .CDG(CDG), .COUT(COUT),
      .GATE_WIRE(GATE_WIRE_FARAD_3), .OUT_WIRE(OUT_WIRE_FARAD_3)
  ) stage3 (
      .code, .setting
  );

  ppf_mux #(
      .OHM(MUX_OHM), .FARAD(MUX_FARAD), .WIRE_FARAD(PAD_WIRE_FARAD)
  ) mux (
      .sel
  );

  // ---------------------------------------------------------------------------
  // Sources and loads
  // ---------------------------------------------------------------------------

  // each source is a Norton current through SOURCE_OHM
  initial
    for (int phase = 0; phase < PHASES; phase++) begin
      conductance(node(INPUT, phase), GROUND, 1.0 / SOURCE_OHM);
      capacitance(node(output_net(3), phase), GROUND, LOAD_FARAD);
      capacitance(node(PAD, phase), GROUND, PAD_FARAD);
    end

  ppf_solver #(
      .STEP_NS(STEP_NS), .OUT_NET(output_net(3))
  ) solver (
      .current0(path0 / SOURCE_OHM), .current90(path90 / SOURCE_OHM),
      .current180(path180 / SOURCE_OHM), .current270(path270 / SOURCE_OHM),
      .out0, .out90, .out180, .out270, .pad0, .pad90, .pad180, .pad270
  );

endmodule
