// Herlume trim register

`timescale 1ns / 10ps

module trim_reg (
    input  logic       sck,
    input  logic       sdi,
    input  logic       upd,
    input  logic       rst_n,
    output logic [3:0] code,
    output logic       sdo
);

  localparam logic [3:0] RESET_CODE = 4'b1000;

  logic [3:0] shift;

  // shift in, MSB first
  always_ff @(posedge sck or negedge rst_n)
    if (!rst_n) shift <= 4'b0000;
    else shift <= {shift[2:0], sdi};

  // update latch
`ifdef SYNTHESIS
  // Synthesis folds a behavioural latch reset into the enable, and releasing
  // rst_n then races the closing enable against the data of code[3]. The
  // latch is built from the kit's reset latches instead, each bit stored
  // relative to RESET_CODE, so a reset gives code 8 with no race. The flow
  // runs the routed netlist on the same benches as this RTL.
  logic [3:0] stored;

  for (genvar index = 0; index < 4; index++) begin : update_latch
    sg13g2_dlhrq_1 latch (
        .D      (shift[index] ^ RESET_CODE[index]),
        .GATE   (upd),
        .RESET_B(rst_n),
        .Q      (stored[index])
    );
  end

  assign code = stored ^ RESET_CODE;
`else
  always_latch
    if (!rst_n) code = RESET_CODE;
    else if (upd) code = shift;
`endif

  // sdo changes on the falling edge, half a period before the next register in
  // a daisy chain samples it, so that register tolerates a clock up to half a
  // period late (1 ns of skew is ample).
  always_ff @(negedge sck or negedge rst_n)
    if (!rst_n) sdo <= 1'b0;
    else sdo <= shift[3];

endmodule
