// errand-bridge: self-checking bench of the trim search (rtl/trim_sar.sv)
// around the real-number model of the analog top (model/rectifier_model.sv).
//
// What it checks, each as a counted check (a miss prints a line "MISS ..."):
//   reset    RST_N low (asynchronous: checked 1 ns after it falls, before any
//            CLK edge) and held with CLK running, TRIM_EN and both comparator
//            outputs unknown: every output known and at its reset value
//            (CODE = C0, NCODE = NC0, SHORT, NULLPH, CMPCLK, NCMPCLK and
//            TRIM_DONE low); the same after release, and after a reset in the
//            middle of a search. An unknown output counts in reset_unknown,
//            also at every CLK edge from the first reset to the end.
//   schedule every output at every CLK rising edge of a search against the
//            header's schedule, counted in edges after the TRIM_EN edge:
//            SHORT and NULLPH rise at edge 3 with NCODE cleared; NCODE held at
//            0 for N_NULL0 periods; bits 5 to 0 each set, held N_NULL periods,
//            NCMPCLK high one period, the bit kept iff NCMPOUT = 1 at the edge
//            that lowers NCMPCLK (clear-then-trial: only decided bits and the
//            bit under trial are ever set); at edge 89 NULLPH falls and CODE is
//            cleared; the same on CODE with N_SET and CMPCLK/CMPOUT; TRIM_DONE
//            rises and SHORT falls at edge 879; CODE held through the null
//            phase at its value before the search.
//   periods  879 CLK periods from the TRIM_EN edge to TRIM_DONE.
//   targets  the model's offsets put the comparators' flip at a target T in
//            codes (tb/model_targets.svh); the search lands on a neighbour of
//            T (floor or ceil, clipped to 0..63; T-1 or T at a whole T). Both
//            ends of each range, beyond each end, 32..48 (review R9), between
//            two codes, near and at a code.
//   flip     after the search the bench drives the model itself (the DUT
//            idle) and strobes it at the found code r and at r + 1: the
//            comparator says 1 at r (unless r = 0) and 0 at r + 1 (unless
//            r = 63), waived at a code within 0.1 of T (a tie).
//   TRIM_EN  raised again during the null phase and during the offset phase
//            (ignored: the schedule holds), held high through a search,
//            raised again after TRIM_DONE (a new search, same result) and
//            after a reset (a whole search).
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
  localparam int unsigned N_SET   = 112;
  localparam int unsigned N_NULL0 = 32;
  localparam int unsigned N_NULL  = 8;
  localparam logic [5:0]  C0      = 6'd30;
  localparam logic [5:0]  NC0     = 6'd32;
  localparam real         TCLK    = 1000.0;  // ns: CLK at 1 MHz

  // the schedule, in CLK rising edges after the TRIM_EN edge (the header's)
  localparam int E_START = 3;                       // two-flop synchroniser + edge detection
  localparam int E_NSET0 = E_START + N_NULL0;       // 35: NCODE bit 5 set
  localparam int NSTEP   = N_NULL + 1;              // a null trial: wait + strobe
  localparam int E_OFF   = E_NSET0 + 6 * NSTEP;     // 89: null decided, CODE cleared
  localparam int E_OSET0 = E_OFF + N_SET;           // 201: CODE bit 5 set
  localparam int OSTEP   = N_SET + 1;               // an offset trial: wait + strobe
  localparam int E_DONE  = E_OSET0 + 6 * OSTEP;     // 879: TRIM_DONE
  localparam int PERIODS = 879;                     // the specified figure
  localparam int N_HOLD  = 1000;                    // periods watched after a release: > a search

  // ---- the design, the model, and the bench's own drive of the model -------
  logic       CLK = 1'b0, RST_N = 1'b1, TRIM_EN = 1'b0;
  logic       SHORT, NULLPH, CMPCLK, NCMPCLK, TRIM_DONE;
  logic [5:0] CODE, NCODE;
  logic       cmpout_m, ncmpout_m;
  real        vin = 0.6, vrec, vout, vref;

  logic       tb_own = 1'b0;       // 1: the bench drives the model (DUT idle)
  logic       tb_short = 1'b1, tb_nullph = 1'b0, tb_cmpclk = 1'b0, tb_ncmpclk = 1'b0;
  logic [5:0] tb_code = '0, tb_ncode = '0;
  logic       tb_xin = 1'b0;       // 1: the DUT sees unknown comparator outputs

  wire        m_short   = tb_own ? tb_short   : SHORT;
  wire        m_nullph  = tb_own ? tb_nullph  : NULLPH;
  wire        m_cmpclk  = tb_own ? tb_cmpclk  : CMPCLK;
  wire        m_ncmpclk = tb_own ? tb_ncmpclk : NCMPCLK;
  wire  [5:0] m_code    = tb_own ? tb_code    : CODE;
  wire  [5:0] m_ncode   = tb_own ? tb_ncode   : NCODE;
  wire        CMPOUT    = tb_xin ? 1'bx : cmpout_m;
  wire        NCMPOUT   = tb_xin ? 1'bx : ncmpout_m;

  trim_sar #(.N_SET(N_SET), .N_NULL0(N_NULL0), .N_NULL(N_NULL), .C0(C0), .NC0(NC0)) dut (
      .CLK, .RST_N, .TRIM_EN, .CMPOUT, .NCMPOUT,
      .SHORT, .NULLPH, .CMPCLK, .NCMPCLK, .TRIM_DONE, .CODE, .NCODE);

  rectifier_model u_m (
      .vin, .short_i(m_short), .nullph(m_nullph), .code(m_code), .ncode(m_ncode),
      .cmpclk(m_cmpclk), .ncmpclk(m_ncmpclk), .cmpout(cmpout_m), .ncmpout(ncmpout_m),
      .vrec, .vout, .vref);

  always #(TCLK / 2.0) CLK = ~CLK;

  // ---- counts ---------------------------------------------------------------
  int failures = 0, reset_unknown = 0, checks = 0;
  string tag = "start";

  // any X or Z in v (Icarus 13's $isunknown misreads concatenations of automatic
  // variables, so the bench uses the reduction XOR, which is X for any X or Z bit)
  function automatic bit unknown(input logic [19:0] v);
    return (^v) === 1'bx;
  endfunction

  function automatic void check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("MISS %s: %s (t %.3f us)", tag, what, $realtime / 1000.0);
    end
  endfunction

  wire [19:0] outs = {SHORT, NULLPH, CMPCLK, NCMPCLK, TRIM_DONE, CODE, NCODE, 1'b0};

  // any X or Z on an output, at every CLK edge from the first reset to the end
  bit mon_on = 1'b0;
  int unknown_shown = 0;
  always @(CLK) begin
    if (mon_on) begin
      #1;
      if (unknown(outs)) begin
        reset_unknown++;
        if (unknown_shown < 5) begin
          unknown_shown++;
          $display("MISS %s: unknown output %b (SHORT NULLPH CMPCLK NCMPCLK TRIM_DONE CODE NCODE) (t %.3f us)",
                   tag, outs[19:1], $realtime / 1000.0);
        end
      end
    end
  end

  // outputs at their reset values; unknowns count in reset_unknown, wrong values in failures
  task automatic check_reset(input string when);
    checks++;
    if (unknown(outs)) begin
      reset_unknown++;
      $display("MISS %s: unknown output %s: %b (t %.3f us)", tag, when, outs[19:1], $realtime / 1000.0);
    end else begin
      check(CODE == C0 && NCODE == NC0 && !SHORT && !NULLPH && !CMPCLK && !NCMPCLK && !TRIM_DONE,
            $sformatf("not at reset values %s: CODE %0d NCODE %0d SHORT %b NULLPH %b CMPCLK %b NCMPCLK %b TRIM_DONE %b",
                      when, CODE, NCODE, SHORT, NULLPH, CMPCLK, NCMPCLK, TRIM_DONE));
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

  // ---- the model's offsets from targets in codes ------------------------------
  `include "model_targets.svh"

  // ---- one search -----------------------------------------------------------
  // TRIM_EN rises 0.3 periods after a CLK edge; edge k is the k-th CLK rising
  // edge after it. en_fall: edge after which TRIM_EN falls (0: held high).
  // rep_at: edge after which TRIM_EN falls and rep_at + 3 after which it rises
  // again (a second edge during the search; 0: none). rst_at: edge after which
  // RST_N falls (0: none): the search ends there.
  int periods_seen;

  task automatic search(input int en_fall, input int rep_at, input int rst_at,
                        output bit completed);
    logic [5:0] nexp, cexp, code_before, ncode_before;
    logic       done_before, nc, c;
    bit         bad[7];
    int         i;
    completed    = 1'b0;
    periods_seen = -1;
    for (i = 0; i < 7; i++) bad[i] = 1'b0;
    code_before  = CODE;
    ncode_before = NCODE;
    done_before  = TRIM_DONE;
    nexp         = NCODE;
    cexp         = CODE;
    check(!unknown({code_before, ncode_before, done_before}), "outputs known before the search");

    @(posedge CLK);
    #(0.3 * TCLK) TRIM_EN = 1'b1;
    for (int k = 1; k <= E_DONE + 4; k++) begin
      @(posedge CLK);
      nc = NCMPOUT;  // as the DUT samples them at this edge
      c  = CMPOUT;
      #1;
      // expected codes after edge k
      if (k == E_START) nexp = 6'd0;
      if (k >= E_NSET0 && k <= E_OFF && (k - E_NSET0) % NSTEP == 0) begin
        i = (k - E_NSET0) / NSTEP;  // trials decided so far
        if (i > 0) begin
          check(!unknown(nc), $sformatf("NCMPOUT known at the decision on NCODE bit %0d", 6 - i));
          if (nc !== 1'b1) nexp[6-i] = 1'b0;
        end
        if (i < 6) nexp[5-i] = 1'b1;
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
        logic       e_short, e_null, e_ncl, e_cl, e_done;
        logic [5:0] e_ncode, e_code;
        e_short = (k >= E_START && k < E_DONE);
        e_null  = (k >= E_START && k < E_OFF);
        e_ncl   = (k >= E_NSET0 && k < E_OFF && (k - E_NSET0) % NSTEP == N_NULL);
        e_cl    = (k >= E_OSET0 && k < E_DONE && (k - E_OSET0) % OSTEP == N_SET);
        e_done  = (k < E_START) ? done_before : (k >= E_DONE);
        e_ncode = (k < E_START) ? ncode_before : nexp;
        e_code  = (k < E_OFF) ? code_before : cexp;
        if (!bad[0] && SHORT !== e_short) begin
          bad[0] = 1; check(0, $sformatf("SHORT %b at edge %0d, schedule %b", SHORT, k, e_short));
        end
        if (!bad[1] && NULLPH !== e_null) begin
          bad[1] = 1; check(0, $sformatf("NULLPH %b at edge %0d, schedule %b", NULLPH, k, e_null));
        end
        if (!bad[2] && NCMPCLK !== e_ncl) begin
          bad[2] = 1; check(0, $sformatf("NCMPCLK %b at edge %0d, schedule %b", NCMPCLK, k, e_ncl));
        end
        if (!bad[3] && CMPCLK !== e_cl) begin
          bad[3] = 1; check(0, $sformatf("CMPCLK %b at edge %0d, schedule %b", CMPCLK, k, e_cl));
        end
        if (!bad[4] && TRIM_DONE !== e_done) begin
          bad[4] = 1; check(0, $sformatf("TRIM_DONE %b at edge %0d, schedule %b", TRIM_DONE, k, e_done));
        end
        if (!bad[5] && NCODE !== e_ncode) begin
          bad[5] = 1; check(0, $sformatf("NCODE %0d at edge %0d, schedule and decisions give %0d", NCODE, k, e_ncode));
        end
        if (!bad[6] && CODE !== e_code) begin
          bad[6] = 1; check(0, $sformatf("CODE %0d at edge %0d, schedule and decisions give %0d", CODE, k, e_code));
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
    for (i = 0; i < 7; i++) checks++;  // the seven outputs' schedule checks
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
  task automatic strobe_null(input logic [5:0] n, output logic q);
    tb_own = 1'b1; tb_short = 1'b1; tb_nullph = 1'b1; tb_ncode = n; tb_code = CODE;
    tb_ncmpclk = 1'b0; tb_cmpclk = 1'b0;
    #(20.0 * TCLK) tb_ncmpclk = 1'b1;   // 20 us: > 80 crossover lags at IB_NULL
    #(TCLK) q = ncmpout_m;
    tb_ncmpclk = 1'b0;
  endtask

  task automatic strobe_offset(input logic [5:0] n, input logic [5:0] cd, output logic q);
    tb_own = 1'b1; tb_short = 1'b1; tb_nullph = 1'b0; tb_ncode = n; tb_code = cd;
    tb_ncmpclk = 1'b0; tb_cmpclk = 1'b0;
    #(3.0 * N_SET * TCLK) tb_cmpclk = 1'b1;  // three times the design's wait: settled
    #(TCLK) q = cmpout_m;
    tb_cmpclk = 1'b0;
  endtask

  task automatic check_flip(input logic [5:0] nr, input logic [5:0] cr, input real tn, input real tc);
    logic q;
    if (nr < 63 && !((nr + 1.0 - tn) < 0.1 && (nr + 1.0 - tn) > -0.1)) begin
      strobe_null(nr + 6'd1, q);
      check(q === 1'b0, $sformatf("null flip: NCMPOUT %b at NCODE %0d (one above the result), wants 0", q, nr + 1));
    end
    if (nr > 0 && !((nr - tn) < 0.1 && (nr - tn) > -0.1)) begin
      strobe_null(nr, q);
      check(q === 1'b1, $sformatf("null flip: NCMPOUT %b at NCODE %0d (the result), wants 1", q, nr));
    end
    if (cr < 63 && !((cr + 1.0 - tc) < 0.1 && (cr + 1.0 - tc) > -0.1)) begin
      strobe_offset(nr, cr + 6'd1, q);
      check(q === 1'b0, $sformatf("offset flip: CMPOUT %b at CODE %0d (one above the result), wants 0", q, cr + 1));
    end
    if (cr > 0 && !((cr - tc) < 0.1 && (cr - tc) > -0.1)) begin
      strobe_offset(nr, cr, q);
      check(q === 1'b1, $sformatf("offset flip: CMPOUT %b at CODE %0d (the result), wants 1", q, cr));
    end
    tb_own = 1'b0;
  endtask

  // ---- the cases --------------------------------------------------------------
  // name, null target, offset target (codes), and what TRIM_EN and RST_N do:
  //   plain: TRIM_EN pulse of 5 periods; again: then a second search after TRIM_DONE;
  //   repnull / repoff: TRIM_EN raised again at edge 50 (null phase) / 400 (offset
  //   phase); held: TRIM_EN high through the search; rstnull / rstoff: reset at
  //   edge 60 / 300, then a whole search after it.
  // the codes a search left: printed, each landing against its target, and the
  // comparators' flip at them
  task automatic check_result(input string name, input real tn, input real tc);
    logic [5:0] nr, cr;
    nr = NCODE;
    cr = CODE;
    $display("case %s: null target %.2f, NCODE %0d; offset target %.2f, CODE %0d; %0d periods",
             name, tn, nr, tc, cr, periods_seen);
    check_landing("NCODE", nr, tn);
    check_landing("CODE", cr, tc);
    check_flip(nr, cr, tn, tc);
  endtask

  typedef enum {PLAIN, AGAIN, REPNULL, REPOFF, HELD, RSTNULL, RSTOFF} how_t;
  task automatic run_case(input string name, input real tn, input real tc, input how_t how);
    bit ok;
    logic [5:0] nr, cr;
    tag = name;
    set_targets(tn, tc);
    case (how)
      REPNULL: search(0, 50, 0, ok);
      REPOFF:  search(0, 400, 0, ok);
      HELD:    search(0, 0, 0, ok);
      RSTNULL: begin search(5, 0, 60, ok); check(!ok, "search ended by reset"); search(5, 0, 0, ok); end
      RSTOFF:  begin search(5, 0, 300, ok); check(!ok, "search ended by reset"); search(5, 0, 0, ok); end
      default: search(5, 0, 0, ok);
    endcase
    if (how == REPNULL || how == REPOFF) TRIM_EN = 1'b0;
    nr = NCODE;
    cr = CODE;
    check_result(name, tn, tc);
    if (how == AGAIN || how == HELD) begin
      @(posedge CLK);
      #1 TRIM_EN = 1'b0;
      repeat (4) @(posedge CLK);
      tag = {name, " (second search)"};
      search(5, 0, 0, ok);
      $display("case %s: NCODE %0d, CODE %0d; %0d periods", tag, NCODE, CODE, periods_seen);
      check(NCODE === nr && CODE === cr,
            $sformatf("second search: NCODE %0d CODE %0d, first %0d %0d", NCODE, CODE, nr, cr));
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
  task automatic release_case(input string name, input real tn, input real tc, input release_t how);
    bit ok;
    int wrong, first;
    tag = name;
    set_targets(tn, tc);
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
        if (unknown(outs) || !(CODE == C0 && NCODE == NC0 && !SHORT && !NULLPH && !CMPCLK && !NCMPCLK && !TRIM_DONE)) begin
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
    check_result(name, tn, tc);
    TRIM_EN = 1'b0;
    repeat (3) @(posedge CLK);
  endtask

  initial begin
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
    run_case("mid range, then again after TRIM_DONE", 40.5, 30.5, AGAIN);
    run_case("low ends of both ranges", 0.5, 0.5, PLAIN);
    run_case("high ends of both ranges", 62.5, 62.5, PLAIN);
    run_case("below both ranges", -4.0, -3.0, PLAIN);
    run_case("above both ranges", 70.0, 68.0, PLAIN);
    run_case("R9: low end of 32..48", 32.5, 32.5, PLAIN);
    run_case("R9: high end of 32..48", 47.5, 47.5, PLAIN);
    run_case("R9: inside 32..48, between codes", 36.25, 44.75, PLAIN);
    run_case("R9: inside 32..48, crossed", 44.75, 36.25, PLAIN);
    run_case("at a code (tie)", 41.0, 33.0, PLAIN);
    run_case("near a code", 17.9, 42.1, PLAIN);
    run_case("TRIM_EN again in the null phase", 24.5, 40.5, REPNULL);
    run_case("TRIM_EN again in the offset phase", 20.5, 26.5, REPOFF);
    run_case("TRIM_EN held high, again after TRIM_DONE", 38.5, 22.5, HELD);
    run_case("reset in the null phase, then a search", 29.5, 35.5, RSTNULL);
    run_case("reset in the offset phase, then a search", 52.5, 11.5, RSTOFF);
    release_case("TRIM_EN high through the reset release, then low and high", 27.5, 34.5, THROUGH);
    release_case("TRIM_EN rising in the release's period, before it", 45.5, 19.5, BEFORE);
    release_case("TRIM_EN rising in the release's period, after it", 12.5, 50.5, AFTER);
    release_case("TRIM_EN low at the release, rising a period after it", 33.5, 28.5, LOWREL);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknown = %0d", reset_unknown);
    $display("logic bench: end");
    $finish;
  end

endmodule
