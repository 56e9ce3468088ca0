# errand-bridge: the project's review table

The findings of the design reviews of the architecture: R1 to R10 (round 1,
the plan), R11 found while building the first cut, R12 to R16 (round 2, the
first cut) and R17 to R19 (round 2b, the revised plan), each with the run or
test that covers it and its current result. All figures are schematic
(ngspice 45, sky130A), from the CI run `signoff run signoff/rectifier.toml`
on commit 310b26f (R16: on b0573ef; R10: on c33c564) unless a row names a block bench run with `signoff sim`
(fixed seeds; the same figures come back on every run of the same netlists).
The cases of the second review of the plan are in the second review's
write-up (doc/design_review.rst).

| id | finding | run or test that covers it | result |
|---|---|---|---|
| R1 | Bridge foot on VSS: the sink-side node falls to ~0 V at full scale; Z sinks clip. | Rows `function` and `linearity` at ff_hot; project row `vcd_min` (lowest C/D node at 200 mV, whole top, `lin`). | Superseded by R11's fixed top: `vcd_min` 0.300 / 0.316 / 0.277 V at tt / ss_cold / ff_hot (limit 0.2 V): met; `linearity` 0.27 / 0.33 / 0.23 % FS: met. |
| R2 | With R2/R1 = 5.027 the trimmed full scale reads 1.2% low. | Row `function_tt` (main, whole circuit, trim logic in d_cosim). | R2 = G (1 + pi IB / (2 I_FS)) R1 = 5.084 R1 (R15). `function_tt` 0.6396 V at tt: met; nominal 0.6385 / 0.6362 V at ss_cold / ff_hot. |
| R3 | Filter time constant is (R2 + Rf) Cf; lin means under-settled. | `blk_itov` (tau_us); `lin` and `xover` wait 160 us a segment; rows `lin_settled`, `xover_settled`; main prints vout_ripple_pp_v. | Settled rows met (`lin_settled` 0.0006 / 0.0012 / 0.0002 % FS, `xover_settled` 0.0007 / 0.0051 / 0.0001 %). |
| R4 | DAC range short of the offset envelope. | Row `trim_range` (8 samples at each corner); `offset_untrimmed` printed. | Margin 21 LSB or more over 24 samples: met. Untrimmed offset -1.77 to +2.69 mV. |
| R5 | The output conveyor's standing sink Is is copied to VREC. | IS_X and IS_REC from one bias bank; `blk_bias` prints their difference; rows `trim_range`, `function`. | IS_REC - IS_X -6 nA at tt (`blk_bias`). The Z copy's own mismatch multiplies Is too: the converged code spreads 22 to 42 over the 24 samples, inside the range. |
| R6 | Comparator kickback lands on VOUT only. | Preamp before the StrongARM; cmp drives through the real Rf-Cf; row `offset` (main, 8 samples at each corner). | `comparator_offset` sigma 0.64 mV over 30 samples (limit 1.5): met. `offset` -0.23 to +0.25 mV over 24 samples: met (the 0.5 mV stretch row too). The preamp's loads went from 500 to 400 kOhm after the crossing ff with res/cap high showed wrong decisions (doc/crossings.md). |
| R7 | Crossover and imbalance could pass on sign alone. | scripts/measure.py: absolute values, imbalance over max(p+, p-); tests both orders. | Tests pass (30), main's imbalance included; each half-wave's peak refined by a parabola through its largest sample (tested). |
| R8 | trim_us could not fail. | TRIM_EN to the later of TRIM_DONE and VOUT within LSB/2; tested with a late-settling VOUT. | `trim_time` 878.6 to 882.3 us over the 24 samples and the nominal runs: met. |
| R9 | SAR trials from C0 miss targets in 32-48. | rtl/trim_sar.sv clears each code, then one trial bit at a time, in both phases. | Built; codes 22 to 42 and null codes 17 to 41 reached in the main runs. The committed logic bench comes with the model (pending: logic_bench). |
| R10 | CI time did not add up. | README's CI table from the CI run's log. | See the README (CI time): the CI run on c33c564 (drawn core extracted, model, logic and flow benches) took 27.7 min wall on 8 cores, about 130 core-minutes (23.8 min and 120 on b0573ef; 35.2 and 188 before main's clock change); the 1 MHz linearity runs (stretch) take 11 to 12 min, over the 10 min a run that the architecture asks. |
| R11 | Sink-side bridge node at full scale below the Z outputs' range; no fixed foot fits both ss_cold and ff_hot. | Fixed top TR = VREF + V_D(I_TR), foot driver; rows `function`, `linearity` at ff_hot; `vcd_min`; new locked row `stability_foot`. | Built. T 1.033 / 1.151 / 0.898 V, BT 0.437 / 0.270 / 0.637 V (`blk_core`). Nominal function 0.6362 V and linearity 0.23 % at ff_hot: met. `stability_foot` 61.6 / 65.8 / 57.0 deg: met. |
| R12 | Input-side offset current d unbalances the half-waves. | Null DAC into ccii_in's X, sense switches, null comparator, null phase in trim_sar; locked row `imbalance` (main, after the whole trim, 8 samples at each corner); `blk_ccii_in` d_na over 30 samples. | The null works (null codes 17 to 41 over 24 samples; nominal imbalance after the trim 0.64 / 1.87 / 1.31 %). d sigma 81.5 nA over 30 samples (budget 70), null span +-278 nA. Row `imbalance` missed (R19): pending. |
| R13 | Full-scale gain spreads over mismatch. | Locked row `function` over 8 samples at each corner; `blk_core` (Z copy) and `blk_ccii_in` (half-wave gains) over 30 samples. | Met: `function` 0.6159 to 0.6624 V over 24 samples (limit 0.6144..0.6656). Input conveyor's A copies degenerated (third cut): full-scale half-wave gains 2.00 / 1.93 % sigma, their mean 1.14 % (`blk_ccii_in`); Z copy gain 1.17 % (`blk_core`; a third cut met 0.44 % but raised the 500 kHz imbalance at ff_hot and was taken out, failure notes). |
| R14 | Start-up: VOUT still settling in the untrimmed-offset window; a bias zero state; a .nodeset in the comparator. | Locked row `startup` (1 ms ramp, no .nodeset, uic); project row `before_settled`; `blk_bias` and `blk_comparator` supply ramps; no .nodeset or .ic in any cell. | `startup` 55 / 76 / 59 us at tt / ss_cold / ff_hot (limit 400): met. `before_settled` 2.4e-07 mV or less (limit 0.05): met. The comparator's latch starts by itself (`blk_comparator`, three corners and the three crossings). TRIM_EN waits 400 us in main, the startup row's bound. |
| R15 | Z sinks in triode at the peaks; R2 tuned against a compressed copy. | `blk_ccii_in` hr_min_mv (Z devices' Vds - Vdsat at the full-scale levels); `vcd_min`; R2 re-derived. | hr_min_mv 30.9 mV or more over 30 samples at tt (input conveyor's third cut, saturated); R2 = 5.084 R1 from the formula; function_tt 0.6396 V. |
| R16 | Bench honesty: failed meas repeated in a foreach; no gain margin; ideal IREF sink; SAR keeps 0..+1 LSB. | loop_probe.sp prints nothing on a failed measure and prints gm_db; IREF from a compliant 1 GOhm source (benches/sources.sp); README figures name their run. | Built. Gain margins 5.8 dB or more (loop_in, loop_out, loop_foot, three corners). Offsets after trim straddle zero (-0.23 to +0.25 mV over 24 samples) with the half-LSB centring. Found in a review and mended in b0573ef: the cmp bench drove VREC from an ideal PWL current source; it now uses a stand-in of the output conveyor's Z (benches/sources.sp: ~1 GOhm, out of saturation within 0.2 V of VDD). CI on b0573ef: comparator_offset 0.64 mV sigma over 30 samples, as before. |
| R17 | The null reads the bridge diodes' own mismatch as a fake d. | Null phase at IB/16 (replica leg switched by NULLPH in the bias cell); `blk_core` fake d over 30 samples. | Fake d 0.62 nA sigma at IB/16 (`blk_core`, 30 samples at tt); null signal 6.8 / 6.8 / 3.8 mV per nA. |
| R18 | The foot NMOS passes through the bridge current's cusps. | Standing IS_F 5 uA into BT; xover prints bt_pp_mv; row `crossover`. | bt_pp_mv 13.9 mV at tt (xover); `crossover` 0.07 / 0.12 / 0.34 %: met. |
| R19 | Half-wave gain match at the 2 uA peaks needs area off the fast nodes. | `blk_ccii_in` gdiff_pct over 30 samples; row `imbalance`. | Missed: 3.3 % sigma (budget 1 %) after five recorded attempts (ccii_in second and third cuts); analysis in the failure notes. Row `imbalance` pending; next step a balance trim from the output path. |
