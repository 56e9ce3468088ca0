# errand-bridge: the project's review table

The findings of the design reviews of the architecture: R1 to R10 (round 1,
the plan), R11 found while building the first cut, R12 to R16 (round 2, the
first cut) and R17 to R19 (round 2b, the revised plan), each with the run or
test that covers it and its current result. All figures are schematic
(ngspice 45, sky130A), from the CI run `signoff run signoff/rectifier.toml`
on commit @COMMIT@ unless a row names a block bench run with `signoff sim`
(fixed seeds; the same figures come back on every run of the same netlists).
The cases of the second review of the plan are in the second review's
write-up (doc/design_review.rst).

| id | finding | run or test that covers it | result |
|---|---|---|---|
| R1 | Bridge foot on VSS: the sink-side node falls to ~0 V at full scale; Z sinks clip. | Rows `function` and `linearity` at ff_hot; project row `vcd_min` (lowest C/D node at 200 mV, whole top, `lin`). | Superseded by R11's fixed top: `vcd_min` 0.300 / 0.316 / 0.277 V at tt / ss_cold / ff_hot (limit 0.2 V): met; `linearity` 0.27 / 0.33 / 0.23 % FS: met. |
| R2 | With R2/R1 = 5.027 the trimmed full scale reads 1.2% low. | Row `function_tt` (main, whole circuit, trim logic in d_cosim). | R2 = G (1 + pi IB / (2 I_FS)) R1 = 5.084 R1 (R15). `function_tt` 0.6401 V at tt: met; nominal 0.639 / 0.637 V at ss_cold / ff_hot. |
| R3 | Filter time constant is (R2 + Rf) Cf; lin means under-settled. | `blk_itov` (tau_us); `lin` and `xover` wait 160 us a segment; rows `lin_settled`, `xover_settled`; main prints vout_ripple_pp_v. | Settled rows met (lin 0.0004 / 0.0014 / 0.0001 % FS). Ripple 0.092 / 0.075 / 0.113 V pp (amplitude <= 0.057 V, limit 0.07). |
| R4 | DAC range short of the offset envelope. | Row `trim_range` (8 samples at each corner); `offset_untrimmed` printed. | Margin 18 LSB or more over 24 samples: met. Untrimmed offset -2.8 to +3.6 mV. |
| R5 | The output conveyor's standing sink Is is copied to VREC. | IS_X and IS_REC from one bias bank; `blk_bias` prints their difference; rows `trim_range`, `function`. | IS_REC - IS_X -6 nA at tt (`blk_bias`). The Z copy's own mismatch multiplies Is too: the converged code spreads 18 to 43 (24 samples), inside the range. |
| R6 | Comparator kickback lands on VOUT only. | Preamp before the StrongARM; cmp drives through the real Rf-Cf; row `offset` (main, 8 samples at each corner). | `comparator_offset` sigma 0.61 mV over 30 samples (limit 1.5): met. `offset` -0.14 to +0.43 mV over 24 samples: met (the 0.5 mV stretch row too). |
| R7 | Crossover and imbalance could pass on sign alone. | scripts/measure.py: absolute values, imbalance over max(p+, p-); tests both orders. | Tests pass (29), main's imbalance included. |
| R8 | trim_us could not fail. | TRIM_EN to the later of TRIM_DONE and VOUT within LSB/2; tested with a late-settling VOUT. | `trim_time` 879 to 893 us over 24 samples and the nominal runs: met. |
| R9 | SAR trials from C0 miss targets in 32-48. | rtl/trim_sar.sv clears each code, then one trial bit at a time, in both phases. | Built; codes 18 to 43 and null codes 16 to 41 reached in the main runs. The committed logic bench comes with the model (pending: logic_bench). |
| R10 | CI time did not add up. | README's CI table from the CI run's log. | See the README (CI time). |
| R11 | Sink-side bridge node at full scale below the Z outputs' range; no fixed foot fits both ss_cold and ff_hot. | Fixed top TR = VREF + V_D(I_TR), foot driver; rows `function`, `linearity` at ff_hot; `vcd_min`; new locked row `stability_foot`. | Built. T 1.033 / 1.151 / 0.898 V, BT 0.437 / 0.270 / 0.637 V (`blk_core`). Nominal function 0.637 V and linearity 0.23 % at ff_hot: met. `stability_foot` 61.6 / 65.8 / 57.0 deg: met. |
| R12 | Input-side offset current d unbalances the half-waves. | Null DAC into ccii_in's X, sense switches, null comparator, null phase in trim_sar; locked row `imbalance` (main, after the whole trim, 8 samples at each corner); `blk_ccii_in` d_na over 30 samples. | The null works (null codes 16 to 41 over 24 samples; nominal imbalance 0.69 / 1.82 / 1.32 %). d sigma 85 nA over 30 samples (budget 70), null span +-278 nA. Row `imbalance` missed (R19): pending. |
| R13 | Full-scale gain spreads over mismatch. | Locked row `function` over 8 samples at each corner; `blk_core` (Z copy) and `blk_ccii_in` (half-wave gains) over 30 samples. | Missed: 0.608 to 0.683 V over 24 samples, 6 outside 0.6144..0.6656 (pending). Z copy gain sigma 1.1 % (budget 0.5 %), input conveyor full-scale half-wave gains 3.1 and 1.9 % sigma. |
| R14 | Start-up: VOUT still settling in the untrimmed-offset window; a bias zero state; a .nodeset in the comparator. | Locked row `startup` (1 ms ramp, no .nodeset, uic); project row `before_settled`; `blk_bias` and `blk_comparator` supply ramps; no .nodeset or .ic in any cell. | `startup` 58 / 74 / 64 us at tt / ss_cold / ff_hot (limit 400): met. `before_settled` under 1e-6 mV (limit 0.05): met. The comparator's latch starts by itself (`blk_comparator`, three corners). TRIM_EN waits 400 us in main, the startup row's bound. |
| R15 | Z sinks in triode at the peaks; R2 tuned against a compressed copy. | `blk_ccii_in` hr_min_mv (Z devices' Vds - Vdsat at the full-scale levels); `vcd_min`; R2 re-derived. | hr_min_mv 31 to 42 mV over 30 samples at tt (saturated); R2 = 5.084 R1 from the formula; function_tt 0.6401 V. |
| R16 | Bench honesty: failed meas repeated in a foreach; no gain margin; ideal IREF sink; SAR keeps 0..+1 LSB. | loop_probe.sp prints nothing on a failed measure and prints gm_db; IREF from a compliant 1 GOhm source (benches/sources.sp); README figures name their run. | Built. Gain margins 5.8 dB or more (loop_out at ss_cold the least). Offsets after trim straddle zero (-0.14 to +0.43 mV). |
| R17 | The null reads the bridge diodes' own mismatch as a fake d. | Null phase at IB/16 (replica leg switched by NULLPH in the bias cell); `blk_core` fake d over 30 samples. | Fake d 0.62 nA sigma at IB/16 (`blk_core`, 30 samples at tt); null signal 6.8 / 6.8 / 3.8 mV per nA. |
| R18 | The foot NMOS passes through the bridge current's cusps. | Standing IS_F 5 uA into BT; xover prints bt_pp_mv; row `crossover`. | bt_pp_mv 13.9 mV at tt (xover); `crossover` 0.03 / 0.11 / 0.27 %: met. |
| R19 | Half-wave gain match at the 2 uA peaks needs area off the fast nodes. | `blk_ccii_in` gdiff_pct over 30 samples; row `imbalance`. | Missed: 3.6 % sigma (budget 1 %) after three recorded attempts; analysis in the failure notes. Row `imbalance` pending; next step a balance trim from the output path. |
