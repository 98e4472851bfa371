// Drives the channel model with crossings read from a file and writes the held values.
`timescale 1ps/1fs

module nt_model_tb;

  localparam real PERIOD_NS = 25.0;
  localparam real EDGE_NS = 3.0;           // first sampling edge
  localparam real ARRIVAL_NS = 9.0;        // a crossing reaches the terminations 6 ns after an edge
  localparam real RISE_NS = 3.0;
  localparam real BASE_NS = 10.0;
  localparam real FULL_SCALE_A = 20e-3;    // peak into each termination
  localparam real WINDOW_NS = 100.0;       // one sweep point

  real i_in = 0.0;
  logic clk = 0;
  logic [4:0] code = 16;
  real vo, out;

  nt_channel_model model (.i_in(i_in), .clk(clk), .code(code), .vo(vo), .out(out));

  // CLOCK
  // Stopped in the tail run, so that out follows vo.
  initial if (!$test$plusargs("tail")) begin
    #(EDGE_NS * 1000.0);
    forever begin
      clk = 1;
      #(PERIOD_NS * 500.0);
      clk = 0;
      #(PERIOD_NS * 500.0);
    end
  end

  // PULSE
  // A triangle 3 ns up and 7 ns down, as the matched board source delivers it, starting after delay_ns.
  task automatic crossing(input real delay_ns, input real share);
    fork
      begin
        real t;
        #(delay_ns * 1000.0);
        for (int step = 0; step <= 1000; step++) begin
          t = step * 0.01;
          if (t <= RISE_NS) i_in = share * FULL_SCALE_A * t / RISE_NS;
          else i_in = share * FULL_SCALE_A * (BASE_NS - t) / (BASE_NS - RISE_NS);
          #10;
        end
        i_in = 0.0;
      end
    join_none
  endtask

  string params, stimulus, results;
  int fd_in, fd_out, count, points, value;
  real share, previous, held_ped, held, start, delay;

  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "tb: +params=FILE missing");
    if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "tb: +stimulus=FILE missing");
    if (!$value$plusargs("results=%s", results)) $fatal(1, "tb: +results=FILE missing");
    fd_in = $fopen(stimulus, "r");
    if (fd_in == 0) $fatal(1, "tb: cannot open %s", stimulus);
    fd_out = $fopen(results, "w");
    if (fd_out == 0) $fatal(1, "tb: cannot open %s", results);
    points = 0;

    if ($test$plusargs("tail")) begin
      // TAIL
      // One full-scale crossing at code +code with the clock stopped. out is written before the
      // crossing, at the instant it would be sampled, and at each delay in the stimulus file
      // (one number a line, in ns after that instant).
      if (!$value$plusargs("code=%d", value)) $fatal(1, "tb: +code=N missing");
      code = value;
      model.load(params);
      crossing(ARRIVAL_NS, 1.0);
      $fwrite(fd_out, "delay out\n");
      #((ARRIVAL_NS - 1.0) * 1000.0);
      $fwrite(fd_out, "-1 %.9f\n", out);
      #((EDGE_NS + PERIOD_NS - ARRIVAL_NS + 1.0) * 1000.0);
      start = $realtime;
      $fwrite(fd_out, "0 %.9f\n", out);
      while (!$feof(fd_in)) begin
        count = $fscanf(fd_in, "%f\n", delay);
        if (count != 1) $fatal(1, "tb: %s: unreadable line %0d", stimulus, points + 1);
        if (start + delay * 1000.0 < $realtime) $fatal(1, "tb: %s: delays must rise", stimulus);
        #(start + delay * 1000.0 - $realtime);
        $fwrite(fd_out, "%.3f %.9f\n", delay, out);
        points++;
      end
    end else if ($test$plusargs("train")) begin
      // TRAIN
      // One share a line, one crossing each 25 ns at code +code. Crossing k is sampled 19 ns after it
      // arrives and read 12 ns after that, while crossing k+1 is arriving.
      if (!$value$plusargs("code=%d", value)) $fatal(1, "tb: +code=N missing");
      code = value;
      model.load(params);
      #((4 * PERIOD_NS + ARRIVAL_NS) * 1000.0);
      $fwrite(fd_out, "share held\n");
      previous = 0.0;
      while (!$feof(fd_in)) begin
        count = $fscanf(fd_in, "%f\n", share);
        if (count != 1) $fatal(1, "tb: %s: unreadable line %0d", stimulus, points + 1);
        crossing(0.0, share);
        #(6.0 * 1000.0);
        if (points > 0) $fwrite(fd_out, "%.6f %.9f\n", previous, out);
        #((PERIOD_NS - 6.0) * 1000.0);
        previous = share;
        points++;
      end
      #(6.0 * 1000.0);
      $fwrite(fd_out, "%.6f %.9f\n", previous, out);
    end else begin
      // SWEEP
      // One "code share" pair a line, each a single crossing from a fresh state in its own 100 ns,
      // held at 40 ns against the sample read at 15 ns.
      $fwrite(fd_out, "code share held\n");
      while (!$feof(fd_in)) begin
        count = $fscanf(fd_in, "%d %f\n", value, share);
        if (count != 2) $fatal(1, "tb: %s: unreadable line %0d", stimulus, points + 1);
        code = value;
        start = $realtime;
        model.load(params);
        crossing(ARRIVAL_NS, share);
        #(15.0 * 1000.0);
        held_ped = out;
        #(25.0 * 1000.0);
        held = out - held_ped;
        $fwrite(fd_out, "%0d %.6f %.9f\n", code, share, held);
        #(start + WINDOW_NS * 1000.0 - $realtime);
        points++;
      end
    end
    $fclose(fd_out);
    $display("points = %0d", points);
    $finish;
  end

endmodule
