# errand-bridge

A current-mode precision full-wave rectifier IP on SKY130 (sky130A) for a
wearable bioimpedance front end (body composition, respiration). It turns a 2
to 200 mV peak carrier (50 kHz nominal) into a DC magnitude, 0.64 V above VREF
at 200 mV peak, linear within 1% of full scale, at 1.62 to 1.98 V and 0 to
70 C. The technique is the all-conveyor rectifier with a current-biased diode
bridge: the bridge bias is set as a current (a replica of two diodes fed
IB/2), passed from the output conveyor's Y to its X, and the bridge current is
taken from its Z.

Status: the whole specification is built, with the balance trim (design
review R20 to R25): a 6-bit balance code BCODE that scales the input
conveyor's Z- output, a balance test at +-2 uA in the input conveyor, the
held-VOUT decision in itov, and the trim logic's balance phase. The core
(bridge and output conveyor) is drawn in Magic Tcl, DRC clean, LVS matched,
and every whole-circuit row simulates its extraction; the other cells are
schematics. The binding row `imbalance` is met over 24 samples at tt,
ss_cold and ff_hot (0.02 to 2.40 %, limit 3 %), read with main's 500 kHz
segment under 10 ns a step (8.8 ns at most: row imbalance_max_step; the
step's error 0.004 points at most: row imbalance_step_error). Two
binding rows are not met, both on the pending list with their figures:
`function` over mismatch (4 of 24 samples over 0.6656 V: the knob moves the
positive half's gain alone, so the full-scale gain follows the negative
half's, R22; the mean-holding half was built and not kept) and `model` at
ff_hot (2.03 %, limit 2 %: a fault of the model bench's own balance search,
found after the CI run and mended on the branch wip-model-top, where the
row reads 1.50 % at ff_hot; not yet in CI). CI takes 86 min on 8 cores and about 566
core-minutes, over its 30 min and 200 core-minute aim (see CI time). No
release: see Release. The datasheet is doc/datasheet.md.

## Block diagram

```
 VIN -1k-[SHORT mux]-Y  ccii_in  X--R1--VCM          I = (VIN - VCM) / R1
                        |  X <- null DAC (N[5:0], offset binary, 14.1 nA a step)
                        |  balance test (BAL, TN, TP): Y and R1's return on M
                        |    = (VCM + VREF)/2, Rt 75.8 kOhm from X to M, VCM or VREF
                        |  balance knob B[5:0]: Z-'s output x (1 + ~0.4 % (B - 32))
                        ZP -> C    ZN -> D
                                |      |
   bias (from IREF)     T +--Da--C--Dc--+ BT          bridge: 4 diode-connected
     IS_X -> T          +--Db--D--Dd--+  ^             pfet_01v8_lvt, own wells
     IS_REC -> VREC     |  C, D -> CS, DS (switches closed in the null phase)
     I_REP -> REP       T = X of ccii_out, held at TR = VREF + V_D(I_TR)
     I_TR -> TR         REP = Y of ccii_out: replica of two diodes fed IB/2,
     IS_F -> BT           foot on BT; the foot driver (in ccii_out) compares
     I_DAC -> itov        REP with TR and sinks BT: BT = TR - 2 V_D(IB/2)
     NULLPH: I_REP/16   current out of X: sqrt(I^2 + IB^2) + Is, copied to Z
                        Z -> VREC --R2-- VREF       DAC sinks code x I_LSB
                             VREC --Rf-[HOLD]- VOUT --Cf-- VREF, BYP: VREC-VOUT
                             comparator(cp, cn) -> CMPOUT -> trim_sar
                               (cp, cn = VOUT, VREF; CREF: VREF -> VREC; SWAP)
                             comparator(CS, DS)     -> NCMPOUT -> trim_sar
                             trim_sar -> SHORT, NULLPH, N[5:0], D[5:0],
                                         CMPCLK, NCMPCLK, TRIM_DONE, BAL, TN,
                                         TP, BYP, HOLD, CREF, SWAP, B[5:0]
```

Blocks, ports, the bias contract, the trim timing and the block matching
figures: `doc/blocks.md`. The leaf cells are
xschem schematics in `blocks/` (bias, ccii_in, bridge, ccii_out, itov,
comparator); the levels above are SPICE (`blocks/core.spice`,
`blocks/rectifier.spice`); the trim search is `rtl/trim_sar.sv`.

## Table of results

From the CI run (`.ci/run` on a clean clone, empty HOME, `signoff run` on
both configurations) on commit 64eb75a (2026-12-26): exit 0 (86 min);
signoff/core.toml SIGNOFF PASS; signoff/rectifier.toml SIGNOFF OPEN: all
that failed is on the pending list (`function`, `model` at ff_hot, and the
model's planted fault, which can't be judged while its row fails). The
netlists are those of 835c93a; main now reads its 500 kHz segment under
10 ns a step (the step pacer, benches/pacer.sp).
Simulated: the drawn core (bridge, ccii_out) as its capacitance-only
extraction, the other cells as schematics ("extracted core" below); cmp
simulates the itov and comparator schematics; blk_balance the input
conveyor's schematic alone; the logic and flow rows are logic runs. A range
is the least and greatest over 8 fixed-seed mismatch samples at that corner;
loop rows give the worst of rest, full source and full sink current; other
figures are nominal.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| function_tt: VOUT - VREF at 200 mV, 50 kHz, trimmed | 0.6272..0.6528 V | 0.6383 | | | met |
| function (8 samples) | 0.6144..0.6656 V | 0.6179..0.6718 | 0.6186..0.6742 | 0.6146..0.6606 | missed: 4 of 24 over (pending, R22) |
| trim_time | <= 1000 us | 955.4 | 956.1 | 955.4 | met |
| supply_current | <= 150 uA | 125.2 | | | met |
| offset (after trim, 8 samples) | -1..1 mV | -0.14..0.32 | -0.14..0.21 | -0.12..0.38 | met |
| offset_untrimmed (printed, 8 samples) | | -1.05..4.47 | -0.99..5.33 | -1.01..3.62 | printed |
| trim_range (8 samples) | >= 1 LSB | 13..30 | 11..31 | 15..30 | met |
| linearity, 50 kHz | <= 1 % FS | 0.28 | 0.34 | 0.26 | met |
| crossover | <= 3 % | 0.06 | 0.09 | 0.03 | met |
| imbalance (after the whole trim, 8 samples) | <= 3 % | 0.07..1.35 | 0.08..1.26 | 0.02..2.40 | met |
| comparator_offset (sigma, 30 samples at tt, schematic) | <= 1.5 mV | 0.61 | | | met |
| stability_in (phase margin) | >= 45 deg | 56.5 | 57.6 | 50.9 | met |
| stability_out (phase margin) | >= 45 deg | 55.6 | 63.8 | 47.4 | met |
| stability_foot (phase margin) | >= 45 deg | 59.4 | 63.7 | 54.8 | met |
| startup (1 ms ramp to VOUT and IDD settled) | <= 400 us | 88 | 96 | 65 | met |
| model (model against transistors, 20 and 200 mV) | <= 2 % | 0.29 | 0.19 | 2.03 | missed at ff_hot (pending) |
| logic_bench, logic_reset (Icarus, no corner) | 0 | 0, 0 | | | met |
| flow_violations (routed, no corner) | 0 | 0 | | | met |
| flow_slack_slow, flow_slack_fast (5 % derate) | >= 0 ns | 0.618, 0.164 | | | met |
| linearity_1mhz (stretch) | <= 1 % FS | 17.7 | 19.4 | 18.0 | missed (stretch, gates nothing) |
| offset_stretch (stretch, 8 samples) | -0.5..0.5 mV | -0.14..0.32 | -0.14..0.21 | -0.12..0.38 | met |
| imbalance_reset (project row: xover, reset codes, no null) | <= 3 % | 0.64 | 1.12 | 1.69 | met |
| imbalance_dynamic (project row: xover, the 500 kHz imbalance less the +-20 mV DC one, reset codes) | <= 0.5 % | 0.47 | 0.24 | 0.37 | met |
| imbalance_step_error (project row: imb_step, main's 500 kHz segment at main's step against half of it, points of %) | <= 0.1 % | 0.0042 | 0.0030 | 0.0016 | met |
| imbalance_max_step (project row: main's largest step over its 500 kHz segment, 8 samples) | <= 10 ns | 8.65..8.78 | 8.65..8.78 | 8.65..8.78 | met |
| balance_range (project row: BCODE's margin to the nearer end, 8 samples) | >= 1 LSB | 21..31 | 16..30 | 23..31 | met |
| balance_step (project row: blk_balance, the knob's largest step of G+ - G-) | <= 0.5 % | 0.445 | | | met |
| balance_monotonic (project row: blk_balance, steps not rising) | 0 | 0 | | | met |
| balance_test_symmetry (project row: blk_balance, the test currents' largest asymmetry) | <= 0.2 % | 0.006 | | | met |
| vcd_min (project row: lowest C/D node at 200 mV, lin) | >= 0.2 V | 0.300 | 0.314 | 0.277 | met |
| before_settled (project row: VOUT drift before the search) | <= 0.05 mV | 3.2e-08 | 1.3e-07 | 1.1e-08 | met |
| lin_settled (project row) | <= 0.05 % FS | 0.0008 | 0.0147 | 0.0007 | met |
| xover_settled (project row) | <= 0.3 % | 0.0062 | 0.0052 | 0.0060 | met |
| core_copy (signoff/core.toml: the core alone, Z copy error, extracted) | <= 0.3 % | 0.083 | 0.195 | 0.075 | met |

BCODE, nominal 31 / 30 / 30, over the samples 23 to 47 (main, same run).
Drawn core (signoff/core.toml, same run): DRC clean in
KLayout's and Magic's rules, LVS matched, bridge 1199 um2, ccii_out 13311
um2; doc/layout_bridge.png, doc/layout_ccii_out.png. Planted faults: `layout_z_finger_on_x` caught by LVS of
ccii_out, `zn_sink_extra_finger` by imbalance_reset, `f2_split_swapped` by
imbalance_dynamic, `knob_bit5_half_units` by balance_monotonic,
`offset_keep_polarity` by the logic bench; `dac_bit4_half_units` could not
be judged, as its row (model) fails without it (pending).

Other figures of the same run (no row): nominal imbalance after the trim
0.30 / 1.78 / 0.19 % at tt / ss_cold / ff_hot (NCODE 31 / 32 / 30); the
supply current 110.5 /
125.2 / 137.1 uA at ss_cold / tt / ff_hot. Block figures (schematic unless
a line says extracted, `signoff sim`) are in doc/blocks.md (the balance
knob and test: "Half-wave balance: the balance code and the balance test";
the balance decision: "itov: the balance decision's switches"); the
crossings of the specification's ranges (schematics) in doc/crossings.md,
one case still open (pending: crossing_core_fh_lowv); the balance trim's
blocks were not run at the crossings.

The trim logic: `rtl/trim_sar.sv`, with the balance trim's outputs BAL,
TN, TP, BYP, HOLD, CREF, SWAP and BCODE[5:0] after the existing ports: test
null in the balance test's zero state, two balance searches (the second
with the comparator's inputs exchanged and NCODE a step up) and their
mean, the normal null, the offset search with N_SET 85: 956 CLK periods
from the TRIM_EN edge, 956 us at 1 MHz; 59 flip-flops.

## Release

`signoff run --release` was not run on this work's commits: the CI runs
took the session's time, and two binding rows (`function`, `model`) fail
without being marked out of reach, so its verdict would be a fail. The last
release run, on 6b2b83c (before ccii_out's fourth cut), gave
signoff/core.toml SIGNOFF PASS and signoff/rectifier.toml SIGNOFF FAIL on
`function` and `imbalance`. What stops a release now: `function` over
mismatch (0.6146 to 0.6742 V, R22) and `model` at ff_hot (2.03 %), both on
signoff/pending with their figures and causes; neither is marked out of
reach in the locked limits (only the lock's owner can mark a row so, with
its three attempts' records).

## Commands

    make          netlists every schematic (xschem), compiles the trim logic
                  (Icarus, for ngspice's d_cosim) and draws the core, then
                  runs the main bench at tt (nominal and 8 samples, 10 to
                  16 min a run on one core, CI on 64eb75a; SIM_J=N passes
                  -j N to signoff sim)
                  and prints its figures and rows (they say "on the
                  schematic", though bridge and ccii_out run as their
                  extraction). scripts/sim_verdict.py then prints one
                  line: make ends 0 when every row printed as missed is on
                  signoff/pending (key rectifier:spec:ROW; `imbalance` on
                  7910b02), and 1 when signoff sim crashed, a run
                  failed, a row was not measured, a missed row is not on the
                  list, no row line was printed or a line can't be read. It
                  reads signoff's words only and judges no figure; it is not
                  a sign-off
    make layout   draws the core (layout/core.tcl, Magic) into build/layout/
                  (part of make's build)
    make layout-png  doc/layout_bridge.png, doc/layout_ccii_out.png from it
    make test     what CI runs (.ci/run calls it): build, the measurement
                  and script tests (tests/), the pending list, then `signoff run` on
                  signoff/core.toml (DRC, LVS, extraction, the core's row) and
                  on signoff/rectifier.toml, each whole
    make model-test, make model-records   the model's tests; its long records
                  (both trim codes swept, 1 MHz, a 20 ms carrier; doc/model.md)
    make logic-bench  the trim logic's self-checking bench (Icarus)
    make flow     the trim logic through the stock OpenROAD flow (build/flow/)
    make crossings  each block's shortest bench at the crossings of the
                  specification's ranges (crossings/crossings.toml, outside
                  CI; about 25 runs, one at a time)
    make halves   the half-waves' apportioning record (records/halves.toml,
                  outside CI): the halves bench at NCODE 32 and at each
                  draw's own DC null over 8 mismatch samples, and nominal over
                  NCODE 28 to 34 and the DC null, at tt, ss_cold and ff_hot
                  (75 runs, HALVES_J at a time, default 3); every run's
                  folder and build/halves/summary.txt
                  (scripts/halves_summary.py)

Tools the project needs: `signoff` (the sign-off command, installed on this
machine), ngspice 45 with its d_cosim and Icarus Verilog 13 (ivlng), xschem,
python3, Magic, Netgen and KLayout (the drawn core's checks), Yosys (with
read_slang) and OpenROAD with the stock flow under `FLOW_HOME` (the logic's
flow), and the sky130A kit under `PDK_ROOT`. The datasheet's plots need
numpy and matplotlib (not used by CI). `signoff run` ends with one
verdict line; only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed is on `signoff/pending`.

## CI time (R10)

Measured in the CI run on 64eb75a (`.ci/run` on a clean clone, 8 cores,
empty HOME, nothing else running): 86 min wall (02:17 to 03:43), about 566
core-minutes (user time). Build, layout, the unit tests and the core's
configuration took the first 2.5 min; then the rectifier's rows, 74 min and
about 532 core-minutes, from the start and end times of each run's files;
then its five faults, about 10 min. By bench (runs x corners and samples,
core-minutes, longest run, when its runs started and ended in minutes from
the rows' first run):

| bench | runs | core-min | longest run | start .. end |
|---|---|---|---|---|
| main (whole IP, logic in d_cosim, 1.96 ms, the 500 kHz segment under 10 ns a step) | 3 + 24 samples | 355.1 | 16.2 min | 0.0 .. 51.4 |
| lin (50 kHz and 1 MHz, 3 corners) | 6 | 73.4 | 23.5 min | 39.5 .. 74.0 |
| imb_step (the segment twice, 3 corners) | 3 | 45.5 | 16.2 min | 51.4 .. 68.0 |
| cmp (30 samples at tt) | 30 | 15.4 | 0.7 min | 41.9 .. 47.6 |
| xover (with its three operating points) | 3 | 14.7 | 5.2 min | 40.7 .. 46.3 |
| model (command bench, 3 corners) | 3 | 10.8 | 3.8 min | 48.4 .. 52.4 |
| blk_balance (64 codes, tt) | 1 | 6.0 | 6.0 min | 52.4 .. 58.3 |
| loop_in, loop_out, loop_foot, startup | 12 | 7.0 | 1.4 min | 47.3 .. 49.8 |
| flow (OpenROAD, one run) | 1 | 3.3 | 3.3 min | 49.8 .. 53.0 |
| logic (Icarus, one run) | 1 | 1.0 | 1.0 min | 48.9 .. 49.8 |

Over 30 min and over 200 core-minutes, by far. main's runs, 10 to 16 min
each, fill all 8 cores for the first 51 min: its 500 kHz segment holds
about 32,000 points under the step pacer against about 5,300 at the 100 ns
step (main had 115 core-minutes on 835c93a). Then the three 1 MHz
linearity runs (a stretch row, up to 23.5 min each) and imb_step (16 min
each) set the wall. Cuts not yet made: the 1 MHz linearity records
(architecture, 1 MHz, R30), and main's 500 kHz segment, whose 160 us of
settling now run at the fine step. The earlier runs: 47.5 min on 835c93a
and about 50 min on d3f787f (the 500 kHz segment at 100 ns), 27.9 min on
18feef0, 31.3 min on e7f1d28, 31.9 min on 1190afc (before the balance
trim). The commits after 64eb75a change docs only.

## Files

```
blocks/*.sch *.sym        leaf cells (xschem), netlisted by make into build/
blocks/core.spice         bridge + ccii_out (the drawn core)
layout/core.tcl           the drawn core: bridge and ccii_out from the kit's
                          device generators, explicit placement and wires
                          (Magic Tcl); scripts/layout_png.py draws its PNGs
blocks/rectifier.spice    the analog top, six blocks wired (two comparators)
benches/*.sp              ngspice decks: main lin xover halves cmp ncmp startup
                          noise loop_in loop_out loop_foot (loop_probe.sp,
                          shared), imb_step (the imbalance figure's time-step
                          error), each block's shortest bench blk_*.sp
                          (blk_balance: the balance knob and test; blk_hold:
                          the balance decision in itov); sources.sp
                          (bench current sources with output resistance and
                          compliance), refs.sp, fixture.sp, logic_c0.sp,
                          pacer.sp (the step pacer: main's 500 kHz segment
                          under 10 ns a step)
scripts/measure.py        the figures of main, lin, xover, halves, startup,
                          imb_step, blk_balance and blk_hold;
                          tests/test_measure.py
scripts/sim_verdict.py    make's exit status from signoff sim's row lines
                          and signoff/pending; tests/test_sim_verdict.py
rtl/trim_sar.sv           the trim search: test null, balance (two searches),
                          null, offset
                          (synthesisable SystemVerilog)
signoff/rectifier.toml    the sign-off configuration (kind models), with the
                          locked limits it includes and signoff/pending
signoff/core.toml         the drawn core (kind analog): DRC, LVS, extraction,
                          its row core_copy (benches/core_dc.sp), layout fault
crossings/crossings.toml  the crossings of the specification's ranges, outside
                          CI (make crossings); results in doc/crossings.md
records/halves.toml       the half-waves' apportioning record, outside CI
                          (make halves; scripts/halves_summary.py); results in
                          doc/blocks.md
tests/faults/             planted faults (patches applied to a copy by signoff)
doc/blocks.md             ports, levels, bias contract, trim timing, matching
doc/review.md             the project's review table (R1-R30)
doc/crossings.md          the crossing runs and what they gave
doc/datasheet.md          the datasheet (pins, use, every row, error budget,
                          noise estimate, layout, plots; scripts/datasheet_*.py)
doc/model.md              the real-number model, its row and its long records
model/                    rectifier_model.sv (real-number model), tb_model.sv
tb/                       the trim logic's self-checking bench around the model
flow/                     the trim logic through the stock OpenROAD flow
                          (run.sh, config.mk, trim_sar.sdc, sta.tcl)
doc/design_review.rst     cases of the second review of the plan
notes/failures.md         design failures, causes and fixes
```
