// ---------------------------------------------------------------------------
// pads_tb.sv  tap select and release of the pads
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module pads_tb;

  localparam real PI      = 3.14159265358979323846;
  localparam real STEP_NS = 0.5;
  // steps: tap 3, of which the last are read, then pads off, of which the
  // last are read
  localparam int  TAPPED  = 24000;
  localparam int  READ    = 4000;
  localparam int  OFF     = 8000;
  localparam int  TAIL    = 2000;

  real        in0 = 0.0, in90 = 0.0, in180 = 0.0, in270 = 0.0;
  real        out0, out90, out180, out270;
  real        pad0, pad90, pad180, pad270;
  logic       swap = 1'b0;
  logic [3:1] sel = 3'b100;
  logic [3:0] trim = 4'd15;
  logic [2:0] band = '0;

  ppf_model #(.STEP_NS(STEP_NS)) dut (
      .in0, .in90, .in180, .in270, .swap, .sel, .trim, .band,
      .out0, .out90, .out180, .out270, .pad0, .pad90, .pad180, .pad270
  );

  function automatic real larger(input real peak, input real value);
    return $abs(value) > peak ? $abs(value) : peak;
  endfunction

  initial begin
    real angle, out_peak, pad_peak, difference_peak, released_peak;
    out_peak = 0.0; pad_peak = 0.0; difference_peak = 0.0; released_peak = 0.0;
    for (int n = 0; n < TAPPED + OFF; n++) begin
      if (n == TAPPED)
        sel = 3'b000;
      if (n >= TAPPED - READ && n < TAPPED) begin
        out_peak = larger(out_peak, out0);
        pad_peak = larger(pad_peak, pad0);
        difference_peak = larger(difference_peak, pad0 - out0);
      end
      if (n >= TAPPED + OFF - TAIL)
        released_peak = larger(released_peak, larger(larger($abs(pad0), pad90), larger(pad180, pad270)));
      // 2 MHz positive sequence, 1 V
      angle = 2.0 * PI * 2.0e6 * STEP_NS * 1.0e-9 * n;
      in0   = $cos(angle);
      in90  = $cos(angle - PI / 2.0);
      in180 = $cos(angle - PI);
      in270 = $cos(angle - 3.0 * PI / 2.0);
      #(STEP_NS);
    end
    $display("out_peak = %.9f", out_peak);
    $display("pad_peak = %.9f", pad_peak);
    $display("difference_peak = %.9f", difference_peak);
    $display("released_peak = %.3e", released_peak);
    $finish;
  end

endmodule
