# errand-bridge

A current-mode precision full-wave rectifier IP on SKY130 (sky130A) for a
wearable bioimpedance front end (body composition, respiration). It turns a 2
to 200 mV peak carrier (50 kHz nominal) into a DC magnitude, 0.64 V above VREF
at 200 mV peak, linear within 1% of full scale, at 1.62 to 1.98 V and 0 to
70 C. The technique is the all-conveyor rectifier with a current-biased diode
bridge: the bridge bias is set as a current (a replica of two diodes fed
IB/2), passed from the output conveyor's Y to its X, and the bridge current is
taken from its Z.

Status: first cut of the whole circuit, schematics, simulated at the three corners.
The main function is met at tt with the trim logic running in the loop; the
rows not met yet, and the parts not built yet (the drawn core, the
real-number model, the logic bench and flow), are listed in `signoff/pending`,
which CI prints.

## Block diagram

```
 VIN -1k-[SHORT mux]-Y  ccii_in  X--R1--VCM          I = (VIN - VCM) / R1
                        ZP -> C    ZN -> D
                                |      |
   bias (from IREF)     T +--Da--C--Dc--+ BT = VREF     bridge: 4 diode-connected
     IS_X -> T          +--Db--D--Dd--+                  pfet_01v8_lvt, own wells
     IS_REC -> VREC     T = X of ccii_out, Y = REP = VREF + 2 V_D(IB/2) (replica)
     I_REP -> REP       current out of X: sqrt(I^2 + IB^2) + Is, copied to Z
     I_DAC -> itov
                        Z -> VREC --R2-- VREF       DAC sinks code x I_LSB
                             VREC --Rf-- VOUT --Cf-- VREF
                             comparator(VOUT, VREF) -> CMPOUT -> trim_sar
                             trim_sar -> SHORT, D[5:0], CMPCLK, TRIM_DONE, CODE
```

Blocks, ports and the bias contract: `docs/blocks.md`. The leaf cells are
xschem schematics in `blocks/` (bias, ccii_in, bridge, ccii_out, itov,
comparator); the levels above are SPICE (`blocks/core.spice`,
`blocks/rectifier.spice`); the trim search is `rtl/trim_sar.sv`.

## Table of results

All figures are from the schematics (no layout is drawn yet), from the CI run
`signoff run signoff/rectifier.toml` on commit 1fa6d09 (2026-12-24), verdict
SIGNOFF OPEN. A range is the least and greatest over 8 fixed-seed mismatch
samples; loop rows give the worst of rest, full source and full sink current.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| function_tt: VOUT - VREF at 200 mV, 50 kHz, trimmed | 0.6272..0.6528 V | 0.6395 | | | met |
| function | 0.6144..0.6656 V | 0.6395 | 0.6456 | 0.3915 | missed at ff_hot (pending, R11) |
| trim_time | <= 1000 us | 803 | 793 | 802 | met |
| supply_current | <= 150 uA | 98.5 | | | met |
| offset (after trim, 8 samples) | -1..1 mV | -0.12..0.32 | -0.13..0.20 | -0.12..0.36 | met |
| offset_untrimmed (printed, 8 samples) | | -1.24..3.89 | -1.08..4.32 | -0.83..4.93 | printed |
| trim_range (8 samples) | >= 1 LSB | 16..31 | 21..31 | 9..30 | met |
| linearity, 50 kHz | <= 1 % FS | 0.29 | 0.35 | 11.07 | missed at ff_hot (pending, R11) |
| crossover | <= 3 % | 0.039 | 0.005 | 0.151 | met |
| imbalance | <= 3 % | 0.86 | 0.92 | 2.01 | met |
| comparator_offset (sigma, 30 samples at tt) | <= 1.5 mV | 0.64 | | | met |
| stability_in (phase margin) | >= 45 deg | 54.6 | 48.0 | 50.6 | met |
| stability_out (phase margin) | >= 45 deg | 62.0 | 69.0 | 51.7 | met |
| model, logic_bench, logic_reset, flow_* | | | | | not built yet (pending) |
| linearity_1mhz (stretch) | <= 1 % FS | 1.17 | 1.71 | 12.73 | missed (stretch, gates nothing) |
| offset_stretch (stretch, 8 samples) | -0.5..0.5 mV | -0.12..0.32 | -0.13..0.20 | -0.12..0.36 | met |
| imbalance_mismatch (project row, 8 samples) | <= 3 % | 3.8..42.8 | 3.6..38.7 | 5.1..49.1 | missed (pending) |
| lin_settled (project row) | <= 0.05 % FS | 0.0002 | 0.0017 | 0.0004 | met |
| xover_settled (project row) | <= 0.3 % | 0.0004 | 0.0042 | 0.00004 | met |

