# errand-bridge

A current-mode precision full-wave rectifier IP on SKY130 (sky130A) for a
wearable bioimpedance front end (body composition, respiration). It turns a 2
to 200 mV peak carrier (50 kHz nominal) into a DC magnitude, 0.64 V above VREF
at 200 mV peak, linear within 1% of full scale, at 1.62 to 1.98 V and 0 to
70 C. The technique is the all-conveyor rectifier with a current-biased diode
bridge: the bridge bias is set as a current (a replica of two diodes fed
IB/2), passed from the output conveyor's Y to its X, and the bridge current is
taken from its Z.

Status: second cut of the whole circuit, schematics, simulated at the three
sign-off corners and over mismatch, and each block at the crossings of the
specification's ranges. Every binding transistor row is met at tt, ss_cold
and ff_hot except `imbalance` over mismatch (7 of 24 samples over 3%), which
stays on the pending list with its figure and five recorded attempts. CI
takes 24 min on 8 cores and about 120 core-minutes (see CI time). The
rows not met yet, and the parts not built yet (the drawn core, the
real-number model, the logic bench and flow), are listed in
`signoff/pending`, which CI prints.

## Block diagram

```
 VIN -1k-[SHORT mux]-Y  ccii_in  X--R1--VCM          I = (VIN - VCM) / R1
                        |  X <- null DAC (N[5:0], offset binary, 8.7 nA a step)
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
                             VREC --Rf-- VOUT --Cf-- VREF
                             comparator(VOUT, VREF) -> CMPOUT -> trim_sar
                             comparator(CS, DS)     -> NCMPOUT -> trim_sar
                             trim_sar -> SHORT, NULLPH, N[5:0], D[5:0],
                                         CMPCLK, NCMPCLK, TRIM_DONE
```

Blocks, ports, the bias contract, the trim timing and the block matching
figures: `doc/blocks.md`. The leaf cells are
xschem schematics in `blocks/` (bias, ccii_in, bridge, ccii_out, itov,
comparator); the levels above are SPICE (`blocks/core.spice`,
`blocks/rectifier.spice`); the trim search is `rtl/trim_sar.sv`.

## Table of results

All figures are from the schematics (no layout is drawn yet), from the CI run
(`.ci/run` on a clean clone, `signoff run signoff/rectifier.toml`) on commit
b0573ef (2026-12-25), verdict SIGNOFF OPEN. A range is the least and greatest
over 8 fixed-seed mismatch samples at that corner; loop rows give the worst of
rest, full source and full sink current; other figures are nominal.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| function_tt: VOUT - VREF at 200 mV, 50 kHz, trimmed | 0.6272..0.6528 V | 0.6396 | | | met |
| function (8 samples) | 0.6144..0.6656 V | 0.6180..0.6609 | 0.6159..0.6624 | 0.6168..0.6537 | met |
| trim_time | <= 1000 us | 878.4 | 879.0 | 878.4 | met |
| supply_current | <= 150 uA | 117.1 | | | met |
| offset (after trim, 8 samples) | -1..1 mV | -0.14..0.25 | -0.23..0.19 | -0.19..0.16 | met |
| offset_untrimmed (printed, 8 samples) | | -1.66..2.25 | -1.77..2.69 | -1.51..1.84 | printed |
| trim_range (8 samples) | >= 1 LSB | 22..30 | 21..30 | 22..30 | met |
| linearity, 50 kHz | <= 1 % FS | 0.27 | 0.33 | 0.23 | met |
| crossover | <= 3 % | 0.07 | 0.12 | 0.34 | met |
| imbalance (after the whole trim, 8 samples) | <= 3 % | 0.60..4.93 | 0.40..5.80 | 0.53..5.28 | missed: 7 of 24 over (pending) |
| comparator_offset (sigma, 30 samples at tt) | <= 1.5 mV | 0.64 | | | met |
| stability_in (phase margin) | >= 45 deg | 54.2 | 55.6 | 49.7 | met |
| stability_out (phase margin) | >= 45 deg | 62.9 | 69.6 | 55.9 | met |
| stability_foot (phase margin) | >= 45 deg | 61.6 | 65.8 | 57.0 | met |
| startup (1 ms ramp to VOUT and IDD settled) | <= 400 us | 55 | 76 | 59 | met |
| model, logic_bench, logic_reset, flow_* | | | | | not built yet (pending) |
| linearity_1mhz (stretch) | <= 1 % FS | 17.4 | 18.0 | 15.0 | missed (stretch, gates nothing) |
| offset_stretch (stretch, 8 samples) | -0.5..0.5 mV | -0.14..0.25 | -0.23..0.19 | -0.19..0.16 | met |
| imbalance_reset (project row: xover, reset codes, no null) | <= 3 % | 1.58 | 0.63 | 2.83 | met |
| vcd_min (project row: lowest C/D node at 200 mV, lin) | >= 0.2 V | 0.300 | 0.316 | 0.277 | met |
| before_settled (project row: VOUT drift before the search) | <= 0.05 mV | 2.4e-07 | 1.3e-07 | 6.0e-08 | met |
| lin_settled (project row) | <= 0.05 % FS | 0.0006 | 0.0012 | 0.0002 | met |
| xover_settled (project row) | <= 0.3 % | 0.0007 | 0.0051 | 0.0001 | met |

