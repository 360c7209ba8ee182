`timescale 1ns/1ps

// Reset test: from power-up with every input unknown, no output may be X or Z once rst_n has
// been low, through the wait (cmp still unknown), the search, done and a second reset.
module reset_harness #(
  parameter int START_CODE  = 8,
  parameter int WAIT_CYCLES = 65536
) (
  input  logic clk,
  output int   unknowns,
  output int   samples
);

  logic       rst_n;
  logic       cmp;
  logic [3:0] code;
  logic       done;
  logic       rst_s;
  logic       az;
  logic       stb;
  bit         armed = 1'b0;

  initial begin
    unknowns = 0;
    samples  = 0;
  end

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

  // sampled every 50 ns and at every output event, once reset has been asserted
  task automatic sample();
    logic [7:0] outputs;

    // Icarus 13 reports any concatenation as unknown, so the outputs are packed first.
    outputs = {code, done, rst_s, az, stb};
    samples++;
    if ($isunknown(outputs)) begin
      unknowns++;
      if (unknowns <= 10)
        $display("unknown output: start %0d wait %0d at %0t ns: code %b done %b rst_s %b az %b stb %b",
                 START_CODE, WAIT_CYCLES, $realtime, code, done, rst_s, az, stb);
    end
  endtask

  always #50 if (armed) sample();

  always @(code or done or rst_s or az or stb)
    if (armed) #0.001 sample();

  // seeded verdicts once the search runs
  int seed = START_CODE + 1;
  int draw;

  always @(negedge stb) begin
    draw = $random(seed);
    cmp <= draw[0];
  end

  task automatic run_to_done();
    int n = 0;
    while (done !== 1'b1 && n < WAIT_CYCLES + 64) begin
      @(posedge clk);
      n++;
    end
    repeat (8) @(posedge clk);
  endtask

  task automatic run();
    rst_n = 1'bx;
    cmp   = 1'bx;
    repeat (2) @(posedge clk);

    // first reset, asserted while the clock is high
    #300 rst_n = 1'b0;
    #1 armed = 1'b1;
    repeat (3) @(posedge clk);
    #700 rst_n = 1'b1;
    run_to_done();

    // second reset in the middle of a search, with stb high
    #300 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #700 rst_n = 1'b1;
    cmp = 1'bx;
    repeat (WAIT_CYCLES + 2) @(posedge clk);
    wait (stb === 1'b1 || done === 1'b1);
    #100 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #700 rst_n = 1'b1;
    cmp = 1'bx;
    run_to_done();
  endtask

endmodule

module tb_search_reset;

  logic clk = 1'b0;

  always #500 clk = ~clk;

  int unknowns[3];
  int samples[3];

  reset_harness #(.START_CODE(8),  .WAIT_CYCLES(65536)) product (.clk, .unknowns(unknowns[0]),
                                                                  .samples(samples[0]));
  reset_harness #(.START_CODE(15), .WAIT_CYCLES(16))    start15 (.clk, .unknowns(unknowns[1]),
                                                                  .samples(samples[1]));
  reset_harness #(.START_CODE(0),  .WAIT_CYCLES(1))     start0  (.clk, .unknowns(unknowns[2]),
                                                                  .samples(samples[2]));

  initial begin
    fork
      product.run();
      start15.run();
      start0.run();
    join
    $display("reset_samples = %0d", samples[0] + samples[1] + samples[2]);
    $display("reset_unknowns = %0d", unknowns[0] + unknowns[1] + unknowns[2]);
    $finish;
  end

  initial begin
    #1s;
    $fatal(1, "tb_search_reset: time limit reached");
  end

endmodule
