// ---------------------------------------------------------------------------
// ppf_measure.sv  phasors of sampled sines by least squares
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

// Each channel is fitted to a cos(t) + b sin(t) + d over the samples given,
// and its phasor is a - jb. Over whole periods of the sample grid this is
// the DFT bin. It stays exact for a pure sine when the period is no whole
// number of steps, which the DFT would not be.
package ppf_measure;

  localparam int CHANNELS = 4;

  real cos_cos, sin_sin, cos_sin, cos_sum, sin_sum, count;
  real cosine, sine;
  real value_cos [0:CHANNELS - 1];
  real value_sin [0:CHANNELS - 1];
  real value_sum [0:CHANNELS - 1];

  task automatic restart();
    cos_cos = 0.0; sin_sin = 0.0; cos_sin = 0.0;
    cos_sum = 0.0; sin_sum = 0.0; count = 0.0;
    for (int channel = 0; channel < CHANNELS; channel++) begin
      value_cos[channel] = 0.0;
      value_sin[channel] = 0.0;
      value_sum[channel] = 0.0;
    end
  endtask

  // one sample instant, then record() for each channel
  task automatic instant(input real angle);
    cosine = $cos(angle);
    sine = $sin(angle);
    cos_cos += cosine * cosine;
    sin_sin += sine * sine;
    cos_sin += cosine * sine;
    cos_sum += cosine;
    sin_sum += sine;
    count += 1.0;
  endtask

  task automatic record(input int channel, input real value);
    value_cos[channel] += value * cosine;
    value_sin[channel] += value * sine;
    value_sum[channel] += value;
  endtask

  function automatic real determinant(input real a, b, c, d, e, f, g, h, i);
    return a * (e * i - f * h) - b * (d * i - f * g) + c * (d * h - e * g);
  endfunction

  task automatic phasor(input int channel, output real re, output real im);
    real whole, a, b;
    whole = determinant(cos_cos, cos_sin, cos_sum,
                        cos_sin, sin_sin, sin_sum,
                        cos_sum, sin_sum, count);
    if (count < 3.0 || whole == 0.0)
      $fatal(1, "ppf_measure: too few samples for a fit");
    a = determinant(value_cos[channel], cos_sin, cos_sum,
                    value_sin[channel], sin_sin, sin_sum,
                    value_sum[channel], sin_sum, count) / whole;
    b = determinant(cos_cos, value_cos[channel], cos_sum,
                    cos_sin, value_sin[channel], sin_sum,
                    cos_sum, value_sum[channel], count) / whole;
    re = a;
    im = -b;
  endtask

endpackage