Other figures of the same run (no row): VOUT ripple 0.091 V pp at tt (main);
the planted fault `zn_sink_extra_finger` (a ninth finger on the input
conveyor's Z- sink) was caught by the imbalance row. Block figures
(schematic, `signoff sim signoff/rectifier.toml BENCH --corner tt`): bias 5.8
uA (blk_bias); Y-X offset 0.06 mV systematic, 0.59 mV sigma over 150 samples
(blk_ccii_in, run while designing); output conveyor offset 1.0 mV sigma over
30 samples (blk_core, run while designing); R2 51.4 kOhm, I_LSB 21.4 nA, DNL
under 0.01 LSB nominal (blk_itov); comparator 3.3 uA, no wrong decision at
+-1 mV (blk_comparator).

Not run yet: noise (.noise estimate), the crossings of the specification's
ranges (slow and cold against fast and hot at low supply, passives against
transistors) for each block's bench, and anything on an extracted layout.

## Commands

    make          netlists every schematic (xschem) and compiles the trim logic
                  (Icarus, for ngspice's d_cosim), then runs the main bench at
                  tt and prints its figures
    make test     what CI runs (.ci/run calls it): build, the measurement
                  tests (tests/), the pending list, then
                  `signoff run signoff/rectifier.toml`, whole

Tools the project needs: `signoff` (the sign-off command, installed on this
machine), ngspice 45 with its d_cosim and Icarus Verilog 13 (ivlng), xschem,
python3, and the sky130A kit under `PDK_ROOT`. `signoff run` ends with one
verdict line; only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed is on `signoff/pending`.

## CI time (R10)

Measured in the CI run above (`.ci/run` on a clean clone, 8 cores, empty
HOME): 22.4 min wall, about 152 core-minutes of ngspice. By bench (runs x
corners and samples, core-minutes, longest run):

| bench | runs | core-min | longest run |
|---|---|---|---|
| main (whole IP, logic in d_cosim, 1.7 ms) | 3 + 24 samples | 67.5 | 3.4 min |
| cmp (30 samples at tt) | 30 | 45.1 | 2.2 min |
| xover (3 + 24 samples for imbalance_mismatch) | 27 | 25.0 | 1.2 min |
| lin (50 kHz and 1 MHz, 3 corners) | 6 | 19.8 | 6.7 min |
| loop_in, loop_out | 3 + 3 | 1.0 | 0.2 min |
| faults (imbalance row, 3 corners) | 3 | about 3 | |

Build and the measurement tests take under a minute. No run is over 10 min;
on a 2-core machine the same work is about 80 min.

## Files

```
blocks/*.sch *.sym        leaf cells (xschem), netlisted by make into build/
blocks/core.spice         bridge + ccii_out (the future drawn core)
blocks/rectifier.spice    the analog top, six blocks wired
benches/*.sp              ngspice decks: main lin xover cmp loop_in loop_out,
                          and each block's shortest bench blk_*.sp
scripts/measure.py        the figures of main, lin and xover; tests/test_measure.py
rtl/trim_sar.sv           the trim search (synthesisable SystemVerilog)
signoff/rectifier.toml    the sign-off configuration (kind models), with the
                          locked limits it includes and signoff/pending
tests/faults/             planted faults (patches applied to a copy by signoff)
docs/blocks.md            ports, levels, bias contract
docs/review.md            the project's review table (R1-R11)
doc/design_review.rst     cases of the second review of the plan
notes/failures.md         design failures, causes and fixes
```
