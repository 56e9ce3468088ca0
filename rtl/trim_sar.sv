// errand-bridge: trim search: the input-side null in the balance test's zero
// state, the half-wave balance (two searches, comparator inputs swapped for
// the second), the input-side null again, then the output offset.
//
// A rising edge of TRIM_EN (asynchronous; two-flop synchroniser) seen after
// the reset starts a search: SHORT = 1 (the input conveyor's Y off VIN) and
// TRIM_DONE = 0. The synchroniser and the edge register reset high, so a
// TRIM_EN already high when RST_N is released (or rising in the CLK period of
// the release) is not an edge: it starts nothing until TRIM_EN has been low at
// a CLK edge (low for a period) and rises again. So a TRIM_EN held high
// through power-up does not start a search at the release, before the analog
// top has settled (the datasheet, "Using it: power-up and trim").
//
// Null search (NULLPH = 1: the bias cell runs the bridge at IB/16). NCODE
// drives the null DAC into the input conveyor's X, offset binary, 32 = no
// current; each step up of NCODE lowers V(C) - V(D). NCODE is cleared to 0
// and held for N_NULL0 periods (the foot loop re-settles BT, C and D settle),
// then bits 5 down to 0 are tried one at a time: set the bit, wait N_NULL
// periods, raise NCMPCLK for one period, and keep the bit if NCMPOUT = 1
// (CS > DS: V(C) - V(D) still positive, NCODE still too low).
//
// 1. Test null: the null search with BAL = 1 in the test's zero state (Y and
//    R1's return on the divider's midpoint M, the test resistor Rt from X to
//    M), BCODE at 32 (the knob's middle, where the balance's first trial
//    starts; so no search depends on the last one's result). It nulls the
//    conveyor where the test then runs, so the two test currents +-0.15 V / Rt
//    are symmetric about the point the bridge treats as zero.
//
// 2. Balance (NULLPH = 0, full bridge bias; BAL = 1). CREF = 1 (the offset
//    comparator's reference input on VREC) while Rf is closed, BCODE cleared
//    to 0, held N_BAL0 periods. Then bits 5 down to 0 of BCODE, one trial
//    each: set the bit, TN = 1 (state N, current into X: the negative half)
//    and BYP = 1 (Rf bypassed: VOUT follows VREC with R2 Cf), wait N_BN
//    periods, N_BN0 in each search's first trial (VOUT settles on V_N, with
//    VREC loaded by Cf and the comparator mux's equal capacitors: within
//    0.05 mV in 6.1 / 7.8 / 4.8 us at tt / ss_cold / ff_hot, blk_hold; the
//    first trial's step is the whole test level, ~100 mV from the zero
//    state, 7.2 / > 8 / 5.8 us: N_BN 8, N_BN0 10);
//    BYP = 0 and HOLD = 1 (Rf open, Cf holds V_N), wait N_BH; TN = 0 and
//    TP = 1 (state P, current out of X: the positive half), wait N_BP (VREC
//    settles on V_P); CMPCLK high for one period; at its fall keep the bit
//    if (CMPOUT xor SWAP) = 1, and TP = 0, HOLD = 0 (the next trial's TN = 1,
//    BYP = 1 at the same edge). Unswapped, CMPOUT = 1 means V_N > V_P:
//    G- > G+, so B must rise.
//    The search runs twice: SWAP = 0, then SWAP = 1 (the comparator's two
//    inputs exchanged, so its offset moves the two codes opposite ways).
//    Between them BCODE is cleared again, NCODE steps up by one (unless at
//    63), SWAP changes one period after HOLD has fallen (Rf closed), and N_BSW
//    periods pass before the first trial. BCODE is then the mean of the two
//    codes, rounded half up.
//    Why NCODE steps: the test null leaves the null's residue r, 0 to 1 step
//    (no centring unit while SHORT = 1), in the zero state; it adds to one
//    test current and takes from the other, so a search at that code finds
//    G+ (2 uA + r) = G- (2 uA - r), a gain difference of about -r / 1 uA (0 to
//    -1.4 % at 14 nA a step). One step up moves r by a step to the other side
//    (r - step), so the mean of the two searches' codes centres it: the swap
//    cancels the comparator's offset, the step the null's residue.
//
// 3. Normal null: BAL = 0, TN = TP = 0, CREF = 0, SWAP = 0, and the null
//    search again (B moves the Z outputs' rest currents, so the null with it).
//
// 4. Offset (NULLPH = 0). CODE drives the output trim DAC sinking from VREC.
//    CODE is cleared and held for N_SET periods, then bits 5 down to 0: set
//    the bit, wait N_SET periods (> ln 64 = 4.2 filter time constants at the
//    slowest corner: 85 periods are 5.0 x 16.9 us, ss_cold, the model
//    bench's R2, Rf, Cf and the 2 pF load), raise CMPCLK for one period, and
//    keep the bit if CMPOUT = 1 (VOUT > VREF: the DAC still sinks too little).
//    Then SHORT = 0 and TRIM_DONE = 1.
//
// Every search clears its code before its first trial, so every trial holds
// only the bits already decided and a target anywhere in 0..63 is reached.
// CODE, NCODE and BCODE hold their results until the next search.
//
// Each comparator clock is high for exactly one CLK period per decision, and
// its comparator output is sampled at the CLK edge that lowers it (the
// comparator's SR latch has held the decision for the whole period by then).
// TN and TP are never both 1; BAL, TN, TP, BYP, HOLD, CREF and SWAP are 0
// outside the balance phase, and TN, TP, BYP, HOLD outside its trials.
//
// A TRIM_EN rising edge during a search (TRIM_DONE = 0 and SHORT = 1) is
// ignored, not queued: raise TRIM_EN again after TRIM_DONE to search again.
//
// Reset (RST_N low, asynchronous): CODE = C0, NCODE = NC0 (no null current),
// BCODE = BC0 (no balance correction), SHORT = 0, NULLPH = 0, BAL, TN, TP,
// BYP, HOLD, CREF, SWAP = 0, both comparator clocks low, TRIM_DONE = 0; the
// TRIM_EN synchroniser and edge register high (TRIM_EN taken as high).
//
// Every wait is at least one period.
//
// Timing at CLK = 1 MHz with the defaults (N_NULL0 32, N_NULL 8, N_BAL0 16,
// N_BN0 10, N_BN 8, N_BH 1, N_BP 3, N_BSW 4, N_SET 85):
// test null 32 + 6 x (8 + 1) = 86 periods; balance, each search 6 trials of
// 8 + 1 + 3 + 1 = 13 periods, the first 2 longer (N_BN0): 16 + 80 + 4 + 80 =
// 180; normal null 86; offset 7 x 85 + 6 = 601; 953 periods in all, plus 3 of
// synchroniser and edge detection: 956 us from the TRIM_EN edge to TRIM_DONE
// (inside the 1000 us of the trim-time row, 44 us spare).
`timescale 1ns / 1ps

module trim_sar #(
    parameter int unsigned N_SET   = 85,     // offset phase: periods per wait
    parameter int unsigned N_NULL0 = 32,     // null search: first wait, NCODE cleared
    parameter int unsigned N_NULL  = 8,      // null search: periods per trial wait
    parameter int unsigned N_BAL0  = 16,     // balance: first wait, BCODE cleared, CREF = 1
    parameter int unsigned N_BN0   = 10,     // balance, first trial of each search: state N, Rf bypassed
    parameter int unsigned N_BN    = 8,      // balance trial: state N, Rf bypassed (VOUT on V_N)
    parameter int unsigned N_BH    = 1,      // balance trial: Rf open, VOUT held, still state N
    parameter int unsigned N_BP    = 3,      // balance trial: state P (VREC on V_P)
    parameter int unsigned N_BSW   = 4,      // balance: wait before the swapped search
    parameter logic [5:0]  C0      = 6'd30,  // reset CODE: cancels the bridge rest current and I_OFS at tt
    parameter logic [5:0]  NC0     = 6'd32,  // reset NCODE: zero null current
    parameter logic [5:0]  BC0     = 6'd32   // reset BCODE: e = 0, both halves unscaled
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
    output logic [5:0] NCODE,
    output logic       BAL,
    output logic       TN,
    output logic       TP,
    output logic       BYP,
    output logic       HOLD,
    output logic       CREF,
    output logic       SWAP,
    output logic [5:0] BCODE
);

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,   // a wait: the first of a search (trial 6) or a null or offset trial's
    BAL_N,    // balance trial: state N, Rf bypassed
    BAL_H,    // balance trial: Rf open, V_N held
    BAL_P,    // balance trial: state P
    DECIDE    // a comparator clock high
  } state_t;

  typedef enum logic [1:0] {
    TNULL,    // test null (BAL = 1, zero state)
    BALANCE,  // the two balance searches
    NNULL,    // normal null
    OFFSET    // output offset
  } phase_t;

  function automatic int unsigned max2(input int unsigned a, input int unsigned b);
    return (a > b) ? a : b;
  endfunction

  localparam int unsigned NMAX = max2(max2(max2(N_SET, N_NULL0), max2(N_NULL, N_BAL0)),
                                      max2(max2(max2(N_BN0, N_BN), N_BH), max2(N_BP, N_BSW)));
  localparam int unsigned CW = (NMAX > 1) ? $clog2(NMAX) : 1;

  state_t          state;
  phase_t          phase;
  logic   [1:0]    en_sync;   // synchroniser for TRIM_EN
  logic            en_last;   // synchronised TRIM_EN, one period later
  logic   [CW-1:0] count;     // wait periods left, minus one
  logic   [2:0]    trial;     // bit under trial; 6 while the cleared code settles
  logic            second;    // balance: the swapped search
  logic   [5:0]    bfirst;    // balance: the first (unswapped) search's code

  wire start  = en_sync[1] & ~en_last;
  wire nnull  = (phase == TNULL) || (phase == NNULL);
  wire bkeep  = CMPOUT ^ SWAP;                    // balance: keep the bit under trial
  wire [5:0] bfound = {BCODE[5:1], bkeep};       // a balance search's code, at its last decision
  wire [6:0] bsum   = {1'b0, bfirst} + {1'b0, bfound} + 7'd1;              // mean, rounded half up

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      en_sync   <= 2'b11;   // high: a TRIM_EN high at the release is no edge
      en_last   <= 1'b1;
      state     <= IDLE;
      phase     <= TNULL;
      count     <= '0;
      trial     <= 3'd6;
      second    <= 1'b0;
      bfirst    <= '0;
      CODE      <= C0;
      NCODE     <= NC0;
      BCODE     <= BC0;
      SHORT     <= 1'b0;
      NULLPH    <= 1'b0;
      CMPCLK    <= 1'b0;
      NCMPCLK   <= 1'b0;
      TRIM_DONE <= 1'b0;
      BAL       <= 1'b0;
      TN        <= 1'b0;
      TP        <= 1'b0;
      BYP       <= 1'b0;
      HOLD      <= 1'b0;
      CREF      <= 1'b0;
      SWAP      <= 1'b0;
    end else begin
      en_sync <= {en_sync[0], TRIM_EN};
      en_last <= en_sync[1];
      case (state)
        IDLE: begin
          if (start) begin
            // 1. test null: zero state, the knob at its middle
            SHORT     <= 1'b1;
            TRIM_DONE <= 1'b0;
            BAL       <= 1'b1;
            BCODE     <= BC0;
            NULLPH    <= 1'b1;
            NCODE     <= 6'd0;
            phase     <= TNULL;
            trial     <= 3'd6;
            count     <= CW'(N_NULL0 - 1);
            state     <= SETTLE;
          end
        end
        SETTLE: begin
          if (phase == BALANCE) SWAP <= second;   // one period after HOLD fell
          if (count != 0) begin
            count <= count - 1'b1;
          end else if (trial == 3'd6) begin
            trial <= 3'd5;
            case (phase)
              TNULL, NNULL: begin
                NCODE[5] <= 1'b1;
                count    <= CW'(N_NULL - 1);
              end
              BALANCE: begin
                BCODE[5] <= 1'b1;
                TN       <= 1'b1;
                BYP      <= 1'b1;
                count    <= CW'(N_BN0 - 1);
                state    <= BAL_N;
              end
              default: begin
                CODE[5]  <= 1'b1;
                count    <= CW'(N_SET - 1);
              end
            endcase
          end else begin
            if (nnull) NCMPCLK <= 1'b1;
            else       CMPCLK  <= 1'b1;
            state <= DECIDE;
          end
        end
        BAL_N: begin
          if (count != 0) begin
            count <= count - 1'b1;
          end else begin
            BYP   <= 1'b0;
            HOLD  <= 1'b1;
            count <= CW'(N_BH - 1);
            state <= BAL_H;
          end
        end
        BAL_H: begin
          if (count != 0) begin
            count <= count - 1'b1;
          end else begin
            TN    <= 1'b0;
            TP    <= 1'b1;
            count <= CW'(N_BP - 1);
            state <= BAL_P;
          end
        end
        BAL_P: begin
          if (count != 0) begin
            count <= count - 1'b1;
          end else begin
            CMPCLK <= 1'b1;
            state  <= DECIDE;
          end
        end
        DECIDE: begin
          CMPCLK  <= 1'b0;
          NCMPCLK <= 1'b0;
          case (phase)
            TNULL, NNULL: begin
              if (!NCMPOUT) NCODE[trial] <= 1'b0;
              if (trial == 3'd0) begin
                NULLPH <= 1'b0;
                trial  <= 3'd6;
                state  <= SETTLE;
                if (phase == TNULL) begin
                  // 2. balance, first search: reference on VREC, Rf closed
                  phase  <= BALANCE;
                  CREF   <= 1'b1;
                  BCODE  <= 6'd0;
                  second <= 1'b0;
                  count  <= CW'(N_BAL0 - 1);
                end else begin
                  // 4. offset, cleared
                  phase  <= OFFSET;
                  CODE   <= 6'd0;
                  count  <= CW'(N_SET - 1);
                end
              end else begin
                trial             <= trial - 1'b1;
                NCODE[trial-3'd1] <= 1'b1;
                count             <= CW'(N_NULL - 1);
                state             <= SETTLE;
              end
            end
            BALANCE: begin
              TP   <= 1'b0;
              HOLD <= 1'b0;
              if (!bkeep) BCODE[trial] <= 1'b0;
              if (trial == 3'd0) begin
                trial <= 3'd6;
                state <= SETTLE;
                if (!second) begin
                  // the swapped search, cleared
                  bfirst <= bfound;
                  second <= 1'b1;
                  BCODE  <= 6'd0;
                  if (NCODE != 6'd63) NCODE <= NCODE + 1'b1;   // the residue's other side
                  count  <= CW'(N_BSW - 1);
                end else begin
                  // 3. normal null: the mean of the two codes
                  BCODE  <= bsum[6:1];
                  second <= 1'b0;
                  BAL    <= 1'b0;
                  CREF   <= 1'b0;
                  SWAP   <= 1'b0;
                  NULLPH <= 1'b1;
                  NCODE  <= 6'd0;
                  phase  <= NNULL;
                  count  <= CW'(N_NULL0 - 1);
                end
              end else begin
                trial             <= trial - 1'b1;
                BCODE[trial-3'd1] <= 1'b1;
                TN                <= 1'b1;
                BYP               <= 1'b1;
                count             <= CW'(N_BN - 1);
                state             <= BAL_N;
              end
            end
            default: begin
              if (!CMPOUT) CODE[trial] <= 1'b0;
              if (trial == 3'd0) begin
                SHORT     <= 1'b0;
                TRIM_DONE <= 1'b1;
                state     <= IDLE;
              end else begin
                trial            <= trial - 1'b1;
                CODE[trial-3'd1] <= 1'b1;
                count            <= CW'(N_SET - 1);
                state            <= SETTLE;
              end
            end
          endcase
        end
        default: state <= IDLE;
      endcase
    end
  end

endmodule
