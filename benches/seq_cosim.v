// Gate-level sequencer with its ports in the order that the bench's d_cosim instance lists them.
`timescale 1ns / 1ps

module seq_cosim (
  input  wire clk,
  input  wire rst_n,
  input  wire sleep,
  input  wire data,
  output wire pd,
  output wire prebias,
  output wire tx_en,
  output wire ready
);

  ludpulse_seq gates (
    .clk(clk),
    .rst_n(rst_n),
    .sleep(sleep),
    .data(data),
    .pd(pd),
    .prebias(prebias),
    .tx_en(tx_en),
    .ready(ready)
  );

endmodule
