# errand-bridge: the crossings of the specification's ranges

Each block's shortest bench, run once at each crossing of the
specification's ranges that the sign-off corners do not already hold, by
`make crossings` (configuration crossings/crossings.toml, outside signoff/ so
that CI does not run it; `signoff sim`, nominal, schematic). Run on the cells
and benches of commit 2706d46, 2026-12-24.
Slow and cold at the least supply is the sign-off corner ss_cold, and fast
and hot at the top supply is ff_hot; their figures are in the README.

| crossing | process | VDD | temp | res, cap |
|---|---|---|---|---|
| fh_lowv | ff | 1.62 V | 70 C | low |
| ff_rchigh | ff | 1.98 V | 70 C | high |
| ss_rclow | ss | 1.62 V | 0 C | low |

Every run finished (exit status 0). The figures against each block's budget
(architecture, block table), fh_lowv / ff_rchigh / ss_rclow:

| block | figure | budget | fh_lowv | ff_rchigh | ss_rclow |
|---|---|---|---|---|---|
| bias | I_REP / null-phase I_REP (nA) | 71 / ~4.5 | 71.5 / 4.68 | 71.5 / 4.68 | 71.5 / 4.48 |
| bias | I_TR, IS_F, IS_X (uA) | 10, 5, 5 | 10.0, 5.00, 4.94 | 10.0, 5.01, 4.95 | 10.0, 5.00, 5.08 |
| bias | IS_REC - IS_X (nA) | small | -6.9 | -6.9 | -5.7 |
| bias | start from a 1 ms ramp (% from the op) | | 0.0002 | 0.0002 | 0.0002 |
| ccii_in | Y - X offset (mV) | | 0.058 | 0.068 | 0.056 |
| ccii_in | d at rest (nA) / null step (nA) | / <= 10 | -6.7 / 8.56 | -7.1 / 8.64 | -6.7 / 8.68 |
| ccii_in | half-wave gain difference at +-2 uA (%) | | 0.007 | 0.056 | -0.005 |
| ccii_in | Z devices' least Vds - Vdsat at full scale (mV) | > 0 | 16 | 34 | 42 |
| ccii_in | 500 kHz / 50 kHz follower gain at 20 mV (%) | ~0.5 | 0.19 | 0.11 | 0.33 |
| ccii_in | ready from a 1 ms ramp (us) | <= 200 | 112 | 106 | 155 |
| ccii_in | quiescent (uA) | <= 25 | 22.9 | 25.0 | 17.5 |
| ccii_in | Z output capacitance ZP / ZN (fF) | | 29.2 / 26.1 | 27.5 / 25.4 | 31.5 / 29.3 |
| core | T, BT at rest (V) | | 0.898, 0.638 | 0.898, 0.637 | 1.151, 0.270 |
| core | lowest / highest C-D node over +-23 uA (V) | >= 0.25 / <= VDD - 0.4 | 0.274 / 1.261 | 0.274 / 1.261 | 0.280 / 1.140 |
| core | Z copy error, VREC held at 1.35 V / loaded (%) | <= 0.3 | **1.13 / 0.46** | 0.085 / 0.081 | 0.28 / 0.22 |
| core | T - REP at rest (mV) | | 0.28 | 0.29 | 0.07 |
| core | BT swing at 2 uA, 500 kHz (mV pp) | | 16.0 | 15.1 | 11.9 |
| core | C node capacitance (fF, with 30 fF more for ccii_in) | <= 60 in all | 24.6 | 24.3 | 25.2 |
| foot, X loops | least phase margin, rest / full / null (deg) | >= 45 | 57.3 / 62.8 / 59.9 foot; 56.3 X | 64.0 foot; 68.4 X | 59.0 foot; 56.9 X |
| itov | R2 (kOhm), LSB (nA), DNL (LSB) | | 44.9, 21.5, 0.002 | 59.8, 21.5, 0.001 | 42.3, 21.5, 0.003 |
| itov | half-LSB centring (nA) | ~10.7 | 11.18 | 11.20 | 11.20 |
| itov | tau (us), ripple amplitude (V) | 10..20, <= 0.07 | 11.0, 0.055 | 18.0, 0.045 | 10.3, 0.055 |
| comparator | latch start from a ramp; wrong decisions at +-1 mV (instance 1) / +-10 mV (null) | 0 | ok; 0 / 0 | ok; **5** / 0 | ok; 0 / 0 |
| comparator | null instance: wrong decisions at 0.70 / 0.875 / 1.05 V | 0 | 0 | 0 | 0 |
| comparator | cmp bench offset, instance 1 (mV) | | 0.16 | **0.93** | 0.07 |

