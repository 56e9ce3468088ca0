# errand-bridge: datasheet

A current-mode precision full-wave rectifier for SKY130 (sky130A), for a
wearable bioimpedance front end. It turns a 2 to 200 mV peak carrier
(50 kHz nominal) on VIN into a DC magnitude on VOUT: 0.64 V above VREF at
200 mV peak, linear within 1 % of full scale. All-conveyor topology: an
input current conveyor (CCII) turns VIN - VCM into a current through R1, a
current-biased diode bridge takes its magnitude, an output CCII copies the
bridge-top current to VREC, and R2 with an Rf-Cf filter gives VOUT. A 6-bit
output trim and a 6-bit input-side null, searched by the on-chip logic
`trim_sar` against two comparators, remove the offset.

Where a figure comes from: every figure below names the run that made it and
what was simulated. "Extracted" means the drawn core (bridge and ccii_out,
`layout/core.tcl`) as its capacitance-only extraction with the other cells
as schematics; "schematic" means schematics only; "model" means the
real-number model (`model/rectifier_model.sv`, doc/model.md).

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 .. 1.98 V, 0 V | one supply; VSS is the only substrate tie |
| VIN | analog in | VCM +- 0.2 V | the carrier; the bench drives it through 1 kOhm |
| VCM | analog in | 0.60 V | input common level (R1's return), from a low-impedance reference (10 Ohm in the benches) |
| VREF | analog in | 0.30 V | output reference (R2, Cf, the comparator's other input); sinks I_TR (10 uA) and R2's current (up to VREC's full scale over R2, 1.05 V / 50.8 kOhm, about 21 uA), so it needs a low-impedance source (10 Ohm in the benches) |
| IREF | analog in | 1.0 uA sunk from the pin | bias reference; every bias current is a copy |
| VOUT | analog out | VREF .. VREF + 0.7 V | the rectified mean, Rf-Cf filtered (tau 14 us); 2 pF load, no DC load |
| VREC | analog out | VREF .. VREF + 1.05 V | the unfiltered rectified voltage (R2's top) |
| SHORT | logic in | 0 / VDD | 1: the input conveyor's Y on VCM (trim search); from trim_sar |
| NULLPH | logic in | 0 / VDD | 1: null phase (bridge at IB/16, sense switches closed); from trim_sar |
| D5..D0 | logic in | 0 / VDD | output trim code CODE (sinks CODE x 21.4 nA from VREC); reset 30 |
| N5..N0 | logic in | 0 / VDD | null code NCODE, offset binary (32 = no current); reset 32 |
| CMPCLK, NCMPCLK | logic in | 0 / VDD | strobes of the output and null comparators (rising edge decides) |
| CMPOUT, NCMPOUT | logic out | 0 / VDD | the offset comparator's cp > cn (VOUT > VREF in normal use); CS > DS (held until the next strobe) |
| BAL, TN, TP | logic in | 0 / VDD | balance test: Y and R1's return on M = (VCM + VREF)/2, the test resistor from X to M, VCM (TN) or VREF (TP); 0 in normal use |
| B5..B0 | logic in | 0 / VDD | balance code BCODE: the positive half's gain ~0.4 % a code from 32; reset 32 |
| BYP, HOLD | logic in | 0 / VDD | Rf bypassed (VOUT follows VREC) / Rf opened (Cf holds VOUT); 0 in normal use |
| CREF, SWAP | logic in | 0 / VDD | the offset comparator's reference VREF -> VREC / its inputs exchanged; 0 in normal use |

The trim logic `trim_sar` (rtl/trim_sar.sv) drives SHORT, NULLPH, D, N, B,
BAL, TN, TP, BYP, HOLD, CREF, SWAP and the strobes from CLK (1 MHz), RST_N
(asynchronous, active low), TRIM_EN and the two comparator outputs, and
reports TRIM_DONE and the codes (CODE, NCODE, BCODE readback).

## Operating conditions

| quantity | min | typ | max |
|---|---|---|---|
| VDD | 1.62 V | 1.8 V | 1.98 V |
| temperature | 0 C | 27 C | 70 C |
| carrier amplitude (peak) | 2 mV | | 200 mV |
| carrier frequency | | 50 kHz | 500 kHz (crossover row); 1 MHz is a stretch row, not met |
| CLK (trim logic) | 0.957 MHz (the search within 1 ms: 955.4 to 956.1 us at 1 MHz, CI on 64eb75a) | 1 MHz | 1 MHz (the highest rate at which the search has been run) |
| IREF | | 1.0 uA | |

Corners of the sign-off: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C,
resistors and capacitors high), ff_hot (ff, 1.98 V, 70 C, low); mismatch
over 8 fixed-seed samples at each corner where matching sets a row.

## Using it: power-up and trim

1. Raise VDD with RST_N low; CODE = 30, NCODE = 32 and BCODE = 32 (the reset
   codes) hold the output within a few mV of its trimmed value at tt.
2. Release RST_N and wait at least 400 us after VDD reaches 90 % before
   raising TRIM_EN (the startup row's bound; the analog top is ready within
   64 to 95 us at the three corners, CI on 18feef0). A TRIM_EN held high
   from power-up is lowered and raised again then (see 3).
3. A rising edge of TRIM_EN starts a search: 956 CLK periods (956 us at
   1 MHz) to TRIM_DONE, in four phases: the test null (NCODE, 86 periods,
   the bridge at IB/16, the input conveyor's Y and R1's return on the
   midpoint M of VCM and VREF, its test resistor from X to M: the balance
   test's zero state); the balance (BCODE, 180 periods: a 75.8 kOhm test
   resistor from X to VCM, then to VREF, +-2 uA, each trial comparing VREC
   in the two states with VOUT held on Cf; two searches, the second with
   the comparator's inputs exchanged and NCODE a step up, BCODE their
   mean); the null again (NCODE, 86 periods, the divider off); the offset
   phase (CODE, 601 periods, 85 a trial for the filter to settle). In the
   balance phase the IP draws about 52 uA more from the VCM pin (the
   divider, 2 x 2.8 kOhm to VREF) and VOUT is held, then bypassed to VREC:
   VOUT means nothing until TRIM_DONE. BCODE (readback) sets the half-wave
   balance: the positive half's gain rises about 0.4 % a code from code 32.
   VIN is not watched during the search (SHORT = 1). A TRIM_EN edge
   during a search is ignored. Only a rising edge seen after the reset
   starts a search: a TRIM_EN already high when RST_N is released, or rising
   in the CLK period of the release, starts nothing (the codes stay at 30
   and 32) until TRIM_EN has been low for at least one CLK period and rises
   again. The logic bench tests it (row logic_bench, `signoff sim
   signoff/rectifier.toml logic --corner tt`, failures 0: TRIM_EN high
   through the release, and rising just before and just after it, with no
   search for 1000 periods; then low for one period and high: a whole
   search).
4. After TRIM_DONE the codes hold until the next search or reset.

## Electrical characteristics

Every row of the specification, from the CI run on commit 64eb75a
(`.ci/run` on a clean clone: signoff/core.toml SIGNOFF PASS; the rectifier's
rows as in the table; the balance trim in: the input conveyor's sixth cut,
itov's hold, trim_sar's balance phase; main's 500 kHz segment under 10 ns a
step; the README gives the verdicts). The table below is generated by
`python3 scripts/datasheet_table.py build` from that run's values and the
rows' limits; "least" and "greatest" are over the three corners and, where
the row asks, 8 mismatch samples at each ("values" counts them); "typ" is
tt, nominal. The per-corner figures are in the README.

| row | limit | unit | least | typ (tt) | greatest | values | simulated |
|---|---|---|---|---|---|---|---|
| function_tt | 0.6272 .. 0.6528 | V | 0.6383 | 0.6383 | 0.6383 | tt | extracted core + schematics |
| function | 0.6144 .. 0.6656 | V | 0.6146 |  | 0.6742 | 24 | extracted core + schematics |
| trim_time | <= 1000 | us | 955.4 | 955.4 | 956.1 | 3 | extracted core + schematics |
| supply_current | <= 150 | uA | 125.2 | 125.2 | 125.2 | tt | extracted core + schematics |
| offset | -1 .. 1 | mV | -0.1413 |  | 0.3794 | 24 | extracted core + schematics |
| offset_untrimmed (stretch) | (printed) | mV | -1.046 |  | 5.325 | 24 | extracted core + schematics |
| trim_range | >= 1 | LSB | 11 |  | 31 | 24 | extracted core + schematics |
| linearity | <= 1 | % | 0.2618 | 0.2817 | 0.3357 | 3 | extracted core + schematics |
| crossover | <= 3 | % | 0.03186 | 0.05966 | 0.09236 | 3 | extracted core + schematics |
| imbalance | <= 3 | % | 0.0156 |  | 2.399 | 24 | extracted core + schematics |
| comparator_offset | <= 1.5 | mV | 0.6063 |  | 0.6063 | tt, sigma of 30 samples | schematic (itov, comparator) |
| stability_in | >= 45 | deg | 50.91 | 62.71 | 66.27 | 9 | extracted core + schematics |
| stability_out | >= 45 | deg | 47.39 | 55.6 | 81.03 | 9 | extracted core + schematics |
| stability_foot | >= 45 | deg | 54.78 | 59.38 | 69.08 | 9 | extracted core + schematics |
| startup | <= 400 | us | 65.13 | 88.21 | 95.61 | 3 | extracted core + schematics |
| model | <= 2 | % | 0.1943 | 0.287 | 2.028 | 3 | extracted core + schematics, against the model |
| logic_bench | <= 0 |  | 0 | 0 | 0 | tt | logic (Icarus, around the model) |
| logic_reset | <= 0 |  | 0 | 0 | 0 | tt | logic (Icarus, around the model) |
| flow_violations | <= 0 |  | 0 | 0 | 0 | tt | logic (OpenROAD, routed) |
| flow_slack_slow | >= 0 | ns | 0.6175 | 0.6175 | 0.6175 | tt | logic (OpenROAD, routed) |
| flow_slack_fast | >= 0 | ns | 0.1641 | 0.1641 | 0.1641 | tt | logic (OpenROAD, routed) |
| linearity_1mhz (stretch) | <= 1 | % | 17.65 | 17.65 | 19.4 | 3 | extracted core + schematics |
| offset_stretch (stretch) | -0.5 .. 0.5 | mV | -0.1413 |  | 0.3794 | 24 | extracted core + schematics |
| imbalance_reset | <= 3 | % | 0.636 | 0.636 | 1.687 | 3 | extracted core + schematics |
| imbalance_dynamic | <= 0.5 | % | 0.2402 | 0.4651 | 0.4651 | 3 | extracted core + schematics |
| imbalance_step_error | <= 0.1 | % | 0.001577 | 0.004227 | 0.004227 | 3 | extracted core + schematics |
| imbalance_max_step | <= 10 | ns | 8.647 |  | 8.784 | 24 | extracted core + schematics |
| balance_range | >= 1 | LSB | 16 |  | 31 | 24 | extracted core + schematics |
| balance_step | <= 0.5 | % | 0.445 | 0.445 | 0.445 | tt | schematic (ccii_in alone) |
| balance_monotonic | <= 0 | steps | 0 | 0 | 0 | tt | schematic (ccii_in alone) |
| balance_test_symmetry | <= 0.2 | % | 0.005935 | 0.005935 | 0.005935 | tt | schematic (ccii_in alone) |
| vcd_min | >= 0.2 | V | 0.277 | 0.2995 | 0.3143 | 3 | extracted core + schematics |
| before_settled | <= 0.05 | mV | 1.073e-08 | 3.184e-08 | 1.312e-07 | 3 | extracted core + schematics |
| lin_settled | <= 0.05 | % | 0.0007203 | 0.0008207 | 0.0147 | 3 | extracted core + schematics |
| xover_settled | <= 0.3 | % | 0.005224 | 0.006195 | 0.006195 | 3 | extracted core + schematics |
| core_copy | <= 0.3 | % | 0.07491 | 0.08323 | 0.1951 | 3 | extracted core |

Rows missed: `function` over mismatch and `model` at ff_hot (pending, see
Known limits); `linearity_1mhz` is a stretch row. Figures not in a row:
supply current 110.5 / 125.2 / 137.1 uA at ss_cold / tt / ff_hot (main);
trim time 956 us at 1 MHz; the untrimmed offset above is printed only.

## Error budget: where the errors come from

From block runs, each named; "σ" is over 30 fixed-seed mismatch samples at
tt. Offsets are referred to the input by G = 5.027 (1 mV at the input is
5 mV at VOUT, 98.9 nA at VREC through R2 = 50.8 kOhm).

**Offset.** Before the trim (CI on 835c93a: -1.05 to +5.33 mV over 24
samples; -0.34 to +1.29 mV on 18feef0, other draws):

| source | block run | size | at the input |
|---|---|---|---|
| output conveyor: the Z copy of the standing currents through MX/MZ (Is + IB = 5.14 uA) | blk_core, schematic, 30 samples (the figure is in ccii_out's device notes) | ~100 nA σ | ~1.0 mV σ: the largest part |
| mirrors: Is cancellation, IS_X on T against IS_REC on VREC | model_core at tt (model bench, 6b2b83c) | 6.9 nA | 0.07 mV |
| bridge: rest current IB against the reset code's DAC current | model_core | 143.0 to 143.4 nA over the corners (cancelled at tt by C0) | under 0.05 mV |
| input conveyor: Y - X offset, input-side offset current | blk_ccii_in, schematic, 30 samples (fifth cut, ad87709) | 0.54 mV σ, 143 nA σ | second order at rest (through the bridge law); the null phase removes the current (NCODE 13 to 41 in CI) |

After the trim (-0.14 to +0.38 mV over 24 samples, CI on 835c93a): the
comparator, 0.61 mV σ at VOUT (cmp, 30 samples, same run) = 0.12 mV σ;
the DAC step, 21.4 nA = 1.09 mV at VOUT, halved by the centring = +-0.11 mV.

**Crossover** (20 mV peak, the 500 kHz mean against the 50 kHz mean; CI on
835c93a, extracted core: 0.06 / 0.09 / 0.03 % at tt / ss_cold / ff_hot; 0.12 /
0.13 / 0.34 % on 18feef0, before the balance trim's cells):

| source | block run | tt / ss_cold / ff_hot |
|---|---|---|
| bridge and output conveyor (node charge through r_d = 2 n V_T / IB, the foot held through the cusps) | blk_core, extracted core (b3340d5), 2 uA peak | 0.066 / 0.059 / 0.062 % |
| input conveyor (the follower's gain at 500 kHz against 50 kHz) | blk_ccii_in, schematic (`signoff sim ... blk_ccii_in --corner tt,ss_cold,ff_hot`, fifth cut, ad87709), its X follower's gain at 500 kHz against 50 kHz, 20 mV | 0.21 / 0.38 / 0.05 % |

**Gain** (the function row over mismatch: 0.6146 to 0.6742 V on the
extracted core, 4 of 24 samples outside, CI on 835c93a, limit 0.6144 to
0.6656 V; nominal 0.6383 / 0.6345 / 0.6352 V; 0.620 to 0.656 V before the
balance trim, CI on 18feef0. The balance trim sets G+ onto G-, so the
full-scale gain follows G- alone (design review R22; on the pending
list)):

| source | block run | size |
|---|---|---|
| input conveyor: the mean of the two half-wave gains at full scale | blk_ccii_in, schematic, 30 samples (fifth cut, ad87709) | 1.06 % σ |
| output conveyor: the Z copy's gain over the signal (MX/MZ, 140/1.4) | core_dc, extracted core, 30 samples (the fourth cut, c33c564) | 1.06 % σ (1.40 % with MX/MZ at 100/1) |
| output conveyor: the Z copy's worst error at full scale, nominal | core_dc, extracted core (CI on 18feef0, row core_copy) | 0.08 / 0.20 / 0.07 % |
| bridge: the bridge law against sqrt(I^2 + IB^2) + Is, nominal (zerr, see below) | core_dc, extracted core (MX/MZ 100/1, 6b2b83c); MX/MZ 140/1.4 at tt (`signoff sim signoff/core.toml core_dc --corner tt`, 7910b02) | 0.12 / 0.27 / 0.71 % of 23 uA; 0.108 % at tt |
| resistors: R2/R1, one width of res_high_po | model_in, model_out (R1 10.01 / 11.12 / 8.83 kOhm; R2 follows) | ratio held; the nominal gain moves -0.6 % at ff_hot |

The two conveyors' copies set the spread: together about 1.5 % σ, against
the +-4 % of the row (the budget gives each 0.5 % σ).

The bridge law's row: core_dc stands in for the input conveyor's Z outputs
with 40 MOhm between C and D, whose current does not reach the bridge. Against
the commanded current that moves the law by about 0.65 % of I at +-2 uA (the
model bench's first cut, failure notes, model section; 0.48 % at tt in
core_dc, extracted core, a copy of the bench that printed it, 7910b02). zerr
is reckoned against the current measured into C, after that resistor, so the
figures above do not hold that share: the same copy without the resistor gave
0.1083 % at tt against 0.1076 % with it.

**Imbalance** (20 mV peak, 500 kHz, after the whole trim with the balance
trim: 0.02 to 2.40 % over 24 samples, CI on 64eb75a, extracted core, limit
3 %; nominal 0.30 / 1.78 / 0.19 % at tt / ss_cold / ff_hot, NCODE 31 / 32 /
30, BCODE 31 / 30 / 30. Read with main's 500 kHz segment under 10 ns a step,
at most 8.8 ns; the figure moves 0.004 points at most between that step and
half of it (imb_step, same run). The nominal 1.78 % at ss_cold is past the
budget's 1 % nominal part and not apportioned here; the same top with NCODE
31 in place of 32 read 0.11 % (issue 22's run at a 4 ns step, not a project
bench), and one null step is about 1.4 % at the 2 uA peak (the null's row
below)):

| source | run | size |
|---|---|---|
| the dynamic term (500 kHz against +-20 mV DC), each draw at its own DC null | halves bench, `make halves` (ad87709), 8 samples and nominal at each corner | mean +0.12 / +0.21 / -0.12 %, 0.29 / 0.11 / 0.28 % σ |
| the null's residue: half a step either way once the centring unit engages | blk_ccii_in (ad87709): step 14.1 nA, centring 0.49 of a step | within +-0.7 % (2 d / I_pk at 2 uA) |
| the half-wave gain difference at +-2 uA (Z-'s chain against Z+'s), static | blk_ccii_in, schematic, 30 samples (ad87709); blk_balance, 21 samples (the sixth cut, cc6ae7f) | 2.67 % σ untrimmed (3.04 % σ with the sixth cut); after the balance trim's pick 0.21 % σ (-0.51 .. +0.31 %) |
| the balance decision: the test's reading and the comparator's threshold | blk_balance (test reading less the true difference, 21 samples); blk_hold (threshold, nominal) | 0.15 % σ; +0.09 to +0.13 mV of V_N - V_P, about a quarter of a code (0.4 % a code), the same with SWAP 0 and 1 |

The apportioning, before and after the input conveyor's fifth cut, is in the
block notes (doc/blocks.md, Half-wave balance).

## Noise (an estimate)

ngspice has no periodic noise analysis and its devices are silent in a
transient, so this is an estimate from `.noise` at two operating points of
the analog top at the reset codes (benches/noise.sp, `signoff sim
signoff/rectifier.toml noise --corner tt,ss_cold,ff_hot`, commit ad87709:
the input conveyor's fifth cut, the core drawn and extracted with ccii_out's
fourth cut): the rms noise of VOUT - VREF from 1 Hz to 10 MHz (the Rf-Cf
filter sets the band), referred to the input by G = 5.027. It leaves out the
clocked parts (comparators, logic) and the carrier's switching of the bridge.

| operating point | tt | ss_cold | ff_hot |
|---|---|---|---|
| at rest (VIN = VCM), output, uV rms | 87.7 | 80.8 | 87.3 |
| at rest, referred to the input, uV rms | 17.4 | 16.1 | 17.4 |
| steered (VIN = VCM + 100 mV DC), output, uV rms | 242.7 | 221.7 | 230.0 |
| steered, referred to the input, uV rms | 48.3 | 44.1 | 45.7 |

Not rerun with the balance trim's cells (itov's Cf in 5 units and the mux's
4.1 pF on VOUT's side hold VOUT's capacitance at 11 pF). The rest figures rose from 69.2 / 71.5 / 68.2 uV (commit 56995bd, before
the fifth cut); the runs do not apportion the rise by device. The main change
between the two circuits at rest is the input conveyor's X-stage rest current
(3.5 uA against 1.7 uA at tt) in the X stage and its four copies.

## Layout

The core, bridge and output conveyor, is drawn (`layout/core.tcl`, Magic,
from the kit's device generators; `make layout`), checked by `signoff run
signoff/core.toml` (KLayout and Magic DRC clean, LVS matched against the
xschem netlists, capacitance-only extraction) and simulated as extracted in
every whole-circuit row. The other cells (bias, ccii_in, itov, the two
comparators) and the trim logic's own layout are not drawn here (the flow
places and routes trim_sar on sky130_fd_sc_hd: 2268 um2 of cells).

| cell | size | area | matching |
|---|---|---|---|
| bridge | 69.7 x 17.2 um | 1199 um2 | the four bridge diodes and the replica's two, each in its own n-well on its source, as W = 3 um units in one two-row common-centroid array (Da/Db, Dc/Dd, Dr1/Dr2 share its centre), DTR in it, dummies at the ends; C and D mirror images; a VSS tap ring |
| ccii_out | 199.1 x 66.9 um | 13311 um2 | MX/MZ as 20 units (14/1.4) ABBA x5 and MXC/MZC as 30 units, common centroid, dummies at the ends; M1/M2, M3/M4 and the foot pair MF1/MF2 ABBA |

![bridge](layout_bridge.png)
![ccii_out](layout_ccii_out.png)

## Plots

Not remade with the balance trim: the trim search plot shows the search of
18feef0, before its balance phase. Made by `scripts/datasheet_plots.py` from
the CI run on 18feef0 (transfer, trim search) and from `signoff sim signoff/rectifier.toml xsweep --corner
tt,ss_cold,ff_hot` on commit ad87709 (the input conveyor's fifth cut), for
the crossover, extracted core. The 20 mV mean against the 50 kHz mean:
+0.13 / +0.13 / +0.35 % at 500 kHz, +0.98 / +0.39 / +1.50 % at 1 MHz,
+3.37 / +0.46 / +5.07 % at 2 MHz (tt / ss_cold / ff_hot; the fourth cut
read -2.6 / -7.9 / +0.4 % at 2 MHz).

![transfer curve and its deviation from the best-fit line, 50 kHz](transfer.png)

![crossover: the 20 mV mean against the 50 kHz mean](crossover.png)

![the trim search at tt: NCODE, CODE and VOUT - VREF](trim.png)

## Known limits

What stops a release (`signoff run --release`; the README gives its last
verdict), on signoff/pending with its figure and reason:

- `function` over mismatch: VOUT at 200 mV reaches 0.6742 V (limit 0.6656
  V), 4 of 24 samples outside (CI on 835c93a): the balance knob moves the
  positive half's gain alone, so the full-scale gain follows the negative
  half's (R22); the knob's mean-holding half was tried and not kept.
- `model` at ff_hot: 2.03 % (limit 2 %, CI on 835c93a); the transistor top's
  op-point search for the model's comparison landed 9 to 11 BCODE steps
  below the trim's, as it held BCODE at 0 through its test null; with that
  mended (branch wip-model-top, not yet in CI) the row reads 1.50 % at
  ff_hot. While it fails, the model's planted fault can't be judged.
- The crossing ff, 1.62 V, 70 C, res/cap low (not a row of the
  specification; pending as a crossing case): the output conveyor's Z copy
  error 0.83 % at VREC = 1.35 V (schematic, fourth cut).

Stretch rows: `linearity_1mhz` is missed (17.7 to 19.4 % of full scale: the
input conveyor slews at 200 mV, 1 MHz); the real-number model does not
follow the transistors there (doc/model.md). `offset_stretch` is met.
