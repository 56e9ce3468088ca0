# errand-bridge: the real-number model

`model/rectifier_model.sv` is a real-number SystemVerilog model of the analog
top (`blocks/rectifier.spice`) as the trim logic sees it: VIN, SHORT, NULLPH,
CODE, NCODE, the two comparator strobes and the balance trim's BAL, TN, TP,
BCODE, BYP, HOLD, CREF and SWAP in; CMPOUT, NCMPOUT, VREC, VOUT and VREF
out. Its header lists the equations in signal order: the input conveyor
(R1, half-wave gains, input-side offset, null DAC), the crossover lag from
r_d = 2 n V_T / I_T, the bridge law I_T = sqrt(I^2 + IB^2), the Z copy, the
VREC current sum (Is cancellation, I_OFS, the output DAC, the half-LSB centring
unit once SHORT falls), R2 and the (R2 + Rf)(Cf + C_load) pole. Icarus 13,
`iverilog -g2012`. `model/tb_model.sv` runs it on carrier segments at fixed
codes.

## The balance trim in the model

The architecture's balance trim (section "Balance trim") as equations in the
model's header:

- BAL: Y and R1's return on M = (VCM + VREF) / 2, and the test resistor RT
  (75 kOhm) from X to M (zero state), to VCM (TN: state N, current into X)
  or to VREF (TP: state P, current out of X): +-0.15 V / RT = +-2 uA.
- BCODE: e = (BCODE - 32) B_STEP; the positive half's gain (Z-'s sink)
  times (1 + e), the negative half's (Z+'s sink) times (1 - e).
- G_DIFF: a difference G+ - G- beyond the measured gains (a mismatch draw),
  split half on each; 0 for the typical part. The logic bench sets it to put
  the balance's flip on a target code.
- VOS_X: the follower's offset (X = Y + VOS_X), seen only through RT (D_OS,
  measured with SHORT high, already holds VOS_X / R1); I_ZB: the offset
  current's change per unit e (the Z outputs' rest currents scaled apart by
  B). Both 0 by default; the logic bench sets them so that the normal null's
  target differs from the test null's and moves with B.
- BYP: VOUT = VREC with the pole R2 (CF + C_LOAD) (0.66 us at tt, 0.82 us
  at ss_cold from the model bench's figures); HOLD (BYP = 0): VOUT held,
  VREC = V_th.
- CREF and SWAP at the comparator: REFSEL = CREF ? VREC : VREF, CP = SWAP ?
  REFSEL : VOUT, CN = SWAP ? VOUT : REFSEL, CMPOUT = CP > CN + VOS_CMP. The
  offset is the comparator's, so SWAP turns it against the signal.

Defaults: RT 75 kOhm and B_STEP 0.2 % a side are the architecture's values,
not measurements. The model bench takes B_STEP from the input conveyor's
deck (`benches/model_in.sp`) once that deck prints `bstep_pct = N` (% a side
per code; a value outside 0.01 to 2 % fails the bench); until then it says
that the default holds. The model row runs at BCODE = 32 (e = 0), where
B_STEP moves nothing.

Not in the model: VREC's own settling (the model's VREC follows the bridge
at once, so N_BP is not tried), hold droop and kickback onto the held VOUT
(R24), the switches' on-resistance, the divider's Thevenin resistance and
the CMRR over the 150 mV step (R21): the balance bench on the transistors
is where those are judged.

What the model shows (logic bench, below): each search's first trial steps
VOUT from the zero state's level to V_N, about 94 mV, so it waits N_BN0 = 8
periods in place of N_BN = 4 (at 4 the search missed by one code;
notes/failures.md). The test null's residue r (0 to 1 null step) adds to
state P's current and comes off state N's, so the balance settles on
G+ - G- = -2 r / 2 uA, 0 to -1.4 % (-0.7 % at half a step): open
(notes/failures.md, model).

