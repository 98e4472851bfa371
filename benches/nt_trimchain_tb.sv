// Self-checking testbench of the four-channel trim chain and the channel model on channel 0's code.
`timescale 1ns / 1ps

module nt_trimchain_tb;

  localparam real HALF_PERIOD = 10.0;  // ns, sclk at 50 MHz
  localparam int CHANNELS = 4;
  localparam int WIDTH = 5;
  localparam int BITS = CHANNELS * WIDTH;
  localparam logic [4:0] MID_CODE = 5'd16;
  localparam logic [19:0] MID_FRAME = {CHANNELS{MID_CODE}};

  logic        sclk = 1'b0;
  logic        load = 1'b0;
  logic        sdi;
  logic        rst_n;
  logic        sdo;
  logic [19:0] code, code_n;
  logic [19:0] received;  // sdo before each rising edge of sclk, latest in bit 0

  int checks = 0;
  int failures = 0;
  int reset_samples = 0;
  int reset_unknowns = 0;

  // CHAIN UNDER TEST
  nt_trimchain chain (
      .sclk  (sclk),
      .sdi   (sdi),
      .load  (load),
      .rst_n (rst_n),
      .sdo   (sdo),
      .code  (code),
      .code_n(code_n)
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
      .code(code[4:0]),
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

  task automatic check_codes(input logic [19:0] expected, input string what);
    for (int channel = 0; channel < CHANNELS; channel++) begin
      check(code[WIDTH*channel+:WIDTH] === expected[WIDTH*channel+:WIDTH],
            $sformatf("%s: channel %0d code %b, expected %b", what, channel,
                      code[WIDTH*channel+:WIDTH], expected[WIDTH*channel+:WIDTH]));
      check(code_n[WIDTH*channel+:WIDTH] === ~expected[WIDTH*channel+:WIDTH],
            $sformatf("%s: channel %0d code_n %b, expected %b", what, channel,
                      code_n[WIDTH*channel+:WIDTH], ~expected[WIDTH*channel+:WIDTH]));
    end
  endtask

  task automatic check_sdo(input logic expected, input string what);
    check(sdo === expected, $sformatf("%s: sdo %b, expected %b", what, sdo, expected));
  endtask

  // Every bit of code, code_n and sdo counts as one reset sample.
  task automatic count_unknowns(input string what);
    logic [40:0] outputs;
    string name;
    outputs = {sdo, code_n, code};
    reset_samples += $bits(outputs);
    foreach (outputs[i])
      if ($isunknown(outputs[i])) begin
        reset_unknowns++;
        if (i < BITS) name = $sformatf("code[%0d]", i);
        else if (i < 2 * BITS) name = $sformatf("code_n[%0d]", i - BITS);
        else name = "sdo";
        $display("UNKNOWN at %t: %s, %s is %b", $time, what, name, outputs[i]);
      end
  endtask

  // SERIAL INTERFACE
  // sdi changes at the falling edge and is sampled on the rising edge. sdo is read just before
  // the rising edge, because it changes on the falling edge.
  task automatic shift_bit(input logic value);
    sdi = value;
    #(HALF_PERIOD) received = {received[18:0], sdo};
    sclk = 1'b1;
    #(HALF_PERIOD) sclk = 1'b0;
  endtask

  task automatic shift_code(input logic [4:0] value);
    for (int i = WIDTH - 1; i >= 0; i--) shift_bit(value[i]);
  endtask

  task automatic shift_frame(input logic [19:0] value);
    for (int i = BITS - 1; i >= 0; i--) shift_bit(value[i]);
  endtask

  task automatic pulse_load;
    #(HALF_PERIOD) load = 1'b1;
    #(HALF_PERIOD) load = 1'b0;
    #(HALF_PERIOD);
  endtask

  function automatic logic [19:0] frame(input logic [4:0] channel3, input logic [4:0] channel2,
                                        input logic [4:0] channel1, input logic [4:0] channel0);
    return {channel3, channel2, channel1, channel0};
  endfunction

  // Reset with both clocks idle and sdi unknown, as at power-up.
  task automatic reset_pulse(input string what);
    sdi = 1'bx;
    rst_n = 1'b0;
    #(HALF_PERIOD) count_unknowns({what, ", reset asserted"});
    rst_n = 1'b1;
    #(HALF_PERIOD) count_unknowns({what, ", reset released"});
    #(4 * HALF_PERIOD) count_unknowns({what, ", after reset"});
    check_codes(MID_FRAME, {what, ", code after reset"});
    check_sdo(MID_CODE[4], {what, ", after reset"});
  endtask

  // CHAIN CHECKS
  // Every shift here ends in a load or a reset, so the shift stages hold the codes and the old
  // codes come out of sdo while the next frame goes in.
  task automatic load_frame(input logic [19:0] value, input string what);
    logic [19:0] old_codes;
    old_codes = code;
    shift_frame(value);
    check_codes(old_codes, {what, ", shifted, not loaded"});
    check(received === old_codes, $sformatf("%s: sdo read back %h, expected the old codes %h",
                                            what, received, old_codes));
    pulse_load;
    check_codes(value, {what, ", loaded"});
    check_sdo(value[19], {what, ", MSB of channel 3 after the load"});
  endtask

  // Five bits load channel 0, and every other channel takes the code of the one before it.
  task automatic load_first(input logic [4:0] value);
    logic [19:0] old_codes, expected;
    old_codes = code;
    expected = {old_codes[14:0], value};
    shift_code(value);
    check_codes(old_codes, $sformatf("code %0d shifted into channel 0, not loaded", value));
    pulse_load;
    check_codes(expected, $sformatf("code %0d loaded into channel 0", value));
    check_sdo(expected[19], $sformatf("code %0d loaded into channel 0", value));
  endtask

  task automatic chain_checks;
    reset_pulse("power-up");

    // four different codes in one shift
    load_frame(frame(5'd12, 5'd19, 5'd26, 5'd5), "codes 12 19 26 5");
    load_frame(frame(5'd9, 5'd30, 5'd1, 5'd22), "codes 9 30 1 22");

    // single codes into channel 0
    load_first(5'd0);
    load_first(5'd31);
    load_first(5'd16);
    load_first(5'd5);
    load_first(5'd20);
    load_first(5'd5);

    // load is an edge: held high while a new frame shifts in, it must not pass the codes through
    #(HALF_PERIOD) load = 1'b1;
    shift_frame(frame(5'd3, 5'd28, 5'd14, 5'd26));
    check_codes(frame(5'd16, 5'd5, 5'd20, 5'd5), "load held high while codes 3 28 14 26 shift in");
    #(HALF_PERIOD) load = 1'b0;
    pulse_load;
    check_codes(frame(5'd3, 5'd28, 5'd14, 5'd26), "codes 3 28 14 26 loaded after load was held high");

    // MSB first: a single one sent first lands in bit 4 of channel 3
    shift_bit(1'b1);
    repeat (BITS - 1) shift_bit(1'b0);
    pulse_load;
    check_codes(frame(5'b10000, 5'd0, 5'd0, 5'd0), "a single one sent first");

    // A reset in the middle of a shift must clear every shift stage, so the load right after it
    // gives mid codes and the next frame reads back mid codes from sdo.
    load_frame(frame(5'd7, 5'd24, 5'd11, 5'd2), "codes 7 24 11 2");
    shift_bit(1'b1);
    shift_bit(1'b0);
    shift_bit(1'b1);
    reset_pulse("reset during a shift");
    pulse_load;
    check_codes(MID_FRAME, "load right after a reset during a shift");
    load_frame(frame(5'd27, 5'd10, 5'd4, 5'd17), "codes 27 10 4 17 after a reset during a shift");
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

  // Design law of the feedback capacitance, in units of cnom
  function automatic real cf_law(input logic [4:0] value);
    return 0.8 + 0.4 * value / 31.0;
  endfunction

  // Loads each code into channel 0 and checks the model's Cf and its gain against mid code, both
  // within 1 % of the design law, and that the gain falls as the code rises.
  task automatic model_checks;
    logic [4:0] codes[5] = '{5'd16, 5'd0, 5'd7, 5'd24, 5'd31};
    real held, held_mid, previous, expected, law;
    if (!$value$plusargs("params=%s", params)) begin
      check(1'b0, "no +params=FILE for the channel model");
      return;
    end
    reset_pulse("before the model checks");
    foreach (codes[i]) begin
      shift_code(codes[i]);
      pulse_load;
      check(code[4:0] === codes[i], $sformatf("model code %b, expected %b", code[4:0], codes[i]));
      crossing(0.8, held);
      law = model.cnom * cf_law(codes[i]);
      check(model.cnom > 0.0 && model.cf(codes[i]) > 0.99 * law && model.cf(codes[i]) < 1.01 * law,
            $sformatf("code %0d: model Cf %.4g pF, design law %.4g pF", codes[i],
                      model.cf(codes[i]) * 1e12, law * 1e12));
      if (i == 0) held_mid = held;
      expected = held_mid * cf_law(5'd16) / cf_law(codes[i]);
      check(held > 0.5 && held < 1.5 && held > 0.99 * expected && held < 1.01 * expected,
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
    chain_checks();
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
