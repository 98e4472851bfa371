// Real-number model of one Natis channel, stepped in fixed time steps.
`timescale 1ps/1fs

module nt_channel_model #(
  parameter real STEP_PS = 10.0,   // time step
  parameter int  HISTORY = 4096    // longest subtraction delay, in steps
) (
  input  real        i_in,         // board current into each termination (A)
  input  logic       clk,          // rising edge samples, high holds
  input  logic [4:0] code,         // Cf trim code
  output real        vo,           // integrator output (V)
  output real        out           // track-and-hold output (V)
);

  // PARAMETERS FROM BLOCK SIMULATIONS
  real fe_gain;                    // charge into vg per charge into the termination
  real fe_curv2, fe_curv3;         // pair curvature, 1/A and 1/A^2 of the instantaneous current
  real delayed_gain;               // delayed side against direct side
  real sub_ns;                     // subtraction delay
  real fe_fast;                    // delayed side's unsettled charge, share of the crossing
  real fe_late;                    // delayed side's late charge, share of the crossing
  real fe_settle_ns;               // settling of both
  real coupling_us;                // Cc high-pass against the x1 servo
  real dcloop_gm;                  // DC loop transconductance into vg (S)
  real dcloop_lag_ns;              // each of the loop's two poles
  real dcloop_knee_v;              // vo excursion that halves the loop's gain
  real cf_base;                    // Cf at code 0 (F)
  real cf_bit [0:4];               // Cf added by each trim bit (F)
  real cnom;                       // mid-code Cf of the design law (F)
  real vo_rest;                    // vo held by the DC loop
  real th_gain, th_curv;           // out against vo, linear and square terms
  real th_ped;                     // out at vo = vo_rest
  real droop_v_per_us;             // out's fall while holding

  real history [0:HISTORY-1];
  int  depth, head;
  real coupled, settled, lag1, lag2, hold;
  bit  loaded = 0;

  // PARAMETER FILE
  // One "name value" pair a line, every name below exactly once. Lines starting with # are skipped.
  task automatic load(input string path);
    int fd, count, seen, number, first;
    reg [8*24-1:0] name;
    reg [8*200-1:0] line;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open %s", path);
    seen = 0;
    number = 0;
    while ($fgets(line, fd)) begin
      number++;
      // $fgets right-aligns the line, so its first character is the highest one set
      first = 0;
      for (int k = 199; k >= 0; k--)
        if (line[8*k +: 8] != 0) begin
          first = k;
          break;
        end
      if (line[8*first +: 8] == "#" || line[8*first +: 8] == "\n") continue;
      count = $sscanf(line, "%s %f", name, value);
      if (count != 2) $fatal(1, "model: %s:%0d: not a parameter line", path, number);
      case (name)
        "fe_gain":        fe_gain = value;
        "fe_curv2":       fe_curv2 = value;
        "fe_curv3":       fe_curv3 = value;
        "delayed_gain":   delayed_gain = value;
        "sub_ns":         sub_ns = value;
        "fe_fast":        fe_fast = value;
        "fe_late":        fe_late = value;
        "fe_settle_ns":   fe_settle_ns = value;
        "coupling_us":    coupling_us = value;
        "dcloop_gm":      dcloop_gm = value;
        "dcloop_lag_ns":  dcloop_lag_ns = value;
        "dcloop_knee_v":  dcloop_knee_v = value;
        "cf_base":        cf_base = value;
        "cf_bit0":        cf_bit[0] = value;
        "cf_bit1":        cf_bit[1] = value;
        "cf_bit2":        cf_bit[2] = value;
        "cf_bit3":        cf_bit[3] = value;
        "cf_bit4":        cf_bit[4] = value;
        "cnom":           cnom = value;
        "vo_rest":        vo_rest = value;
        "th_gain":        th_gain = value;
        "th_curv":        th_curv = value;
        "th_ped":         th_ped = value;
        "droop_v_per_us": droop_v_per_us = value;
        default: $fatal(1, "model: %s:%0d: unknown parameter %0s", path, number, name);
      endcase
      seen++;
    end
    $fclose(fd);
    if (seen != 24) $fatal(1, "model: %s: %0d parameters, 24 expected", path, seen);
    // Euler steps of 10 ps need every time constant well above the step
    if (fe_settle_ns * 1000.0 < 10.0 * STEP_PS || dcloop_lag_ns * 1000.0 < 10.0 * STEP_PS)
      $fatal(1, "model: settling or loop lag below ten steps");
    if (dcloop_knee_v <= 0.0) $fatal(1, "model: dcloop_knee_v must be positive");
    depth = $rtoi(sub_ns * 1000.0 / STEP_PS + 0.5);
    if (depth < 1 || depth > HISTORY) $fatal(1, "model: subtraction of %g ns does not fit", sub_ns);
    for (int k = 0; k < HISTORY; k++) history[k] = 0.0;
    head = 0;
    coupled = 0.0;
    settled = 0.0;
    lag1 = 0.0;
    lag2 = 0.0;
    vo = vo_rest;
    hold = vo_rest;
    loaded = 1;
  endtask

  // EQUATIONS
  function automatic real frontend(input real current);
    return fe_gain * current * (1.0 + fe_curv2 * current + fe_curv3 * current * current);
  endfunction

  function automatic real cf(input logic [4:0] bits);
    real total;
    total = cf_base;
    for (int k = 0; k < 5; k++) if (bits[k]) total += cf_bit[k];
    return total;
  endfunction

  always #(STEP_PS) if (loaded) begin : step
    real dt, delayed, i_delayed, i_fe, i_vg, excursion;
    dt = STEP_PS * 1e-12;

    // 25 ns subtraction
    delayed = history[head];
    history[head] = i_in;
    head = (head + 1) % depth;
    i_delayed = frontend(delayed);
    i_fe = frontend(i_in) - delayed_gain * i_delayed;

    // settling after the delayed side
    settled += dt * (i_delayed - settled) / (fe_settle_ns * 1e-9);
    i_fe += fe_fast * (i_delayed - settled) + fe_late * settled;

    // coupling high-pass
    coupled += dt * (i_fe - coupled) / (coupling_us * 1e-6);
    i_vg = i_fe - coupled;

    // DC loop, compressed and lagging
    excursion = vo - vo_rest;
    lag1 += dt * (excursion / (1.0 + (excursion < 0.0 ? -excursion : excursion) / dcloop_knee_v)
                  - lag1) / (dcloop_lag_ns * 1e-9);
    lag2 += dt * (lag1 - lag2) / (dcloop_lag_ns * 1e-9);

    // integrator
    vo += dt * (i_vg - dcloop_gm * lag2) / cf(code);

    // track and hold
    if (clk) hold -= dt * droop_v_per_us * 1e6;
    else hold = vo;
    out = th_ped + th_gain * (hold - vo_rest) + th_curv * (hold - vo_rest) ** 2;
  end

  always @(posedge clk) hold = vo;

endmodule
