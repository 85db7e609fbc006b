// ---------------------------------------------------------------------------
// gain_tb.sv  gain of the model at one frequency
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

// Plusargs: +frequency_hz=F and +trim=CODE (both required), +band=SETTING
// (0 by default), +image for the negative order, +tap=N to read stage N at
// the pads, +swap=1, and
// +settle_periods and +measure_periods (24 and 8 by default). The slowest
// pole is near 0.26 MHz, so settling should span at least 10 us: at 0.1 MHz,
// 1 period is enough.
module gain_tb
  import ppf_measure::*;
#(
    parameter real STEP_NS    = 0.5,
    parameter real SOURCE_OHM = 1.0e3,
    parameter real LOAD_FARAD = 1.0e-12,
    parameter real PAD_FARAD  = 10.0e-12
);

  localparam real PI        = 3.14159265358979323846;
  localparam real AMPLITUDE = 1.0e-3;

  real        in0 = 0.0, in90 = 0.0, in180 = 0.0, in270 = 0.0;
  real        out0, out90, out180, out270;
  real        pad0, pad90, pad180, pad270;
  logic       swap = 1'b0;
  logic [3:1] sel = '0;
  logic [3:0] trim = '0;
  logic [2:0] band = '0;

  ppf_model #(
      .STEP_NS(STEP_NS), .SOURCE_OHM(SOURCE_OHM), .LOAD_FARAD(LOAD_FARAD), .PAD_FARAD(PAD_FARAD)
  ) dut (
      .in0, .in90, .in180, .in270, .swap, .sel, .trim, .band,
      .out0, .out90, .out180, .out270, .pad0, .pad90, .pad180, .pad270
  );

  function automatic real decibel(input real re, input real im);
    return 10.0 * $log10(re * re + im * im);
  endfunction

  function automatic real degree(input real re, input real im);
    return $atan2(im, re) * 180.0 / PI;
  endfunction

  initial begin
    real frequency_hz, per_step, angle, order, last_in0;
    real in_re, in_im, out_re, out_im, pad_re, pad_im, ratio_re, ratio_im, norm;
    int  tap, swapped, code, setting, settle_periods, measure_periods, settle, total;

    // plusargs
    // The slowest pole sits near 0.26 MHz, so settling must span about 10 us
    // whatever the frequency: 24 periods at 2 MHz, 1 period at 0.1 MHz.
    if (!$value$plusargs("frequency_hz=%f", frequency_hz) || !(frequency_hz > 0.0))
      $fatal(1, "gain_tb: +frequency_hz=F is required");
    if (!$value$plusargs("trim=%d", code) || code < 0 || code > 15)
      $fatal(1, "gain_tb: +trim=CODE, 0 to 15, is required");
    // reserved settings 5 to 7 pass to the model, which stops on them
    if (!$value$plusargs("band=%d", setting))
      setting = 0;
    if (setting < 0 || setting > 7)
      $fatal(1, "gain_tb: +band=SETTING, 0 to 7");
    order = $test$plusargs("image") ? -1.0 : 1.0;
    if (!$value$plusargs("tap=%d", tap))
      tap = 0;
    if (!$value$plusargs("swap=%d", swapped))
      swapped = 0;
    if (!$value$plusargs("settle_periods=%d", settle_periods))
      settle_periods = 24;
    if (!$value$plusargs("measure_periods=%d", measure_periods))
      measure_periods = 8;
    if (tap < 0 || tap > 3 || settle_periods < 0 || measure_periods < 1)
      $fatal(1, "gain_tb: tap 0 to 3, settle_periods 0 or more, measure_periods 1 or more");

    swap = swapped != 0;
    trim = code[3:0];
    band = setting[2:0];
    sel = tap == 0 ? 3'b000 : 3'b001 << (tap - 1);
    per_step = 2.0 * PI * frequency_hz * STEP_NS * 1.0e-9;
    settle = $rtoi(settle_periods / (frequency_hz * STEP_NS * 1.0e-9) + 0.5);
    total = settle + $rtoi(measure_periods / (frequency_hz * STEP_NS * 1.0e-9) + 0.5);
    restart();

    // drive at each step instant, read the sample of the step before
    for (int n = 0; n <= total; n++) begin
      if (n > settle) begin
        instant(per_step * (n - 1));
        record(0, last_in0);
        record(1, out0);
        record(2, pad0);
      end
      angle = per_step * n;
      in0   = AMPLITUDE * $cos(angle);
      in90  = AMPLITUDE * $cos(angle - order * PI / 2.0);
      in180 = AMPLITUDE * $cos(angle - order * PI);
      in270 = AMPLITUDE * $cos(angle - order * 3.0 * PI / 2.0);
      last_in0 = in0;
      #(STEP_NS);
    end

    phasor(0, in_re, in_im);
    phasor(1, out_re, out_im);
    norm = in_re * in_re + in_im * in_im;
    ratio_re = (out_re * in_re + out_im * in_im) / norm;
    ratio_im = (out_im * in_re - out_re * in_im) / norm;
    $display("gain_db = %.6f", decibel(ratio_re, ratio_im));
    $display("phase_deg = %.6f", degree(ratio_re, ratio_im));
    if (tap != 0) begin
      phasor(2, pad_re, pad_im);
      ratio_re = (pad_re * in_re + pad_im * in_im) / norm;
      ratio_im = (pad_im * in_re - pad_re * in_im) / norm;
      $display("pad_gain_db = %.6f", decibel(ratio_re, ratio_im));
      $display("pad_phase_deg = %.6f", degree(ratio_re, ratio_im));
    end
    $finish;
  end

endmodule
