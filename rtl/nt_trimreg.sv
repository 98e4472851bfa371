// Serial trim register for the Cf trim of one Natis channel, on vddd.
`timescale 1ns / 1ps

module nt_trimreg (
    input  logic       sclk,
    input  logic       sdi,
    input  logic       load,
    input  logic       rst_n,
    output logic       sdo,
    output logic [4:0] code,
    output logic [4:0] code_n
);

  localparam logic [4:0] MID_CODE = 5'd16;

  logic [4:0] shift;
  logic       shift_out;  // last stage, retimed on the falling edge

  // SHIFT REGISTER
  always_ff @(posedge sclk or negedge rst_n)
    if (!rst_n) shift <= MID_CODE;
    else shift <= {shift[3:0], sdi};

  // The chained output changes on the falling edge, half a period away from the next channel's
  // sampling edge, so a shared sclk with skew between channels cannot cause a hold race.
  always_ff @(negedge sclk or negedge rst_n)
    if (!rst_n) shift_out <= MID_CODE[4];
    else shift_out <= shift[4];

  // CODE
  always_ff @(posedge load or negedge rst_n)
    if (!rst_n) code <= MID_CODE;
    else code <= shift;

  assign sdo = shift_out;
  assign code_n = ~code;

endmodule