Two blocks missed at a crossing on 2706d46:
- **core, fh_lowv**: the Z copy loses 1.1% at VREC = 1.35 V (VDD 1.62 V, ff,
  70 C): the output conveyor's Z stack (MZ, MZC) has ~0.27 V and, hot and
  fast, its cascode leaves saturation. Loaded as at the top VREC only
  reaches 1.33 V (R2 low) and the error is 0.46%. The linearity row at that
  crossing has not been run. Not mended: listed in signoff/pending
  (crossing_core_fh_lowv). A third cut of ccii_out gave 0.52 / 0.34% there,
  but it was taken out at the top (failure notes, core, third cut).
- **comparator, ff_rchigh**: instance 1 had a systematic offset of 0.93 mV
  there (cmp bench) against 0.07 to 0.16 mV at the other crossings, and
  blk_comparator's +-1 mV decisions came out wrong 5 times of 6. Cause: the
  preamp's 500 kOhm loads put its outputs at ~0.6 V with res high, where the
  lvt pair (VSG ~0.3 V at ff, 70 C) left saturation and the preamp's gain fell
  to about 1. Mended on 41b70d3: loads 400 kOhm. The case is kept as two rows
  of the crossings configuration (comparator_decisions_crossings: no wrong
  decision; comparator_offset_crossings: cmp offset within +-0.5 mV).

## Rerun of the blocks changed since 2706d46 (commit 310b26f)

The comparator (400 kOhm loads) and the input conveyor (third cut: source
resistors on the A copies) changed after the runs above; their benches were
run again at the three crossings on the cells of 310b26f (`signoff sim
crossings/crossings.toml blk_ccii_in blk_comparator cmp ncmp --corner
fh_lowv,ff_rchigh,ss_rclow`, nominal, schematic, exit status 0, both rows
met). The bias, core, foot and itov cells are as on 2706d46 and were not run
again.

| block | figure | budget | fh_lowv | ff_rchigh | ss_rclow |
|---|---|---|---|---|---|
| ccii_in | Y - X offset (mV) | | 0.059 | 0.069 | 0.056 |
| ccii_in | d at rest (nA) / null step (nA) | / <= 10 | -6.8 / 8.56 | -7.1 / 8.64 | -6.7 / 8.68 |
| ccii_in | half-wave gain difference at +-2 uA (%) | | 0.004 | 0.055 | -0.008 |
| ccii_in | full-scale half-wave gains' mean, gavg_fs_pct (%) | | 0.25 | 0.17 | 0.11 |
| ccii_in | Z devices' least Vds - Vdsat at full scale (mV) | > 0 | 16 | 34 | 42 |
| ccii_in | ready from a 1 ms ramp (us) | <= 200 | 112 | 106 | 155 |
| ccii_in | quiescent (uA) | <= 25 | 22.6 | 24.5 | 17.6 |
| comparator | wrong decisions at +-1 mV (instance 1) / +-10 mV (null) | 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| comparator | null instance: wrong decisions at 0.70 / 0.875 / 1.05 V | 0 | 0 | 0 | 0 |
| comparator | cmp bench offset, instance 1 (mV; up to one 0.3 mV ramp step above the offset) | | 0.23 | 0.12 | 0.02 |
| comparator | null instance offset (mV), input 22 / 23 / 21 fF | | 0.049 | 0.046 | 0.055 |

## Rerun of the input conveyor's fifth cut

The input conveyor changed again (fifth cut: the X-stage rest 3.5 uA with
the floating pair balanced, F2's branch 0.6 into A, the null DAC's step
14.1 nA and its centring unit). blk_ccii_in was run at the three crossings on
the cell of commit ad87709 (`signoff sim crossings/crossings.toml blk_ccii_in
--corner C` for each crossing C, nominal, schematic, exit status 0). The other
cells were not run again.

| figure | budget | fh_lowv | ff_rchigh | ss_rclow |
|---|---|---|---|---|
| Y - X offset (mV) | | 0.058 | 0.066 | 0.060 |
| d at rest (nA) / null step (nA) / centring unit (steps) | | -14.0 / 13.86 / 0.51 | -15.3 / 14.00 / 0.51 | -13.9 / 14.11 / 0.48 |
| half-wave gain difference at +-2 uA (%) | | 0.009 | 0.050 | -0.009 |
| the cell's share of the dynamic term, half_dyn_pct (%) | | +0.03 | -0.09 | +0.24 |
| Z devices' least Vds - Vdsat at full scale (mV) | > 0 | 14 | 32 | 42 |
| ready from a 1 ms ramp (us) | <= 200 | 112 | 106 | 155 |
| quiescent (uA) | <= 25 | 32.6 | 35.2 | 23.6 |
| follower, 20 mV at 500 kHz against 50 kHz (%) | | 0.06 | 0.11 | 0.37 |

The cell keeps working at every crossing. The quiescent current passes the
architecture's ~25 uA starting budget at two crossings (as at tt and ff_hot:
the rest current's price, failure notes, ccii_in fifth cut); the supply row
(tt) is the binding one. The null step is 14 nA against the plan's 10 nA (the
larger input-side offset current needs the span; the centring unit keeps the
residue within half a step).
