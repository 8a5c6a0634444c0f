// Trim register daisy-chain testbench

`timescale 1ns / 10ps

module trim_reg_tb;

  localparam real PERIOD = 100.0;
  localparam int RANDOM_STEPS = 2000;
  localparam int REPORTED_FAILURES = 20;
  localparam int SEED = 20240611;

  // tester pins, shared by both registers except sck
  logic sck = 1'b0;
  logic sdi = 1'b0;
  logic upd = 1'b0;
  logic rst_n = 1'b1;

  // The second register's clock runs skew ns after the first one's, or
  // before it when skew is negative. Each register gets the tester's sck
  // either directly or through a transport delay.
  real skew = 0.0;
  logic sck_first = 1'b0;
  logic sck_second = 1'b0;

  always @(sck)
    if (skew >= 0.0) begin
      sck_first = sck;
      sck_second <= #(skew) sck;
    end else begin
      sck_second = sck;
      sck_first <= #(-skew) sck;
    end

  // two registers in a daisy chain
  logic [3:0] code_first, code_second;
  logic sdo_first, sdo_second;

  trim_reg first (
      .sck  (sck_first),
      .sdi  (sdi),
      .upd  (upd),
      .rst_n(rst_n),
      .code (code_first),
      .sdo  (sdo_first)
  );

  trim_reg second (
      .sck  (sck_second),
      .sdi  (sdo_first),
      .upd  (upd),
      .rst_n(rst_n),
      .code (code_second),
      .sdo  (sdo_second)
  );

  // Reference model of the chain as one 8-bit shift register, first
  // register in the low nibble. Data move on the tester's rising edge,
  // sdo on its falling edge, and the code follows the chain while upd is
  // high and rst_n is released.
  logic [7:0] chain;
  logic [3:0] expected_first, expected_second;
  logic expected_sdo_first, expected_sdo_second;

  int failures = 0;
  int checks = 0;
  int seed;
  logic sampled_sdo_second;

  function automatic void model_latch();
    if (!rst_n) begin
      expected_first = 4'd8;
      expected_second = 4'd8;
    end else if (upd) begin
      expected_first = chain[3:0];
      expected_second = chain[7:4];
    end
  endfunction

  function automatic void model_reset();
    chain = 8'h00;
    expected_sdo_first = 1'b0;
    expected_sdo_second = 1'b0;
    model_latch();
  endfunction

  // compare one output with the model
  function automatic void expect_equal(string what, string name, logic [3:0] actual,
                                       logic [3:0] wanted);
    checks++;
    if (actual !== wanted) begin
      failures++;
      if (failures <= REPORTED_FAILURES)
        $display("FAIL at %t, %s: %s is %b, expected %b", $realtime, what, name, actual, wanted);
    end
  endfunction

  function automatic void check(string what);
    expect_equal(what, "first code", code_first, expected_first);
    expect_equal(what, "second code", code_second, expected_second);
    expect_equal(what, "first sdo", {3'b000, sdo_first}, {3'b000, expected_sdo_first});
    expect_equal(what, "second sdo", {3'b000, sdo_second}, {3'b000, expected_sdo_second});
  endfunction

  // One period from a falling edge: sdi changes, sck rises half a period
  // later and falls at the end. Outputs are checked a quarter period clear
  // of each edge, after the skewed clock has moved too.
  task automatic shift_bit(input logic value, input string what);
    sdi = value;
    #(PERIOD / 4) check({what, ", before the rising edge"});
    sampled_sdo_second = sdo_second;
    #(PERIOD / 4) sck = 1'b1;
    chain = {chain[6:0], sdi};
    model_latch();
    #(PERIOD / 4) check({what, ", after the rising edge"});
    #(PERIOD / 4) sck = 1'b0;
    expected_sdo_first = chain[3];
    expected_sdo_second = chain[7];
  endtask

  task automatic shift_bits(input logic [7:0] value, input int count, input string what);
    for (int index = count - 1; index >= 0; index--) shift_bit(value[index], what);
  endtask

  // One period with sck low and upd pulsed a quarter period clear of the edges.
  task automatic update_pulse(input string what);
    #(PERIOD / 4) upd = 1'b1;
    model_latch();
    #(PERIOD / 4) check({what, ", upd high"});
    #(PERIOD / 4) upd = 1'b0;
    #(PERIOD / 4) check({what, ", upd low"});
  endtask

  // One period with sck low and rst_n pulsed low.
  task automatic reset_pulse(input string what);
    #(PERIOD / 4) rst_n = 1'b0;
    model_reset();
    #(PERIOD / 4) check({what, ", rst_n low"});
    #(PERIOD / 4) rst_n = 1'b1;
    model_latch();
    #(PERIOD / 4) check({what, ", rst_n released"});
  endtask

  // upd raised or dropped between edges, left there while sck runs
  task automatic set_update(input logic level);
    #(PERIOD / 4) upd = level;
    model_latch();
    #(3 * PERIOD / 4);
  endtask

  // known answers besides the model
  function automatic void expect_codes(string what, logic [3:0] first_wanted,
                                       logic [3:0] second_wanted);
    expect_equal(what, "first code", code_first, first_wanted);
    expect_equal(what, "second code", code_second, second_wanted);
  endfunction

  // Shift a frame of 8 bits and read back what leaves the chain's end, as
  // a third register would sample it.
  task automatic read_back(input logic [7:0] next, output logic [7:0] leaving);
    for (int index = 7; index >= 0; index--) begin
      shift_bit(next[index], "read back");
      leaving[index] = sampled_sdo_second;
    end
  endtask

  task automatic run_sequences(input real clock_skew);
    logic [7:0] leaving;
    int action;

    skew = clock_skew;
    if (skew < 0.0) $display("bench: second register clocked %0.1f ns before the first", -skew);
    else $display("bench: second register clocked %0.1f ns after the first", skew);

    // reset from any state
    $display("bench: reset");
    reset_pulse("reset");
    expect_codes("reset", 4'd8, 4'd8);

    // 8-bit chain load, read back from both codes and from sdo
    $display("bench: 8-bit chain load");
    shift_bits(8'h3c, 8, "chain load");
    update_pulse("chain load");
    expect_codes("chain load", 4'hc, 4'h3);
    read_back(8'ha5, leaving);
    expect_equal("chain read back", "bits from sdo, high", leaving[7:4], 4'h3);
    expect_equal("chain read back", "bits from sdo, low", leaving[3:0], 4'hc);
    update_pulse("second load");
    expect_codes("second load", 4'h5, 4'ha);

    // update after the frame: the codes hold while a new frame shifts
    $display("bench: update after the frame");
    shift_bits(8'h96, 8, "frame before update");
    expect_codes("frame before update", 4'h5, 4'ha);
    update_pulse("update after frame");
    expect_codes("update after frame", 4'h6, 4'h9);

    // update while shifting: the transparent latches follow the chain
    $display("bench: update while shifting");
    set_update(1'b1);
    shift_bits(8'h71, 8, "transparent");
    expect_codes("transparent", 4'h1, 4'h7);
    set_update(1'b0);
    shift_bits(8'he2, 8, "after transparent");
    expect_codes("after transparent", 4'h1, 4'h7);

    // reset in the middle of a frame, then a whole frame
    $display("bench: reset in the middle of a frame");
    shift_bits(8'hff, 3, "part frame");
    reset_pulse("reset mid-frame");
    expect_codes("reset mid-frame", 4'd8, 4'd8);
    shift_bits(8'h4b, 8, "frame after reset");
    update_pulse("frame after reset");
    expect_codes("frame after reset", 4'hb, 4'h4);

    // back-to-back frames, each followed only by its update period
    $display("bench: back-to-back frames");
    for (int frame = 0; frame < 16; frame++) begin
      logic [7:0] value;
      value = {4'(15 - frame), 4'(frame)};
      shift_bits(value, 8, "back-to-back");
      update_pulse("back-to-back");
      expect_codes("back-to-back", 4'(frame), 4'(15 - frame));
    end

    // random steps from a fixed seed
    seed = SEED;
    $display("bench: %0d random steps, seed %0d", RANDOM_STEPS, seed);
    for (int step = 0; step < RANDOM_STEPS; step++) begin
      action = $unsigned($random(seed)) % 100;
      if (action < 70) shift_bit(1'($random(seed)), "random shift");
      else if (action < 82) update_pulse("random update");
      else if (action < 94) set_update(!upd);
      else if (action < 97) begin
        set_update(1'b1);
        reset_pulse("random reset, upd high");
      end
      else reset_pulse("random reset, upd as it was");
    end
    set_update(1'b0);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // power up into reset
    rst_n = 1'b0;
    model_reset();
    #(PERIOD);
    rst_n = 1'b1;
    model_latch();
    #(PERIOD);

    run_sequences(1.0);
    run_sequences(-1.0);

    $display("bench: %0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
