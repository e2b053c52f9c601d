// d_cosim wrapper for sar_cal with one vector each way.
// vlnggen lists scalar ports in its own order, so the bench would otherwise
// wire them by guesswork. The first bridge pin maps to the vector's MSB.

module sar_cal_cosim (
  input  logic [3:0]  inputs,   // {clk, rst_n, cmpi, cmpq}
  output logic [14:0] outputs   // {done, di[6:0], dq[6:0]}
);

  sar_cal search (
    .clk   (inputs[3]),
    .rst_n (inputs[2]),
    .cmpi  (inputs[1]),
    .cmpq  (inputs[0]),
    .done  (outputs[14]),
    .di    (outputs[13:7]),
    .dq    (outputs[6:0])
  );

endmodule
