// ---------------------------------------------------------------------------
// ppf_mux.sv  tap_mux, stage outputs to the pads
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module ppf_mux
  import ppf_network::*;
#(
    parameter real OHM         = 77.2,
    parameter real FARAD       = 405.0e-15,  // a side, one gate
    parameter real WIRE_FARAD  = 100.0e-15,  // mux to pad ring
    parameter real RELEASE_OHM = 10.0e3
) (
    input logic [3:1] sel
);

  // Pads left off would hold their last sample for ever in a small-signal
  // model. RELEASE_OHM returns them to vcm in about a microsecond instead.
  logic [3:1] stamped = '0;
  bit         released = 0;

  task automatic stamp_taps(input logic [3:1] taps, input real sign);
    for (int stage = 1; stage <= 3; stage++)
      if (taps[stage] === 1'b1)
        for (int phase = 0; phase < PHASES; phase++)
          conductance(node(output_net(stage), phase), node(PAD, phase), sign / OHM);
  endtask

  task automatic stamp_release(input real sign);
    for (int phase = 0; phase < PHASES; phase++)
      conductance(node(PAD, phase), GROUND, sign / RELEASE_OHM);
  endtask

  task automatic select(input logic [3:1] taps);
    logic [3:1] wanted;
    wanted = {taps[3] === 1'b1, taps[2] === 1'b1, taps[1] === 1'b1};
    if (wanted == stamped && released == (wanted == '0))
      return;
    stamp_taps(stamped, -1.0);
    if (released)
      stamp_release(-1.0);
    stamp_taps(wanted, 1.0);
    if (wanted == '0)
      stamp_release(1.0);
    stamped = wanted;
    released = wanted == '0;
  endtask

  initial begin
    for (int stage = 1; stage <= 3; stage++)
      for (int phase = 0; phase < PHASES; phase++) begin
        capacitance(node(output_net(stage), phase), GROUND, FARAD);
        capacitance(node(PAD, phase), GROUND, FARAD);
      end
    for (int phase = 0; phase < PHASES; phase++)
      capacitance(node(PAD, phase), GROUND, WIRE_FARAD);
    select(sel);
  end

  always @(sel)
    select(sel);

endmodule
