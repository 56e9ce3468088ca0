// errand-bridge: the model's offsets and gain difference set from targets in
// codes, and the exact targets of each search, for tb/tb_trim_sar.sv
// (included inside the bench module; u_m is the model). The only place where
// the bench reads or writes the model's parameters (model/rectifier_model.sv:
// D_OS, VOS_X, G_DIFF, I_ZB, VOS_CMP, I_OFS and the measured ones, the names
// of its plusargs). The equations are written here again from the model's
// header, not called from it; the bench's flip check finds out on its own
// whether the comparators flip where these say.
//
// With SHORT = 1 (every search), code b of the balance knob (e = (b - 32)
// B_STEP on G+, e_n = (b - 32) B_STEP_NEG on G-) and null code n, the Z outputs carry
//     I(I_X, b, n) = g(I_X) I_X + D_OS + e I_ZB - (n - 32) I_NLSB
// and I_X = (M + VOS_X - V_far) / RT with BAL = 1 (M the midpoint, V_far = M,
// VCM or VREF in the zero state, state N or state P), I_X = 0 with BAL = 0.
//
// Test null (zero state, b = 32; NCMPOUT = 1 while I > 0):
//     T_null1 = 32 + I(I_X0, 32, 32) / I_NLSB,  I_X0 = VOS_X / RT
// Balance (the test null's code n1; Cf holds V_N while VREC reads V_P):
//     V_N - V_P = R2 KZ (I_T(N) - I_T(P)),  I_T = sqrt(I^2 + IB^2)
//     unswapped, the bit is kept while V_N - V_P > VOS_CMP; swapped, while
//     V_N - V_P >= -VOS_CMP; so the flip T_bal(s) solves
//     R2 KZ (I_T(N) - I_T(P)) = s VOS_CMP  (s = +1, -1; s = 0: no offset)
//     It falls with b (B up raises G+ and lowers G-).
// Normal null (BAL = 0, the mean code b):
//     T_null2 = 32 + I(0, b, 32) / I_NLSB
// Offset (normal null's code n2; CMPOUT = 1 while R2 I_REC > VOS_CMP):
//     T_off = (KZ (I_T + IS_X) - IS_REC + I_OFS - VOS_CMP / R2) / I_LSB,
//     I_T = sqrt(I(0, b, n2)^2 + IB^2)

// the model's half-wave gain at |I_X| = a
function automatic real m_gain(input real g_lo, input real g_hi, input real a);
  if (a <= u_m.I_LO) return g_lo;
  if (a >= u_m.I_HI) return g_hi;
  return g_lo + (g_hi - g_lo) * (a - u_m.I_LO) / (u_m.I_HI - u_m.I_LO);
endfunction

function automatic real m_e(input real b);
  return (b - 32.0) * u_m.B_STEP;
endfunction

function automatic real m_en(input real b);
  return (b - 32.0) * u_m.B_STEP_NEG;
endfunction

// I at the Z outputs, SHORT = 1
function automatic real m_i(input real ix, input real b, input real n);
  real e, g;
  e = m_e(b);
  if (ix >= 0.0) g = m_gain(u_m.G_POS_LO, u_m.G_POS_HI, ix) * (1.0 + 0.5 * u_m.G_DIFF) * (1.0 + e);
  else           g = m_gain(u_m.G_NEG_LO, u_m.G_NEG_HI, -ix) * (1.0 - 0.5 * u_m.G_DIFF) * (1.0 - m_en(b));
  return g * ix + u_m.D_OS + e * u_m.I_ZB - (n - 32.0) * u_m.I_NLSB;
endfunction

// I_X in the balance test: st 0 zero state, 1 state N, 2 state P
function automatic real m_ix(input int st);
  real vm, vfar;
  vm   = 0.5 * (u_m.VCM + u_m.VREF_V);
  vfar = (st == 2) ? u_m.VREF_V : ((st == 1) ? u_m.VCM : vm);
  return (vm + u_m.VOS_X - vfar) / u_m.RT;
