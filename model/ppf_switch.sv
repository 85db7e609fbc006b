// ---------------------------------------------------------------------------
// ppf_switch.sv  phase_switch, input phase order
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

// swap high crosses in90 onto a270 and in270 onto a90. The gates are stamped
// as four fixed paths, named by the drive point they feed, and swap moves the
// sources between the paths. That is the same network, and it keeps every
// phase alike for the solver.
module ppf_switch
  import ppf_network::*;
#(
    parameter real OHM        = 77.2,
    parameter real FARAD      = 810.0e-15,   // a side
    parameter real WIRE_FARAD = 40.0e-15     // on each drive point
) (
    input  logic swap,
    input  real  in0, in90, in180, in270,
    output real  path0, path90, path180, path270
);

  assign path0   = in0;
  assign path90  = swap === 1'b1 ? in270 : in90;
  assign path180 = in180;
  assign path270 = swap === 1'b1 ? in90 : in270;

  initial begin
    for (int phase = 0; phase < PHASES; phase++) begin
      conductance(node(INPUT, phase), node(DRIVE, phase), 1.0 / OHM);
      capacitance(node(INPUT, phase), GROUND, FARAD);
      capacitance(node(DRIVE, phase), GROUND, FARAD);
      capacitance(node(DRIVE, phase), GROUND, WIRE_FARAD);
    end
  end

endmodule
