`timescale 1ns/1ps

// Start-up search of the match bank code. After reset a ripple counter counts the settle
// wait; then each code is held for two clock periods, with the comparator strobed in the
// first half of the second period and the sampler reset in its second half, and the
// comparator's verdict at the end of the step picks the next code. We climb while each
// step is better, reverse once if the upward trial step is worse, and end on the best code
// seen with every clock gated off.
// WAIT_CYCLES: at least five settling times (five tau each) of the slowest bias node at any
// corner and load, as onestage measures them: tau 1.08 ms at ss_cold and 100 kOhm (gmin 1e-12),
// so 25 tau is 27 ms; 65,536 clocks (65.5 ms at 1 MHz) hold it with margin, where 16,384 do not
module jiarect_search #(
  parameter int START_CODE  = 8,
  parameter int WAIT_CYCLES = 65536
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [3:0] code,
  output logic       done,
  output logic       rst_s,
  output logic       az,
  output logic       stb
);

  localparam int WAIT_BITS = (WAIT_CYCLES > 2) ? $clog2(WAIT_CYCLES) : 1;
  localparam int WAIT_PRESET = (1 << WAIT_BITS) - WAIT_CYCLES;
  localparam logic [3:0] START = START_CODE[3:0];

  if (START_CODE < 0 || START_CODE > 15 || WAIT_CYCLES < 1) begin : bad_parameters
    $error("jiarect_search: START_CODE must be 0 to 15 and WAIT_CYCLES at least 1");
  end

  typedef enum logic [1:0] {
    IDLE,
    TRIAL,
    REREF,
    CLIMB
  } stage_t;

  logic [WAIT_BITS:0] wait_count;
  logic               wait_clk;
  logic               wait_done;
  logic               search_clk;
  logic               step_clk;

  logic               ph;
  logic               ph_n;
  stage_t             stage;
  logic [3:0]         best;
  logic               down;

  // settle wait
  // The counter is preset so that its top bit rises after exactly WAIT_CYCLES clocks; that bit
  // stops the counter's clock and opens the search clock on the following edge, so the search
  // starts WAIT_CYCLES periods after the first edge that follows reset release.
  assign wait_done = wait_count[WAIT_BITS];

  jiarect_clock_gate wait_gate (
    .clk      (clk),
    .enable   (~wait_done),
    .gated_clk(wait_clk)
  );

  always_ff @(posedge wait_clk or negedge rst_n)
    if (!rst_n) wait_count[0] <= WAIT_PRESET[0];
    else        wait_count[0] <= ~wait_count[0];

  for (genvar i = 1; i <= WAIT_BITS; i++) begin : ripple
    logic bit_q;

    always_ff @(negedge wait_count[i-1] or negedge rst_n)
      if (!rst_n) bit_q <= WAIT_PRESET[i];
      else        bit_q <= ~bit_q;

    assign wait_count[i] = bit_q;
  end

  // search clocks
  // search_clk runs the phase registers for the whole search; step_clk carries only the
  // step-end edges (ph high) to the code registers.
  jiarect_clock_gate search_gate (
    .clk      (clk),
    .enable   (wait_done & ~done),
    .gated_clk(search_clk)
  );

  jiarect_clock_gate step_gate (
    .clk      (clk),
    .enable   (wait_done & ~done & ph),
    .gated_clk(step_clk)
  );

  // next code
  logic       at_limit;
  logic       finish;
  logic [3:0] finish_code;

  assign at_limit = down ? (code == 4'd0) : (code == 4'd15);

  always_comb begin
    finish      = 1'b0;
    finish_code = best;
    case (stage)
      TRIAL: begin
        finish      = cmp ? at_limit : (best == 4'd0);
        finish_code = cmp ? code : best;
      end
      CLIMB: begin
        finish      = ~cmp | at_limit;
        finish_code = cmp ? code : best;
      end
      default: ;
    endcase
  end

  // step registers
  always_ff @(posedge step_clk or negedge rst_n)
    if (!rst_n) begin
      stage <= IDLE;
      code  <= START;
      best  <= START;
      down  <= 1'b0;
      done  <= 1'b0;
    end else if (finish) begin
      code <= finish_code;
      best <= finish_code;
      done <= 1'b1;
    end else begin
      case (stage)
        IDLE: begin
          // No step above 15 exists, so a start at 15 goes straight down against the sample of
          // 15 taken during the wait.
          if (START == 4'd15) begin
            code  <= 4'd14;
            down  <= 1'b1;
            stage <= CLIMB;
          end else begin
            code  <= START + 4'd1;
            stage <= TRIAL;
          end
        end

        TRIAL: begin
          if (cmp) begin
            best  <= code;
            code  <= code + 4'd1;
            stage <= CLIMB;
          end else begin
            // Return to the best code for one step, so the sampler holds its VOUT and the
            // first step down is judged against the best rather than against the trial code.
            code  <= best;
            down  <= 1'b1;
            stage <= REREF;
          end
        end

        REREF: begin
          code  <= best - 4'd1;
          stage <= CLIMB;
        end

        CLIMB: begin
          best <= code;
          code <= down ? code - 4'd1 : code + 4'd1;
        end
      endcase
    end

  // phases
  always_ff @(posedge search_clk or negedge rst_n)
    if (!rst_n) ph <= 1'b1;
    else        ph <= ~ph | finish;

  always_ff @(negedge search_clk or negedge rst_n)
    if (!rst_n) ph_n <= 1'b1;
    else        ph_n <= ph;

  // Each output is an AND of one posedge and one negedge register, which never change at
  // the same edge, so neither can glitch. Both stay at one outside the search.
  assign stb   = ph & ~ph_n;
  assign rst_s = ph & ph_n;
  assign az    = ph & ph_n;

endmodule

// Latch-based clock gate, the behaviour of the library's integrated clock gate
module jiarect_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

  logic enable_latched;

  always_latch
    if (!clk) enable_latched <= enable;

  assign gated_clk = clk & enable_latched;

endmodule
