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
  real coupling_us;                // Cc high-pass against the x1 servo
  real decay_us;                   // DC loop decay of vo
  real cf_base;                    // Cf at code 0 (F)
  real cf_bit [0:4];               // Cf added by each trim bit (F)
  real vo_rest;                    // vo held by the DC loop
  real th_gain, th_curv;           // out against vo, linear and square terms
  real th_ped;                     // out at vo = vo_rest
  real droop_v_per_us;             // out's fall while holding

  real history [0:HISTORY-1];
  int  depth, head;
  real coupled, hold;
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
        "coupling_us":    coupling_us = value;
        "decay_us":       decay_us = value;
        "cf_base":        cf_base = value;
        "cf_bit0":        cf_bit[0] = value;
        "cf_bit1":        cf_bit[1] = value;
        "cf_bit2":        cf_bit[2] = value;
        "cf_bit3":        cf_bit[3] = value;
        "cf_bit4":        cf_bit[4] = value;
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
    if (seen != 18) $fatal(1, "model: %s: %0d parameters, 18 expected", path, seen);
    depth = $rtoi(sub_ns * 1000.0 / STEP_PS + 0.5);
    if (depth < 1 || depth > HISTORY) $fatal(1, "model: subtraction of %g ns does not fit", sub_ns);
    for (int k = 0; k < HISTORY; k++) history[k] = 0.0;
    head = 0;
    coupled = 0.0;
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
    real dt, delayed, i_fe, i_vg;
    dt = STEP_PS * 1e-12;

    // 25 ns subtraction
    delayed = history[head];
    history[head] = i_in;
    head = (head + 1) % depth;
    i_fe = frontend(i_in) - delayed_gain * frontend(delayed);

    // coupling high-pass
    coupled += dt * (i_fe - coupled) / (coupling_us * 1e-6);
    i_vg = i_fe - coupled;

    // integrator with the DC loop's decay
    vo += dt * (i_vg / cf(code) - (vo - vo_rest) / (decay_us * 1e-6));

    // track and hold
    if (clk) hold -= dt * droop_v_per_us * 1e6;
    else hold = vo;
    out = th_ped + th_gain * (hold - vo_rest) + th_curv * (hold - vo_rest) ** 2;
  end

  always @(posedge clk) hold = vo;

endmodule
