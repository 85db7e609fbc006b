// ---------------------------------------------------------------------------
// ppf_network.sv  nodal matrices and solver of the filter model
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

// Icarus runs one long expression with constant indices far faster than a
// loop of short ones, so the rows of the nine-net update are written out.
`define PPF_ROW(matrix, row, vector, start) \
    (matrix[row]     * vector[start]     + matrix[row + 1] * vector[start + 1] + \
     matrix[row + 2] * vector[start + 2] + matrix[row + 3] * vector[start + 3] + \
     matrix[row + 4] * vector[start + 4] + matrix[row + 5] * vector[start + 5] + \
     matrix[row + 6] * vector[start + 6] + matrix[row + 7] * vector[start + 7] + \
     matrix[row + 8] * vector[start + 8])

// V[n+1] = P V[n] + q (J[n+1] + J[n]) for one net of one component
`define PPF_UPDATE_REAL(component, net, from, to) \
    state_re[(to) + (net)] = \
        `PPF_ROW(step_re, (component) * SQUARE + (net) * NETS, state_re, from) \
      + inject_re[(component) * NETS + (net)] * sum_re[component];

`define PPF_UPDATE(component, net, from, to) \
    begin \
      state_re[(to) + (net)] = \
          `PPF_ROW(step_re, (component) * SQUARE + (net) * NETS, state_re, from) \
        - `PPF_ROW(step_im, (component) * SQUARE + (net) * NETS, state_im, from) \
        + inject_re[(component) * NETS + (net)] * sum_re[component] \
        - inject_im[(component) * NETS + (net)] * sum_im[component]; \
      state_im[(to) + (net)] = \
          `PPF_ROW(step_re, (component) * SQUARE + (net) * NETS, state_im, from) \
        + `PPF_ROW(step_im, (component) * SQUARE + (net) * NETS, state_re, from) \
        + inject_re[(component) * NETS + (net)] * sum_im[component] \
        + inject_im[(component) * NETS + (net)] * sum_re[component]; \
    end