Runs on commit 1a666bc (the balance trim's logic and model, before these
notes; the logic bench again on 5032b80, the same figures): `make model-test` (the model and its carrier bench compile in Icarus
13 without a warning; 13 measurement tests pass); the logic bench around the
model (`make logic-bench`, and `signoff sim signoff/rectifier.toml logic`:
logic_bench 0, logic_reset 0; 31 cases, 2062 checks, 58 s on one core); the
model row at tt (`signoff sim signoff/rectifier.toml model --corner tt`,
bridge and ccii_out as their C-only extraction per the run's cells.spice,
the other cells schematic): CODE 30, NCODE 31, err_pct 0.2408 %, as in the
CI run on 18feef0 (the model at BCODE 32 with the balance inputs low is the
model before them). The row was not run again at ss_cold and ff_hot.

## The model row (`model`, err_pct <= 2 %)

`scripts/model_bench.py`, the `model` command bench, at each corner:

1. Block decks give the parameters (the script's PARAMS names deck and figure
   of each): `benches/model_in.sp` (ccii_in alone: R1, gains at 20 and 200 mV,
   offset with SHORT high, null step and its centring unit, Z capacitance), `benches/model_core.sp` (bias, bridge and
   ccii_out: IB, IB in the null phase, Is on T and on VREC, I_OFS, I_DAC, copy
   gain), `benches/model_out.sp` (itov alone at model_core's I_DAC: R2, Rf,
   Cf, I_LSB as the end-point step, the centring unit).
2. `benches/model_top.sp`: the transistor search. Each decision is an
   operating point of the whole top with the comparators' inputs read
   directly (the comparators taken as offset-free), in trim_sar's order (null
   phase on NCODE, then CODE, SHORT = 1); then SHORT = 0 and 50 kHz at 20 mV
   peak (200 us) and 200 mV peak (200 us), the means of VOUT - VREF over each
   segment's last 40 us.
3. The model at the same codes and carrier; err_pct is the larger relative
   error of the two means.

Run: the CI run on commit 18feef0 (`.ci/run` on a clean clone: the model row
of `signoff run signoff/rectifier.toml`; the bridge and ccii_out as their
C-only extraction, the other cells schematic, the input conveyor's fifth
cut), about 50 s a corner on one core:

| corner | CODE | NCODE | transistor 20 mV | model 20 mV | error | transistor 200 mV | model 200 mV | error | err_pct |
|---|---|---|---|---|---|---|---|---|---|
| tt | 30 | 31 | 57.988 mV | 58.080 mV | 0.158 % | 639.17 mV | 640.71 mV | 0.241 % | 0.241 % |
| ss_cold | 30 | 31 | 57.346 mV | 57.587 mV | 0.420 % | 638.41 mV | 639.90 mV | 0.234 % | 0.420 % |
| ff_hot | 30 | 31 | 58.009 mV | 58.734 mV | 1.250 % | 635.40 mV | 642.09 mV | 1.053 % | 1.250 % |

Before the fifth cut (commit c501fa6): 0.203 / 0.417 / 1.028 %. The ff_hot
figure rose by 0.22 % at 20 mV; not apportioned further.

The 20 mV mean is 9 % under G (2/pi) A on both: the bridge's rest current IB
comes off every half-wave's start (the model's bridge law), which R2 corrects
only at full scale.

The model's parameters from the same run (schematic and C-only extraction):

