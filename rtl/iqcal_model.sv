// Real-number hold and compare around iqcal, for the Verilog-A model of the channel under d_cosim.
module iqcal_model (
  input  wire [49:0] in,    // {pedestal[15:0], offset[15:0], det[15:0], rst_n, clk}
  output wire [10:0] out    // {done, phase_code, amp_code}
);

  // QUANTISER SCALES
  localparam real DET_LSB = 1.2 / 65536.0;      // det from 0 to 1.2 V
  localparam real OFFSET_LSB = 1.0e-6;          // offset and pedestal from -32.768 mV
  localparam real OFFSET_MIN = -32768.0e-6;

  wire clk = in[0];
  wire rst_n = in[1];
  real det, offset, pedestal, held;
  logic fell;

  always_comb begin
    det = real'(in[17:2]) * DET_LSB;
    offset = real'(in[33:18]) * OFFSET_LSB + OFFSET_MIN;
    pedestal = real'(in[49:34]) * OFFSET_LSB + OFFSET_MIN;
  end

  // HOLD AND COMPARE
  // The hold closes on the rising edge, at the previous code's level; the
  // comparator decides on the falling edge against the settled new level.
  always_ff @(posedge clk) held <= det;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) fell <= 1'b0;
    else        fell <= (det + offset) < (held + pedestal);
  end

  iqcal core (
    .clk        (clk),
    .rst_n      (rst_n),
    .fell       (fell),
    .amp_code   (out[4:0]),
    .phase_code (out[9:5]),
    .done       (out[10])
  );

endmodule
