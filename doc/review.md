# errand-bridge: the project's review table

The findings R1 to R10 of the design review of the architecture (round 1),
and R11 found while building the first cut, each with the run or test that
covers it and its result. All figures are from schematic simulations
(ngspice 45, sky130A), from `signoff run signoff/rectifier.toml` (CI) unless
a row names a block bench run with `signoff sim`. The cases of the second
review of the plan are in doc/design_review.rst.

| id | finding | run or test that covers it | result |
|---|---|---|---|
| R1 | Bridge foot on VSS: the sink-side node falls to ~0 V at full scale; Z sinks clip. | Bt and the replica foot on VREF (blocks/core.spice, blocks/rectifier.spice); rows `function` and `linearity` at ff_hot; `blk_core` prints the lowest C/D node voltage (vcd_min_v). | Foot on VREF: built. Not enough: see R11. vcd_min_v (ideal sources on C, D) 0.14 V at tt, -0.07 V at ff_hot. `function` and `linearity` met at tt and ss_cold, missed at ff_hot (pending). |
| R2 | With R2/R1 = 5.027 the trimmed full scale reads 1.2% low. | Row `function_tt` (main bench, whole circuit, trim logic in d_cosim). | R2 = 5.15 R1 (5 x res_high_po 1/30.5): the plan's 5.082 R1 still read 0.631 V (Z copy and follower losses); now VOUT 0.640 V at tt: met. |
| R3 | Filter time constant is (R2 + Rf) Cf; lin means under-settled. | `blk_itov` (tau_us); `lin` and `xover` wait 160 us a segment; rows `lin_settled`, `xover_settled`; `main` prints vout_ripple_pp_v. | tau 13.8 / 17.0 / 11.0 us at tt / ss_cold / ff_hot (`blk_itov`, 2 pF load). Ripple 0.091 V pp (0.046 V amplitude) at tt. Settled rows met. |
| R4 | DAC range short of the offset envelope. | Row `trim_range` (8 samples at each corner); `offset_untrimmed` printed. | First cut (I_LSB 7 nA, C0 20) missed: code 0 at tt sample 3, the Z rest-current spread being larger than IB. Now I_LSB 21.4 nA (1.35 uA span), a standing 0.5 uA (I_OFS) into VREC and C0 = 30: margin at least 9 LSB over the 24 samples: met. |
| R5 | The output conveyor's standing sink Is is copied to VREC. | IS_X and IS_REC from one bias bank (matched pair, 5 uA each); rows `trim_range`, `function` via the main bench. | Built; IS_REC - IS_X 6 nA at tt (`blk_bias`). Covered by `trim_range` (met). |
| R6 | Comparator kickback lands on VOUT only. | The comparator has a continuous-time PMOS preamp whose pair is the sized pair; the cmp bench feeds it through the real Rf-Cf; row `offset` (main, samples at three corners). | `comparator_offset` sigma 0.64 mV over 30 samples at tt (met); `offset` met, -0.13 to 0.36 mV over 24 samples at the three corners. |
| R7 | Crossover and imbalance could pass on sign alone. | scripts/measure.py: absolute values, imbalance over max(p+, p-); tests/test_measure.py checks both orders and a factor of 2. | Tests pass (21). |
| R8 | trim_us could not fail. | scripts/measure.py: TRIM_EN to the later of TRIM_DONE and VOUT within LSB/2 of its final value; tested with a late-settling VOUT. | Row `trim_time` met: 793 to 803 us (nominal runs at the three corners). |
| R9 | SAR trials from C0 miss targets in 32-48. | rtl/trim_sar.sv clears the code, then sets one trial bit at a time. | Built. The logic bench with a target in 32-48 and at both ends comes with the model (pending: logic_bench). In the main runs (24 samples) the search ended at codes 23 to 54 from C0 = 30. |
| R10 | CI time did not add up. | README's CI table, from this CI run's log. | Met the aim: CI 22.4 min wall on 8 cores, about 152 core-minutes; longest run 6.7 min (lin at 1 MHz). Table by bench in the README. |
| R11 | Found here: the sink-side bridge node at full scale, VREF + 2 V_D(IB/2) - V_D(I_FS), is far below the plan's 0.25-0.3 V with pfet_01v8_lvt: 2 V_D(71 nA) spans 0.26 V (ff_hot) to 0.88 V (ss_cold), so no fixed foot fits both ends (T is already 1.18 V at ss_cold). | `blk_core` (vcd_min_v), rows `function` and `linearity` at ff_hot. | Open. At ff_hot the Z sinks clip at about 11 uA, VOUT reads 0.39 V at 200 mV and linearity is 11% (pending). A fix needs the bridge top held fixed and the foot moved with V_D (a foot driver from the replica), or another way to keep the sink-side node above ~0.25 V; to be decided in the next step. |
