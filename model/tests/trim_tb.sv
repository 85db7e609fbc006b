// ---------------------------------------------------------------------------
// trim_tb.sv  trim code at DC, then a second code
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

// +trim=A runs the DC divider of divider_tb at code A, then +then=B switches
// to code B while running. Each reading gives a0, y1_0 and the R1 and R2
// that every stage has stamped.
module trim_tb
  import ppf_network::*;
#(
    parameter int STEPS = 4000
);

  real        in0 = 1.0, in90 = 0.0, in180 = 0.0, in270 = 0.0;
  real        out0, out90, out180, out270;
  real        pad0, pad90, pad180, pad270;
  logic       swap = 1'b0;
  logic [3:1] sel = '0;
  logic [3:0] trim = '0;
  logic [2:0] band = '0;

  ppf_model dut (
      .in0, .in90, .in180, .in270, .swap, .sel, .trim, .band,
      .out0, .out90, .out180, .out270, .pad0, .pad90, .pad180, .pad270
  );

  task automatic reading(input string label);
    $display("%s_a0 = %.9f", label, voltage(DRIVE, 0));
    $display("%s_y1_0 = %.9f", label, voltage(output_net(1), 0));
    $display("%s_r1_1 = %.6f", label, dut.stage1.r1_ohm);
    $display("%s_r2_1 = %.6f", label, dut.stage1.r2_ohm);
    $display("%s_r1_2 = %.6f", label, dut.stage2.r1_ohm);
    $display("%s_r2_2 = %.6f", label, dut.stage2.r2_ohm);
    $display("%s_r1_3 = %.6f", label, dut.stage3.r1_ohm);
    $display("%s_r2_3 = %.6f", label, dut.stage3.r2_ohm);
  endtask

  initial begin
    int first, second;
    if (!$value$plusargs("trim=%d", first) || !$value$plusargs("then=%d", second))
      $fatal(1, "trim_tb: +trim=CODE and +then=CODE are required");
    trim = first[3:0];
    #(STEPS * dut.STEP_NS);
    reading("first");
    trim = second[3:0];
    #(STEPS * dut.STEP_NS);
    reading("then");
    $finish;
  end

endmodule
