// Single-vector wrapper of iqcal for ngspice d_cosim under Verilator (d_cosim lists ports MSB first).
module iqcal_cosim (
  input  wire [2:0]  in,    // {fell, rst_n, clk}
  output wire [10:0] out    // {done, phase_code, amp_code}
);

  iqcal core (
    .clk        (in[0]),
    .rst_n      (in[1]),
    .fell       (in[2]),
    .amp_code   (out[4:0]),
    .phase_code (out[9:5]),
    .done       (out[10])
  );

endmodule