package ppf_network;

  // -------------------------------------------------------------------------
  // Nets and nodes
  // -------------------------------------------------------------------------

  localparam int PHASES = 4;
  localparam int INPUT  = 0;     // source side of the phase_switch paths
  localparam int DRIVE  = 1;     // a0 to a270
  localparam int PAD    = 8;
  localparam int NETS   = 9;     // input, drive, gate and output of 3 stages, pad
  localparam int NODES  = NETS * PHASES;
  localparam int GROUND = -1;

  function automatic int gate_net(input int stage);
    return 2 * stage;
  endfunction

  function automatic int output_net(input int stage);
    return 2 * stage + 1;
  endfunction

  function automatic int node(input int net, input int phase);
    return net * PHASES + (phase % PHASES + PHASES) % PHASES;
  endfunction

  // -------------------------------------------------------------------------
  // Stamps
  // -------------------------------------------------------------------------

  // G v + C dv/dt = injected current, one row a node
  real conductance_matrix [0:NODES * NODES - 1];
  real capacitance_matrix [0:NODES * NODES - 1];
  bit  stale = 1;

  // current into row per voltage of column: g + s c
  task automatic transfer(input int row, input int column, input real g, input real c);
    if (row == GROUND || column == GROUND)
      return;
    conductance_matrix[row * NODES + column] += g;
    capacitance_matrix[row * NODES + column] += c;
    stale = 1;
  endtask

  task automatic conductance(input int first, input int second, input real value);
    transfer(first, first, value, 0.0);
    transfer(second, second, value, 0.0);
    transfer(first, second, -value, 0.0);
    transfer(second, first, -value, 0.0);
  endtask

  task automatic capacitance(input int first, input int second, input real value);
    transfer(first, first, 0.0, value);
    transfer(second, second, 0.0, value);
    transfer(first, second, 0.0, -value);
    transfer(second, first, 0.0, -value);
  endtask

  // -------------------------------------------------------------------------
  // Symmetric components
  // -------------------------------------------------------------------------
  // Every phase holds the same elements, and each element joins phase k of
  // one net to phase k + d of another, so the network splits exactly into
  // the components v_k = V_m j^(m k). Component 3 is the conjugate of
  // component 1 for real signals and is not solved. Each component is a
  // nine-net system advanced by the trapezoidal rule,
  //   (G + 2C/h) V[n+1] = (2C/h - G) V[n] + J[n+1] + J[n],
  // with J the current into the input net, and is kept as
  // V[n+1] = P V[n] + q (J[n+1] + J[n]), P and q being formed whenever the
  // stamps change.

  localparam int COMPONENTS = 3;
  localparam int SQUARE     = NETS * NETS;

  real step_re   [0:COMPONENTS * SQUARE - 1];
  real step_im   [0:COMPONENTS * SQUARE - 1];
  real inject_re [0:COMPONENTS * NETS - 1];
  real inject_im [0:COMPONENTS * NETS - 1];

  // two banks of state, swapped every step
  real state_re  [0:2 * COMPONENTS * NETS - 1];
  real state_im  [0:2 * COMPONENTS * NETS - 1];
  int  bank = 0;

  real current_re [0:COMPONENTS - 1];
  real current_im [0:COMPONENTS - 1];
  real fresh_re   [0:COMPONENTS - 1];
  real fresh_im   [0:COMPONENTS - 1];
  real sum_re     [0:COMPONENTS - 1];
  real sum_im     [0:COMPONENTS - 1];
  real old_weight = 1.0;

  // solvers started, one allowed
  int  solvers = 0;

  // j^n
  function automatic real turn_re(input int n);
    case ((n % 4 + 4) % 4)
      0: return 1.0;
      2: return -1.0;
      default: return 0.0;
    endcase
  endfunction

  function automatic real turn_im(input int n);
    case ((n % 4 + 4) % 4)
      1: return 1.0;
      3: return -1.0;
      default: return 0.0;
    endcase
  endfunction

  task automatic check_symmetry();
    real first, other, scale;
    for (int row = 0; row < NODES; row++)
      for (int column = 0; column < NODES; column++) begin
        scale = 1e-12 * (1.0 + $abs(conductance_matrix[row * NODES + column]));
        first = conductance_matrix[node(row / PHASES, 0) * NODES
                                   + node(column / PHASES, column % PHASES - row % PHASES)];
        other = conductance_matrix[row * NODES + column];
        if ($abs(first - other) > scale)
          $fatal(1, "ppf_network: conductance %0d to %0d differs between phases", row, column);
        scale = 1e-12 * (1e-12 + $abs(capacitance_matrix[row * NODES + column]));
        first = capacitance_matrix[node(row / PHASES, 0) * NODES
                                   + node(column / PHASES, column % PHASES - row % PHASES)];
        other = capacitance_matrix[row * NODES + column];
        if ($abs(first - other) > scale)
          $fatal(1, "ppf_network: capacitance %0d to %0d differs between phases", row, column);
      end
  endtask

  // augmented system [A | B e] of one component, solved in place
  localparam int WIDTH = 2 * NETS + 1;
  real work_re [0:NETS * WIDTH - 1];
  real work_im [0:NETS * WIDTH - 1];

  task automatic gauss_jordan(input int component);
    int  best, index;
    real size, pivot_re, pivot_im, norm, factor_re, factor_im, swap_value, re, im;
    for (int column = 0; column < NETS; column++) begin
      best = column;
      size = 0.0;
      for (int row = column; row < NETS; row++) begin
        index = row * WIDTH + column;
        if (work_re[index] ** 2 + work_im[index] ** 2 > size) begin
          size = work_re[index] ** 2 + work_im[index] ** 2;
          best = row;
        end
      end
      if (size == 0.0)
        $fatal(1, "ppf_network: component %0d is singular at net %0d", component, column);
      if (best != column)
        for (int k = 0; k < WIDTH; k++) begin
          swap_value = work_re[best * WIDTH + k];
          work_re[best * WIDTH + k] = work_re[column * WIDTH + k];
          work_re[column * WIDTH + k] = swap_value;
          swap_value = work_im[best * WIDTH + k];
          work_im[best * WIDTH + k] = work_im[column * WIDTH + k];
          work_im[column * WIDTH + k] = swap_value;
        end

      // scale the pivot row to 1
      pivot_re = work_re[column * WIDTH + column];
      pivot_im = work_im[column * WIDTH + column];
      norm = pivot_re ** 2 + pivot_im ** 2;
      for (int k = 0; k < WIDTH; k++) begin
        re = work_re[column * WIDTH + k];
        im = work_im[column * WIDTH + k];
        work_re[column * WIDTH + k] = (re * pivot_re + im * pivot_im) / norm;
        work_im[column * WIDTH + k] = (im * pivot_re - re * pivot_im) / norm;
      end

      // clear the column elsewhere
      for (int row = 0; row < NETS; row++) begin
        if (row == column)
          continue;
        factor_re = work_re[row * WIDTH + column];
        factor_im = work_im[row * WIDTH + column];
        for (int k = 0; k < WIDTH; k++) begin
          re = work_re[column * WIDTH + k];
          im = work_im[column * WIDTH + k];
          work_re[row * WIDTH + k] -= factor_re * re - factor_im * im;
          work_im[row * WIDTH + k] -= factor_re * im + factor_im * re;
        end
      end
    end
  endtask

  task automatic factor(input real step_s, input bit trapezoid);
    real scale, g_re, g_im, c_re, c_im, sign;
    int  from, to;
    check_symmetry();
    scale = (trapezoid ? 2.0 : 1.0) / step_s;
    for (int m = 0; m < COMPONENTS; m++) begin
      for (int row = 0; row < NETS; row++) begin
        for (int column = 0; column < NETS; column++) begin
          g_re = 0.0; g_im = 0.0; c_re = 0.0; c_im = 0.0;
          for (int shift = 0; shift < PHASES; shift++) begin
            from = node(row, 0);
            to = node(column, shift);
            g_re += conductance_matrix[from * NODES + to] * turn_re(m * shift);
            g_im += conductance_matrix[from * NODES + to] * turn_im(m * shift);
            c_re += capacitance_matrix[from * NODES + to] * turn_re(m * shift);
            c_im += capacitance_matrix[from * NODES + to] * turn_im(m * shift);
          end
          sign = trapezoid ? 1.0 : 0.0;
          work_re[row * WIDTH + column] = g_re + scale * c_re;
          work_im[row * WIDTH + column] = g_im + scale * c_im;
          work_re[row * WIDTH + NETS + column] = scale * c_re - sign * g_re;
          work_im[row * WIDTH + NETS + column] = scale * c_im - sign * g_im;
        end
        work_re[row * WIDTH + 2 * NETS] = row == INPUT ? 1.0 : 0.0;
        work_im[row * WIDTH + 2 * NETS] = 0.0;
      end
      gauss_jordan(m);
      for (int row = 0; row < NETS; row++) begin
        for (int column = 0; column < NETS; column++) begin
          step_re[m * SQUARE + row * NETS + column] = work_re[row * WIDTH + NETS + column];
          step_im[m * SQUARE + row * NETS + column] = work_im[row * WIDTH + NETS + column];
        end
        inject_re[m * NETS + row] = work_re[row * WIDTH + 2 * NETS];
        inject_im[m * NETS + row] = work_im[row * WIDTH + 2 * NETS];
      end
    end
    old_weight = trapezoid ? 1.0 : 0.0;
    stale = 0;
  endtask

  // -------------------------------------------------------------------------
  // Time step
  // -------------------------------------------------------------------------

  // components of the injected currents, this step plus weighted last step
  task automatic inject(input real i0, input real i90, input real i180, input real i270);
    fresh_re[0] = (i0 + i90 + i180 + i270) / 4.0;
    fresh_im[0] = 0.0;
    fresh_re[1] = (i0 - i180) / 4.0;
    fresh_im[1] = (i270 - i90) / 4.0;
    fresh_re[2] = (i0 - i90 + i180 - i270) / 4.0;
    fresh_im[2] = 0.0;
    for (int m = 0; m < COMPONENTS; m++) begin
      sum_re[m] = fresh_re[m] + old_weight * current_re[m];
      sum_im[m] = fresh_im[m] + old_weight * current_im[m];
      current_re[m] = fresh_re[m];
      current_im[m] = fresh_im[m];
    end
  endtask

  // node voltages from the components, v_k = V0 + (-1)^k V2 + 2 Re(V1 j^k)
  function automatic real voltage(input int net, input int phase);
    int  start;
    real common, alternate, re, im;
    start = bank * COMPONENTS * NETS;
    common = state_re[start + net];
    re = state_re[start + NETS + net];
    im = state_im[start + NETS + net];
    alternate = state_re[start + 2 * NETS + net];
    case ((phase % PHASES + PHASES) % PHASES)
      0: return common + alternate + 2.0 * re;
      1: return common - alternate - 2.0 * im;
      2: return common + alternate - 2.0 * re;
      default: return common - alternate + 2.0 * im;
    endcase
  endfunction

  task automatic phases(input int net, output real v0, output real v90, output real v180,
                        output real v270);
    v0 = voltage(net, 0);
    v90 = voltage(net, 1);
    v180 = voltage(net, 2);
    v270 = voltage(net, 3);
  endtask

endpackage
