# errand-bridge: the project's review table

The findings of the design reviews of the architecture: R1 to R10 (round 1,
the plan), R11 found while building the first cut, R12 to R16 (round 2, the
first cut), R17 to R19 (round 2b, the revised plan), R20 to R25 (round 3,
the built IP and the balance trim's plan) and R26 to R30 (round 3b, the
1 MHz plan), each with the run or
test that covers it and its current result. All figures are schematic
(ngspice 45, sky130A), from the CI run `signoff run signoff/rectifier.toml`
on commit 310b26f (R16: on b0573ef; R10: on c33c564; R20 to R30: on 18feef0,
with the drawn core extracted) unless a row names a block bench run with `signoff sim`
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
| R10 | CI time did not add up. | README's CI table from the CI run's log. | See the README (CI time): 86 min wall and about 566 core-minutes on 64eb75a, main 355 of them with its 500 kHz segment under 10 ns a step (47.5 min on 835c93a). Before: the CI run on 18feef0 (the input conveyor's fifth cut, the new row and fault) took 27.9 min wall on 8 cores, about 135 core-minutes (27.7 min and about 130 on c33c564; 23.8 min and 120 on b0573ef; 35.2 and 188 before main's clock change); the 1 MHz linearity runs (stretch) take 12 min, over the 10 min a run that the architecture asks. |
| R11 | Sink-side bridge node at full scale below the Z outputs' range; no fixed foot fits both ss_cold and ff_hot. | Fixed top TR = VREF + V_D(I_TR), foot driver; rows `function`, `linearity` at ff_hot; `vcd_min`; new locked row `stability_foot`. | Built. T 1.033 / 1.151 / 0.898 V, BT 0.437 / 0.270 / 0.637 V (`blk_core`). Nominal function 0.6362 V and linearity 0.23 % at ff_hot: met. `stability_foot` 61.6 / 65.8 / 57.0 deg: met. |
| R12 | Input-side offset current d unbalances the half-waves. | Null DAC into ccii_in's X, sense switches, null comparator, null phase in trim_sar; locked row `imbalance` (main, after the whole trim, 8 samples at each corner); `blk_ccii_in` d_na over 30 samples. | The null works (null codes 17 to 41 over 24 samples; nominal imbalance after the trim 0.64 / 1.87 / 1.31 %). d sigma 81.5 nA over 30 samples (budget 70), null span +-278 nA. Row `imbalance` missed (R19): pending. |
| R13 | Full-scale gain spreads over mismatch. | Locked row `function` over 8 samples at each corner; `blk_core` (Z copy) and `blk_ccii_in` (half-wave gains) over 30 samples. | Met: `function` 0.6159 to 0.6624 V over 24 samples (limit 0.6144..0.6656). Input conveyor's A copies degenerated (third cut): full-scale half-wave gains 2.00 / 1.93 % sigma, their mean 1.14 % (`blk_ccii_in`); Z copy gain 1.17 % (`blk_core`; a third cut met 0.44 % but raised the 500 kHz imbalance at ff_hot and was taken out, failure notes). |
| R14 | Start-up: VOUT still settling in the untrimmed-offset window; a bias zero state; a .nodeset in the comparator. | Locked row `startup` (1 ms ramp, no .nodeset, uic); project row `before_settled`; `blk_bias` and `blk_comparator` supply ramps; no .nodeset or .ic in any cell. | `startup` 55 / 76 / 59 us at tt / ss_cold / ff_hot (limit 400): met. `before_settled` 2.4e-07 mV or less (limit 0.05): met. The comparator's latch starts by itself (`blk_comparator`, three corners and the three crossings). TRIM_EN waits 400 us in main, the startup row's bound. |
| R15 | Z sinks in triode at the peaks; R2 tuned against a compressed copy. | `blk_ccii_in` hr_min_mv (Z devices' Vds - Vdsat at the full-scale levels); `vcd_min`; R2 re-derived. | hr_min_mv 30.9 mV or more over 30 samples at tt (input conveyor's third cut, saturated); R2 = 5.084 R1 from the formula; function_tt 0.6396 V. |
| R16 | Bench honesty: failed meas repeated in a foreach; no gain margin; ideal IREF sink; SAR keeps 0..+1 LSB. | loop_probe.sp prints nothing on a failed measure and prints gm_db; IREF from a compliant 1 GOhm source (benches/sources.sp); README figures name their run. | Built. Gain margins 5.8 dB or more (loop_in, loop_out, loop_foot, three corners). Offsets after trim straddle zero (-0.23 to +0.25 mV over 24 samples) with the half-LSB centring. Found in a review and mended in b0573ef: the cmp bench drove VREC from an ideal PWL current source; it now uses a stand-in of the output conveyor's Z (benches/sources.sp: ~1 GOhm, out of saturation within 0.2 V of VDD). CI on b0573ef: comparator_offset 0.64 mV sigma over 30 samples, as before. |
| R17 | The null reads the bridge diodes' own mismatch as a fake d. | Null phase at IB/16 (replica leg switched by NULLPH in the bias cell); `blk_core` fake d over 30 samples. | Fake d 0.62 nA sigma at IB/16 (`blk_core`, 30 samples at tt); null signal 6.8 / 6.8 / 3.8 mV per nA. |
| R18 | The foot NMOS passes through the bridge current's cusps. | Standing IS_F 5 uA into BT; xover prints bt_pp_mv; row `crossover`. | bt_pp_mv 13.9 mV at tt (xover); `crossover` 0.07 / 0.12 / 0.34 %: met. |
| R19 | Half-wave gain match at the 2 uA peaks needs area off the fast nodes. | `blk_ccii_in` gdiff_pct over 30 samples; row `imbalance`. | Missed: 3.3 % sigma (budget 1 %) after five recorded attempts (ccii_in second and third cuts); 2.67 % sigma with the fifth cut (its higher rest current, `signoff sim ... blk_ccii_in --corner tt --samples 30`, commit ad87709). Row `imbalance` pending; next step the balance trim (R20 to R25). |
| R20 | Imbalance after the whole trim 0.22-6.20 % over 24 samples: two mirror chains for the two halves (static) and a nominal part at 500 kHz that the null can't see. | Apportioning: the halves bench (benches/halves.sp, `make halves`, records/halves.toml): DC against 500 kHz in one draw, at NCODE 28..34, at NCODE 32 and at each draw's own DC null over 8 samples; blk_ccii_in's half_* figures by chain; project row `imbalance_dynamic` (xover, at most 0.5 %) with the planted fault f2_split_swapped; row `imbalance`. | Apportioned (doc/blocks.md, Half-wave balance): the dynamic term came from the input conveyor's follower (its class-AB X stage's second harmonic at 500 kHz), -0.95 / +1.07 / -1.89 % nominal at the DC null, 0.7-0.9 % sigma. Mended by design (ccii_in fifth cut): +0.12 / +0.21 / -0.12 % mean, 0.29 / 0.11 / 0.28 % sigma at the DC null over 8 samples; `imbalance_dynamic` 0.30 / 0.36 / 0.00 % (CI on 18feef0, limit 0.5 %; the planted fault f2_split_swapped caught); nominal imbalance after the trim 0.22 / 0.55 / 0.44 % with NCODE 31 at the 500 kHz optimum at every corner. The static part was left: `imbalance` 0.11 to 4.49 % over 24 samples, 8 outside (CI on 18feef0, read at main's former 100 ns step). The balance trim (input conveyor's sixth cut, itov's hold, trim_sar's balance phase) is built; at the top (CI on 64eb75a, main's 500 kHz segment under 10 ns a step: rows imbalance_max_step, 8.8 ns at most, and imbalance_step_error, 0.004 points at most; doc/blocks.md, "Balance trim at the top"): `imbalance` 0.02 to 2.40 % over 24 samples, none outside; nominal 0.30 / 1.78 / 0.19 %. |
| R21 | The balance test's two currents are not symmetric about the null unless a null is searched in the test's own zero state; a soft divider and CMRR add error. | blk_balance (the cell alone, 64 codes, the test null first): the two test currents' asymmetry about the zero state and its terms (divider ratio, pins, M's load, X's move); row `balance_test_symmetry` (tt, at most 0.2 %). | Built (input conveyor's sixth cut): divider 2 x 2.8 kOhm switched at M, Rt 75.8 kOhm with its switches, R1's return switch (~17 Ohm inside R1's 10.0 kOhm), Y's third input; the test null in the zero state (trim_sar). blk_balance, nominal: asymmetry 0.006 / 0.054 / -0.006 % at tt / ss_cold / ff_hot; over 21 samples at tt 0.16 % sigma, almost all the divider's ratio (-0.35 .. +0.25 %); the test's reading less the true G+ - G- 0.15 % sigma. |
| R22 | Trimming G+ onto G- alone leaves the function row's gain to one half. | A differential knob, Z- by (1 + e), Z+ by (1 - e); row `function` with the trim in. | Open. The sixth cut scales Z- alone (G+ rises ~0.40 % a code, G- stays), so the function row follows G-: 0.6146 to 0.6742 V over 24 samples, 4 outside (the balance trim at the top (main, 3 corners x 8 samples, integration run on the netlists of 11ac6a7; doc/blocks.md, "Balance trim at the top")); on the pending list. The mean-holding half (units on X's cascodes, the seventh cut) held the mean within 0.23 % over the codes in the cell, but at the top missed `imbalance` on one sample (5.10 %), `imbalance_reset` at ff_hot and `imbalance_dynamic` at tt; not kept (failure notes). |
| R23 | A balance decided at DC leaves the 500 kHz nominal part. | Apportioning runs (R20); the dynamic term brought down by design so that a DC decision holds. | The balance is decided at +-2 uA DC (the test) and the dynamic term holds: `imbalance_dynamic` 0.47 / 0.24 / 0.37 % with the sixth cut (xover, tt / ss_cold / ff_hot, limit 0.5 %; 0.30 / 0.36 / 0.00 % on the fifth cut); `imbalance` met over 24 samples (0.02 to 2.40 %, CI on 64eb75a; doc/blocks.md, "Balance trim at the top"). Nominal at ss_cold 1.78 % with NCODE 32, over the 1 % nominal budget, not apportioned (issue 22's run at NCODE 31: 0.11 %). |
| R24 | Switching the comparator's reference after Cf is isolated kicks the held VOUT. | blk_hold (itov with the offset comparator, VREC from the output conveyor's stand-in, the trial's sequence): each kick on the held VOUT, the droop per trial, the decision's threshold with SWAP 0 and 1, the settling that sets the waits. | Built (itov): BYP, HOLD (a gate at VOUT's end of Rf, with a dummy), the mux CP/CN with CREF and SWAP, equal 4.1 pF on CP and CN (Cf 8 to 5 units). blk_hold nominal, tt / ss_cold / ff_hot: hold kick +0.002 / +0.006 / +0.006 mV, strobe kick -0.033 / -0.014 / -0.087 mV, droop +0.002 / +0.001 / +0.003 mV a trial, a trial's sum -0.030 / -0.010 / -0.079 mV (each under 0.1 mV); threshold +0.11 / +0.13 / +0.09 mV (bench step 0.2 mV), the same with SWAP 0 and 1 (-0.44 mV at ff_hot before the equal capacitors); CREF switched with Rf closed moves VOUT 0.89 mV, after the hold 7.3 mV (R24's failing order). Waits N_BN 8, N_BN0 10, N_BP 3 from its settling. |
| R25 | 5 bits of B too few; B moves the null. | 6-bit BCODE; the normal null after the balance (trim_sar); main prints bcode and bcode_margin_lsb; row `balance_range` (8 samples, every corner); blk_balance's range and d's move over B. | Built. Range from code 32: -12.2 / +13.1 % on G+ - G- at tt (blk_balance), 4 sigma of the untrimmed 3.04 % sigma; BCODE 23 .. 47 over 24 samples, margin at least 16 (the balance trim at the top (main, 3 corners x 8 samples, integration run on the netlists of 11ac6a7; doc/blocks.md, "Balance trim at the top")); B moves d by at most 27 nA over the codes (blk_balance), which the normal null removes. |
| R26 | The 1 MHz stall is one-sided: A/B pull up with ~0.5 uA through the low-passed mirror. | blk_ccii_in's pull-up and pull-down currents; a fast pull-up; `linearity_1mhz`. | Not built yet (the 1 MHz work). A fast mirror around the low-pass into A was tried for the dynamic term at 20 mV and not kept (failure notes, ccii_in fifth cut). The fifth cut's higher rest moves X's 200 mV fundamental at 1 MHz from -57.7 / -64.1 / -56.1 % to -46.1 / -60.7 / -45.8 % (blk_ccii_in, tt / ss_cold / ff_hot); `linearity_1mhz` 17.7 / 19.4 / 17.9 % (CI on 18feef0) (stretch). |
| R27 | A threshold-set boost would fire on some samples at the imbalance row. | A threshold-free boost; loop_in with the boost on; xover and imbalance_reset over mismatch. | Not built yet (the 1 MHz work). |
| R28 | A mode pin moves the follower's offset and the Z rest currents. | No mode pin; `supply_current`. | No mode pin. The fifth cut costs 6.7 uA at tt (117.1 before): `supply_current` 123.8 uA at tt (CI on 18feef0) (limit 150). |
| R29 | The best-fit line hides a 1 MHz gain drop and crossover loss. | Project rows at 1 MHz (crossover, imbalance, gain against 50 kHz), blk_core at 1 MHz. | Not built yet (the 1 MHz work). xsweep (by hand, fifth cut): the 20 mV mean at 1 MHz lies 0.98 / 0.39 / 1.50 % above the 50 kHz mean, 3.37 / 0.46 / 5.07 % at 2 MHz (datasheet). |
| R30 | Shorter 1 MHz lin records; the boost's fault under a short row; the model's 1 MHz parameters from block runs. | CI table; the fault caught; model row. | Not built yet (the 1 MHz work); the 1 MHz lin runs are still the full record (README, CI time). |
