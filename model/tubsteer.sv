// real-number model of the tubsteer core with its two output loads

`timescale 1ps / 1fs

module tubsteer_model #(
    parameter int UNARY = 15,
    parameter int BINARY = 6,
    parameter int CELLS = UNARY + BINARY
) (
    input  logic              clk,
    input  logic [UNARY-1:0]  t,
    input  logic [BINARY-1:0] b,
    output real               outp,
    output real               outn
);

  // cell i is unary source t[i] for i below UNARY, then binary bit b[i - UNARY]; each
  // latch takes its input at the falling edge of clk
  logic [CELLS-1:0] d;
  assign d = {b, t};

  // measured on the transistors at the corner; loaded by load_parameters
  real current     [CELLS];  // A, to outp while the cell_index is on (negative: to outn)
  real conductance [CELLS];  // S, output conductance of the side that carries the cell_index
  real delay       [CELLS];  // s, clock edge to the start of the transition, at vdiff = 0
  real delay_slope [CELLS];  // s/V, on direction (+1 to outp, -1 to outn) times vdiff = outn - outp at the edge
  real rise        [CELLS];  // s, time constant of the cell_index turning on
  real fall        [CELLS];  // s, time constant of the cell_index turning off
  real conductance_per_amp[CELLS];
  real supply;              // V, top of the load resistors
  real v_ref;               // V, output voltage at which the currents were measured
  real r_load;              // ohm
  real c_load;              // F
  real step;                // s, integration step of the output nodes

  // per cell_index and side: start time, start and final current, time constant
  real start_time [2][CELLS];
  real start_value[2][CELLS];
  real final_value[2][CELLS];
  real tau        [2][CELLS];
  logic [CELLS-1:0] state;
  logic loaded = 0;

  real v_side[2];
  real i_last[2];
  real g_last[2];

  // scratch of the edge and step processes
  real vdiff_edge, direction, remaining;
  real t_start, target, t_now, i_now, g_now, g_total, a_last, a_now, time_constant, e;

  // a node within quiet_volts of its final value, with every current settled, is at rest;
  // past SETTLED_TAUS time constants a transition is taken as complete
  localparam real QUIET_VOLTS = 1e-8;
  localparam real SETTLED_TAUS = 30.0;
  real quiet_volts = QUIET_VOLTS;
  real settle_until = 0.0;
  logic quiet = 0;
  logic moved = 0;
  event sampled;

  // current of one side of one cell_index at time at, in closed form
  function automatic real side_current(int side, int cell_index, real at);
    real elapsed;
    elapsed = at - start_time[side][cell_index];
    if (elapsed <= 0.0) return start_value[side][cell_index];
    if (elapsed > SETTLED_TAUS * tau[side][cell_index]) return final_value[side][cell_index];
    return final_value[side][cell_index] + (start_value[side][cell_index] - final_value[side][cell_index]) * $exp(-elapsed / tau[side][cell_index]);
  endfunction

  // side 0 is outp, side 1 is outn. Each cell_index adds its conductance in proportion to the
  // share of its current on the side.
  real side_i[2];
  real side_g[2];

  task automatic side_totals(input real at);
    real part;
    side_i[0] = 0.0;
    side_i[1] = 0.0;
    side_g[0] = 0.0;
    side_g[1] = 0.0;
    for (int k = 0; k < CELLS; k++) begin
      for (int side = 0; side < 2; side++) begin
        part = side_current(side, k, at);
        side_i[side] += part;
        side_g[side] += conductance_per_amp[k] * part;
      end
    end
  endtask

  task automatic load_parameters(input string path);
    int fd, count, index;
    logic [8*16-1:0] name;
    real value;
    logic [CELLS-1:0] seen_current, seen_conductance, seen_delay, seen_delay_slope, seen_rise, seen_fall;
    real swing, full_scale;
    logic [4:0] seen_scalar;
    seen_current = 0;
    seen_conductance = 0;
    seen_delay = 0;
    seen_delay_slope = 0;
    seen_rise = 0;
    seen_fall = 0;
    seen_scalar = 0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open parameter file %s", path);
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s %d %f\n", name, index, value);
      if (count == -1) break;
      if (count != 3) $fatal(1, "model: unreadable line in %s", path);
      if (index < -1 || index >= CELLS) $fatal(1, "model: cell_index index %0d out of range", index);
      case (name)
        "current": begin current[index] = value; seen_current[index] = 1; end
        "conductance": begin conductance[index] = value; seen_conductance[index] = 1; end
        "delay": begin delay[index] = value; seen_delay[index] = 1; end
        "delay_slope": begin delay_slope[index] = value; seen_delay_slope[index] = 1; end
        "rise": begin rise[index] = value; seen_rise[index] = 1; end
        "fall": begin fall[index] = value; seen_fall[index] = 1; end
        "supply": begin supply = value; seen_scalar[0] = 1; end
        "v_ref": begin v_ref = value; seen_scalar[1] = 1; end
        "r_load": begin r_load = value; seen_scalar[2] = 1; end
        "c_load": begin c_load = value; seen_scalar[3] = 1; end
        "step": begin step = value; seen_scalar[4] = 1; end
        default: $fatal(1, "model: unknown parameter %s", name);
      endcase
    end
    $fclose(fd);
    if (~&{seen_current, seen_conductance, seen_delay, seen_delay_slope, seen_rise, seen_fall, seen_scalar})
      $fatal(1, "model: %s does not set every parameter", path);
    if (r_load <= 0.0 || c_load <= 0.0 || step <= 0.0) $fatal(1, "model: load and step must be positive");
    full_scale = 0.0;
    for (int k = 0; k < CELLS; k++) full_scale += current[k] < 0.0 ? -current[k] : current[k];
    swing = r_load * full_scale;
    for (int k = 0; k < CELLS; k++) begin
      if (current[k] == 0.0) $fatal(1, "model: cell_index %0d carries no current", k);
      // 0.1 ps of slack for the rounding of the parameter file
      if (delay[k] - swing * (delay_slope[k] < 0.0 ? -delay_slope[k] : delay_slope[k]) < -1e-13)
        $fatal(1, "model: cell_index %0d delay must not turn negative over the output swing", k);
      if (rise[k] <= 0.0 || fall[k] <= 0.0) $fatal(1, "model: cell_index %0d time constants must be positive", k);
    end
    for (int k = 0; k < CELLS; k++)
      conductance_per_amp[k] = conductance[k] / (current[k] < 0.0 ? -current[k] : current[k]);
  endtask

  // settled state at the latch word present at time zero, then the node voltages it gives
  task automatic start(input logic [CELLS-1:0] word);
    state = word;
    for (int k = 0; k < CELLS; k++) begin
      for (int side = 0; side < 2; side++) begin
        start_time[side][k] = 0.0;
        tau[side][k] = rise[k];
        final_value[side][k] = side_share(side, k, word[k]);
        start_value[side][k] = final_value[side][k];
      end
    end
    side_totals(0.0);
    for (int side = 0; side < 2; side++) begin
      i_last[side] = side_i[side];
      g_last[side] = side_g[side];
      v_side[side] = (supply / r_load - i_last[side] + g_last[side] * v_ref) / (1.0 / r_load + g_last[side]);
    end
    quiet = 1;
    loaded = 1;
  endtask

  function automatic real side_share(int side, int cell_index, logic on);
    logic to_p;
    real magnitude;
    magnitude = current[cell_index] < 0.0 ? -current[cell_index] : current[cell_index];
    to_p = (current[cell_index] > 0.0) ? on : ~on;
    return (side == 0) == to_p ? magnitude : 0.0;
  endfunction

  // a captured cell_index starts moving its delay after the falling edge
  always @(negedge clk) begin
    if (loaded) begin
      vdiff_edge = v_side[1] - v_side[0];
      for (int k = 0; k < CELLS; k++) begin
        if (d[k] !== state[k]) begin
          moved = 1;
          direction = side_share(0, k, d[k]) > 0.0 ? 1.0 : -1.0;
          t_start = $realtime * 1e-12 + delay[k] + delay_slope[k] * direction * vdiff_edge;
          for (int side = 0; side < 2; side++) begin
            target = side_share(side, k, d[k]);
            start_value[side][k] = side_current(side, k, t_start);
            start_time[side][k] = t_start;
            tau[side][k] = d[k] ? rise[k] : fall[k];
            final_value[side][k] = target;
            // settled once the rest of the step, through the load, is below quiet_volts
            remaining = r_load * (start_value[side][k] - target);
            if (remaining < 0.0) remaining = -remaining;
            if (remaining > quiet_volts && t_start + tau[side][k] * $ln(remaining / quiet_volts) > settle_until)
              settle_until = t_start + tau[side][k] * $ln(remaining / quiet_volts);
            if (t_start > settle_until) settle_until = t_start;
          end
        end
      end
      state = d;
    end
  end

  // output nodes: C dv/dt = (supply - v)/R - i(t) - g(t) (v - v_ref). Between the
  // settling of the last transition and the next edge that moves a cell_index nothing moves,
  // so the stepping waits there; every new node value raises sampled. The wait is on
  // the level of moved, not on the clock edge, because a step can land on the edge
  // itself, and an edge event in the same time slot would then be missed.
  initial begin
    wait (loaded);
    forever begin
      if (quiet) begin
        -> sampled;
        wait (moved);
        moved = 0;
        -> sampled;
      end
      #(step * 1e12);
      t_now = $realtime * 1e-12;
      quiet = t_now > settle_until;
      side_totals(t_now);
      for (int side = 0; side < 2; side++) begin
        i_now = side_i[side];
        g_now = side_g[side];
        g_total = 1.0 / r_load + 0.5 * (g_last[side] + g_now);
        a_last = supply / r_load - i_last[side] + g_last[side] * v_ref;
        a_now = supply / r_load - i_now + g_now * v_ref;
        time_constant = c_load / g_total;
        e = $exp(-step / time_constant);
        v_side[side] = e * v_side[side] + (1.0 - e) * a_last / g_total
                     + (a_now - a_last) / g_total * (1.0 - time_constant / step * (1.0 - e));
        i_last[side] = i_now;
        g_last[side] = g_now;
        if ((v_side[side] - a_now / g_total) ** 2 > quiet_volts ** 2) quiet = 0;
      end
      -> sampled;
    end
  end

  assign outp = v_side[0];
  assign outn = v_side[1];

endmodule
