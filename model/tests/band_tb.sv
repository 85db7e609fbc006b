// ---------------------------------------------------------------------------
// band_tb.sv  BAND setting, then a second setting
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

// +band=A sets BAND A from the start, then +then=B switches to B while
// running. Each reading gives the C1 and C2 that every stage holds as
// stamped, and as the capacitance matrix holds them between the gate and its
// lagging drive point and across the inverter (less CGD), then the bank
// switches' capacitance that every stage holds as stamped beyond setting 0.
module band_tb
  import ppf_network::*;
#(
    parameter int STEPS = 200
);

  real        in0 = 0.0, in90 = 0.0, in180 = 0.0, in270 = 0.0;
  real        out0, out90, out180, out270;
  real        pad0, pad90, pad180, pad270;
  logic       swap = 1'b0;
  logic [3:1] sel = '0;
  logic [3:0] trim = 4'd15;
  logic [2:0] band = '0;

  ppf_model dut (
      .in0, .in90, .in180, .in270, .swap, .sel, .trim, .band,
      .out0, .out90, .out180, .out270, .pad0, .pad90, .pad180, .pad270
  );

  function automatic real matrix_farad(input int row, input int column);
    return -capacitance_matrix[row * NODES + column];
  endfunction

  task automatic reading(input string label);
    int drive, gate;
    $display("%s_stamped_c1_1 = %.15e", label, dut.stage1.c1_farad);
    $display("%s_stamped_c2_1 = %.15e", label, dut.stage1.c2_farad);
    $display("%s_stamped_c1_2 = %.15e", label, dut.stage2.c1_farad);
    $display("%s_stamped_c2_2 = %.15e", label, dut.stage2.c2_farad);
    $display("%s_stamped_c1_3 = %.15e", label, dut.stage3.c1_farad);
    $display("%s_stamped_c2_3 = %.15e", label, dut.stage3.c2_farad);
    for (int stage = 1; stage <= 3; stage++) begin
      drive = stage == 1 ? DRIVE : output_net(stage - 1);
      gate  = gate_net(stage);
      $display("%s_matrix_c1_%0d = %.15e", label, stage, matrix_farad(node(gate, 0), node(drive, 1)));
      $display("%s_matrix_c2_%0d = %.15e", label, stage,
               matrix_farad(node(gate, 0), node(output_net(stage), 0)) - dut.CGD);
    end
    $display("%s_stamped_gate_1 = %.15e", label, dut.stage1.gate_side_farad);
    $display("%s_stamped_drive_1 = %.15e", label, dut.stage1.drive_side_farad);
    $display("%s_stamped_out_1 = %.15e", label, dut.stage1.out_side_farad);
    $display("%s_stamped_gate_2 = %.15e", label, dut.stage2.gate_side_farad);
    $display("%s_stamped_drive_2 = %.15e", label, dut.stage2.drive_side_farad);
    $display("%s_stamped_out_2 = %.15e", label, dut.stage2.out_side_farad);
    $display("%s_stamped_gate_3 = %.15e", label, dut.stage3.gate_side_farad);
    $display("%s_stamped_drive_3 = %.15e", label, dut.stage3.drive_side_farad);
    $display("%s_stamped_out_3 = %.15e", label, dut.stage3.out_side_farad);
  endtask

  initial begin
    int first, second;
    if (!$value$plusargs("band=%d", first) || !$value$plusargs("then=%d", second))
      $fatal(1, "band_tb: +band=SETTING and +then=SETTING are required");
    band = first[2:0];
    #(STEPS * dut.STEP_NS);
    reading("first");
    band = second[2:0];
    #(STEPS * dut.STEP_NS);
    reading("then");
    $finish;
  end

endmodule
