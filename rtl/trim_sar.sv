// errand-bridge: trim search, input-side null first, then the output offset.
//
// A rising edge of TRIM_EN (asynchronous; two-flop synchroniser) seen after
// the reset starts a search: SHORT = 1 (the input conveyor's Y on VCM) and
// TRIM_DONE = 0. The synchroniser and the edge register reset high, so a
// TRIM_EN already high when RST_N is released (or rising in the CLK period of
// the release) is not an edge: it starts nothing until TRIM_EN has been low at
// a CLK edge (low for a period) and rises again. So a TRIM_EN held high
// through power-up does not start a search at the release, before the analog
// top has settled (the datasheet, "Using it: power-up and trim").
//
// Null phase (NULLPH = 1: the bias cell runs the bridge at IB/16). NCODE
// drives the null DAC into the input conveyor's X, offset binary, 32 = no
// current; each step up of NCODE lowers V(C) - V(D). NCODE is cleared to 0
// and held for N_NULL0 periods (the foot loop re-settles BT, C and D settle),
// then bits 5 down to 0 are tried one at a time: set the bit, wait N_NULL
// periods, raise NCMPCLK for one period, and keep the bit if NCMPOUT = 1
// (CS > DS: V(C) - V(D) still positive, NCODE still too low).
//
// Offset phase (NULLPH = 0: the full bridge bias is back before the first
// wait). CODE drives the output trim DAC sinking from VREC. CODE is cleared
// and held for N_SET periods, then bits 5 down to 0: set the bit, wait N_SET
// periods (>= 5.6 filter time constants at the slowest corner), raise CMPCLK
// for one period, and keep the bit if CMPOUT = 1 (VOUT > VREF: the DAC still
// sinks too little). Then SHORT = 0 and TRIM_DONE = 1.
//
// Both phases clear their code before the first trial, so every trial holds
// only the bits already decided and a target anywhere in 0..63 is reached.
// CODE and NCODE hold their results until the next search.
//
// Each comparator clock is high for exactly one CLK period per decision, and
// its comparator output is sampled at the CLK edge that lowers it (the
// comparator's SR latch has held the decision for the whole period by then).
//
// A TRIM_EN rising edge during a search (TRIM_DONE = 0 and SHORT = 1) is
// ignored, not queued: raise TRIM_EN again after TRIM_DONE to search again.
//
// Reset (RST_N low, asynchronous): CODE = C0, NCODE = NC0 (no null current),
// SHORT = 0, NULLPH = 0, both comparator clocks low, TRIM_DONE = 0; the
// TRIM_EN synchroniser and edge register high (TRIM_EN taken as high).
//
// Timing at CLK = 1 MHz with N_NULL0 = 32, N_NULL = 8, N_SET = 112:
// null phase 32 + 6 x (8 + 1) = 86 periods, offset phase 7 x 112 + 6 = 790,
// 876 periods in all, plus 3 of synchroniser and edge detection: 879 us from
// the TRIM_EN edge to TRIM_DONE.
`timescale 1ns / 1ps

module trim_sar #(
    parameter int unsigned N_SET   = 112,    // offset phase: periods per wait
    parameter int unsigned N_NULL0 = 32,     // null phase: first wait, NCODE cleared
    parameter int unsigned N_NULL  = 8,      // null phase: periods per trial wait
    parameter logic [5:0]  C0      = 6'd30,  // reset CODE: cancels the bridge rest current and I_OFS at tt
    parameter logic [5:0]  NC0     = 6'd32   // reset NCODE: zero null current
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       TRIM_EN,
    input  logic       CMPOUT,
    input  logic       NCMPOUT,
    output logic       SHORT,
    output logic       NULLPH,
    output logic       CMPCLK,
    output logic       NCMPCLK,
    output logic       TRIM_DONE,
    output logic [5:0] CODE,
    output logic [5:0] NCODE
);

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    DECIDE
  } state_t;

  localparam int unsigned NMAX = (N_SET > N_NULL0) ? ((N_SET > N_NULL) ? N_SET : N_NULL)
                                                   : ((N_NULL0 > N_NULL) ? N_NULL0 : N_NULL);
  localparam int unsigned CW = $clog2(NMAX);

  state_t          state;
  logic   [1:0]    en_sync;   // synchroniser for TRIM_EN
  logic            en_last;   // synchronised TRIM_EN, one period later
  logic   [CW-1:0] count;     // wait periods left, minus one
  logic   [2:0]    trial;     // bit under trial; 6 while the cleared code settles

  wire start = en_sync[1] & ~en_last;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      en_sync   <= 2'b11;   // high: a TRIM_EN high at the release is no edge
      en_last   <= 1'b1;
      state     <= IDLE;
      count     <= '0;
      trial     <= 3'd6;
      CODE      <= C0;
      NCODE     <= NC0;
      SHORT     <= 1'b0;
      NULLPH    <= 1'b0;
      CMPCLK    <= 1'b0;
      NCMPCLK   <= 1'b0;
      TRIM_DONE <= 1'b0;
    end else begin
      en_sync <= {en_sync[0], TRIM_EN};
      en_last <= en_sync[1];
      case (state)
        IDLE: begin
          if (start) begin
            SHORT     <= 1'b1;
            TRIM_DONE <= 1'b0;
            NULLPH    <= 1'b1;
            NCODE     <= 6'd0;
            trial     <= 3'd6;
            count     <= CW'(N_NULL0 - 1);
            state     <= SETTLE;
          end
        end
        SETTLE: begin
          if (count != 0) begin
            count <= count - 1'b1;
          end else if (trial == 3'd6) begin
            trial <= 3'd5;
            if (NULLPH) begin
              NCODE[5] <= 1'b1;
              count    <= CW'(N_NULL - 1);
            end else begin
              CODE[5]  <= 1'b1;
              count    <= CW'(N_SET - 1);
            end
          end else begin
            if (NULLPH) NCMPCLK <= 1'b1;
            else        CMPCLK  <= 1'b1;
            state <= DECIDE;
          end
        end
        DECIDE: begin
          CMPCLK  <= 1'b0;
          NCMPCLK <= 1'b0;
          if (NULLPH) begin
            if (!NCMPOUT) NCODE[trial] <= 1'b0;
            if (trial == 3'd0) begin
              // null found: full bias back, the offset phase starts cleared
              NULLPH <= 1'b0;
              CODE   <= 6'd0;
              trial  <= 3'd6;
              count  <= CW'(N_SET - 1);
              state  <= SETTLE;
            end else begin
              trial              <= trial - 1'b1;
              NCODE[trial-3'd1]  <= 1'b1;
              count              <= CW'(N_NULL - 1);
              state              <= SETTLE;
            end
          end else begin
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
        end
        default: state <= IDLE;
      endcase
    end
  end

endmodule
