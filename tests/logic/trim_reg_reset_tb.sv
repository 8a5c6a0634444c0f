// Trim register reset test

`timescale 1ns / 10ps

module trim_reg_reset_tb;

  logic sck, sdi, upd, rst_n;
  logic [3:0] code;
  logic sdo;

  trim_reg register (
      .sck  (sck),
      .sdi  (sdi),
      .upd  (upd),
      .rst_n(rst_n),
      .code (code),
      .sdo  (sdo)
  );

  int unknowns = 0;

  // count every output bit that is X or Z
  task automatic count_unknowns(input string when);
    logic [4:0] outputs;
    int found;
    outputs = {code, sdo};
    found = 0;
    for (int index = 0; index < 5; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) found++;
    unknowns += found;
    $display("reset test: %s, code %b, sdo %b, %0d unknown", when, code, sdo, found);
  endtask

  initial begin
    // every input unknown at power-up
    sck = 1'bx;
    sdi = 1'bx;
    upd = 1'bx;
    rst_n = 1'bx;
    #50;
    $display("reset test: inputs unknown, code %b, sdo %b", code, sdo);

    // assert rst_n while the other inputs stay unknown
    rst_n = 1'b0;
    #20;
    count_unknowns("in reset with the other inputs unknown");

    // toggle the other inputs while rst_n is held low
    repeat (3) begin
      sck = 1'b1;
      sdi = 1'b1;
      upd = 1'bz;
      #10;
      sck = 1'b0;
      sdi = 1'bx;
      upd = 1'b1;
      #10;
    end
    sck = 1'bx;
    upd = 1'bx;
    #20;
    count_unknowns("in reset with the other inputs toggling");

    // settle sck and upd low, then release
    sck = 1'b0;
    upd = 1'b0;
    #20;
    rst_n = 1'b1;
    #50;
    count_unknowns("after release with upd low");

    // An update with sck idle shows the shift register on the code, so an
    // unknown left inside it is counted too.
    upd = 1'b1;
    #20;
    upd = 1'b0;
    #20;
    count_unknowns("after an update with sck idle");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
