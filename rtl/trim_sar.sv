// errand-bridge: offset-trim successive-approximation search.
//
// With the input shorted (SHORT = 1), the search finds the DAC code at which
// VOUT crosses VREF. It first clears the code and lets the filter settle, then
// tries one bit at a time from bit 5 down to bit 0: it sets the bit, waits
// N_SET clock periods for VOUT to settle (N_SET >= 5.6 filter time constants
// at the slowest corner), clocks the comparator for one period, and keeps the
// bit if CMPOUT = 1 (VOUT above VREF: the DAC still sinks too little).
// Starting from a cleared code means every trial holds only the bits already
// decided, so a target anywhere in 0..63 is reached.
//
// Timing at CLK = 1 MHz, N_SET = 112: 7 waits of 112 us plus 6 decision
// periods, 790 us from TRIM_EN to TRIM_DONE.
//
// CMPCLK is high for exactly one CLK period per decision; CMPOUT is sampled
// at the CLK edge that lowers it (the comparator's SR latch has held the
// decision for a whole period by then). TRIM_EN is asynchronous: it goes
// through a two-flop synchroniser and its rising edge starts a search.
`timescale 1ns / 1ps

module trim_sar #(
    parameter int unsigned N_SET = 112,
    parameter logic [5:0] C0 = 6'd30  // reset code: cancels the bridge rest current and the standing I_OFS at tt
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       TRIM_EN,
    input  logic       CMPOUT,
    output logic       SHORT,
    output logic       CMPCLK,
    output logic       TRIM_DONE,
    output logic [5:0] CODE
);

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    DECIDE
  } state_t;

  localparam int unsigned CW = $clog2(N_SET);

  state_t          state;
  logic   [1:0]    en_sync;   // synchroniser for TRIM_EN
  logic            en_last;   // synchronised TRIM_EN, one period later
  logic   [CW-1:0] count;     // settling periods left, minus one
  logic   [2:0]    trial;     // bit under trial; 6 while the cleared code settles

  wire start = en_sync[1] & ~en_last;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      en_sync   <= 2'b00;
      en_last   <= 1'b0;
      state     <= IDLE;
      count     <= '0;
      trial     <= 3'd6;
      CODE      <= C0;
      SHORT     <= 1'b0;
      CMPCLK    <= 1'b0;
      TRIM_DONE <= 1'b0;
    end else begin
      en_sync <= {en_sync[0], TRIM_EN};
      en_last <= en_sync[1];
      case (state)
        IDLE: begin
          if (start) begin
            SHORT     <= 1'b1;
            TRIM_DONE <= 1'b0;
            CODE      <= 6'd0;
            trial     <= 3'd6;
            count     <= CW'(N_SET - 1);
            state     <= SETTLE;
          end
        end
        SETTLE: begin
          if (count != 0) begin
            count <= count - 1'b1;
          end else if (trial == 3'd6) begin
            trial    <= 3'd5;
            CODE[5]  <= 1'b1;
            count    <= CW'(N_SET - 1);
          end else begin
            CMPCLK <= 1'b1;
            state  <= DECIDE;
          end
        end
        DECIDE: begin
          CMPCLK <= 1'b0;
          if (!CMPOUT) CODE[trial] <= 1'b0;
          if (trial == 3'd0) begin
            SHORT     <= 1'b0;
            TRIM_DONE <= 1'b1;
            state     <= IDLE;
          end else begin
            trial             <= trial - 1'b1;
            CODE[trial-3'd1]  <= 1'b1;
            count             <= CW'(N_SET - 1);
            state             <= SETTLE;
          end
        end
        default: state <= IDLE;
      endcase
    end
  end

endmodule
