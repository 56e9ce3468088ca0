# errand-bridge

A current-mode precision full-wave rectifier IP on SKY130 (sky130A) for a
wearable bioimpedance front end (body composition, respiration). It turns a 2
to 200 mV peak carrier (50 kHz nominal) into a DC magnitude, 0.64 V above VREF
at 200 mV peak, linear within 1% of full scale, at 1.62 to 1.98 V and 0 to
70 C. The technique is the all-conveyor rectifier with a current-biased diode
bridge: the bridge bias is set as a current (a replica of two diodes fed
IB/2), passed from the output conveyor's Y to its X, and the bridge current is
taken from its Z.

Status: first cut of the whole circuit, schematics, at the typical corner.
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

RESULTS_TABLE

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

CI_TABLE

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
