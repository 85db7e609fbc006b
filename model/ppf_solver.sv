// ---------------------------------------------------------------------------
// ppf_solver.sv  time step of the filter network
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module ppf_solver
  import ppf_network::*;
#(
    parameter real STEP_NS = 0.5,
    parameter int  OUT_NET = output_net(3)
) (
    input  real current0, current90, current180, current270,   // into the input nodes
    output real out0, out90, out180, out270,
    output real pad0, pad90, pad180, pad270
);

  // Backward Euler takes the first steps after the stamps change, to damp
  // the ringing that the trapezoidal rule leaves on stiff nodes after a jump.
  localparam int DAMPING_STEPS = 2;
  localparam int BANK          = COMPONENTS * NETS;

  event rows_due;
  int   damping = 0;

  // ---------------------------------------------------------------------------
  // Rows
  // ---------------------------------------------------------------------------

  // components 0 and 2 stay real
  for (genvar m = 0; m < COMPONENTS; m++) begin : component
    for (genvar net = 0; net < NETS; net++) begin : row
      if (m == 1) begin : complex
        always @(rows_due)
          if (bank == 0)
            `PPF_UPDATE(m, net, m * NETS, BANK + m * NETS)
          else
            `PPF_UPDATE(m, net, BANK + m * NETS, m * NETS)
      end else begin : real_only
        always @(rows_due)
          if (bank == 0)
            `PPF_UPDATE_REAL(m, net, m * NETS, BANK + m * NETS)
          else
            `PPF_UPDATE_REAL(m, net, BANK + m * NETS, m * NETS)
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Step
  // ---------------------------------------------------------------------------

  // The network lives in package ppf_network, so a simulation can hold one
  // ppf_model only. It is advanced 1 ps after each step instant, so inputs
  // written at the instant itself are taken without a race.
  initial begin
    solvers++;
    if (solvers > 1)
      $fatal(1, "ppf_solver: a second ppf_model would share the network of the first");

    #0.001;
    forever begin
      if (stale) begin
        factor(STEP_NS * 1.0e-9, 0);
        damping = DAMPING_STEPS;
      end else if (damping > 0) begin
        damping--;
        if (damping == 0)
          factor(STEP_NS * 1.0e-9, 1);
      end
      inject(current0, current90, current180, current270);

      // every row reads the old bank before the banks swap
      -> rows_due;
      #0;
      bank = 1 - bank;

      phases(OUT_NET, out0, out90, out180, out270);
      phases(PAD, pad0, pad90, pad180, pad270);
      #(STEP_NS);
    end
  end

endmodule