endfunction

function automatic real m_it(input real i);
  return $sqrt(i * i + u_m.IB * u_m.IB);
endfunction

// V_N - V_P less s VOS_CMP at knob code b (real), null code n1
function automatic real bal_f(input real n1, input real b, input int s);
  return u_m.R2 * u_m.KZ * (m_it(m_i(m_ix(1), b, n1)) - m_it(m_i(m_ix(2), b, n1)))
         - s * u_m.VOS_CMP;
endfunction

function automatic real tgt_null1();
  return 32.0 + m_i(m_ix(0), 32.0, 32.0) / u_m.I_NLSB;
endfunction

function automatic real tgt_null2(input real b);
  return 32.0 + m_i(0.0, b, 32.0) / u_m.I_NLSB;
endfunction

// the balance flip, by bisection on b over -64..128 (clipped there)
function automatic real tgt_bal(input real n1, input int s);
  real lo, hi, mid;
  lo = -64.0;
  hi = 128.0;
  if (bal_f(n1, lo, s) <= 0.0) return lo;
  if (bal_f(n1, hi, s) > 0.0) return hi;
  repeat (60) begin
    mid = 0.5 * (lo + hi);
    if (bal_f(n1, mid, s) > 0.0) lo = mid;
    else hi = mid;
  end
  return 0.5 * (lo + hi);
endfunction

function automatic real tgt_off(input real n2, input real b);
  return (u_m.KZ * (m_it(m_i(0.0, b, n2)) + u_m.IS_X) - u_m.IS_REC + u_m.I_OFS
          - u_m.VOS_CMP / u_m.R2) / u_m.I_LSB;
endfunction

function automatic real clip_code(input real c);
  if (c < 0.0) return 0.0;
  if (c > 63.0) return 63.0;
  return c;
endfunction

// The model's parameters from requested targets: test null t1, normal null t2
// (at the knob code nearest tb), balance tb (no comparator offset), offset
// toff; the comparator offset vos_mv and I_ZB as given. The codes each search
// will find (n1, b, n2) are predicted from the targets; the checks use the
// exact targets at the codes found.
task automatic set_targets(input real t1, input real t2, input real tb, input real toff,
                           input real vos_mv, input real izb);
  real bpred, n1, n2, q, g0, lo, hi, mid;
  u_m.VOS_CMP = vos_mv * 1.0e-3;
  u_m.I_ZB    = izb;
  u_m.G_DIFF  = 0.0;
  u_m.VOS_X   = 0.0;
  bpred = clip_code($floor(tb + 0.5));
  n1    = clip_code($floor(t1));
  u_m.D_OS = (t2 - 32.0) * u_m.I_NLSB - m_e(bpred) * izb;
  repeat (4) begin
    // VOS_X: the zero state's I_X carries what the test null finds beyond D_OS
    q  = (t1 - 32.0) * u_m.I_NLSB - u_m.D_OS;
    g0 = (q >= 0.0) ? u_m.G_POS_LO * (1.0 + 0.5 * u_m.G_DIFF) : u_m.G_NEG_LO * (1.0 - 0.5 * u_m.G_DIFF);
    u_m.VOS_X = q / g0 * u_m.RT;
    // G_DIFF: the balance flips at tb (bal_f falls as G_DIFF rises)
    lo = -0.5;
    hi = 0.5;
    repeat (60) begin
      mid = 0.5 * (lo + hi);
      u_m.G_DIFF = mid;
      if (bal_f(n1, tb, 0) > 0.0) lo = mid;
      else hi = mid;
    end
    u_m.G_DIFF = 0.5 * (lo + hi);
  end
  n2 = clip_code($floor(tgt_null2(bpred)));
  u_m.I_OFS = toff * u_m.I_LSB - u_m.KZ * (m_it(m_i(0.0, bpred, n2)) + u_m.IS_X) + u_m.IS_REC
              + u_m.VOS_CMP / u_m.R2;
endtask
