// errand-bridge: the model's offsets set from targets in codes, for
// tb/tb_trim_sar.sv (included inside the bench module; u_m is the model).
// The only place where the bench reads or writes the model's parameters
// (model/rectifier_model.sv: D_OS, I_NLSB, I_OFS, I_LSB, KZ, IB, IS_X,
// IS_REC, the names of its plusargs); the bench's flip check finds out on its
// own whether the comparators flip where these say.
//
// Null phase (SHORT = 1, so I_X = 0): I = D_OS - (NCODE - 32) I_NLSB, and
// NCMPOUT = 1 while I > 0, so the flip lies at NCODE = 32 + D_OS / I_NLSB:
//     D_OS = (T_null - 32) I_NLSB
// Offset phase (SHORT = 1, no centring unit):
//     I_REC(CODE) = KZ (I_T + IS_X) - IS_REC + I_OFS - CODE I_LSB,
//     I_T = sqrt(I_res^2 + IB^2), I_res = D_OS - (N - 32) I_NLSB the current
// left after the null search at N = floor(T_null) clipped to 0..63; CMPOUT =
// 1 while I_REC > 0 (VOS_CMP 0), so the flip lies at CODE = T_off when
//     I_OFS = T_off I_LSB - KZ (I_T + IS_X) + IS_REC
task automatic set_targets(input real t_null, input real t_off);
  real n, i_res, i_t;
  u_m.D_OS = (t_null - 32.0) * u_m.I_NLSB;
  n = $floor(t_null);
  if (n < 0.0) n = 0.0;
  if (n > 63.0) n = 63.0;
  i_res = u_m.D_OS - (n - 32.0) * u_m.I_NLSB;
  i_t = $sqrt(i_res * i_res + u_m.IB * u_m.IB);
  u_m.I_OFS = t_off * u_m.I_LSB - u_m.KZ * (i_t + u_m.IS_X) + u_m.IS_REC;
  u_m.VOS_CMP = 0.0;
endtask
