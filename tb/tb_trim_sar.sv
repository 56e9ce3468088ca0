// errand-bridge: self-checking bench of the trim search (rtl/trim_sar.sv)
// around the real-number model of the analog top (model/rectifier_model.sv).
//
// What it checks, each as a counted check (a miss prints a line "MISS ..."):
//   reset    RST_N low (asynchronous: checked 1 ns after it falls, before any
//            CLK edge) and held with CLK running, TRIM_EN and both comparator
//            outputs unknown: every output known and at its reset value
//            (CODE = C0, NCODE = NC0, BCODE = BC0, every other output low);
//            the same after release, and after a reset in the middle of a
//            search. An unknown output counts in reset_unknown, also at every
//            CLK edge from the first reset to the end.
//   schedule every output at every CLK rising edge of a search against the
//            header's schedule, counted in edges after the TRIM_EN edge: SHORT,
//            NULLPH and BAL rise at edge 3 with NCODE cleared and BCODE at 32
//            (test null); the null search (NCODE held at 0 for N_NULL0
//            periods, bits 5 to 0 each set, held N_NULL periods, NCMPCLK high
//            one period, the bit kept iff NCMPOUT = 1 at the edge that lowers
//            NCMPCLK); at edge 89 NULLPH falls, CREF rises, BCODE is cleared;
//            two balance searches (each trial TN and BYP for N_BN periods,
//            N_BN0 in a search's first trial, HOLD and TN for N_BH, HOLD and
//            TP for N_BP, CMPCLK high one period with TP and HOLD, the bit
//            kept iff CMPOUT xor SWAP = 1 at its fall), BCODE cleared between them and SWAP high from one
//            period after the first search's last decision; BCODE then the
//            mean of the two codes rounded half up, BAL, CREF and SWAP low,
//            NULLPH high, NCODE cleared (normal null); the null search again;
//            the offset search on CODE with N_SET and CMPCLK/CMPOUT; TRIM_DONE
//            rises and SHORT falls at edge 956; CODE held until the offset
//            phase at its value before the search. TN and TP never both high,
//            and the balance outputs high only with SHORT, at every CLK edge.
//   periods  956 CLK periods from the TRIM_EN edge to TRIM_DONE.
//   targets  the model's offsets and half-wave gain difference put each
//            search's flip at a target in codes (tb/model_targets.svh): the
//            test null's, each balance search's (the comparator's offset
//            moves the unswapped and the swapped one opposite ways), the
//            normal null's (the follower's offset through Rt parts it from the
//            test null's; I_ZB moves it with B), the offset's. Each search
//            lands on a neighbour of its exact target at the codes found
//            before it (floor or ceil, clipped to 0..63; T-1 or T at a whole
//            T); BCODE, the mean, within one code of the offset-free balance
//            target. Both ends of each range, beyond each end, 32..48 (review
//            R9), between two codes, near and at a code, offsets of each sign.
//   flip     after the search the bench drives the model itself (the DUT
//            idle) and strobes it at each found code r and at r + 1 (each
//            balance search with its own SWAP, at the test null's code): the
//            decision is keep at r (unless r = 0) and not at r + 1 (unless
//            r = 63), waived at a code within 0.1 of its target (a tie).
//   rounding at least one case whose two balance codes have an odd sum, so the
//            mean's rounding half up is exercised.
//   TRIM_EN  raised again during each phase (test null, balance, normal null,
//            offset: ignored, the schedule holds), held high through a search,
//            raised again after TRIM_DONE (a new search, same result) and
//            after a reset in the test null, the balance and the offset phase
//            (a whole search).
//   release  TRIM_EN high through the release of RST_N, or rising in the CLK
//            period of the release (before it, RST_N still low, or after it):
//            no search, every output at its reset value at each of N_HOLD CLK
//            edges; then TRIM_EN low for one period and high again: a whole
//            search on the schedule, landing on its targets. And TRIM_EN low
//            at the release, rising one period after it: a whole search.
// At its end it prints "failures = N" and "reset_unknown = N".
`timescale 1ns / 1ps

module tb_trim_sar;

  // ---- the design's timing (defaults of rtl/trim_sar.sv) -------------------
  localparam int unsigned N_SET   = 85;
  localparam int unsigned N_NULL0 = 32;
  localparam int unsigned N_NULL  = 8;
  localparam int unsigned N_BAL0  = 16;
  localparam int unsigned N_BN0   = 10;
  localparam int unsigned N_BN    = 8;
  localparam int unsigned N_BH    = 1;
  localparam int unsigned N_BP    = 3;
  localparam int unsigned N_BSW   = 4;
  localparam logic [5:0]  C0      = 6'd30;
  localparam logic [5:0]  NC0     = 6'd32;
  localparam logic [5:0]  BC0     = 6'd32;
  localparam real         TCLK    = 1000.0;  // ns: CLK at 1 MHz

  // the schedule, in CLK rising edges after the TRIM_EN edge (the header's)
  localparam int E_START = 3;                       // two-flop synchroniser + edge detection
  localparam int NSTEP   = N_NULL + 1;              // a null trial: wait + strobe
  localparam int E_T1    = E_START + N_NULL0;       // 35: test null, NCODE bit 5 set
  localparam int E_BAL   = E_T1 + 6 * NSTEP;        // 89: test null decided, balance starts
  localparam int BSTEP0  = N_BN0 + N_BH + N_BP + 1; // a search's first balance trial
  localparam int BSTEP   = N_BN + N_BH + N_BP + 1;  // a later balance trial
  localparam int BSRCH   = BSTEP0 + 5 * BSTEP;      // a balance search's trials
  localparam int E_B1    = E_BAL + N_BAL0;          // 105: first search, BCODE bit 5 set
  localparam int E_B1END = E_B1 + BSRCH;            // 185: first search decided
  localparam int E_B2    = E_B1END + N_BSW;         // 189: swapped search, bit 5 set
  localparam int E_NN    = E_B2 + BSRCH;            // 269: balance decided, normal null starts
  localparam int E_N2    = E_NN + N_NULL0;          // 301: normal null, NCODE bit 5 set
  localparam int E_OFF   = E_N2 + 6 * NSTEP;        // 355: null decided, CODE cleared
  localparam int E_OSET0 = E_OFF + N_SET;           // 440: CODE bit 5 set
  localparam int OSTEP   = N_SET + 1;               // an offset trial: wait + strobe
  localparam int E_DONE  = E_OSET0 + 6 * OSTEP;     // 956: TRIM_DONE
  localparam int PERIODS = 956;                     // the specified figure
  localparam int N_HOLD  = 1000;                    // periods watched after a release: > a search

  // ---- the design, the model, and the bench's own drive of the model -------
  logic       CLK = 1'b0, RST_N = 1'b1, TRIM_EN = 1'b0;
  logic       SHORT, NULLPH, CMPCLK, NCMPCLK, TRIM_DONE;
  logic [5:0] CODE, NCODE, BCODE;
  logic       BAL, TN, TP, BYP, HOLD, CREF, SWAP;
  logic       cmpout_m, ncmpout_m;
  real        vin = 0.6, vrec, vout, vref;

  logic       tb_own = 1'b0;       // 1: the bench drives the model (DUT idle)
  logic       tb_short = 1'b1, tb_nullph = 1'b0, tb_cmpclk = 1'b0, tb_ncmpclk = 1'b0;
  logic [5:0] tb_code = '0, tb_ncode = '0, tb_bcode = 6'd32;
  logic       tb_bal = 1'b0, tb_tn = 1'b0, tb_tp = 1'b0, tb_byp = 1'b0, tb_hold = 1'b0;
  logic       tb_cref = 1'b0, tb_swap = 1'b0;
  logic       tb_xin = 1'b0;       // 1: the DUT sees unknown comparator outputs

  wire        m_short   = tb_own ? tb_short   : SHORT;
  wire        m_nullph  = tb_own ? tb_nullph  : NULLPH;
  wire        m_cmpclk  = tb_own ? tb_cmpclk  : CMPCLK;
  wire        m_ncmpclk = tb_own ? tb_ncmpclk : NCMPCLK;
  wire  [5:0] m_code    = tb_own ? tb_code    : CODE;
  wire  [5:0] m_ncode   = tb_own ? tb_ncode   : NCODE;
  wire  [5:0] m_bcode   = tb_own ? tb_bcode   : BCODE;
  wire        m_bal     = tb_own ? tb_bal     : BAL;
  wire        m_tn      = tb_own ? tb_tn      : TN;
  wire        m_tp      = tb_own ? tb_tp      : TP;
  wire        m_byp     = tb_own ? tb_byp     : BYP;
  wire        m_hold    = tb_own ? tb_hold    : HOLD;
  wire        m_cref    = tb_own ? tb_cref    : CREF;
  wire        m_swap    = tb_own ? tb_swap    : SWAP;
  wire        CMPOUT    = tb_xin ? 1'bx : cmpout_m;
  wire        NCMPOUT   = tb_xin ? 1'bx : ncmpout_m;

  trim_sar #(.N_SET(N_SET), .N_NULL0(N_NULL0), .N_NULL(N_NULL), .N_BAL0(N_BAL0), .N_BN0(N_BN0), .N_BN(N_BN),
             .N_BH(N_BH), .N_BP(N_BP), .N_BSW(N_BSW), .C0(C0), .NC0(NC0), .BC0(BC0)) dut (
      .CLK, .RST_N, .TRIM_EN, .CMPOUT, .NCMPOUT,
      .SHORT, .NULLPH, .CMPCLK, .NCMPCLK, .TRIM_DONE, .CODE, .NCODE,
      .BAL, .TN, .TP, .BYP, .HOLD, .CREF, .SWAP, .BCODE);

  rectifier_model u_m (
      .vin, .short_i(m_short), .nullph(m_nullph), .code(m_code), .ncode(m_ncode),
      .cmpclk(m_cmpclk), .ncmpclk(m_ncmpclk), .cmpout(cmpout_m), .ncmpout(ncmpout_m),
      .vrec, .vout, .vref, .bal(m_bal), .tn(m_tn), .tp(m_tp), .bcode(m_bcode),
      .byp(m_byp), .hold(m_hold), .cref(m_cref), .swap(m_swap));

  always #(TCLK / 2.0) CLK = ~CLK;

  // ---- counts ---------------------------------------------------------------
  int failures = 0, reset_unknown = 0, checks = 0, odd_sums = 0;
  string tag = "start";

  // any X or Z in v (Icarus 13's $isunknown misreads concatenations of automatic
  // variables, so the bench uses the reduction XOR, which is X for any X or Z bit)
  function automatic bit unknown(input logic [31:0] v);
    return (^v) === 1'bx;
  endfunction

  function automatic void check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("MISS %s: %s (t %.3f us)", tag, what, $realtime / 1000.0);
    end
  endfunction

  wire [31:0] outs = {SHORT, NULLPH, CMPCLK, NCMPCLK, TRIM_DONE, CODE, NCODE,
                      BAL, TN, TP, BYP, HOLD, CREF, SWAP, BCODE, 2'b00};
  wire        bal_any = BAL | TN | TP | BYP | HOLD | CREF | SWAP;

  // at every CLK edge from the first reset to the end: any X or Z on an
  // output; TN and TP both high; a balance output high without SHORT
  bit mon_on = 1'b0;
  int unknown_shown = 0, excl_shown = 0;
  always @(CLK) begin
    if (mon_on) begin
      #1;
      if (unknown(outs)) begin
        reset_unknown++;
        if (unknown_shown < 5) begin
          unknown_shown++;
          $display("MISS %s: unknown output %b (SHORT NULLPH CMPCLK NCMPCLK TRIM_DONE CODE NCODE BAL TN TP BYP HOLD CREF SWAP BCODE) (t %.3f us)",
                   tag, outs[31:2], $realtime / 1000.0);
        end
      end else if ((TN && TP) || (bal_any && !SHORT)) begin
        failures++;
        if (excl_shown < 5) begin
          excl_shown++;
          $display("MISS %s: TN %b TP %b, balance outputs %b with SHORT %b (t %.3f us)",
                   tag, TN, TP, {BAL, TN, TP, BYP, HOLD, CREF, SWAP}, SHORT, $realtime / 1000.0);
        end
      end
    end
  end

  // outputs at their reset values; unknowns count in reset_unknown, wrong values in failures
  function automatic bit at_reset();
    return CODE == C0 && NCODE == NC0 && BCODE == BC0 && !SHORT && !NULLPH && !CMPCLK
           && !NCMPCLK && !TRIM_DONE && !bal_any;
  endfunction

  task automatic check_reset(input string when);
    checks++;
    if (unknown(outs)) begin
      reset_unknown++;
      $display("MISS %s: unknown output %s: %b (t %.3f us)", tag, when, outs[31:2], $realtime / 1000.0);
    end else begin
      check(at_reset(),
            $sformatf("not at reset values %s: CODE %0d NCODE %0d BCODE %0d SHORT %b NULLPH %b CMPCLK %b NCMPCLK %b TRIM_DONE %b balance outputs %b",
                      when, CODE, NCODE, BCODE, SHORT, NULLPH, CMPCLK, NCMPCLK, TRIM_DONE,
                      {BAL, TN, TP, BYP, HOLD, CREF, SWAP}));
    end
  endtask

  // a reset pulse, asserted now: checked before any CLK edge, in reset, and after release
  task automatic reset_pulse(input int edges);
    RST_N = 1'b0;
    #1 check_reset("1 ns after RST_N fell (asynchronous)");
    repeat (edges) begin
      @(posedge CLK);
      #1 check_reset("in reset");
    end
    @(negedge CLK);
    RST_N = 1'b1;
    repeat (2) begin
      @(posedge CLK);
      #1 check_reset("after release, TRIM_EN low");
    end
  endtask

  // ---- the model's parameters from targets in codes, and the exact targets ---
  `include "model_targets.svh"

  // ---- one search -----------------------------------------------------------
  // TRIM_EN rises 0.3 periods after a CLK edge; edge k is the k-th CLK rising
  // edge after it. en_fall: edge after which TRIM_EN falls (0: held high).
  // rep_at: edge after which TRIM_EN falls and rep_at + 3 after which it rises
  // again (a second edge during the search; 0: none). rst_at: edge after which
  // RST_N falls (0: none): the search ends there.
  int periods_seen;

  // edge at which trial t (0..5; 6: the search's end) of balance search p starts
  function automatic int bstart(input int p, input int t);
    return ((p == 0) ? E_B1 : E_B2) + ((t == 0) ? 0 : BSTEP0 + (t - 1) * BSTEP);
  endfunction

  logic [5:0] found_n1, found_b1, found_b2;   // test null's code, the two balance searches' codes

  task automatic search(input int en_fall, input int rep_at, input int rst_at,
                        output bit completed);
    logic [5:0] nexp, cexp, bexp, code_before, ncode_before, bcode_before;
    logic       done_before, nc, c;
    bit         bad[15];
    int         i, o;
    completed    = 1'b0;
    periods_seen = -1;
    for (i = 0; i < 15; i++) bad[i] = 1'b0;
    code_before  = CODE;
    ncode_before = NCODE;
    bcode_before = BCODE;
    done_before  = TRIM_DONE;
    nexp         = NCODE;
    cexp         = CODE;
    bexp         = BCODE;
    check(!unknown({code_before, ncode_before, bcode_before, done_before}), "outputs known before the search");

    @(posedge CLK);
    #(0.3 * TCLK) TRIM_EN = 1'b1;
    for (int k = 1; k <= E_DONE + 4; k++) begin
      @(posedge CLK);
      nc = NCMPOUT;  // as the DUT samples them at this edge
      c  = CMPOUT;
      #1;
      // expected codes after edge k
      if (k == E_START) begin
        nexp = 6'd0;
        bexp = BC0;
      end
      // the two null searches
      for (int p = 0; p < 2; p++) begin
        int e0;
        e0 = (p == 0) ? E_T1 : E_N2;
        if (k == e0 - N_NULL0) nexp = 6'd0;
        if (k >= e0 && k <= e0 + 6 * NSTEP && (k - e0) % NSTEP == 0) begin
          i = (k - e0) / NSTEP;  // trials decided so far
          if (i > 0) begin
            check(!unknown(nc), $sformatf("NCMPOUT known at the decision on NCODE bit %0d", 6 - i));
            if (nc !== 1'b1) nexp[6-i] = 1'b0;
          end
          if (i < 6) nexp[5-i] = 1'b1;
        end
      end
      if (k == E_BAL) begin
        found_n1 = nexp;
        bexp     = 6'd0;
      end
      // the two balance searches: trial i of search p starts at bstart(p, i),
      // and is decided at bstart(p, i + 1)
      for (int p = 0; p < 2; p++) begin
        i = -1;
        for (int t = 0; t <= 6; t++) if (k == bstart(p, t)) i = t;
        if (i >= 0) begin
          if (i > 0) begin
            check(!unknown(c), $sformatf("CMPOUT known at the decision on BCODE bit %0d", 6 - i));
            if ((c ^ p[0]) !== 1'b1) bexp[6-i] = 1'b0;
          end
          if (i < 6) bexp[5-i] = 1'b1;
          if (i == 6 && p == 0) begin
            found_b1 = bexp;
            bexp     = 6'd0;
            if (nexp != 6'd63) nexp = nexp + 6'd1;   // the swapped search one null step up
          end
          if (i == 6 && p == 1) begin
            found_b2 = bexp;
            bexp     = 6'((7'(found_b1) + 7'(found_b2) + 7'd1) >> 1);
          end
        end
      end
      if (k == E_OFF) cexp = 6'd0;
      if (k >= E_OSET0 && k <= E_DONE && (k - E_OSET0) % OSTEP == 0) begin
        i = (k - E_OSET0) / OSTEP;
        if (i > 0) begin
          check(!unknown(c), $sformatf("CMPOUT known at the decision on CODE bit %0d", 6 - i));
          if (c !== 1'b1) cexp[6-i] = 1'b0;
        end
        if (i < 6) cexp[5-i] = 1'b1;
      end
      // each output against the schedule; the first slip of each is a miss
      begin
        logic       e_out[15];
        logic [5:0] e_ncode, e_code, e_bcode;
        bit         in_b;
        string      names[15];
        logic       got[15];
        int         nbn, tstart;
        names = '{"SHORT", "NULLPH", "NCMPCLK", "CMPCLK", "TRIM_DONE", "BAL", "TN", "TP",
                  "BYP", "HOLD", "CREF", "SWAP", "NCODE", "CODE", "BCODE"};
        in_b = (k >= E_B1 && k < E_B1END) || (k >= E_B2 && k < E_NN);
        nbn  = N_BN;
        o    = -1;
        if (in_b) begin
          // the trial that holds edge k, and k's place in it
          for (int p = 0; p < 2; p++)
            for (int t = 0; t < 6; t++)
              if (k >= bstart(p, t) && k < bstart(p, t + 1)) begin
                tstart = bstart(p, t);
                nbn    = (t == 0) ? N_BN0 : N_BN;
              end
          o = k - tstart;
        end
        e_out[0]  = (k >= E_START && k < E_DONE);
        e_out[1]  = (k >= E_START && k < E_BAL) || (k >= E_NN && k < E_OFF);
        e_out[2]  = (k >= E_T1 && k < E_BAL && (k - E_T1) % NSTEP == N_NULL)
                    || (k >= E_N2 && k < E_OFF && (k - E_N2) % NSTEP == N_NULL);
        e_out[3]  = (in_b && o == nbn + N_BH + N_BP)
                    || (k >= E_OSET0 && k < E_DONE && (k - E_OSET0) % OSTEP == N_SET);
        e_out[4]  = (k < E_START) ? done_before : (k >= E_DONE);
        e_out[5]  = (k >= E_START && k < E_NN);
        e_out[6]  = in_b && o < nbn + N_BH;
        e_out[7]  = in_b && o >= nbn + N_BH;
        e_out[8]  = in_b && o < nbn;
        e_out[9]  = in_b && o >= nbn;
        e_out[10] = (k >= E_BAL && k < E_NN);
        e_out[11] = (k > E_B1END && k < E_NN);
        e_ncode   = (k < E_START) ? ncode_before : nexp;
        e_code    = (k < E_OFF) ? code_before : cexp;
        e_bcode   = (k < E_START) ? bcode_before : bexp;
        got = '{SHORT, NULLPH, NCMPCLK, CMPCLK, TRIM_DONE, BAL, TN, TP, BYP, HOLD, CREF, SWAP,
                1'b0, 1'b0, 1'b0};
        for (int j = 0; j < 12; j++) begin
          if (!bad[j] && got[j] !== e_out[j]) begin
            bad[j] = 1;
            check(0, $sformatf("%s %b at edge %0d, schedule %b", names[j], got[j], k, e_out[j]));
          end
        end
        if (!bad[12] && NCODE !== e_ncode) begin
          bad[12] = 1; check(0, $sformatf("NCODE %0d at edge %0d, schedule and decisions give %0d", NCODE, k, e_ncode));
        end
        if (!bad[13] && CODE !== e_code) begin
          bad[13] = 1; check(0, $sformatf("CODE %0d at edge %0d, schedule and decisions give %0d", CODE, k, e_code));
        end
        if (!bad[14] && BCODE !== e_bcode) begin
          bad[14] = 1; check(0, $sformatf("BCODE %0d at edge %0d, schedule and decisions give %0d", BCODE, k, e_bcode));
        end
      end
      if (TRIM_DONE === 1'b1 && k >= E_START && periods_seen < 0) periods_seen = k;
      // TRIM_EN and reset, between edges
      if (k == en_fall) TRIM_EN = 1'b0;
      if (rep_at > 0 && k == rep_at) TRIM_EN = 1'b0;
      if (rep_at > 0 && k == rep_at + 3) TRIM_EN = 1'b1;
      if (rep_at > 0 && k == rep_at + 8 && en_fall != 0) TRIM_EN = 1'b0;
      if (rst_at > 0 && k == rst_at) begin
        #(0.3 * TCLK - 1);
        TRIM_EN = 1'b0;
        reset_pulse(3);
        return;
      end
    end
    for (i = 0; i < 15; i++) checks++;  // the outputs' schedule checks
    check(periods_seen == PERIODS,
          $sformatf("%0d CLK periods from the TRIM_EN edge to TRIM_DONE, specified %0d", periods_seen, PERIODS));
    completed = 1'b1;
  endtask

  // ---- result against the target ----------------------------------------------
  // neighbours of T: floor and ceil, or T-1 and T at a whole T, clipped to 0..63
  function automatic void check_landing(input string what, input int r, input real t);
    int lo, hi;
    lo = $rtoi($ceil(t)) - 1;
    hi = (t == $floor(t)) ? $rtoi(t) : $rtoi($floor(t)) + 1;
    if (t < 0.0) begin lo = 0; hi = 0; end
    if (t > 63.0) begin lo = 63; hi = 63; end
    if (lo < 0) lo = 0;
    if (hi > 63) hi = 63;
    check(r >= lo && r <= hi, $sformatf("%s: landed on %0d, target %.2f wants %0d..%0d", what, r, t, lo, hi));
  endfunction

  // the model's comparators at a code, driven by the bench (DUT idle)
  task automatic own_idle();
    tb_own = 1'b1; tb_short = 1'b1; tb_nullph = 1'b0; tb_cmpclk = 1'b0; tb_ncmpclk = 1'b0;
    tb_bal = 1'b0; tb_tn = 1'b0; tb_tp = 1'b0; tb_byp = 1'b0; tb_hold = 1'b0;
    tb_cref = 1'b0; tb_swap = 1'b0;
  endtask

  // the swapped balance search runs one null step above the test null's code
  function automatic logic [5:0] nup(input logic [5:0] n);
    return (n == 6'd63) ? n : n + 6'd1;
  endfunction

  // a null decision at NCODE n, knob b, in the test's zero state (bal = 1) or not
  task automatic strobe_null(input logic [5:0] n, input logic [5:0] b, input logic bal,
                             output logic q);
    own_idle();
    tb_nullph = 1'b1; tb_ncode = n; tb_bcode = b; tb_code = CODE; tb_bal = bal;
    #(20.0 * TCLK) tb_ncmpclk = 1'b1;   // 20 us: > 80 crossover lags at IB_NULL
    #(TCLK) q = ncmpout_m;
    tb_ncmpclk = 1'b0;
  endtask

  // a balance trial at knob b, the test null's code n1, SWAP sw: the keep decision
  task automatic strobe_bal(input logic [5:0] n1, input logic [5:0] b, input logic sw,
                            output logic keep);
    own_idle();
    tb_ncode = n1; tb_bcode = b; tb_code = CODE; tb_bal = 1'b1; tb_cref = 1'b1; tb_swap = sw;
    tb_tn = 1'b1; tb_byp = 1'b1;
    #(20.0 * TCLK) begin tb_byp = 1'b0; tb_hold = 1'b1; end   // 20 us: > 20 R2 Cf poles
    #(TCLK) begin tb_tn = 1'b0; tb_tp = 1'b1; end
    #(5.0 * TCLK) tb_cmpclk = 1'b1;
    #(TCLK) keep = cmpout_m ^ sw;
    tb_cmpclk = 1'b0; tb_tp = 1'b0; tb_hold = 1'b0;
  endtask

  task automatic strobe_offset(input logic [5:0] n, input logic [5:0] b, input logic [5:0] cd,
                               output logic q);
    own_idle();
    tb_ncode = n; tb_bcode = b; tb_code = cd;
    #(3.0 * N_SET * TCLK) tb_cmpclk = 1'b1;  // three times the design's wait: settled
    #(TCLK) q = cmpout_m;
    tb_cmpclk = 1'b0;
  endtask

  function automatic bit tie(input real c, input real t);
    return (c - t) < 0.1 && (c - t) > -0.1;
  endfunction

  // keep at r (unless r = 0), not at r + 1 (unless r = 63); kind: 0 test null,
  // 1 balance unswapped, 2 balance swapped, 3 normal null, 4 offset
  task automatic check_flip(input string what, input int kind, input logic [5:0] r, input real t,
                            input logic [5:0] n1, input logic [5:0] b, input logic [5:0] n2);
    logic q;
    for (int up = 1; up >= 0; up--) begin
      logic [5:0] x;
      if (up == 1 && (r == 63 || tie(r + 1.0, t))) continue;
      if (up == 0 && (r == 0 || tie(r, t))) continue;
      x = r + 6'(up);
      case (kind)
        0: strobe_null(x, BC0, 1'b1, q);
        1: strobe_bal(n1, x, 1'b0, q);
        2: strobe_bal(nup(n1), x, 1'b1, q);
        3: strobe_null(x, b, 1'b0, q);
        default: strobe_offset(n2, b, x, q);
      endcase
      check(q === (up == 0), $sformatf("%s flip: decision %b at %0d (%s), wants %b", what, q, x,
                                       up ? "one above the result" : "the result", up == 0));
    end
    tb_own = 1'b0;
  endtask

  // the codes a search left: printed, each landing against its exact target at
  // the codes found before it, and the model's decisions at them
  task automatic check_result(input string name);
    logic [5:0] n1, b1, b2, b, n2, cr;
    real t1, tp, tm, t0, t2, tc;
    n1 = found_n1; b1 = found_b1; b2 = found_b2;
    b = BCODE; n2 = NCODE; cr = CODE;
    t1 = tgt_null1();
    tp = tgt_bal(n1, 1);
    tm = tgt_bal(nup(n1), -1);
    t0 = 0.5 * (tgt_bal(n1, 0) + tgt_bal(nup(n1), 0));   // the two searches' null codes, offset-free
    t2 = tgt_null2(b);
    tc = tgt_off(n2, b);
    $display("case %s: test null %.2f -> %0d; balance %.2f -> %0d, swapped %.2f -> %0d, no offset %.2f, mean %0d; normal null %.2f -> %0d; offset %.2f -> %0d; %0d periods",
             name, t1, n1, tp, b1, tm, b2, t0, b, t2, n2, tc, cr, periods_seen);
    check_landing("test null NCODE", n1, t1);
    check_landing("balance BCODE, unswapped search", b1, tp);
    check_landing("balance BCODE, swapped search", b2, tm);
    if (t0 < 0.0 || t0 > 63.0) check_landing("BCODE (mean)", b, t0);
    else if (tp >= 0.0 && tp <= 63.0 && tm >= 0.0 && tm <= 63.0)
      check(b - t0 <= 1.0 && t0 - b <= 1.0,
            $sformatf("BCODE (mean) %0d more than one code from the offset-free target %.2f", b, t0));
    if ((b1 + b2) % 2 == 1) odd_sums++;
    check_landing("normal null NCODE", n2, t2);
    check_landing("CODE", cr, tc);
    check_flip("test null", 0, n1, t1, n1, b, n2);
    check_flip("balance (unswapped)", 1, b1, tp, n1, b, n2);
    check_flip("balance (swapped)", 2, b2, tm, n1, b, n2);
    check_flip("normal null", 3, n2, t2, n1, b, n2);
    check_flip("offset", 4, cr, tc, n1, b, n2);
  endtask

  // ---- the cases --------------------------------------------------------------
  // name, requested targets (test null, normal null, balance, offset; codes),
  // the comparator offset (mV) and I_ZB (A per unit e), and what TRIM_EN and
  // RST_N do: plain: TRIM_EN pulse of 5 periods; again: then a second search
  // after TRIM_DONE; rep*: TRIM_EN raised again at edge 50 (test null), 130
  // (balance), 300 (normal null) or 500 (offset); held: TRIM_EN high through
  // the search; rst*: reset at edge 60 (test null), 170 (balance) or 400
  // (offset), then a whole search after it.
  typedef enum {PLAIN, AGAIN, REPTNULL, REPBAL, REPNNULL, REPOFF, HELD, RSTTNULL, RSTBAL, RSTOFF} how_t;
  task automatic run_case(input string name, input real t1, input real t2, input real tb,
                          input real toff, input real vos_mv, input real izb, input how_t how);
    bit ok;
    logic [5:0] nr, cr, br;
    tag = name;
    set_targets(t1, t2, tb, toff, vos_mv, izb);
    case (how)
      REPTNULL: search(0, 50, 0, ok);
      REPBAL:   search(0, 130, 0, ok);
      REPNNULL: search(0, 300, 0, ok);
      REPOFF:   search(0, 500, 0, ok);
      HELD:     search(0, 0, 0, ok);
      RSTTNULL: begin search(5, 0, 60, ok); check(!ok, "search ended by reset"); search(5, 0, 0, ok); end
      RSTBAL:   begin search(5, 0, 170, ok); check(!ok, "search ended by reset"); search(5, 0, 0, ok); end
      RSTOFF:   begin search(5, 0, 400, ok); check(!ok, "search ended by reset"); search(5, 0, 0, ok); end
      default:  search(5, 0, 0, ok);
    endcase
    if (how == REPTNULL || how == REPBAL || how == REPNNULL || how == REPOFF) TRIM_EN = 1'b0;
    nr = NCODE;
    cr = CODE;
    br = BCODE;
    check_result(name);
    if (how == AGAIN || how == HELD) begin
      @(posedge CLK);
      #1 TRIM_EN = 1'b0;
      repeat (4) @(posedge CLK);
      tag = {name, " (second search)"};
      search(5, 0, 0, ok);
      $display("case %s: NCODE %0d, CODE %0d, BCODE %0d; %0d periods", tag, NCODE, CODE, BCODE, periods_seen);
      check(NCODE === nr && CODE === cr && BCODE === br,
            $sformatf("second search: NCODE %0d CODE %0d BCODE %0d, first %0d %0d %0d",
                      NCODE, CODE, BCODE, nr, cr, br));
    end
    TRIM_EN = 1'b0;
    repeat (3) @(posedge CLK);
  endtask

  // ---- TRIM_EN at the release of RST_N ---------------------------------------
  // RST_N falls 0.1 periods after a CLK rising edge and is released at a CLK
  // falling edge (0.5 periods after a rising edge), as in reset_pulse. how:
  //   THROUGH  TRIM_EN rises one period after RST_N falls and stays high
  //            through the release
  //   BEFORE   TRIM_EN rises 0.3 periods after the last rising edge of the
  //            reset, in the period of the release and before it
  //   AFTER    TRIM_EN rises 0.2 periods after the release, before the next
  //            rising edge
  //   LOWREL   TRIM_EN low at the release, rising 0.3 periods after the first
  //            rising edge after it: the earliest edge seen after the reset
  // THROUGH, BEFORE, AFTER: no search for N_HOLD periods, then TRIM_EN low
  // for one period (seen low at one CLK edge) and a whole search. LOWREL: the
  // whole search at once.
  typedef enum {THROUGH, BEFORE, AFTER, LOWREL} release_t;
  task automatic release_case(input string name, input real t1, input real t2, input real tb,
                              input real toff, release_t how);
    bit ok;
    int wrong, first;
    tag = name;
    set_targets(t1, t2, tb, toff, 0.0, 0.0);
    TRIM_EN = 1'b0;
    @(posedge CLK);
    #(0.1 * TCLK) RST_N = 1'b0;
    #1 check_reset("1 ns after RST_N fell (asynchronous)");
    repeat (4) begin
      @(posedge CLK);
      #1 check_reset("in reset");
      if (how == THROUGH) TRIM_EN = 1'b1;
    end
    if (how == BEFORE) #(0.3 * TCLK - 1) TRIM_EN = 1'b1;
    @(negedge CLK);
    RST_N = 1'b1;
    if (how == AFTER) #(0.2 * TCLK) TRIM_EN = 1'b1;
    if (how == LOWREL) begin
      check(TRIM_EN === 1'b0, "TRIM_EN low at the release");
      search(5, 0, 0, ok);
    end else begin
      check(TRIM_EN === 1'b1 && RST_N === 1'b1, "TRIM_EN high before the first CLK edge after the release");
      wrong = 0;
      first = 0;
      for (int k = 1; k <= N_HOLD; k++) begin
        @(posedge CLK);
        #1;
        if (unknown(outs) || !at_reset()) begin
          wrong++;
          if (first == 0) first = k;
        end
      end
      check(wrong == 0 && TRIM_EN === 1'b1,
            $sformatf("TRIM_EN high since the release: %0d of %0d CLK edges with an output off its reset value (first at edge %0d)",
                      wrong, N_HOLD, first));
      // low for one period: falls 0.3 periods after an edge, seen low at the next
      // one; search() raises it 0.3 periods after that edge
      #(0.3 * TCLK - 1) TRIM_EN = 1'b0;
      search(5, 0, 0, ok);
    end
    check(ok, "a whole search after the release");
    check_result(name);
    TRIM_EN = 1'b0;
    repeat (3) @(posedge CLK);
  endtask

  initial begin
    if (E_DONE != PERIODS) $fatal(1, "the bench's schedule gives %0d periods, the header %0d", E_DONE, PERIODS);
    // reset test: RST_N falls with CLK running, TRIM_EN and the comparator
    // outputs unknown; every output known and at its reset value throughout
    TRIM_EN = 1'bx;
    tb_xin  = 1'b1;
    #10;
    mon_on  = 1'b1;
    tag     = "reset at power-up, inputs unknown";
    RST_N   = 1'b0;
    #1 check_reset("1 ns after RST_N fell (asynchronous)");
    repeat (5) begin
      @(posedge CLK);
      #1 check_reset("in reset, inputs unknown");
    end
    TRIM_EN = 1'b0;
    tb_xin  = 1'b0;
    @(negedge CLK);
    RST_N = 1'b1;
    repeat (10) begin
      @(posedge CLK);
      #1 check_reset("after release, TRIM_EN low");
    end
    //       name                                          null1  null2  bal    offset vos   I_ZB
    run_case("mid range, then again after TRIM_DONE",       40.5,  38.5,  40.5,  30.5,  0.0,  0.0,    AGAIN);
    run_case("low ends of every range",                      0.5,   0.5,   0.5,   0.5,  0.0,  0.0,    PLAIN);
    run_case("high ends of every range",                    62.5,  62.5,  62.5,  62.5,  0.0,  0.0,    PLAIN);
    run_case("below every range",                           -4.0,  -3.0,  -4.0,  -3.0,  0.0,  0.0,    PLAIN);
    run_case("above every range",                           70.0,  68.0,  70.0,  68.0,  0.0,  0.0,    PLAIN);
    run_case("R9: low end of 32..48",                       32.5,  33.5,  32.5,  32.5,  0.0,  0.0,    PLAIN);
    run_case("R9: high end of 32..48",                      47.5,  46.5,  47.5,  47.5,  0.0,  0.0,    PLAIN);
    run_case("R9: inside 32..48, between codes",            36.25, 37.5,  41.25, 44.75, 0.0,  0.0,    PLAIN);
    run_case("R9: inside 32..48, crossed",                  44.75, 43.25, 36.25, 36.25, 0.0,  0.0,    PLAIN);
    run_case("at a code (tie)",                             41.0,  40.0,  33.0,  33.0,  0.0,  0.0,    PLAIN);
    run_case("near a code",                                 17.9,  18.2,  29.9,  42.1,  0.0,  0.0,    PLAIN);
    run_case("comparator offset +2 mV: the searches part",  30.5,  31.5,  24.5,  30.5,  2.0,  0.0,    PLAIN);
    run_case("comparator offset -2 mV: the searches part",  33.5,  32.5,  45.5,  29.5, -2.0,  0.0,    PLAIN);
    run_case("comparator offset +1 mV, near a code",        28.5,  27.5,  38.05, 31.5,  1.0,  0.0,    PLAIN);
    run_case("comparator offset -1 mV, near a code",        35.5,  36.5,  20.95, 27.5, -1.0,  0.0,    PLAIN);
    run_case("B moves the null (I_ZB 1 uA)",                31.5,  31.5,  54.5,  30.5,  0.0,  1.0e-6, PLAIN);
    run_case("B moves the null the other way, offset",      31.5,  31.5,  10.5,  30.5,  1.5,  1.0e-6, PLAIN);
    run_case("TRIM_EN again in the test null",              24.5,  26.5,  40.5,  40.5,  0.0,  0.0,    REPTNULL);
    run_case("TRIM_EN again in the balance",                20.5,  21.5,  26.5,  26.5,  1.0,  0.0,    REPBAL);
    run_case("TRIM_EN again in the normal null",            38.5,  37.5,  44.5,  22.5,  0.0,  0.0,    REPNNULL);
    run_case("TRIM_EN again in the offset phase",           20.5,  22.5,  12.5,  26.5,  0.0,  0.0,    REPOFF);
    run_case("TRIM_EN held high, again after TRIM_DONE",    38.5,  39.5,  50.5,  22.5, -1.0,  0.0,    HELD);
    run_case("reset in the test null, then a search",       29.5,  28.5,  35.5,  35.5,  0.0,  0.0,    RSTTNULL);
    run_case("reset in the balance, then a search",         33.5,  34.5,  27.5,  20.5,  0.0,  0.0,    RSTBAL);
    run_case("reset in the offset phase, then a search",    52.5,  51.5,  42.5,  11.5,  0.0,  0.0,    RSTOFF);
    release_case("TRIM_EN high through the reset release, then low and high", 27.5, 28.5, 34.5, 34.5, THROUGH);
    release_case("TRIM_EN rising in the release's period, before it",         45.5, 44.5, 19.5, 19.5, BEFORE);
    release_case("TRIM_EN rising in the release's period, after it",          12.5, 13.5, 50.5, 50.5, AFTER);
    release_case("TRIM_EN low at the release, rising a period after it",      33.5, 32.5, 28.5, 28.5, LOWREL);
    tag = "rounding";
    check(odd_sums > 0, "no case gave the two balance searches an odd sum: the mean's rounding untried");
    $display("balance searches with an odd sum: %0d", odd_sums);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknown = %0d", reset_unknown);
    $display("logic bench: end");
    $finish;
  end

endmodule
