// Reset test of iqcal: prints every output bit at sampled times for an unknown-value count.
`timescale 1ns / 1ps

module iqcal_reset_tb;

  localparam int STEP_NS = 8000;          // 125 kHz step clock
  localparam int FIRST_RESET_CLOCKS = 4;
  localparam int SEARCH_CLOCKS = 12;      // second reset lands in mid-search
  localparam int SECOND_RESET_CLOCKS = 3;
  localparam int FINAL_CLOCKS = 200;      // a whole search and some clocks after done

  logic       clk;
  logic       rst_n;
  logic       fell;
  logic [4:0] amp_code;
  logic [4:0] phase_code;
  logic       done;
  logic [15:0] lfsr = 16'hace1;
  logic       toggling = 1'b0;
  int         samples = 0;

  iqcal dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .fell       (fell),
    .amp_code   (amp_code),
    .phase_code (phase_code),
    .done       (done)
  );

  // STIMULUS
  // Reset and clock are driven by nonblocking assignments at time 0, so the step from
  // unknown to low reaches the flip-flops after they wait on their edges.
  initial begin
    clk <= 1'b0;
    rst_n <= 1'b0;
    fell <= 1'bx;
  end

  always #(STEP_NS / 2) clk = ~clk;

  // fell stays unknown under reset and follows a fixed pseudo-random sequence once released
  always @(negedge clk) begin
    if (toggling) begin
      lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      fell <= lfsr[0];
    end else begin
      fell <= 1'bx;
    end
  end

  // SAMPLES
  task automatic sample(input string phase);
    $display("sample %0d %0s %b %b %b", $time, phase, amp_code, phase_code, done);
    samples++;
  endtask

  // Two samples a clock, in the middle of each half.
  task automatic clocks(input int count, input string phase);
    repeat (count) begin
      @(posedge clk);
      #(STEP_NS / 4);
      sample(phase);
      @(negedge clk);
      #(STEP_NS / 4);
      sample(phase);
    end
  endtask

  initial begin
    #1;
    sample("reset");
    clocks(FIRST_RESET_CLOCKS, "reset");

    rst_n = 1'b1;
    toggling = 1'b1;
    clocks(SEARCH_CLOCKS, "run");

    #(STEP_NS / 8);
    rst_n = 1'b0;
    toggling = 1'b0;
    #1;
    sample("reset");
    clocks(SECOND_RESET_CLOCKS, "reset");

    rst_n = 1'b1;
    toggling = 1'b1;
    clocks(FINAL_CLOCKS, "run");

    $display("samples %0d", samples);
    $finish(0);
  end

endmodule
