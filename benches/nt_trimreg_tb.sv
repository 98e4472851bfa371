// Self-checking testbench of the trim register, two channels in a daisy chain, and the channel model
// whose gain follows the near register's code.
`timescale 1ns / 1ps

module nt_trimreg_tb;

  localparam real HALF_PERIOD = 10.0;  // ns, sclk at 50 MHz
  localparam logic [4:0] MID_CODE = 5'd16;

  logic       sclk = 1'b0;
  logic       load = 1'b0;
  logic       sdi;
  logic       rst_n;
  logic       sdo_near, sdo_far;
  logic [4:0] code_near, code_n_near;
  logic [4:0] code_far, code_n_far;

  int checks = 0;
  int failures = 0;
  int reset_samples = 0;
  int reset_unknowns = 0;

  // REGISTERS UNDER TEST
  nt_trimreg near (
      .sclk  (sclk),
      .sdi   (sdi),
      .load  (load),
      .rst_n (rst_n),
      .sdo   (sdo_near),
      .code  (code_near),
      .code_n(code_n_near)
  );

  nt_trimreg far (
      .sclk  (sclk),
      .sdi   (sdo_near),
      .load  (load),
      .rst_n (rst_n),
      .sdo   (sdo_far),
      .code  (code_far),
      .code_n(code_n_far)
  );

  // CHANNEL MODEL
  // The model's parameter file comes from +params. A crossing reaches the terminations 6 ns after a
  // sampling edge, and its held value is read 12 ns after the next edge but one.
  localparam real MODEL_PERIOD = 25.0;
  localparam real FULL_SCALE_A = 20e-3;
  logic model_clk = 1'b0;
  real  i_in = 0.0;
  real  vo, out;
  string params;

  nt_channel_model model (
      .i_in(i_in),
      .clk (model_clk),
      .code(code_near),
      .vo  (vo),
      .out (out)
  );

  initial begin
    #3.0;
    forever begin
      model_clk = 1'b1;
      #(MODEL_PERIOD / 2) model_clk = 1'b0;
      #(MODEL_PERIOD / 2);
    end
  end

  // CHECKS
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %t: %s", $time, what);
    end
  endtask

  task automatic check_codes(input logic [4:0] near_expected, input logic [4:0] far_expected,
                             input string what);
    check(code_near === near_expected,
          $sformatf("%s: near code %b, expected %b", what, code_near, near_expected));
    check(code_n_near === ~near_expected,
          $sformatf("%s: near code_n %b, expected %b", what, code_n_near, ~near_expected));
    check(code_far === far_expected,
          $sformatf("%s: far code %b, expected %b", what, code_far, far_expected));
    check(code_n_far === ~far_expected,
          $sformatf("%s: far code_n %b, expected %b", what, code_n_far, ~far_expected));
  endtask

  task automatic count_unknowns(input string what);
    logic [2:0] unknown;
    unknown = {$isunknown(code_near) || $isunknown(code_far),
               $isunknown(code_n_near) || $isunknown(code_n_far),
               $isunknown(sdo_near) || $isunknown(sdo_far)};
    reset_samples += 3;
    foreach (unknown[i])
      if (unknown[i]) begin
        reset_unknowns++;
        $display("UNKNOWN at %t: %s, code %b %b, code_n %b %b, sdo %b %b", $time, what,
                 code_near, code_far, code_n_near, code_n_far, sdo_near, sdo_far);
      end
  endtask

  // SERIAL INTERFACE
  // sdi changes at the falling edge and is sampled on the rising edge.
  task automatic shift_bit(input logic value);
    sdi = value;
    #(HALF_PERIOD) sclk = 1'b1;
    #(HALF_PERIOD) sclk = 1'b0;
  endtask

  task automatic shift_code(input logic [4:0] value);
    for (int i = 4; i >= 0; i--) shift_bit(value[i]);
  endtask

  task automatic pulse_load;
    #(HALF_PERIOD) load = 1'b1;
    #(HALF_PERIOD) load = 1'b0;
    #(HALF_PERIOD);
  endtask

  // Reset with both clocks idle and sdi unknown, as at power-up.
  task automatic reset_pulse(input string what);
    sdi = 1'bx;
    rst_n = 1'b0;
    #(HALF_PERIOD) count_unknowns({what, ", reset asserted"});
    rst_n = 1'b1;
    #(HALF_PERIOD) count_unknowns({what, ", reset released"});
    #(4 * HALF_PERIOD) count_unknowns({what, ", after reset"});
    check_codes(MID_CODE, MID_CODE, {what, ", code after reset"});
    check(sdo_near === MID_CODE[4] && sdo_far === MID_CODE[4],
          $sformatf("%s: sdo %b %b after reset, expected %b", what, sdo_near, sdo_far, MID_CODE[4]));
  endtask

  // REGISTER CHECKS
  task automatic load_near(input logic [4:0] value, input logic [4:0] far_before);
    logic [4:0] near_before;
    near_before = code_near;
    shift_code(value);
    check_codes(near_before, far_before, $sformatf("code %0d shifted, not loaded", value));
    pulse_load;
    check(sdo_near === value[4], $sformatf("near sdo %b after code %0d, expected its MSB",
                                           sdo_near, value));
    check_codes(value, near_before, $sformatf("code %0d loaded", value));
  endtask

  task automatic register_checks;
    reset_pulse("power-up");

    // single loads, the far register receiving what the near one held
    load_near(5'd0, MID_CODE);
    load_near(5'd31, 5'd16);
    load_near(5'd16, 5'd0);
    load_near(5'd5, 5'd31);
    load_near(5'd20, 5'd16);
    load_near(5'd5, 5'd5);

    // load is an edge: held high while a new code shifts in, it must not pass the code through
    #(HALF_PERIOD) load = 1'b1;
    shift_code(5'd26);
    check_codes(5'd5, 5'd20, "load held high while code 26 shifts in");
    #(HALF_PERIOD) load = 1'b0;
    pulse_load;
    check_codes(5'd26, 5'd5, "code 26 loaded after load was held high");

    // MSB first: a single one shifted first lands in bit 4
    shift_bit(1'b1);
    repeat (4) shift_bit(1'b0);
    pulse_load;
    check(code_near === 5'b10000, $sformatf("first bit shifted in: code %b, expected 10000",
                                            code_near));

    // daisy chain: the far code goes first
    shift_code(5'd12);
    shift_code(5'd19);
    pulse_load;
    check_codes(5'd19, 5'd12, "chain of two loaded with 19 near and 12 far");
    check(sdo_far === 1'b0, $sformatf("far sdo %b, expected 0, the MSB of code 12", sdo_far));

    // reset in the middle of a shift clears the shift register too
    shift_code(5'd9);
    pulse_load;
    shift_bit(1'b1);
    shift_bit(1'b0);
    shift_bit(1'b1);
    reset_pulse("reset during a shift");
    pulse_load;
    check_codes(MID_CODE, MID_CODE, "load right after a reset during a shift");
    shift_code(5'd27);
    shift_code(5'd10);
    pulse_load;
    check_codes(5'd10, 5'd27, "first load after a reset during a shift");
  endtask

  // MODEL CHECKS
  // Swing of the model's hold node for one crossing from a fresh state, against the sample before
  // it. The hold node is read so that the track-and-hold's own curvature stays out of the ratio.
  task automatic crossing(input real share, output real swing);
    real resting;
    @(posedge model_clk);
    #(MODEL_PERIOD - 3.0);
    model.load(params);
    #9.0;
    for (int step = 0; step <= 1000; step++) begin
      if (step <= 300) i_in = share * FULL_SCALE_A * step / 300.0;
      else i_in = share * FULL_SCALE_A * (1000 - step) / 700.0;
      #0.01;
      if (step == 600) resting = model.hold;
    end
    i_in = 0.0;
    #21.0;
    swing = model.hold - resting;
  endtask

  // Loads each code through the register and checks that the model's gain against mid code is
  // Cf(16) / Cf(code), and that it falls as the code rises.
  task automatic model_checks;
    logic [4:0] codes[5] = '{5'd16, 5'd0, 5'd7, 5'd24, 5'd31};
    real held, held_mid, previous, expected;
    if (!$value$plusargs("params=%s", params)) begin
      check(1'b0, "no +params=FILE for the channel model");
      return;
    end
    reset_pulse("before the model checks");
    foreach (codes[i]) begin
      shift_code(codes[i]);
      pulse_load;
      check(code_near === codes[i], $sformatf("model code %b, expected %b", code_near, codes[i]));
      crossing(0.8, held);
      if (i == 0) held_mid = held;
      expected = held_mid * model.cf(5'd16) / model.cf(codes[i]);
      check(held > 0.5 && held < 1.5 && held > 0.997 * expected && held < 1.003 * expected,
            $sformatf("code %0d: vo swing %.4f V, expected %.4f V", codes[i], held, expected));
      if (i > 1)
        check(held < previous, $sformatf("code %0d: vo swing %.4f V, not below %.4f V at the code before",
                                         codes[i], held, previous));
      previous = held;
    end
  endtask

  // SEQUENCE
  initial begin
    $timeformat(-9, 1, " ns", 0);
    register_checks();
    model_checks();
    $display("summary checks=%0d failures=%0d reset_samples=%0d reset_unknowns=%0d", checks,
             failures, reset_samples, reset_unknowns);
    $finish;
  end

  // Stops a bench that hangs, with no summary, so the runner fails.
  initial begin
    #2ms;
    $fatal(1, "watchdog: the bench ran past 2 ms");
  end

endmodule
