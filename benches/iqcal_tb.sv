// Self-checking testbench of iqcal against a real-number model of det.
`timescale 1ns / 1ps

module iqcal_tb;

  localparam int STEP_NS = 8000;          // 125 kHz step clock
  localparam int SAMPLE_NS = 100;         // outputs are read this long after the rising edge
  localparam int CASE_CLOCKS = 200;       // longest search allowed, about 140 clocks at most
  localparam int FROZEN_CLOCKS = 12;
  localparam int MAX_CLOCKS = 1_000_000;  // whole run
  localparam int MID = 16;
  localparam int TOP = 31;
  localparam int MAX_RUNS = 16;

  // DET MODELS
  localparam int BOWL = 0;       // image from the amplitude and phase errors in quadrature
  localparam int TILTED = 1;     // as BOWL, with a cross term between the axes
  localparam int SHALLOW = 2;    // det in volts, small steps near the minimum

  localparam real SLOPE_V_DB = 0.015;
  localparam real AMP_MV = 2.0;            // image per amplitude code
  localparam real PHASE_MV = 1.5;          // image per phase code
  localparam real FLOOR_MV = 0.3;
  localparam real TILT = 0.37;             // no two neighbours tie for any code pair
  localparam real SMALL_STEP_V = 1e-3;
  localparam real LARGE_STEP_V = 6e-3;
  localparam real OFFSET_V = 2e-3;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       fell = 1'b0;
  logic [4:0] amp_code;
  logic [4:0] phase_code;
  logic       done;

  iqcal dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .fell       (fell),
    .amp_code   (amp_code),
    .phase_code (phase_code),
    .done       (done)
  );

  always #(STEP_NS / 2) clk = ~clk;

  // CASE UNDER TEST
  string case_name;
  int    kind;
  int    amp_low, amp_high;       // codes of least image on each axis
  int    phase_low, phase_high;
  int    shallow;                 // SHALLOW: codes each side of the minimum with small steps
  real   offset;                  // comparator offset

  function automatic int from_bottom(input int code, input int low, input int high);
    if (code < low) return code - low;
    if (code > high) return code - high;
    return 0;
  endfunction

  function automatic real shallow_det(input int distance);
    int size;
    size = distance < 0 ? -distance : distance;
    if (size <= shallow) return SMALL_STEP_V * size;
    return SMALL_STEP_V * shallow + LARGE_STEP_V * (size - shallow);
  endfunction

  function automatic real det(input int amp, input int phase);
    real da, dp, image_sq;
    da = from_bottom(amp, amp_low, amp_high);
    dp = from_bottom(phase, phase_low, phase_high);
    case (kind)
      SHALLOW: return shallow_det(int'(da)) + shallow_det(int'(dp));
      TILTED:  image_sq = da * da + dp * dp + TILT * da * dp + FLOOR_MV * FLOOR_MV;
      default: image_sq = (AMP_MV * da) ** 2 + (PHASE_MV * dp) ** 2 + FLOOR_MV * FLOOR_MV;
    endcase
    return SLOPE_V_DB * 10.0 * $log10(image_sq);
  endfunction

  // HOLD AND COMPARE
  // The hold keeps det of the codes that the rising edge replaces; the comparator decides
  // at the falling edge on det of the new codes. After done, fell toggles instead.
  real  held;
  logic scramble = 1'b0;

  always @(posedge clk) held <= det(amp_code, phase_code);

  always @(negedge clk) begin
    if (scramble) fell <= ~fell;
    else          fell <= (held - det(amp_code, phase_code)) > offset;
  end

  // TRACE OF ONE SEARCH
  int   count;                       // clocks since reset was released
  int   trace_amp   [0:CASE_CLOCKS];
  int   trace_phase [0:CASE_CLOCKS];
  logic trace_fell  [0:CASE_CLOCKS];  // fell as the logic read it at that edge

  // CASE LISTS
  int flat_widths   [0:2] = '{2, 3, 6};
  int shallow_spans [0:2] = '{1, 2, 4};
  int reset_clocks  [0:3] = '{3, 12, 25, 33};

  string axis_name [0:1] = '{"amplitude", "phase"};

  // CHECK COUNTS
  int cases = 0;
  int checks = 0;
  int failures = 0;

  function automatic void check(input logic pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endfunction

  function automatic int clamp(input int value, input int low, input int high);
    return value < low ? low : (value > high ? high : value);
  endfunction

  function automatic int axis_code(input int axis, input int clock);
    return axis == 0 ? trace_amp[clock] : trace_phase[clock];
  endfunction

  // RESET
  task automatic release_reset;
    @(negedge clk);
    #(STEP_NS / 4);
    rst_n = 1'b1;
    count = 0;
    trace_amp[0] = amp_code;
    trace_phase[0] = phase_code;
    trace_fell[0] = 1'b0;
  endtask

  task automatic begin_search;
    @(negedge clk);
    #(STEP_NS / 4);
    rst_n = 1'b0;
    scramble = 1'b0;
    release_reset();
  endtask

  // Reset asserted between edges must bring both codes to mid-code at once and hold them.
  task automatic reset_mid_search;
    logic at_mid;
    #(STEP_NS / 4);
    rst_n = 1'b0;
    #1;
    at_mid = amp_code == MID && phase_code == MID && done == 1'b0;
    @(posedge clk);
    #(SAMPLE_NS);
    at_mid &= amp_code == MID && phase_code == MID && done == 1'b0;
    check(at_mid, $sformatf("reset at clock %0d left amp %0d phase %0d done %b", count, amp_code,
                            phase_code, done));
    release_reset();
  endtask

  // SEARCH ANALYSIS
  // A pass always moves its own code, so the moves form one run for each pass.
  function automatic void judge_search(input int expected_amp, input int expected_phase);
    int   runs;
    int   run_axis  [0:MAX_RUNS-1];
    int   run_first [0:MAX_RUNS-1];
    int   run_last  [0:MAX_RUNS-1];
    logic both_moved;
    logic order_ok;
    int   axis, start, first, previous, value;
    logic touches_end, ends_ok;
    string order;

    runs = 0;
    both_moved = 1'b0;
    for (int clock = 1; clock <= count; clock++) begin
      logic amp_moved, phase_moved;
      amp_moved = trace_amp[clock] != trace_amp[clock - 1];
      phase_moved = trace_phase[clock] != trace_phase[clock - 1];
      if (amp_moved && phase_moved) both_moved = 1'b1;
      if (amp_moved || phase_moved) begin
        axis = amp_moved ? 0 : 1;
        if (runs == 0 || run_axis[runs - 1] != axis) begin
          if (runs < MAX_RUNS) begin
            run_axis[runs] = axis;
            run_first[runs] = clock;
          end
          runs++;
        end
        if (runs <= MAX_RUNS) run_last[runs - 1] = clock;
      end
    end

    // axis order
    order_ok = !both_moved && runs == 4;
    order = "";
    for (int run = 0; run < runs && run < MAX_RUNS; run++) begin
      if (run < 4) order_ok &= run_axis[run] == run % 2;
      order = {order, run == 0 ? "" : ", ", axis_name[run_axis[run]]};
    end
    if (both_moved) order = {order, ", both codes moved at one edge"};
    check(order_ok, $sformatf("axes moved in the order %0s, expected amplitude, phase, amplitude, phase",
                              order));

    for (int run = 0; run < runs && run < MAX_RUNS; run++) begin
      axis = run_axis[run];
      first = run_first[run];
      start = axis_code(axis, first - 1);

      // reversal after a first probe that did not fall
      if (start < TOP && axis_code(axis, first) == start + 1 && first + 1 <= count
          && !trace_fell[first + 1]) begin
        logic reversed;
        reversed = first + 1 <= run_last[run] && axis_code(axis, first + 1) == start;
        if (start > 0)
          reversed &= first + 2 <= run_last[run] && axis_code(axis, first + 2) == start - 1;
        check(reversed, $sformatf("%0s pass %0d: probe %0d did not fall, expected a return to %0d, then %0d",
                                  axis_name[axis], run + 1, start + 1, start,
                                  start > 0 ? start - 1 : start));
      end

      // code ends: unit steps, a pass that falls into an end stops there, and a pass
      // that starts at the top probes downwards
      ends_ok = 1'b1;
      touches_end = start == TOP;
      if (start == TOP) ends_ok = axis_code(axis, first) == TOP - 1;
      for (int clock = first; clock <= run_last[run]; clock++) begin
        previous = axis_code(axis, clock - 1);
        value = axis_code(axis, clock);
        if (value != previous && value - previous != 1 && previous - value != 1) begin
          touches_end = 1'b1;
          ends_ok = 1'b0;
        end
        if (value != previous && (value == 0 || value == TOP)) begin
          touches_end = 1'b1;
          if (clock + 1 <= count && trace_fell[clock + 1] && clock != run_last[run]) ends_ok = 1'b0;
        end
      end
      if (touches_end)
        check(ends_ok, $sformatf("%0s pass %0d: code end not kept (from %0d to %0d)",
                                 axis_name[axis], run + 1, start,
                                 axis_code(axis, run_last[run])));
    end

    check(trace_amp[count] == expected_amp && trace_phase[count] == expected_phase,
          $sformatf("final codes amp %0d phase %0d, expected %0d %0d", trace_amp[count],
                    trace_phase[count], expected_amp, expected_phase));
  endfunction

  // ONE CASE
  // reset_clock: clock of a reset in mid-search, or 0
  task automatic run_case(input int expected_amp, input int expected_phase, input int reset_clock);
    logic frozen;
    int   final_amp, final_phase, reset_at;

    cases++;
    reset_at = reset_clock;
    begin_search;
    while (count < CASE_CLOCKS && !done) begin
      @(posedge clk);
      trace_fell[count + 1] = fell;
      #(SAMPLE_NS);
      count++;
      trace_amp[count] = amp_code;
      trace_phase[count] = phase_code;
      if (count == reset_at) begin
        reset_at = 0;
        reset_mid_search;
      end
    end
    check(done === 1'b1, $sformatf("done not asserted within %0d clocks", CASE_CLOCKS));
    judge_search(expected_amp, expected_phase);

    final_amp = amp_code;
    final_phase = phase_code;
    frozen = 1'b1;
    scramble = 1'b1;
    repeat (FROZEN_CLOCKS) begin
      @(posedge clk);
      #(SAMPLE_NS);
      frozen &= amp_code == final_amp && phase_code == final_phase && done === 1'b1;
    end
    check(frozen, $sformatf("codes or done moved after done (now amp %0d phase %0d done %b)",
                            amp_code, phase_code, done));
  endtask

  task automatic set_bowl(input int model, input int a_low, input int a_high, input int p_low,
                          input int p_high);
    kind = model;
    amp_low = a_low;
    amp_high = a_high;
    phase_low = p_low;
    phase_high = p_high;
    shallow = 0;
    offset = 0.0;
  endtask

  // CASES
  // Expected codes follow from the search rule. With no offset a pass ends on the least det
  // along its axis, and where several codes share it, on the one met first, which is the
  // shared code nearest to where the pass started. Both bowls then end on their minimum: the
  // tilt moves the first amplitude pass by at most 3 codes, the phase pass by at most 1,
  // and the second round by none. Bowls below mid-code make the first probe rise, so the
  // search must reverse. With an offset, a step smaller than the offset reads as a rise,
  // so a SHALLOW pass stops at the first code within the shallow span.
  initial begin
    for (int amp = 0; amp <= TOP; amp++)
      for (int phase = 0; phase <= TOP; phase++) begin
        set_bowl(BOWL, amp, amp, phase, phase);
        case_name = $sformatf("bowl at %0d %0d", amp, phase);
        run_case(amp, phase, 0);
      end

    for (int amp = 0; amp <= TOP; amp++)
      for (int phase = 0; phase <= TOP; phase++) begin
        set_bowl(TILTED, amp, amp, phase, phase);
        case_name = $sformatf("tilted bowl at %0d %0d", amp, phase);
        run_case(amp, phase, 0);
      end

    foreach (flat_widths[index]) begin
      int width;
      width = flat_widths[index];
      for (int low = 0; low + width - 1 <= TOP; low++) begin
        int phase_low_code;
        phase_low_code = TOP - (low + width - 1);
        set_bowl(BOWL, low, low + width - 1, phase_low_code, phase_low_code + width - 1);
        case_name = $sformatf("flat bottom amp %0d to %0d phase %0d to %0d", amp_low, amp_high,
                              phase_low, phase_high);
        run_case(clamp(MID, amp_low, amp_high), clamp(MID, phase_low, phase_high), 0);
      end
    end

    foreach (shallow_spans[index])
      for (int amp = 0; amp <= TOP; amp++) begin
        set_bowl(SHALLOW, amp, amp, (amp + 11) % (TOP + 1), (amp + 11) % (TOP + 1));
        shallow = shallow_spans[index];
        offset = OFFSET_V;
        case_name = $sformatf("offset, shallow span %0d, minimum at %0d %0d", shallow, amp_low,
                              phase_low);
        run_case(clamp(MID, amp_low - shallow, amp_low + shallow),
                 clamp(MID, phase_low - shallow, phase_low + shallow), 0);
      end

    foreach (reset_clocks[index]) begin
      set_bowl(BOWL, 27, 27, 4, 4);
      case_name = $sformatf("reset at clock %0d, bowl at 27 4", reset_clocks[index]);
      run_case(27, 4, reset_clocks[index]);
    end

    $display("%0d checks in %0d cases", checks, cases);
    $display("failures = %0d", failures);
    $finish(0);
  end

  // WATCHDOG
  initial begin
    repeat (MAX_CLOCKS) @(posedge clk);
    $fatal(1, "no result after %0d clocks", MAX_CLOCKS);
  end

endmodule
