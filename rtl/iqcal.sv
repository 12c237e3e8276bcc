// Sequential image-rejection trim: amplitude, phase, then both once more.
module iqcal #(
  parameter int unsigned CODE_BITS = 5,
  parameter int unsigned PASSES = 4
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 fell,       // image fell at the last decision
  output logic [CODE_BITS-1:0] amp_code,
  output logic [CODE_BITS-1:0] phase_code,
  output logic                 done
);

  localparam logic [CODE_BITS-1:0] MID = 1 << (CODE_BITS - 1);
  localparam logic [CODE_BITS-1:0] TOP = '1;

  typedef enum logic [2:0] {
    START,        // probe +1 from the best code
    FIRST_UP,     // judge the +1 probe
    RETURN,       // back at the best code, probe -1 next
    RUN,          // judge the last step, keep stepping while the image falls
    FINISHED
  } state_t;

  state_t                 state;
  logic [CODE_BITS-1:0]   best;            // lowest-image code of this axis
  logic                   down;            // direction of the run
  logic [$clog2(PASSES+1)-1:0] pass;       // axis index: even is amplitude
  logic [CODE_BITS-1:0]   code;

  wire phase_axis = pass[0];
  assign code = phase_axis ? phase_code : amp_code;

  // AXIS UPDATE
  task automatic set_code(input logic [CODE_BITS-1:0] value);
    if (phase_axis) phase_code <= value;
    else            amp_code   <= value;
  endtask

  task automatic end_axis(input logic [CODE_BITS-1:0] value);
    set_code(value);
    if (32'(pass) == PASSES - 1) begin
      state <= FINISHED;
      done  <= 1'b1;
    end else begin
      state <= START;
    end
    pass <= pass + 1'b1;
  endtask

  // SEARCH
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= START;
      amp_code   <= MID;
      phase_code <= MID;
      best       <= MID;
      down       <= 1'b0;
      pass       <= '0;
      done       <= 1'b0;
    end else begin
      unique case (state)
        START: begin
          best <= code;
          down <= 1'b0;
          if (code != TOP) begin
            set_code(code + 1'b1);
            state <= FIRST_UP;
          end else if (code != '0) begin
            set_code(code - 1'b1);
            down  <= 1'b1;
            state <= RUN;
          end else begin
            end_axis(code);
          end
        end

        FIRST_UP: begin
          if (!fell) begin
            set_code(best);
            state <= RETURN;
          end else if (code == TOP) begin
            best <= code;
            end_axis(code);
          end else begin
            best  <= code;
            state <= RUN;
            set_code(code + 1'b1);
          end
        end

        // The hold is refreshed at the best code before the -1 probe,
        // because the held level is always that of the previous step.
        RETURN: begin
          if (best != '0) begin
            set_code(best - 1'b1);
            down  <= 1'b1;
            state <= RUN;
          end else begin
            end_axis(best);
          end
        end

        RUN: begin
          if (!fell) begin
            end_axis(best);
          end else if (down ? code == '0 : code == TOP) begin
            best <= code;
            end_axis(code);
          end else begin
            best  <= code;
            state <= RUN;
            set_code(down ? code - 1'b1 : code + 1'b1);
          end
        end

        FINISHED: ;

        default: state <= FINISHED;
      endcase
    end
  end

endmodule
