`timescale 1ns/1ps

// One search_harness per start code around a behavioural VOUT(code): a parabola with its
// peak at a chosen code, a first-order step response, a sampler that holds VOUT when rst_s
// falls, and a comparator with an offset that strobes on stb.
module search_harness #(
  parameter int    START_CODE  = 8,
  parameter int    WAIT_CYCLES = 8,
  parameter string NAME        = "start8"
) (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  int   peak,
  input  int   offset_uv,
  input  int   curve_uv,
  output logic finished
);

  localparam real TOP_MV    = 3500.0;
  localparam real TAU_NS    = 1000.0;
  localparam int  MAX_STEPS = 16;
  localparam int  QUIET     = 20;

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

  int n_checks = 0;
  int n_failed = 0;
  int x_seen   = 0;
  int exact    = 0;
  int result   = -1;
  int steps    = 0;

  // VOUT and sampler
  real     v_from;
  real     v_to;
  realtime t_from;
  real     v_held;

  function automatic real curve(input int c);
    curve = TOP_MV - 1.0e-3 * curve_uv * (c - peak) * (c - peak);
  endfunction

  function automatic real vout_now();
    vout_now = v_to + (v_from - v_to) * $exp(-($realtime - t_from) / TAU_NS);
  endfunction

  always @(code)
    if (!$isunknown(code)) begin
      v_from = vout_now();
      t_from = $realtime;
      v_to   = curve(code);
    end

  always @(negedge rst_s) v_held = vout_now();

  always @(posedge stb) begin
    #5;
    cmp = (vout_now() - v_held + 1.0e-3 * offset_uv) > 0.0;
  end

  // edge counters
  int out_edges   = 0;
  int clock_edges = 0;
  int stb_edges   = 0;
  int rst_edges   = 0;
  bit armed       = 0;

  always @(code or done or rst_s or az or stb) out_edges++;
  always @(dut.wait_clk or dut.search_clk or dut.step_clk) clock_edges++;
  always @(stb) stb_edges++;
  always @(rst_s) rst_edges++;

  always @(clk or code or done or rst_s or az or stb)
    if (armed && $isunknown({code, done, rst_s, az, stb})) x_seen++;

  task automatic check(input bit ok, input string what);
    n_checks++;
    if (!ok) begin
      n_failed++;
      if (n_failed <= 30)
        $display("FAIL %s peak %0d offset %0d uV curve %0d uV: %s (t = %0t)",
                 NAME, peak, offset_uv, curve_uv, what, $realtime);
    end
  endtask

  function automatic bit at_rest(input logic [3:0] expect_code);
    at_rest = code === expect_code && done === 1'b0 && rst_s === 1'b1 && az === 1'b1
              && stb === 1'b0;
  endfunction

  // reset values, asynchronously
  initial finished = 1'b1;

  always @(negedge rst_n) begin
    if (enable) finished = 1'b0;
    armed = 1'b1;
    #1;
    if (enable) check(at_rest(START_CODE[3:0]), "outputs at reset values within 1 ns of rst_n low");
  end

  always @(posedge rst_n)
    if (enable) begin
      v_from = curve(START_CODE);
      v_to   = v_from;
      t_from = $realtime;
      v_held = v_from;
      cmp    = 1'b0;
      run_trial();
      finished = 1'b1;
    end

  task automatic run_trial();
    bit         wait_ok   = 1'b1;
    bit         phases_ok = 1'b1;
    bit         moves_ok  = 1'b1;
    bit         ended     = 1'b0;
    int         turns     = 0;
    int         last_move = 0;
    int         move;
    int         clocks_before;
    int         outs_before;
    int         stb_before;
    int         rst_before;
    logic [3:0] previous;

    steps = 0;
    result = -1;

    // wait: no output moves and no gated clock runs but the counter's
    clocks_before = dut.search_clk_edges;
    for (int n = 1; n <= WAIT_CYCLES; n++) begin
      @(posedge clk);
      #250 wait_ok &= at_rest(START_CODE[3:0]);
      #500 wait_ok &= at_rest(START_CODE[3:0]);
    end
    check(wait_ok, "rst_s and az high, stb low, code at start during the wait");
    check(dut.search_clk_edges == clocks_before, "search clocks gated during the wait");

    // steps
    previous = START_CODE[3:0];
    for (int n = 0; n <= MAX_STEPS + 2 && !ended; n++) begin
      @(posedge clk);
      stb_before = stb_edges;
      rst_before = rst_edges;
      #250;
      if (done === 1'b1) begin
        ended = 1'b1;
      end else begin
        move = int'(code) - int'(previous);
        moves_ok &= move == 1 || move == -1;
        if (last_move != 0 && move != last_move) turns++;
        last_move = move;
        steps++;
        previous = code;
        phases_ok &= rst_s === 1'b0 && az === 1'b0 && stb === 1'b0;
        #500 phases_ok &= rst_s === 1'b0 && az === 1'b0 && stb === 1'b0 && code === previous;
        @(posedge clk);
        #250 phases_ok &= stb === 1'b1 && rst_s === 1'b0 && az === 1'b0 && code === previous;
        #500 phases_ok &= stb === 1'b0 && rst_s === 1'b1 && az === 1'b1 && code === previous;
        phases_ok &= done === 1'b0;
        phases_ok &= stb_edges - stb_before == 2 && rst_edges - rst_before == 1;
      end
    end

    check(ended, "done within 16 steps");
    check(steps <= MAX_STEPS, $sformatf("%0d steps", steps));
    check(phases_ok, "step phases: code held 2 clocks, stb at 1.0-1.5, rst_s and az at 1.5-2.0");
    check(moves_ok, "each step moves the code by one");

    // reversal
    if (START_CODE == 15 || peak >= START_CODE + 2)
      check(turns == 0, $sformatf("no reversal expected, %0d seen", turns));
    else if (peak < START_CODE && START_CODE > 0)
      check(turns == 1, $sformatf("one reversal expected, %0d seen", turns));
    else
      check(turns <= 1, $sformatf("at most one reversal, %0d seen", turns));

    if (!ended) return;

    // done
    result = code;
    check(rst_s === 1'b1 && az === 1'b1 && stb === 1'b0, "rst_s and az high, stb low at done");
    check(int'(code) - int'(previous) inside {-1, 0, 1}, "final move back to the best code");
    check(result >= peak - 1 && result <= peak + 1,
          $sformatf("ended at %0d, peak at %0d", result, peak));
    if (result == peak) exact++;

    outs_before   = out_edges;
    clocks_before = clock_edges;
    repeat (QUIET) @(posedge clk);
    check(out_edges == outs_before, "outputs quiet after done");
    check(clock_edges == clocks_before, "every gated clock stopped after done");
    check(rst_s === 1'b1 && az === 1'b1 && stb === 1'b0 && done === 1'b1 && code == result,
          "rst_s and az held high after done");
  endtask

endmodule

module tb_search;

  localparam int BENCH_WAIT = 8;

  logic clk   = 1'b0;
  logic rst_n = 1'b1;
  int   peak;
  int   offset_uv;
  int   curve_uv;
  logic product_enable = 1'b1;

  logic finished_start8;
  logic finished_start0;
  logic finished_start3;
  logic finished_start12;
  logic finished_start15;
  logic finished_product;

  always #500 clk = ~clk;

  search_harness #(.START_CODE(8),  .WAIT_CYCLES(BENCH_WAIT), .NAME("start8")) start8 (
    .clk, .rst_n, .enable(1'b1), .peak, .offset_uv, .curve_uv, .finished(finished_start8));
  search_harness #(.START_CODE(0),  .WAIT_CYCLES(BENCH_WAIT), .NAME("start0")) start0 (
    .clk, .rst_n, .enable(1'b1), .peak, .offset_uv, .curve_uv, .finished(finished_start0));
  search_harness #(.START_CODE(3),  .WAIT_CYCLES(BENCH_WAIT), .NAME("start3")) start3 (
    .clk, .rst_n, .enable(1'b1), .peak, .offset_uv, .curve_uv, .finished(finished_start3));
  search_harness #(.START_CODE(12), .WAIT_CYCLES(BENCH_WAIT), .NAME("start12")) start12 (
    .clk, .rst_n, .enable(1'b1), .peak, .offset_uv, .curve_uv, .finished(finished_start12));
  search_harness #(.START_CODE(15), .WAIT_CYCLES(BENCH_WAIT), .NAME("start15")) start15 (
    .clk, .rst_n, .enable(1'b1), .peak, .offset_uv, .curve_uv, .finished(finished_start15));

  // product parameters, first trial only
  search_harness #(.NAME("product")) product (
    .clk, .rst_n, .enable(product_enable), .peak, .offset_uv, .curve_uv,
    .finished(finished_product));

  int offsets[3] = '{0, 2000, -2000};
  int curves[2]  = '{3000, 12000};
  int passed;
  int failed;
  int unknowns;
  int trials = 0;
  int all_done;

  initial begin
    #100;
    foreach (curves[c])
      foreach (offsets[o])
        for (int p = 0; p <= 15; p++) begin
          peak      = p;
          offset_uv = offsets[o];
          curve_uv  = curves[c];

          @(posedge clk);
          #300 rst_n = 1'b0;
          repeat (3) @(posedge clk);
          #700 rst_n = 1'b1;

          all_done = 0;
          for (int n = 0; n < 20000 && !all_done; n++) begin
            @(posedge clk);
            #1 all_done = finished_start8 && finished_start0 && finished_start3
                          && finished_start12 && finished_start15 && finished_product;
          end
          if (!all_done) $display("FAIL trial peak %0d did not finish", p);
          trials++;

          $display("peak %2d offset %5d uV curve %5d uV: start8 %2d (%0d steps) start0 %2d start3 %2d start12 %2d start15 %2d%s",
                   p, offset_uv, curve_uv, start8.result, start8.steps, start0.result,
                   start3.result, start12.result, start15.result,
                   product_enable ? $sformatf(" product %0d", product.result) : "");
          product_enable = 1'b0;
        end

    passed   = 0;
    failed   = 0;
    unknowns = 0;
    passed   += start8.n_checks - start8.n_failed;
    failed   += start8.n_failed;
    unknowns += start8.x_seen;
    passed   += start0.n_checks - start0.n_failed;
    failed   += start0.n_failed;
    unknowns += start0.x_seen;
    passed   += start3.n_checks - start3.n_failed;
    failed   += start3.n_failed;
    unknowns += start3.x_seen;
    passed   += start12.n_checks - start12.n_failed;
    failed   += start12.n_failed;
    unknowns += start12.x_seen;
    passed   += start15.n_checks - start15.n_failed;
    failed   += start15.n_failed;
    unknowns += start15.x_seen;
    passed   += product.n_checks - product.n_failed;
    failed   += product.n_failed;
    unknowns += product.x_seen;

    if (unknowns != 0) failed++;
    else passed++;

    $display("trials %0d, exact ends (start 8) %0d", trials, start8.exact);
    $display("unknown outputs seen after reset: %0d", unknowns);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
