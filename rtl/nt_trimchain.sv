// Four Natis trim registers in one serial chain, channel 0 nearest sdi.
`timescale 1ns / 1ps

module nt_trimchain (
    input  logic        sclk,
    input  logic        sdi,
    input  logic        load,
    input  logic        rst_n,
    output logic        sdo,
    output logic [19:0] code,    // channel k's code in bits 5k+4 to 5k
    output logic [19:0] code_n
);

  logic [4:0] link;  // link[k] enters channel k, link[4] leaves the chain

  assign link[0] = sdi;

  // CHANNEL REGISTERS
  for (genvar k = 0; k < 4; k++) begin : channel
    nt_trimreg register (
        .sclk  (sclk),
        .sdi   (link[k]),
        .load  (load),
        .rst_n (rst_n),
        .sdo   (link[k+1]),
        .code  (code[5*k+:5]),
        .code_n(code_n[5*k+:5])
    );
  end

  assign sdo = link[4];

endmodule