| parameter (deck) | tt | ss_cold | ff_hot |
|---|---|---|---|
| R1, kOhm (model_in) | 10.005 | 11.123 | 8.832 |
| gains +/- at 20 mV (model_in) | 1.00044 / 1.00030 | 1.00010 / 1.00021 | 1.00090 / 1.00040 |
| gains +/- at 200 mV (model_in) | 1.00084 / 1.00217 | 1.00039 / 1.00128 | 1.00165 / 1.00411 |
| D_OS, nA (model_in, SHORT high) | -6.60 | -5.38 | -9.98 |
| I_NLSB, nA (model_in) | 14.107 | 14.118 | 13.991 |
| I_NHALF, the null's centring unit, nA (model_in) | 6.976 | 6.738 | 7.169 |
| IB, nA (model_core) | 143.09 | 142.97 | 143.30 |
| IB null phase, nA (model_core) | 9.20 | 8.97 | 9.43 |
| KZ (model_core) | 1.00064 | 1.00095 | 1.00057 |
| IS_X / IS_REC, uA (model_core) | 5.0066 / 4.9997 | 5.0782 / 5.0712 | 4.9457 / 4.9388 |
| I_OFS, uA (model_core) | 0.5004 | 0.5003 | 0.5005 |
| I_LSB, nA (model_out) | 21.504 | 21.458 | 21.554 |
| centring unit, nA (model_out) | 11.197 | 11.202 | 11.207 |
| R2, kOhm (model_out) | 50.827 | 56.505 | 44.860 |
| Rf, kOhm / Cf, pF (model_out) | 1000.1 / 11.06 | 1111.7 / 12.43 | 882.6 / 9.76 |
| bridge law at +-2 uA, % (model_core, printed) | -0.17 | -0.17 | -1.11 |

Where the model errs: at ff_hot the bridge top current at +-2 uA lies 1.1 %
under sqrt(I^2 + IB^2) (model_core's law_pct), which the model does not take
in; that, and the 200 mV gains measured with ZP and ZN held at 0.75 V, give
most of ff_hot's 1.25 %.

## The model fault

`tests/faults/dac_bit4_half_units.patch`: bit 4 of the output trim DAC drawn
with 8 unit sinks in place of 16. The model holds the DAC binary-weighted with
the end-point I_LSB, so it is not fed the slip. Run by hand on a patched copy
of commit 0b50116 (`make build/itov.spice`, then the same `signoff sim` at the
three corners): CODE = 31 at every corner, err_pct 6.57 / 6.89 / 4.97 % at
tt / ss_cold / ff_hot (missed, 2 % limit), from the 20 mV mean (transistor
65.55 mV against the model's 61.25 mV at tt). `signoff run
signoff/rectifier.toml --only faults` on commit e0d5eb4 gave the same figures
on its patched copy (model row failed at all three corners); that run was
stopped during its clean run of every row, so it gave no verdict on the
faults check.

## Records on the model (make model-records)

Run on commit adfd11c, the model alone at its defaults (the tt figures above),
CODE 30 and NCODE 31 where fixed; results in build/model_records/:

| record | result |
|---|---|
| CODE 0..63 (SHORT = 1, input at VCM) | monotonic, -1.093 mV a code, +33.26 mV at 0 to -35.59 mV at 63; CMPOUT = 1 up to code 30 (the search's answer at tt) |
| NCODE 0..63 (null phase) | NCMPOUT = 1 up to code 31, one change of decision over the sweep |
| linearity at 50 kHz, 2..200 mV | 0.287 % FS (transistor lin at tt: 0.27 %) |
| linearity at 1 MHz, 2..200 mV | 0.298 % FS; the transistor lin at 1 MHz gives 17.4 % at tt (README): **the model does not follow the top at 1 MHz** |
| 20 ms of 50 kHz, ten 2 ms amplitude steps | rest -0.095 mV; 200 mV 640.765 mV both times (no memory); mean / (G (2/pi) A) 0.42 at 2 mV, 0.68 at 5 mV, 0.82 at 10 mV, 0.91 at 20 mV, 0.97 at 50 mV, 0.99 at 100 mV, 1.001 at 200 mV |

The failure at 1 MHz: the model's crossover is one pole, r_d C_CD, of a few
ns; the transistor top loses far more at 1 MHz (the bridge nodes C and D
slewing through the crossover, and the conveyors' bandwidth), which the model
leaves out. The model holds at 50 kHz, the carrier of its row; it is not a
model of the 1 MHz behaviour.
