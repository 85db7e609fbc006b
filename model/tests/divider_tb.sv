// ---------------------------------------------------------------------------
// divider_tb.sv  source resistance against R1 of stage 1 at DC
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module divider_tb
  import ppf_network::*;
#(
    parameter int STEPS = 4000
);

  real        in0 = 1.0, in90 = 0.0, in180 = 0.0, in270 = 0.0;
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

  initial begin
    #(STEPS * dut.STEP_NS);
    $display("a0 = %.9f", voltage(DRIVE, 0));
    $display("y1_0 = %.9f", voltage(output_net(1), 0));
    $finish;
  end

endmodule
