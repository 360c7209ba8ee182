`timescale 1ns/1ps

package search_bench_pkg;
  typedef enum int {CURVE, FLAT, STUCK_LOW, STUCK_HIGH, PATTERN} mode_t;
endpackage

// Behavioural VOUT(code), sampler and comparator around one search
module search_plant
  import search_bench_pkg::*;
(
  input  logic [3:0] code,
  input  logic       rst_s,
  input  logic       stb,
  output logic       cmp
);

  localparam real DECIDE_NS = 20.0;

  // case settings
  mode_t mode         = CURVE;
  int    peak         = 8;
  real   top_mv       = 3500.0;
  real   curvature_mv = 3.0;
  real   offset_mv    = 0.0;
  real   tau_ns       = 1000.0;
  bit    verdicts[$];

  real     v_from;
  real     v_to;
  realtime t_from;
  real     v_held;

  function automatic real curve(input int c);
    if (mode == FLAT) curve = top_mv;
    else              curve = top_mv - curvature_mv * (c - peak) * (c - peak);
  endfunction

  function automatic real vout_now();
    vout_now = v_to + (v_from - v_to) * $exp(-($realtime - t_from) / tau_ns);
  endfunction

  // VOUT settled at the start code, cmp low, before each release
  task automatic settle(input int start_code);
    v_to   = curve(start_code);
    v_from = v_to;
    t_from = $realtime;
    v_held = v_to;
    cmp    = (mode == STUCK_HIGH);
  endtask

  always @(code)
    if (!$isunknown(code)) begin
      v_from = vout_now();
      t_from = $realtime;
      v_to   = curve(code);
    end

  always @(negedge rst_s) v_held = vout_now();

  // The offset is referred to the change of VOUT, as the specification states it.
  always @(posedge stb) begin
    #(DECIDE_NS);
    case (mode)
      STUCK_LOW:  cmp = 1'b0;
      STUCK_HIGH: cmp = 1'b1;
      PATTERN:    cmp = verdicts.size() != 0 ? verdicts.pop_front() : 1'b0;
      default:    cmp = vout_now() - v_held + offset_mv > 0.0;
    endcase
  end

endmodule

// One search with its plant, run case by case
module search_harness
  import search_bench_pkg::*;
#(
  parameter int START_CODE  = 8,
  parameter int WAIT_CYCLES = 65536
) (
  input logic clk
);

  localparam int MAX_STEPS = 16;
  localparam int QUIET     = 20;
  localparam int FAR_RAIL  = (START_CODE == 15) ? 0 : 15;

  // end of the verdict pattern of benches/search_cosim_check.sp from start code 8
  localparam int PATTERN_END   = 6;
  localparam int PATTERN_STEPS = 5;

  logic       rst_n = 1'b1;
  logic       cmp;
  logic [3:0] code;
  logic       done;
  logic       rst_s;
  logic       az;
  logic       stb;

  jiarect_search #(
    .START_CODE (START_CODE),
    .WAIT_CYCLES(WAIT_CYCLES)
  ) dut (
    .clk  (clk),
    .rst_n(rst_n),
    .cmp  (cmp),
    .code (code),
    .done (done),
    .rst_s(rst_s),
    .az   (az),
    .stb  (stb)
  );

  search_plant plant (
    .code (code),
    .rst_s(rst_s),
    .stb  (stb),
    .cmp  (cmp)
  );

  int failures = 0;
  int cases    = 0;
  int misses   = 0;

  int case_failures;
  string case_notes;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      case_failures++;
      if (case_notes.len() < 200) case_notes = {case_notes, "; ", what};
    end
  endtask

  // activity counters
  int out_edges   = 0;
  int clock_edges = 0;

  always @(code or done or rst_s or az or stb) out_edges++;
  always @(posedge dut.wait_clk or posedge dut.search_clk or posedge dut.step_clk) clock_edges++;

  function automatic bit at_rest();
    at_rest = code === START_CODE[3:0] && done === 1'b0 && rst_s === 1'b1 && az === 1'b1
              && stb === 1'b0;
  endfunction

  // expected search, from the rules of the specification
  int  expect_code;
  int  expect_best;
  int  direction;
  bit  trial;
  bit  rereference;
  bit  expect_done;

  task automatic expect_start();
    expect_best = START_CODE;
    expect_done = 1'b0;
    rereference = 1'b0;
    if (START_CODE == 15) begin
      direction   = -1;
      trial       = 1'b0;
      expect_code = 14;
    end else begin
      direction   = 1;
      trial       = 1'b1;
      expect_code = START_CODE + 1;
    end
  endtask

  task automatic expect_next(input logic verdict);
    if (rereference) begin
      rereference = 1'b0;
      expect_code = expect_best + direction;
    end else if (verdict === 1'b1) begin
      expect_best = expect_code;
      if (expect_code + direction < 0 || expect_code + direction > 15) expect_done = 1'b1;
      else expect_code = expect_code + direction;
    end else if (trial && expect_best > 0) begin
      direction   = -1;
      rereference = 1'b1;
      expect_code = expect_best;
    end else begin
      expect_done = 1'b1;
    end
    trial = 1'b0;
  endtask

  // one case: reset, wait, search, done
  task automatic run_case(input string name, input mode_t mode, input int peak,
                          input real curvature_mv, input real offset_mv, input real tau_ns);
    int  steps     = 0;
    int  reversals = 0;
    int  last_move = 0;
    int  move;
    int  result;
    int  outs_before;
    int  clocks_before;
    bit  ended     = 1'b0;
    bit  wait_ok   = 1'b1;
    bit  phases_ok = 1'b1;
    bit  path_ok   = 1'b1;
    logic [3:0] previous;
    logic       verdict;
    string      status;

    cases++;
    case_failures = 0;
    case_notes    = "";
    plant.mode         = mode;
    plant.peak         = peak;
    plant.curvature_mv = curvature_mv;
    plant.offset_mv    = offset_mv;
    plant.tau_ns       = tau_ns;

    // reset, asserted and released between edges
    @(posedge clk);
    #300 rst_n = 1'b0;
    #1 check(at_rest(), "reset values within 1 ns of rst_n low");
    plant.settle(START_CODE);
    repeat (3) begin
      @(posedge clk);
      #250 check(at_rest(), "reset values held");
    end
    #450 rst_n = 1'b1;

    // wait: code at start, rst_s and az high, stb low, no search clock
    clocks_before = clock_edges;
    for (int n = 1; n <= WAIT_CYCLES; n++) begin
      @(posedge clk);
      #250 wait_ok &= at_rest();
      #500 wait_ok &= at_rest();
    end
    check(wait_ok, "at rest during the wait");
    check(clock_edges - clocks_before == WAIT_CYCLES, "only the wait counter clocked");

    // steps, each checked against the expected search
    expect_start();
    previous = START_CODE[3:0];
    for (int n = 0; n <= MAX_STEPS + 2 && !ended; n++) begin
      @(posedge clk);
      #1;
      if (done === 1'b1) begin
        ended = 1'b1;
        check(expect_done, $sformatf("done after %0d steps, expected a step to %0d", steps,
                                     expect_code));
      end else begin
        path_ok &= !expect_done && code === expect_code[3:0];
        move = int'(code) - int'(previous);
        if (last_move != 0 && move != 0 && move != last_move) reversals++;
        if (move != 0) last_move = move;
        steps++;
        previous = code;

        phases_ok &= rst_s === 1'b0 && az === 1'b0 && stb === 1'b0;
        #249 phases_ok &= rst_s === 1'b0 && az === 1'b0 && stb === 1'b0 && code === previous;
        #500 phases_ok &= rst_s === 1'b0 && az === 1'b0 && stb === 1'b0 && code === previous;
        @(posedge clk);
        #250 phases_ok &= stb === 1'b1 && rst_s === 1'b0 && az === 1'b0 && code === previous;
        #500 phases_ok &= stb === 1'b0 && rst_s === 1'b1 && az === 1'b1 && code === previous;
        #200 verdict = cmp;
        phases_ok &= done === 1'b0;
        expect_next(verdict);
      end
    end

    check(ended, "done within 16 steps");
    check(steps <= MAX_STEPS, $sformatf("%0d steps", steps));
    check(phases_ok, "step phases");
    check(path_ok, "codes follow the rules");

    result = ended ? int'(code) : -1;
    check(ended && result == expect_best, $sformatf("ended at %0d, best seen %0d", result,
                                                    expect_best));
    check(rst_s === 1'b1 && az === 1'b1 && stb === 1'b0, "rst_s and az high, stb low at done");

    // where the case must end; an always-better verdict runs to the far rail
    case (mode)
      CURVE: begin
        check(result >= peak - 1 && result <= peak + 1, "more than one code from the peak");
        if (peak < START_CODE && START_CODE < 15)
          check(reversals == 1, "no reversal toward a peak below the start");
        if (peak >= START_CODE + 2)
          check(reversals == 0, "reversal away from a peak above the start");
      end
      STUCK_LOW:  check(result == START_CODE, "cmp low must end at the start code");
      STUCK_HIGH: check(result == FAR_RAIL, "cmp high must end at the far rail");
      PATTERN:    check(result == PATTERN_END && steps == PATTERN_STEPS,
                        $sformatf("pattern must end at %0d after %0d steps", PATTERN_END,
                                  PATTERN_STEPS));
      default:
        if (offset_mv > 0.0) check(result == FAR_RAIL, "flat, positive offset: not at the far rail");
        else check(result == START_CODE, "flat must end at the start code");
    endcase

    // after done: outputs and every gated clock quiet
    outs_before   = out_edges;
    clocks_before = clock_edges;
    repeat (QUIET) @(posedge clk);
    #250;
    check(out_edges == outs_before, "outputs quiet after done");
    check(clock_edges == clocks_before, "gated clocks stopped after done");
    check(done === 1'b1 && rst_s === 1'b1 && az === 1'b1 && stb === 1'b0 && code === result,
          "held after done");

    if (case_failures != 0) misses++;
    if (case_failures == 0) status = "ok";
    else status = $sformatf("MISS (%0d failed%s)", case_failures, case_notes);
    $display("case %-14s start %2d wait %5d peak %2d curve %4.1f mV offset %4.1f mV tau %4.0f ns: end %2d, %2d steps, %0d reversal(s), %s",
             name, START_CODE, WAIT_CYCLES, peak, curvature_mv, offset_mv, tau_ns, result, steps,
             reversals, status);
  endtask

  // the case list for this start code
  int  peaks[$];
  real offsets[3] = '{0.0, 2.0, -2.0};
  real taus[2]    = '{1000.0, 500.0};

  task automatic add_peak(input int p);
    bit listed = 1'b0;
    foreach (peaks[i]) listed |= peaks[i] == p;
    if (p >= 0 && p <= 15 && !listed) peaks.push_back(p);
  endtask

  task automatic run_all();
    peaks = {};
    add_peak(0);
    add_peak(15);
    add_peak(START_CODE);
    add_peak(START_CODE + 1);
    add_peak(START_CODE - 1);
    add_peak(START_CODE - 3);
    add_peak(START_CODE + 3);

    foreach (taus[t])
      foreach (offsets[o])
        foreach (peaks[p])
          run_case($sformatf("peak%0d", peaks[p]), CURVE, peaks[p], 3.0, offsets[o], taus[t]);

    foreach (offsets[o])
      run_case("flat", FLAT, START_CODE, 3.0, offsets[o], 1000.0);
    run_case("cmp-stuck-low", STUCK_LOW, START_CODE, 3.0, 0.0, 1000.0);
    run_case("cmp-stuck-high", STUCK_HIGH, START_CODE, 3.0, 0.0, 1000.0);

    // trial worse, back at the start (ignored), two better, one worse
    if (START_CODE == 8) begin
      plant.verdicts = '{1'b0, 1'b1, 1'b1, 1'b1, 1'b0};
      run_case("cosim-pattern", PATTERN, START_CODE, 3.0, 0.0, 1000.0);
    end
  endtask

endmodule

module tb_search;

  localparam int SHORT_WAIT = 16;

  logic clk = 1'b0;

  always #500 clk = ~clk;

  search_harness #(.START_CODE(8),  .WAIT_CYCLES(65536))      product (.clk);
  search_harness #(.START_CODE(0),  .WAIT_CYCLES(SHORT_WAIT)) start0  (.clk);
  search_harness #(.START_CODE(3),  .WAIT_CYCLES(SHORT_WAIT)) start3  (.clk);
  search_harness #(.START_CODE(12), .WAIT_CYCLES(SHORT_WAIT)) start12 (.clk);
  search_harness #(.START_CODE(14), .WAIT_CYCLES(SHORT_WAIT)) start14 (.clk);
  search_harness #(.START_CODE(15), .WAIT_CYCLES(SHORT_WAIT)) start15 (.clk);
  search_harness #(.START_CODE(8),  .WAIT_CYCLES(1))          wait1   (.clk);

  int failures;
  int cases;
  int misses;

  initial begin
    fork
      product.run_all();
      start0.run_all();
      start3.run_all();
      start12.run_all();
      start14.run_all();
      start15.run_all();
      wait1.run_all();
    join

    failures = product.failures + start0.failures + start3.failures + start12.failures
               + start14.failures + start15.failures + wait1.failures;
    cases    = product.cases + start0.cases + start3.cases + start12.cases
               + start14.cases + start15.cases + wait1.cases;
    misses   = product.misses + start0.misses + start3.misses + start12.misses
               + start14.misses + start15.misses + wait1.misses;
    $display("cases = %0d", cases);
    $display("misses = %0d", misses);
    $display("failures = %0d", failures);
    $finish;
  end

  // A hung search must end the run with an error rather than a count.
  initial begin
    #8s;
    $fatal(1, "tb_search: time limit reached");
  end

endmodule
