// errand-bridge: real-number model of the analog top (blocks/rectifier.spice),
// the part that the trim logic (rtl/trim_sar.sv) talks to.
//
// Equations, in signal order (doc/blocks.md gives each level and current):
//
//   balance test     M = (VCM + VREF) / 2, the divider's midpoint (BAL = 1 only)
//                    V_far = TP ? VREF : TN ? VCM : M          Rt's far end
//   input conveyor   V(Y) = SHORT ? (BAL ? M : VCM) : vin
//                    V_R  = BAL ? M : VCM                      R1's return
//                    I_X  = (V(Y) - V_R) / R1 + BAL (V(Y) + VOS_X - V_far) / RT
//                                                              current out of X
//   balance knob     e    = (BCODE - 32) B_STEP,  e_n = (BCODE - 32) B_STEP_NEG   offset binary
//                           (B_STEP is G+'s step a code, B_STEP_NEG G-'s fall a code;
//                           the input conveyor's sixth cut scales Z- alone: B_STEP_NEG 0)
//   its Z outputs    I    = g(I_X) I_X + D_OS + e I_ZB - (NCODE - 32) I_NLSB
//                           - (SHORT ? 0 : I_NHALF)
//                    g    = G_POS(|I_X|) (1 + G_DIFF/2) (1 + e) for I_X > 0 (Z-'s sink),
//                           G_NEG(|I_X|) (1 - G_DIFF/2) (1 - e_n) for I_X < 0 (Z+'s sink):
//                           the half-wave gains, linear in |I_X| between the small
//                           (I_LO) and full-scale (I_HI) points, held outside them;
//                           G_DIFF a difference G+ - G- beyond the measured gains
//                           (a mismatch draw: 0 for the typical part); D_OS the
//                           input-side offset current (measured with SHORT high,
//                           so it holds VOS_X / R1); VOS_X the follower's offset
//                           (X = Y + VOS_X), seen here only through Rt; I_ZB the
//                           offset current's change per unit e (the Z outputs'
//                           rest currents scaled apart by B); the null DAC offset
//                           binary (32 = no current), each step up lowers I; its
//                           centring unit I_NHALF (half a step) engages once SHORT
//                           falls, so the null's residue straddles zero
//   crossover        I_b follows I with the lag tau_x = r_d C_CD, where
//                    r_d = 2 n V_T / I_T is the bridge's resistance at C and D
//                    (2 n V_T / IB at rest): the bridge's rounding near zero
//   bridge law       I_T  = sqrt(I_b^2 + IB^2),  IB -> IB_NULL while NULLPH = 1
//   output conveyor  I_Z  = KZ (I_T + IS_X)                    Z copy of the X stage
//   VREC node        I_REC = I_Z - IS_REC + I_OFS - CODE I_LSB - (SHORT ? 0 : I_HALF)
//                    (IS_REC cancels IS_X; I_OFS and the DAC centre the trim; the
//                    half-LSB unit engages once SHORT falls)
//   itov             V_th = VREF + R2 I_REC (Thevenin: source resistance R2)
//                    BYP = 1 (Rf bypassed): VOUT = VREC, pole tau = R2 (CF + C_LOAD)
//                    else HOLD = 1 (Rf open): VOUT held, VREC = V_th
//                    else VOUT - VREF = V_th - VREF through the pole
//                    tau = (R2 + RF)(CF + C_LOAD);  VREC = V_th - R2 (V_th - VOUT) / (R2 + RF)
//   comparators      REFSEL = CREF ? VREC : VREF
//                    CP = SWAP ? REFSEL : VOUT,  CN = SWAP ? VOUT : REFSEL
//                    CMPOUT  <= CP > CN + VOS_CMP   at each rising CMPCLK (the offset
//                               is the comparator's: SWAP turns it against the signal)
//                    NCMPOUT <= V(C) > V(D), i.e. I_b > 0  at each rising NCMPCLK
//
// Parameters: the defaults are the model bench's figures at tt (schematic, with
// the drawn bridge and ccii_out's C-only extraction; the input conveyor's fifth cut,
// `signoff sim signoff/rectifier.toml model --corner tt`); the model bench
// (scripts/model_bench.py) measures them at each corner and passes them as
// plusargs, +NAME=value, NAME as below. B_STEP, RT, VOS_X, I_ZB and G_DIFF
// are the balance trim's: B_STEP and RT the design's values until a block run
// measures them, VOS_X and I_ZB zero, G_DIFF zero (the typical part).
`timescale 1ns / 1ps

module rectifier_model (
    input  real        vin,      // V at the VIN pin (VCM = 0.6 V)
    input  logic       short_i,  // SHORT: 1 = input conveyor's Y on VCM (search), 0 = on VIN
    input  logic       nullph,   // null phase (bridge at IB/16)
    input  logic [5:0] code,     // output trim DAC
    input  logic [5:0] ncode,    // null DAC, offset binary
    input  logic       cmpclk,   // comparator strobes (rising edge decides)
    input  logic       ncmpclk,
    output logic       cmpout,   // CP > CN + offset, held until next strobe
    output logic       ncmpout,  // CS > DS (null comparator)
    output real        vrec, vout, vref,
    input  logic       bal,      // balance phase: Y and R1's return on M, Rt on X
    input  logic       tn,       // with bal: Rt's far end on VCM (state N)
    input  logic       tp,       // with bal: Rt's far end on VREF (state P)
    input  logic [5:0] bcode,    // balance knob, offset binary (32: e = 0)
    input  logic       byp,      // Rf bypassed
    input  logic       hold,     // Rf opened
    input  logic       cref,     // comparator reference on VREC
    input  logic       swap);    // comparator inputs exchanged

  // ---- parameters (SI units), typical defaults
  real VCM     = 0.60;      // input common level
  real VREF_V  = 0.30;      // output reference
  real R1      = 10.0054e3;  // ccii_in: R1 as seen from VIN (model_in)
  real G_POS_LO = 1.00044;   // half-wave gains at I_LO and I_HI (model_in)
  real G_NEG_LO = 1.0003;
  real G_POS_HI = 1.00084;
  real G_NEG_HI = 1.00217;
  real I_LO    = 1.99879e-6;    // |I_X| at 20 mV and 200 mV (model_in)
  real I_HI    = 19.9892e-6;
  real D_OS    = -6.59921e-9;   // input-side offset current (model_in)
  real I_NLSB  = 14.1066e-9;    // null DAC step (model_in)
  real I_NHALF = 6.97629e-9;       // null DAC's centring unit (model_in)
  real C_CD    = 29.6559e-15;  // Z output capacitance at C or D (model_in)
  real N_D     = 1.4;       // bridge diodes' slope factor (typical; only the crossover lag)
  real TEMP_C  = 27.0;      // corner temperature (V_T)
  real IB      = 143.094e-9;  // bridge rest current (model_core)
  real IB_NULL = 9.19503e-9;    // the same in the null phase (model_core)
  real KZ      = 1.00064;    // Z copy gain (model_core)
  real IS_X    = 5.00657e-6;  // standing sink on T (model_core)
  real IS_REC  = 4.99974e-6;  // its match on VREC (model_core)
  real I_OFS   = 0.500406e-6; // standing source into VREC (model_core)
  real I_LSB   = 21.5043e-9;  // output DAC step (model_out)
  real I_HALF  = 11.1973e-9;  // centring unit (model_out)
  real R2      = 50.8274e3;   // (model_out)
  real RF      = 1000.05e3;   // (model_out)
  real CF      = 11.0607e-12; // (model_out)
  real C_LOAD  = 2.0e-12;   // VOUT's load at the top (benches/fixture.sp)
  real VOS_CMP = 0.0;       // comparator offset (the cmp bench's figure; 0 nominal)
  real RT      = 75.0e3;    // balance test resistor (the architecture's value)
  real B_STEP  = 0.002;     // balance knob: G+'s step a code (the architecture's 0.2 %; the model bench measures it)
  real B_STEP_NEG = 0.002;  // balance knob: G-'s fall a code (the architecture's 0.2 %; the sixth cut's is 0)
  real G_DIFF  = 0.0;       // half-wave gain difference beyond G_POS, G_NEG (a draw)
  real VOS_X   = 0.0;       // input conveyor's follower offset (through Rt only)
  real I_ZB    = 0.0;       // offset current per unit e
  real DT      = 10.0e-9;   // model time step, s

  initial begin
    void'($value$plusargs("VCM=%f", VCM));
    void'($value$plusargs("VREF=%f", VREF_V));
    void'($value$plusargs("R1=%f", R1));
    void'($value$plusargs("G_POS_LO=%f", G_POS_LO));
    void'($value$plusargs("G_NEG_LO=%f", G_NEG_LO));
    void'($value$plusargs("G_POS_HI=%f", G_POS_HI));
    void'($value$plusargs("G_NEG_HI=%f", G_NEG_HI));
    void'($value$plusargs("I_LO=%f", I_LO));
    void'($value$plusargs("I_HI=%f", I_HI));
    void'($value$plusargs("D_OS=%f", D_OS));
    void'($value$plusargs("I_NLSB=%f", I_NLSB));
    void'($value$plusargs("I_NHALF=%f", I_NHALF));
    void'($value$plusargs("C_CD=%f", C_CD));
    void'($value$plusargs("N_D=%f", N_D));
    void'($value$plusargs("TEMP_C=%f", TEMP_C));
    void'($value$plusargs("IB=%f", IB));
    void'($value$plusargs("IB_NULL=%f", IB_NULL));
    void'($value$plusargs("KZ=%f", KZ));
    void'($value$plusargs("IS_X=%f", IS_X));
    void'($value$plusargs("IS_REC=%f", IS_REC));
    void'($value$plusargs("I_OFS=%f", I_OFS));
    void'($value$plusargs("I_LSB=%f", I_LSB));
    void'($value$plusargs("I_HALF=%f", I_HALF));
    void'($value$plusargs("R2=%f", R2));
    void'($value$plusargs("RF=%f", RF));
    void'($value$plusargs("CF=%f", CF));
    void'($value$plusargs("C_LOAD=%f", C_LOAD));
    void'($value$plusargs("VOS_CMP=%f", VOS_CMP));
    void'($value$plusargs("RT=%f", RT));
    void'($value$plusargs("B_STEP=%f", B_STEP));
    void'($value$plusargs("B_STEP_NEG=%f", B_STEP_NEG));
    void'($value$plusargs("G_DIFF=%f", G_DIFF));
    void'($value$plusargs("VOS_X=%f", VOS_X));
    void'($value$plusargs("I_ZB=%f", I_ZB));
    void'($value$plusargs("DT=%f", DT));
  end

  // half-wave gain at |I_X| = a: linear between the two measured points
  function automatic real gain(input real g_lo, input real g_hi, input real a);
    if (a <= I_LO) return g_lo;
    if (a >= I_HI) return g_hi;
    return g_lo + (g_hi - g_lo) * (a - I_LO) / (I_HI - I_LO);
  endfunction

  real vm, vret, vfar, e, e_n, vy, ix, i_z_in, i_b, ib_now, i_t, i_rec, v_th, vc, tau, tau_x, v_t;
  real refsel, cp, cn;

  initial begin
    i_b     = 0.0;
    vc      = 0.0;
    cmpout  = 1'b0;
    ncmpout = 1'b0;
    vref    = 0.30;
    vrec    = 0.30;
    vout    = 0.30;
    cp      = 0.30;
    cn      = 0.30;
  end

  // one time step: the conveyors and bridge are static but for the crossover
  // lag; the output filter is integrated exactly over DT
  always begin
    #(DT * 1.0e9);
    vref   = VREF_V;
    v_t    = 8.617333e-5 * (TEMP_C + 273.15);
    vm     = 0.5 * (VCM + VREF_V);
    vfar   = tp ? VREF_V : (tn ? VCM : vm);
    vy     = short_i ? (bal ? vm : VCM) : vin;
    vret   = bal ? vm : VCM;
    ix     = (vy - vret) / R1 + (bal ? (vy + VOS_X - vfar) / RT : 0.0);
    e      = ($itor(bcode) - 32.0) * B_STEP;
    e_n    = ($itor(bcode) - 32.0) * B_STEP_NEG;
    i_z_in = ((ix >= 0.0) ? gain(G_POS_LO, G_POS_HI, ix) * (1.0 + 0.5 * G_DIFF) * (1.0 + e)
                          : gain(G_NEG_LO, G_NEG_HI, -ix) * (1.0 - 0.5 * G_DIFF) * (1.0 - e_n)) * ix
             + D_OS + e * I_ZB - ($itor(ncode) - 32.0) * I_NLSB - (short_i ? 0.0 : I_NHALF);
    ib_now = nullph ? IB_NULL : IB;
    i_t    = $sqrt(i_b * i_b + ib_now * ib_now);
    tau_x  = 2.0 * N_D * v_t / i_t * C_CD;
    i_b    = i_b + (i_z_in - i_b) * (1.0 - $exp(-DT / tau_x));
    i_t    = $sqrt(i_b * i_b + ib_now * ib_now);
    i_rec  = KZ * (i_t + IS_X) - IS_REC + I_OFS - $itor(code) * I_LSB
             - (short_i ? 0.0 : I_HALF);
    v_th   = VREF_V + R2 * i_rec;
    if (byp) begin
      tau  = R2 * (CF + C_LOAD);
      vc   = vc + (v_th - VREF_V - vc) * (1.0 - $exp(-DT / tau));
      vout = VREF_V + vc;
      vrec = vout;
    end else if (hold) begin
      vout = VREF_V + vc;
      vrec = v_th;
    end else begin
      tau  = (R2 + RF) * (CF + C_LOAD);
      vc   = vc + (v_th - VREF_V - vc) * (1.0 - $exp(-DT / tau));
      vout = VREF_V + vc;
      vrec = v_th - R2 * (v_th - vout) / (R2 + RF);
    end
    refsel = cref ? vrec : vref;
    cp     = swap ? refsel : vout;
    cn     = swap ? vout : refsel;
  end

  always @(posedge cmpclk)  cmpout  <= (cp > cn + VOS_CMP);
  always @(posedge ncmpclk) ncmpout <= (i_b > 0.0);

endmodule