Other figures of the same run (no row): nominal imbalance after the trim
0.74 / 1.89 / 1.38 % and null codes 17 to 41 over the 24 samples (main);
converged offset codes 22 to 42; BT swings 18.9 / 11.1 / 13.9 mV pp at
500 kHz, 20 mV (xover, tt / ss_cold / ff_hot). The planted fault `zn_sink_extra_finger` (a ninth finger on the
input conveyor's Z- sink) was caught by the project row imbalance_reset.

Block figures (schematic, `signoff sim`, 30 fixed-seed samples at tt unless
a line says otherwise) are in the block notes (doc/blocks.md, matching
figures): half-wave gain difference at +-2 uA 3.3 % sigma (budget 1 %),
input-side offset current 81.5 nA sigma, full-scale half-wave gains 2.00 /
1.93 % sigma, their mean 1.14 %, output conveyor Z copy 1.17 %. The crossings
of the specification's ranges (fast and hot at 1.62 V, fast with res/cap
high, slow with res/cap low) are in doc/crossings.md; one block case there is
still open (pending: crossing_core_fh_lowv).

Not run yet: noise (a .noise estimate), anything on an extracted layout.

## Commands

    make          netlists every schematic (xschem) and compiles the trim logic
                  (Icarus, for ngspice's d_cosim), then runs the main bench at
                  tt and prints its figures
    make layout   draws the core (layout/core.tcl, Magic) into build/layout/
                  (part of make's build)
    make layout-png  doc/layout_bridge.png, doc/layout_ccii_out.png from it
    make test     what CI runs (.ci/run calls it): build, the measurement
                  tests (tests/), the pending list, then `signoff run` on
                  signoff/core.toml (DRC, LVS, extraction, the core's row) and
                  on signoff/rectifier.toml, each whole
    make crossings  each block's shortest bench at the crossings of the
                  specification's ranges (crossings/crossings.toml, outside
                  CI; about 25 runs, one at a time)

Tools the project needs: `signoff` (the sign-off command, installed on this
machine), ngspice 45 with its d_cosim and Icarus Verilog 13 (ivlng), xschem,
python3, Magic, Netgen and KLayout (the drawn core's checks), and the sky130A
kit under `PDK_ROOT`. `signoff run` ends with one
verdict line; only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed is on `signoff/pending`.

## CI time (R10)

Measured in the CI run above (`.ci/run` on a clean clone of b0573ef, 8 cores,
empty HOME; Magic and KLayout layout checks ran beside it for a
few minutes): 23.8 min wall (1425 s), about 120 core-minutes of ngspice, from
the start and end times of each run's files. By bench (runs x corners and
samples, core-minutes, longest run, when its runs started and ended in
minutes from the first run):

| bench | runs | core-min | longest run | start .. end |
|---|---|---|---|---|
| main (whole IP, logic in d_cosim, 1.86 ms) | 3 + 24 samples | 62.1 | 2.6 min | 0.0 .. 9.0 |
| lin (50 kHz and 1 MHz, 3 corners) | 6 | 35.8 | 11.7 min | 7.0 .. 21.9 |
| cmp (30 samples at tt) | 30 | 10.6 | 0.5 min | 7.6 .. 10.1 |
| xover | 3 | 4.7 | 1.6 min | 7.3 .. 9.0 |
| loop_in, loop_out, loop_foot, startup | 12 | 2.6 | 0.3 min | 9.8 .. 10.4 |
| faults (imbalance_reset, 3 corners) | 3 | 4.4 | 1.5 min | after the rows |

Build and the measurement tests take under a minute. Inside 30 min and 200
core-minutes. main halved (122 to 62 core-minutes, same figures) once its
1 MHz clock became a sine that the logic's input bridge squares, running only
through the reset and the search: the 2 ns edges of a pulse clock cost about
24 time steps a period, two thirds of main's steps. Still over the
architecture's 10 min a run: the three 1 MHz linearity runs (a stretch row,
11.0 to 11.7 min each), which start once the main runs are done (the sign-off
command schedules by row, and that row comes last) and end the run alone.

## Files

```
blocks/*.sch *.sym        leaf cells (xschem), netlisted by make into build/
blocks/core.spice         bridge + ccii_out (the drawn core)
layout/core.tcl           the drawn core: bridge and ccii_out from the kit's
                          device generators, explicit placement and wires
                          (Magic Tcl); scripts/layout_png.py draws its PNGs
blocks/rectifier.spice    the analog top, six blocks wired (two comparators)
benches/*.sp              ngspice decks: main lin xover cmp ncmp startup noise
                          loop_in loop_out loop_foot (loop_probe.sp, shared),
                          each block's shortest bench blk_*.sp; sources.sp
                          (bench current sources with output resistance and
                          compliance), refs.sp, fixture.sp, logic_c0.sp
scripts/measure.py        the figures of main, lin, xover and startup;
                          tests/test_measure.py
rtl/trim_sar.sv           the trim search, null phase then offset phase
                          (synthesisable SystemVerilog)
signoff/rectifier.toml    the sign-off configuration (kind models), with the
                          locked limits it includes and signoff/pending
signoff/core.toml         the drawn core (kind analog): DRC, LVS, extraction,
                          its row core_copy (benches/core_dc.sp), layout fault
crossings/crossings.toml  the crossings of the specification's ranges, outside
                          CI (make crossings); results in doc/crossings.md
tests/faults/             planted faults (patches applied to a copy by signoff)
doc/blocks.md             ports, levels, bias contract, trim timing, matching
doc/review.md             the project's review table (R1-R19)
doc/crossings.md          the crossing runs and what they gave
doc/design_review.rst     cases of the second review of the plan
notes/failures.md         design failures, causes and fixes
```
