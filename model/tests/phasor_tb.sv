// ---------------------------------------------------------------------------
// phasor_tb.sv  known sines through the phasor fit
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module phasor_tb;

  import ppf_measure::*;

  localparam real PI    = 3.14159265358979323846;
  // 153.846 samples a period (13 MHz at 0.5 ns) over 7.3 periods
  localparam real STEP  = 2.0 * PI / 153.846;
  localparam int  COUNT = 1123;

  initial begin
    real angle, re, im;
    restart();
    for (int n = 0; n < COUNT; n++) begin
      angle = STEP * n;
      instant(angle);
      record(0, 0.7 * $cos(angle + PI / 6.0) + 0.2);
      record(1, -1.3 * $sin(angle));
      record(2, 0.25 * $cos(angle - 2.0 * PI / 3.0));
    end
    for (int channel = 0; channel < 3; channel++) begin
      phasor(channel, re, im);
      $display("amplitude_%0d = %.12f", channel, $sqrt(re * re + im * im));
      $display("phase_%0d = %.9f", channel, $atan2(im, re) * 180.0 / PI);
    end
    $finish;
  end

endmodule
