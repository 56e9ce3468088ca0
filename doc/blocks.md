# errand-bridge: blocks, ports and the bias contract

The six leaf cells are xschem schematics in `blocks/` (`NAME.sch` with its
`NAME.sym`), netlisted by `make` into `build/NAME.spice`. The levels above
them are SPICE: `blocks/core.spice` (bridge + ccii_out, the drawn core) and
`blocks/rectifier.spice` (the analog top). The port order of each cell is the
order of its `.sym` and is fixed below.

Levels: VDD 1.62 to 1.98 V, VSS 0 V, VCM 0.60 V, VREF 0.30 V. Corners: tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, res and cap high), ff_hot (ff,
1.98 V, 70 C, res and cap low). Logic levels on the analog top's digital
inputs are 0 and VDD; its digital output swings 0 to VDD.

## Signal levels and currents (typical)

| quantity | value | note |
|---|---|---|
| R1 | 10.0 kOhm, res_high_po, W = 1 um | inside ccii_in, X to VCM through the return switch MRC (~17 Ohm, inside the 10.0 kOhm) |
| I_FS | 20 uA peak at 200 mV | 23 uA at ff_hot (res low) |
| IB | 143 nA | bridge rest current, two branches of IB/2 = 71 nA (one bias unit) |
| I_REP | 71 nA | IB/2 into the replica stack; 4.6 nA in the null phase (the bridge at IB/16) |
| TR, T | 1.03 / 1.15 / 0.90 V | TR = VREF + V_D(I_TR), I_TR = 10 uA into one bridge-diode finger; the foot driver holds REP, hence T, at TR (tt / ss_cold / ff_hot, blk_core) |
| BT | 0.44 / 0.27 / 0.64 V | bridge foot, TR - 2 V_D(IB/2), moved by the foot driver; IS_F = 5 uA standing through it |
| I_NLSB | 14.1 nA | null DAC step into X, offset binary (code 32 = 0), span +-451 nA (blk_ccii_in, tt; 8.7 nA and +-278 nA before the input conveyor's fifth cut) |
| I_LSB | 21.4 nA | I_DAC / 10; C0 = 30 cancels IB + I_OFS at tt, mid-range |
| I_OFS | 0.5 uA | standing current into VREC (7 bias units), so rest errors of either sign are in the trim range |
| Is | 5.0 uA | standing sink on T, cancelled by a matched sink on VREC; keeps the X stage fast at rest |
| R2 | 5.084 x R1 = 50.8 kOhm | G (1 + pi IB / (2 I_FS)), G = 5.027, with the Z outputs saturated (R15); 5 pieces of L 30.12 against R1's one of L 29.55 plus its return switch, ends included |
| LSB/2 centring | 11.2 nA | half a DAC unit sunk from VREC once SHORT falls, so the trimmed VOUT lies within +-LSB/2 of VREF (blk_itov, tt) |
| tau | (R2 + Rf) Cf = 14 us | >= 10 us ff_hot, <= 20 us ss_cold |

All signal resistors (R1, R2, Rf) are res_high_po of one width (1 um), so
that their ratios hold over corners.

## Matching figures (30 fixed-seed mismatch samples at tt, schematic)

From `signoff sim signoff/rectifier.toml BENCH --corner tt --samples 30` on
the cells named; the architecture's budgets in brackets.

| block, bench | figure | sigma (min .. max) | budget |
|---|---|---|---|
| ccii_in fifth cut (rest 3.5 uA), blk_ccii_in | half-wave gain difference at +-2 uA, gdiff_pct | 2.67 % (-4.45 .. +6.92); third cut 3.30 % (-5.44 .. +9.15) | 1 % |
| ccii_in fifth cut, blk_ccii_in | input-side offset current at rest, d_na (Z+/Z- rest difference over 2, Vos/R1 and the centring unit included) | 142.9 nA (-330.6 .. +259.5); third cut 81.5 nA | 70 nA |
| ccii_in fifth cut, blk_ccii_in | null DAC step inlsb_na / centring unit nhalf_lsb | 14.03 nA, 0.30 nA sigma / 0.494 steps, 0.006 sigma | <= 10 nA |
| ccii_in fifth cut, blk_ccii_in | full-scale half-wave gains gpos_fs / gneg_fs | 1.79 / 1.75 %; third cut 2.00 / 1.93 % | 0.5 % (Z copies) |
| ccii_in fifth cut, blk_ccii_in | their mean, gavg_fs_pct (the function row's share) | 1.06 % (-2.31 .. +2.75); third cut 1.14 % | |
| ccii_in fifth cut, blk_ccii_in | the cell's share of the dynamic term, half_dyn_pct | 0.22 % (-0.10 .. +0.78), mean +0.26 % | |
| ccii_in fifth cut, blk_ccii_in | Y - X offset, vos_mv | 0.54 mV | 0.5 mV |
| ccii_in sixth cut, blk_balance | G+ - G- at the balance code a search settles on (the test's least reading), resid_pct | 0.21 % (-0.51 .. +0.31), 21 samples; untrimmed (B = 32) 3.04 % (-4.78 .. +7.12) | 0.5 % |
| ccii_in sixth cut, blk_balance | the balance test's reading less the true G+ - G- at B = 32, test_err_32_pct | 0.15 % (-0.28 .. +0.28), 21 samples | 0.2 % a term |
| ccii_out second cut (lvt 100/1), blk_core | Z copy gain, copy_gain_pct | 1.17 % (-3.46 .. +2.04) | 0.5 % |
| ccii_out fourth cut (lvt 140/1.4), drawn and extracted, core_dc | Z copy gain, copy_gain_pct | 1.06 % (-1.67 .. +2.55); 1.40 % with 100/1 drawn | 0.5 % |
| comparator (400 kOhm loads), cmp | offset_mv (the comparator_offset row) | 0.64 mV | 1.0 mV (row 1.5) |

The ccii_in sixth cut's from `signoff sim signoff/rectifier.toml blk_balance
--corner tt --samples 30` on commit cc6ae7f, stopped after 21 samples (see
the balance code's section). The ccii_in fifth cut's figures come from `signoff sim signoff/rectifier.toml
blk_ccii_in --corner tt --samples 30` on commit ad87709; the third cut's and
the ccii_out figures from block bench runs on the cells committed as 2d737be
(ccii_in) and the second-cut ccii_out; the comparator's
from the cmp run on 41b70d3. Three attempts each on the half-wave gains and on
the Z copy are in the failure notes; the Z copy's third attempt met 0.44 %
on blk_core but was taken out at the top (imbalance at 500 kHz, ff_hot).

## Ports

| cell | ports, in order | job |
|---|---|---|
| bias | VDD VSS IREF NULLPH IB_CIN IB_COUT IB_CMP IB_NCMP IS_X IS_REC I_REP I_TR IS_F I_DAC I_OFS | cascoded mirrors from IREF; the replica's bias drops to about 1/16 while NULLPH = 1 |
| ccii_in | VDD VSS VIN VCM SHORT X XS ZP ZN IBIAS N0 N1 N2 N3 N4 N5 VREF BAL TN TP B0 B1 B2 B3 B4 B5 | input class-AB CCII, SHORT mux at Y (VIN, VCM, or M with BAL), R1 from X to VCM (to M with BAL), 6-bit null DAC into X; balance code B5..B0 (offset binary, 32 = nominal) scaling Z- up and X's copies down by half as much (the mean of the half-wave gains holds); the balance test (BAL: divider VCM-VREF to M, Rt from X to M; TN: Rt to VCM; TP: Rt to VREF) |
| bridge | VDD VSS T C D BT REP TR VREF NULLPH CS DS | Da T->C, Db T->D, Dc C->BT, Dd D->BT; replica REP->MID->BT; TR diode TR->VREF; sense switches C->CS, D->DS while NULLPH = 1 |
| ccii_out | VDD VSS Y X XS Z IBIAS TR FS BT | output CCII: PMOS X stage into T, Z a cascoded 1:1 copy; foot driver: FS against TR, an NMOS sink on BT |
| itov | VDD VSS VREC VOUT VREF IDAC D0 D1 D2 D3 D4 D5 SHORT BYP HOLD CREF SWAP CP CN | R2, Rf, Cf, 6-bit steered DAC sinking from VREC, the half-LSB centring unit (SHORT); the balance trim's Rf bypass (BYP) and hold (HOLD); the offset comparator's input mux: CP = SWAP ? REFSEL : VOUT, CN = SWAP ? VOUT : REFSEL, REFSEL = CREF ? VREC : VREF |
| comparator | VDD VSS INP INN CLK OUT IBIAS | preamp + StrongARM + SR latch; OUT = 1 when INP > INN; two instances |

X is the force node of a conveyor and XS its sense input (the error
amplifier's inverting input); likewise REP is the foot loop's force node and FS
its sense input. The level above ties XS to X and FS to REP; a loop bench
breaks the loop between them.

Null polarity: the null DAC's current into X is (N - 32) I_NLSB (offset
binary, code 32 = zero). Each step up of N lowers the current out of ZP and
raises the current out of ZN by I_NLSB, which lowers V(C) - V(D); the search
keeps a trial bit of NCODE when NCMPOUT = 1 (CS above DS), as it keeps a bit
of CODE when CMPOUT = 1 (VOUT above VREF).

## The bias contract

Every bias current is derived from IREF (1.0 uA sunk from the IREF pin by the
bench, from a source with 1 GOhm output resistance and real compliance).
Directions are as seen from the bias cell. Currents from `blk_bias` at tt
(schematic).

| bias port | current | direction | lands on | compliance it needs |
|---|---|---|---|---|
| IB_CIN | 1.0 uA | sinks from the pin | ccii_in IBIAS (a PMOS diode to VDD there) | pin 0.35 V to VDD |
| IB_COUT | 1.0 uA | sinks | ccii_out IBIAS (PMOS diode to VDD) | 0.35 V to VDD |
| IB_CMP | 1.0 uA | sinks | comparator IBIAS, VOUT instance | 0.35 V to VDD |
| IB_NCMP | 1.0 uA | sinks | comparator IBIAS, null instance | 0.35 V to VDD |
| IS_X | 5.0 uA | sinks | T (core) | T 0.9 to 1.2 V |
| IS_REC | 5.0 uA | sinks | VREC | VREC 0.28 to 1.35 V; matched to IS_X (6 nA apart) |
| I_REP | 71.5 nA; 4.6 nA with NULLPH = 1 | sources | bridge REP (replica top, ccii_out Y, foot sense) | REP up to VDD - 0.45 V |
| I_TR | 10.0 uA | sources | bridge TR (the TR diode to VREF) | TR up to 1.25 V at 1.62 V |
| IS_F | 5.0 uA | sources | bridge foot BT (returned by the foot driver) | BT 0.2 to 0.9 V |
| I_DAC | 214 nA | sources | itov IDAC (an NMOS diode to VSS there) | pin 0.2 to 0.8 V |
| I_OFS | 0.5 uA | sources | VREC | VREC 0.28 to 1.35 V |

## Top-level wiring (rectifier.spice)

```
xbias VDD VSS IREF NULLPH ibcin ibcout ibcmp ibncmp T VREC REP TR BT idac VREC   bias
xin   VDD VSS VIN VCM SHORT xin xin C D ibcin N0 N1 N2 N3 N4 N5
      VREF BAL TN TP B0 B1 B2 B3 B4 B5                                          ccii_in
xcore VDD VSS VREF C D REP T VREC ibcout TR BT NULLPH CS DS                      core
xitov VDD VSS VREC VOUT VREF idac D0 D1 D2 D3 D4 D5 SHORT BYP HOLD CREF SWAP cp cn itov
xcmp  VDD VSS cp cn CMPCLK CMPOUT ibcmp                                          comparator
xncmp VDD VSS CS DS NCMPCLK NCMPOUT ibncmp                                       comparator
core: xbridge VDD VSS T C D BT REP TR VREF NULLPH CS DS bridge
      xout    VDD VSS REP T T VREC IBIAS TR REP BT ccii_out
```

The offset comparator reads itov's mux outputs cp, cn (VOUT and VREF in
normal use). The top's ports gain BAL TN TP B0..B5 BYP HOLD CREF SWAP after
NCMPOUT; every bench that runs no logic holds them at normal use (all low,
BCODE 32) through 1 kOhm (benches/logic_c0.sp).

## itov: the balance decision's switches (BYP, HOLD, CREF, SWAP)

The balance trim (architecture, "Balance trim"; design review R24) reads
state N's VREC level V_N on Cf through an Rf bypass, holds it, and compares
it with state P's level V_P on the offset comparator. In itov (schematic):

| part | device | why |
|---|---|---|
| BYP, VREC to VOUT | nfet 0.42 x 0.15 | used at VREC 0.3-0.45 V only (VGS >= 1.17 V); ~4 kOhm < 0.1 R2; VOUT and VREC settle together with R2 x ~18 pF (Cf, CXP, CXN, the 2 pF load, the comparator's input) ~0.9-1.1 us |
| HOLD, in series with Rf at its VOUT end | transmission gate: nfet 0.42 x 0.15, pfet_01v8_lvt 2 x 0.35; closed while HOLD = 0 | the VOUT end: the half of its opening charge on Rf's side drains through Rf to the driven VREC; over VOUT's 0.3-1.1 V in normal use <= 7 kOhm at tt and <= 40 kOhm at ss_cold (a regular 0.42 pfet: 820 kOhm at 0.8 V at ss_cold, failure notes); Rf is made shorter by the gate's ~6 kOhm at tt |
| MHD, dummy on VOUT | nfet 0.42 x 0.15, source and drain on VOUT, gate ho (HOLD's buffered edge) | takes back the half channels and the overlap steps that MHN and MBY leave on the held VOUT: a full channel and two overlaps, tracking them over corners |
| CP, CN input mux | one switch level on each input, the same set on both: VOUT by a transmission gate (nfet 0.42 x 0.15 and pfet_01v8_lvt 2 x 0.35), VREF and VREC by nfets 0.42 x 0.15 | each comparator input sees the same devices (R6); the inputs are gates (no DC) |
| CXP, CXN | cap_mim_m3_1 3 x 26 x 26 um (4.1 pF) on CP and on CN, bottom plates on VREF | the comparator's strobe kicks both inputs up; without them it landed on VREC's ~0.5 pF and the held VOUT's 13 pF, so CP - CN swung -13 mV through the decision, the same way with either SWAP (failure notes); Cf is 5 units in place of 8, so that VOUT keeps its 11.0 pF in normal use (Cf + CXP through CP's gate, which conducts over VOUT's whole range) |
| decode | minimum inverters and NOR2s | every control buffered twice, so both polarities and all mux gates come one gate apart |

Normal use (BYP = HOLD = CREF = SWAP = 0), `signoff sim
signoff/rectifier.toml blk_itov --corner tt` (schematic): before the switches
(1190afc) / the first cut of the switches (c50f5d4) / this cut (a100b52):
tau_us 13.796 / 13.870 / 13.793, ripple_v 0.04925 / 0.04752 / 0.04910,
vout_mean_v 0.64677 / 0.64657 / 0.64677; r2_kohm, the DAC's currents, DNL,
compliance and ihalf_na equal to the fourth digit (idac_c0_na 0.001 nA:
leakage). The first cut's 0.5 % of tau, 3.5 % of ripple and 0.2 mV of mean
came from the hold gate (26 kOhm at tt near VOUT 0.9 V, and worse at
ss_cold); this cut's gate and the shorter Rf put all three back to within
0.3 %. The same bench on a100b52 at ss_cold / ff_hot: tau_us 17.07 / 10.96
(R3: <= 20 at ss_cold, >= 10 at ff_hot), ripple_v 0.0446 / 0.0545,
vout_mean_v 0.7191 / 0.5708 (no run of the earlier cuts at these corners to
set them against).

The comparator_offset row through the mux (cmp: CP = VOUT, CN = VREF, with
CXP and CXN), `signoff sim signoff/rectifier.toml cmp --corner tt --samples
30` on the files of 89e6e2b (itov and comparator schematics): met, sigma
0.606 mV over 30 samples (-1.379 .. +1.060 mV; limit 1.5 mV), against
0.869 mV on 458fa23 with the mux and no capacitors (same bench, same seed;
the added devices move the fixed-seed draws, so the change is not all the
capacitors' doing). The nominal figure (`--samples 0`) was not run.

The balance decision, `signoff sim signoff/rectifier.toml blk_hold --corner
tt,ss_cold,ff_hot` on the files of a100b52 (itov and comparator schematics;
the Z current from a bench stand-in, so the conveyors' own settling is not
in it), nominal, waits N_BN = 8, N_BH = 1, N_BP = 3 (14 us trials), V_N -
V_P swept -2.0 to +2.0 mV by 0.2 mV in each search; mV unless marked; the
first cut's figures (458fa23, waits 6, 1, 2) in brackets:

| figure | tt | ss_cold | ff_hot | budget |
|---|---|---|---|---|
| V_N (V) | 0.4194 | 0.4328 | 0.4053 | |
| hold_kick: BYP and HOLD opening, on the held VOUT | +0.002 (-0.050) | +0.006 (-0.031) | +0.006 (-0.072) | < 0.1 each |
| strobe_kick: the comparator's kickback, 0.5 us after the strobe (after the decision) | -0.033 (-0.021) | -0.014 (-0.009) | -0.087 (-0.043) | < 0.1 each |
| droop over a 14 us trial (long trial's P state, from 3 us into it) | +0.002 | +0.001 | +0.003 | |
| trial_sum: the held VOUT's whole move, hold edge to 0.5 us past the strobe (trial at V_N = V_P) | -0.030 | -0.010 | -0.079 | < 0.1 |
| held_err: held V_N at the strobe less V_N (trial at V_N = V_P) | -0.006 (-0.058) | -0.038 (-0.049) | +0.004 (-0.076) | |
| held_drift: worst over the sweep, strobe less hold (+0.5 us); VREC's step coupled through the comparator's input, ~5 % of V_N - V_P | +0.106 | +0.103 | +0.110 | |
| vout_settle_us: VOUT within 0.05 mV of V_N, from a trial's start | 6.12 | 7.79 | 4.82 | sets N_BN |
| first_trial_settle_us: a search's first trial (16 us of zero state before) | 7.21 | > 8 (-0.115 at 8 us) | 5.75 | sets N_BN0 |
| first_settle_us: from the zero state's level (long trial) | 7.45 | 9.46 | 5.89 | |
| vrec_settle_us: VREC within 0.05 mV of V_P, from state P's start | 2.01 | 2.48 | 1.63 | sets N_BP |
| thr0_mv, thr1_mv: V_N - V_P where the decision turns (SWAP 0, 1; the grid's midpoints) | +0.106, +0.106 (-0.10) | +0.129, +0.129 (+0.12) | +0.092, +0.092 (-0.44) | +-0.1 |
| resolve_mv: smallest +-V_N - V_P decided right both ways, both SWAP | 0.198 | 0.210 | 0.177 | the grid's step |
| wrong decisions (out of order) | 0 | 0 | 0 | 0 |
| cref_kick: CREF rising with Rf closed (the plan) | +0.57 | +0.49 | +0.62 | cleared by the next bypass |
| cref_after_hold_kick: CREF rising on the held VOUT (R24's failing order) | +6.18 | +6.19 | +5.17 | for the record |

The decision turns within one 0.2 mV step above zero at all three corners,
the same with either SWAP (at tt between V_N - V_P = +0.005 and +0.208 mV,
with the held error -0.006 mV there): the ff_hot error of -0.44 mV is gone.
The grid's midpoints, +0.09 to +0.13 mV, do not show the +-0.1 mV target
met at tt and ss_cold; a finer step (0.1 mV) would, and has not been run.
What remains in common is the comparator's own decision under the residual
kick (CP - CN swings ~2.9 mV at ff_hot with the equal capacitors, against
13 mV before) and the simulator's ~0.05 mV decision bias at a 1 ns step
(comparator notes). Each kick on the held VOUT is under 0.1 mV, and so is
the sum of kicks and droop in a trial, at all three corners. The strobe
kick comes after the decision and is cleared by the next bypass.

The cost is time: VREC carries CXN through the mux during the balance, so
the bypass settles with R2 x ~18 pF (~0.9 us at tt, against ~0.7 us) and
VREC after the reversal with R2 x ~5 pF. Waits from these runs: N_BN = 8
(7.79 us at ss_cold), a search's first trial N_BN0 = 10 (-0.115 mV short at
8 us at ss_cold; 9.46 us from the zero state's level in the long trial),
N_BH = 1, N_BP = 3 (2.48 us at ss_cold, the itov's share; the conveyors'
reversal of X comes on top at the analog top). Against the logic's 8, 4, 1,
3 that is 4 us more a trial, 12 trials, and 2 us more on each search's
first: ~52 us more than the balance's present time, an estimate from the
schedule, not a logic run. Not run: blk_hold over 30 mismatch samples at
tt (the comparator's offset in thr0 and thr1, and their mean), blk_hold
with a 0.1 mV step.

## Comparator timing (trim_sar)

CMPCLK low resets the StrongARM; its rising edge starts a decision, which the SR
latch holds on CMPOUT until the next rising edge. trim_sar raises CMPCLK for
one CLK period (1 us at 1 MHz) and samples CMPOUT at the CLK edge that lowers
it.

## Trim search (trim_sar)

A rising edge of TRIM_EN seen after the reset (two-flop synchroniser) starts
a search with SHORT = 1 (rtl/trim_sar.sv's header is the full schedule).
Test null: BAL = 1 (the balance test's zero state) and NULLPH = 1 (the bias
cell drops the replica's current to about 1/16, so the bridge runs at
IB/16), NCODE cleared, 32 periods of settling, then bits 5 to 0: the trial
bit set, 8 periods, NCMPCLK high for one period, the bit kept when NCMPOUT
= 1 (CS above DS). Balance: NULLPH = 0, CREF = 1, BCODE cleared, 16
periods; two searches of bits 5 to 0, the second with SWAP = 1 and NCODE one
step up (so the mean centres the null's residue as well as the comparator's
offset); a trial: the bit set, state N with Rf bypassed (8 periods, 10 in a
search's first trial), Rf opened (1), state P (3), CMPCLK (1), the bit kept
when CMPOUT xor SWAP = 1; BCODE the two codes' mean, rounded half up. Normal
null: BAL = 0, the null search again. Then NULLPH = 0 and the offset phase:
CODE cleared, 85 periods, then bits 5 to 0 with 85 periods each, CMPCLK for
one period, the bit kept when CMPOUT = 1 (VOUT above VREF). SHORT then falls
(the half-LSB centring unit engages) and TRIM_DONE rises: 956 periods from
TRIM_EN at 1 MHz. A TRIM_EN edge during a search is ignored. Reset: CODE =
C0 = 30, NCODE = 32, BCODE = 32, SHORT = NULLPH = 0 and the balance outputs
low, and the
synchroniser and the edge register high, so that TRIM_EN high at the release
of RST_N is not an edge: a TRIM_EN held high through the release (or rising
in the CLK period of the release) starts nothing until it has been low for a
period and rises again. The main bench raises TRIM_EN 400 us after VDD
reaches 90%, the startup row's bound.

## Half-wave balance: the apportioning

The imbalance row's figure (20 mV peak, 500 kHz: |p+ - p-| / max(p+, p-) of
VREC's half-wave peaks) split into the part the two halves already have at
DC and the part that only the carrier's frequency makes. The halves bench
(benches/halves.sp) runs the analog top at the reset output code C0 = 30 and
a null code NCODE given as a parameter, with no trim search: three operating
points (VIN at VCM - 20 mV, VCM and VCM + 20 mV through the 1 kOhm source),
then, in the same run and so the same mismatch draw, 200 us of 20 mV peak at
500 kHz. With p+ and p- the halves of VREC - VREF above the VCM operating
point (the DC levels, or the 500 kHz peaks over the last 20 periods):

- imb_dc, imb_500k: 100 (p+ - p-) / max(p+, p-), signed, positive when the
  half with VIN above VCM is the larger;
- dyn = imb_500k - imb_dc: the part that only the carrier's frequency makes;
- gpos_dyn, gneg_dyn: each half's 500 kHz peak over its DC level, less one
  (which half moves).

With ncode = 64 the bench first finds each draw's own DC null (NCODE with
the least |imb_dc|, by successive approximation on its sign), so that the
spread over mismatch is not that of the input-side offset current, which the
null removes.

All figures in %, of the analog top with the drawn core (bridge, ccii_out)
as its capacitance-only extraction and the other cells as schematics (each
run's cells.spice; signoff's table labels these rows "on the schematic").

### The fourth cut (before the mend)

The runs:

- halves: `make halves`, that is `signoff sim records/halves.toml halves -j 3
  --out build/halves/sim`, on the tree of commit 02dc174; rows
  halves_mismatch (NCODE 32, 8 fixed-seed mismatch samples, seeds 1 to 8, at
  each corner: 24 runs) and halves_ncode (nominal, NCODE 28 to 34 at each
  corner: 21 runs); build/halves/summary.txt (scripts/halves_summary.py).
- main: `signoff sim signoff/rectifier.toml main --corner tt,ss_cold,ff_hot
  --samples 0 -j 3 --out build/signoff/main0`, same tree: the NCODE that the
  null search chooses, nominal, and the imbalance after the whole trim.
- xover at tt (`signoff sim signoff/rectifier.toml xover --corner tt`), on
  7910b02 and on 9ef4677, which adds the same DC triple before the
  transient: err_pct 0.0715495 %, imbalance_pct 1.52508 %, bt_pp_mv 17.0151
  in both; 9ef4677 also prints imb_dc_pct -0.605 % and dyn_abs_pct 0.920 %
  (the halves run at NCODE 32, tt: -0.605 % and 0.920 %).

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| imb_dc, NCODE 32, nominal | -0.605 | -0.614 | -0.777 | halves_ncode |
| imb_500k, NCODE 32, nominal | -1.525 | +0.529 | -2.643 | halves_ncode |
| dyn, NCODE 32, nominal | -0.920 | +1.143 | -1.866 | halves_ncode |
| gpos_dyn / gneg_dyn, NCODE 32, nominal | -0.55 / +0.38 | +1.73 / +0.57 | -1.95 / -0.07 | halves_ncode |
| dyn over NCODE 28 .. 34, nominal | -1.023 .. -0.843 | +0.866 .. +1.249 | -1.969 .. -1.789 | halves_ncode |
| dyn, 8 samples at NCODE 32: mean, sigma (n - 1) | -1.053, 1.079 | +0.829, 1.019 | -1.997, 1.001 | halves_mismatch |
| dyn, 8 samples: least .. greatest | -2.230 .. +1.296 | -0.483 .. +2.809 | -3.198 .. -0.140 | halves_mismatch |
| gpos_dyn, 8 samples: mean (least .. greatest) | -0.62 (-1.52 .. +0.84) | +1.47 (-0.15 .. +2.55) | -1.87 (-2.37 .. -0.99) | halves_mismatch |
| gneg_dyn, 8 samples: mean (least .. greatest) | +0.44 (-0.69 .. +1.04) | +0.56 (-0.72 .. +1.20) | +0.18 (-0.82 .. +0.96) | halves_mismatch |
| NCODE of the least \|imb_500k\| (the 500 kHz optimum), nominal | 30 (+0.243) | 33 (-0.414) | 29 (-0.401) | halves_ncode |
| NCODE of the least \|imb_dc\| (a DC null's choice), nominal | 31 (+0.289) | 31 (+0.549) | 31 (-0.097) | halves_ncode |
| NCODE the null search chooses, nominal | 31 | 31 | 30 | main |
| imb_500k at that NCODE, nominal | -0.663 | +1.619 | -1.182 | halves_ncode |
| signed imbalance after the whole trim, nominal | -0.482 | +2.054 | -1.162 | main |

The last row is main's p_pos and p_neg (its 500 kHz segment after the
search, SHORT fallen and the half-LSB centring unit engaged, peaks above the
trimmed offset window's level); it lies 0.18 / 0.44 / 0.02 % from the halves
bench's figure at the same codes, a difference not examined here.

Against NCODE (nominal, halves_ncode), imb_dc / imb_500k:

| NCODE | tt | ss_cold | ff_hot |
|---|---|---|---|
| 28 | +3.06 / +2.03 | +3.56 / +4.43 | +2.39 / +0.42 |
| 29 | +2.14 / +1.14 | +2.58 / +3.51 | +1.55 / -0.40 |
| 30 | +1.22 / +0.24 | +1.55 / +2.55 | +0.75 / -1.18 |
| 31 | +0.29 / -0.66 | +0.55 / +1.62 | -0.10 / -1.99 |
| 32 | -0.60 / -1.53 | -0.61 / +0.53 | -0.78 / -2.64 |
| 33 | -1.53 / -2.41 | -1.61 / -0.41 | -1.62 / -3.44 |
| 34 | -2.45 / -3.29 | -2.64 / -1.39 | -2.41 / -4.20 |

Each sample at NCODE 32 (halves_mismatch; no null, so the DC halves carry
the whole input-side offset current), imb_dc / imb_500k / dyn:

| sample | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 | -15.95 / -14.66 / +1.30 | -14.73 / -11.92 / +2.81 | -16.75 / -16.89 / -0.14 |
| 2 | +4.58 / +3.95 / -0.62 | +4.11 / +5.27 / +1.16 | +4.81 / +3.01 / -1.80 |
| 3 | +2.24 / +0.79 / -1.45 | +4.53 / +4.22 / -0.31 | +0.85 / -0.48 / -1.33 |
| 4 | +3.40 / +1.68 / -1.72 | +2.34 / +3.17 / +0.84 | +3.82 / +0.62 / -3.20 |
| 5 | +4.40 / +2.17 / -2.23 | +3.43 / +2.94 / -0.48 | +4.60 / +1.93 / -2.67 |
| 6 | +5.29 / +3.69 / -1.61 | +4.08 / +4.61 / +0.53 | +5.88 / +3.76 / -2.12 |
| 7 | +6.73 / +5.40 / -1.32 | +5.78 / +6.69 / +0.91 | +6.83 / +3.80 / -3.03 |
| 8 | -2.98 / -3.75 / -0.77 | -2.59 / -1.41 / +1.17 | -3.48 / -5.16 / -1.68 |

What the runs show: one NCODE step moves imb_dc by 0.92 / 1.03 / 0.80 % and
imb_500k by 0.89 / 0.97 / 0.77 % (tt / ss_cold / ff_hot, the mean step over
28 to 34), and dyn by 0.03 / 0.06 / 0.03 %; the nominal dyn changes sign with
the corner (-0.92 / +1.14 / -1.87 %), and the positive half carries most of
it (gpos_dyn -0.55 / +1.73 / -1.95 %, gneg_dyn +0.38 / +0.57 / -0.07 %); over
mismatch dyn spreads with a sigma of 1.0 to 1.1 % at each corner. A null at
the DC balance (31 at every corner; the null search chose 31 / 31 / 30)
leaves imb_500k at about dyn; the 500 kHz optimum is 30 / 33 / 29.

The same draws at their own DC null (the halves bench at ncode = 64: `signoff
sim records/halves.toml halves --corner tt,ss_cold,ff_hot --at ncode=64`, the
fourth-cut cells with the bench of commit 8da992b): the null code 31 at every
corner, nominal dyn -0.95 / +1.07 / -1.89 %; over the 8 samples dyn mean
-1.00 / +0.84 / -1.85 %, sigma 0.91 / 0.71 / 0.91 % (tt / ss_cold / ff_hot).

Where it comes from, by chain (blk_ccii_in, the cell alone with ZP and ZN
held at 0.75 V, 20 mV peak at 500 kHz against +-20 mV DC, nominal; the
fourth-cut cell with the bench of commit ad87709): the cell's share
half_dyn_pct -1.16 / +1.02 / -2.31 %, of which X's own current, the follower,
carries -1.42 / +0.45 / -2.34 % (half_x_dyn_pct) and the Z- chain's extra
stage (MPH into the HN mirror, against Z+'s direct copy) +0.26 / +0.57 /
+0.03 % (half_copy_dyn_pct). The top adds 0.1 to 0.4 % in the core. The
follower's part is large-signal: X carries 2.9 to 3.1 % of second harmonic at
20 mV, 500 kHz, from the class-AB X stage (its transconductance 59 to 101 uS
across +-2 uA at tt, with ~2.3 of loop gain at 1 MHz to hold it down), and
the peaks see its projection, whose phase moves with the corner and with the
floating pair's split (0.18 / 0.05 uA at rest, one-sided). Small-signal runs
of the two halves' paths at +-20 mV, the Miller and CAB splits, and a fast
path around the low-passed mirror into A or B did not account for it or mend
it (failure notes, ccii_in fifth cut, with the figures of each attempt).

### The fifth cut (the mend)

The X-stage rest at 3.5 uA with the floating pair balanced at rest, F2's
branch 0.6 into A and 0.4 into B, the null step 14.1 nA with a half-step
centring unit once SHORT falls (failure notes, ccii_in fifth cut). `make
halves HALVES_J=8` on commit ad87709 (75 runs; build/halves/summary.txt);
figures signed, %:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| dyn at the DC null, nominal | +0.24 | +0.24 | -0.03 |
| dyn at the DC null, 8 samples: mean, sigma (n - 1) | +0.12, 0.29 | +0.21, 0.11 | -0.12, 0.28 |
| dyn at the DC null, 8 samples: least .. greatest | -0.22 .. +0.67 | +0.04 .. +0.36 | -0.45 .. +0.40 |
| imb_500k at the DC null, 8 samples: least .. greatest | -0.92 .. +0.47 | -0.39 .. +0.82 | -1.03 .. +0.55 |
| DC null code, nominal / 500 kHz optimum (NCODE 28 .. 34) | 31 / 31 | 31 / 31 | 31 / 31 |
| dyn at NCODE 32 (no null), 8 samples: mean, sigma | +0.06, 0.81 | +0.12, 0.66 | -0.16, 0.65 |
| gpos_dyn / gneg_dyn at the DC null, nominal | -0.42 / -0.66 | -0.45 / -0.68 | -0.92 / -0.89 |

These are with the centring unit steered into X (SHORT low), as after the
search. The null search itself chooses NCODE 31 at every corner (main,
nominal, `signoff sim signoff/rectifier.toml main --corner
tt,ss_cold,ff_hot --samples 0`, commit ad87709), the 500 kHz optimum, and
leaves the nominal imbalance after the whole trim at 0.22 / 0.55 / 0.44 %
(0.48 / 2.05 / 1.16 % with the fourth cut, CI on c33c564). At NCODE 32 the
sigma stays large because each draw's input-side offset current, not yet
nulled, moves the halves (sample 1: imb_dc -29 %).

By chain, blk_ccii_in on the fifth cut (`signoff sim signoff/rectifier.toml
blk_ccii_in --corner tt,ss_cold,ff_hot`, commit ad87709): half_dyn_pct +0.20
/ +0.33 / -0.20 %, the follower's part +0.08 / +0.30 / -0.26 %, the Z-
chain's +0.12 / +0.03 / +0.06 %.

## Half-wave balance: the balance code and the balance test (ccii_in sixth cut)

The static part of the imbalance row, the difference of the two half-waves'
mirror chains (gdiff_pct, 2.67 % sigma over 30 samples on the fifth cut),
is trimmed by a 6-bit balance code B (B5..B0, offset binary, 32 nominal)
that the trim logic finds in a balance phase, with a test inside the input
conveyor. Reasons and the attempts not kept: failure notes, ccii_in sixth
cut.

The knob. B scales Z- alone (the positive half's top current, ZN's sink, and
ZN's source alike), so B up raises G+ and leaves G-:
- sink side: the HN diode's cascode is four fingers of 7.5/1 (W 7.05 for the
  fourth, MKHDA); the fourth finger's quarter of the diode's current goes
  through 64 identical units (lvt nfet 2/8) either from HN (bit low) or
  from VDD (bit high; the 64th unit always from HN): the diode carries
  I_HN / (1 - B/256), MNZN is 7/8 of MNHD;
- source side: the same under MNH's cascode (MKHPA): units to the HP diode
  (bit high; the 64th always dumped) or to VDD: HP gets (3/4 + B/256) of
  MNH's current, MPZN is 8/7 of MPHD;
- both sides are 1 at B = 32 and rise ~0.45 % a code; the units' gate lines
  are inverters on VCN2K (a copy of the cascode bias VCN2) and VSS, no DC
  current; nothing is added on ZP, ZN, X or the gate nodes A and B.
- the mean (seventh cut, built and not kept: the product is the sixth cut;
  see "The mean over the balance code" below): a fifth finger beside each X cascode (MKXPA 5.85/1
  beside MPXC, MKXNA 4.385/1 beside MNXC) takes ~12.5 % of X's stage
  current through 64 units (lvt 1/8) to X (bits high) or to a dump (P side
  to VSS, N side from VDD; the 64th always dumped): X receives
  (1 - f (64 - B)/64) of the stage current, so every copy of X (Z+ directly,
  Z- through the H diodes) falls ~0.2 % a code. The copies MPZP, MPH (W
  37.315, RSZP and RSH L 20.37) and MNZP, MNH (W 26.402) are 0.933 and
  0.943 of MPX and MNX for the standing share at B = 32. G+ and G- then move
  by about +- half of the ~0.40 % step and their mean holds (gavg_span_pct).
  The N units share the H units' gate lines GN, GM; the P units' lines
  (GPX, GPD) are inverters on VDD and VCPX, their own bias 0.35 V below
  VCP2 so that MKXPA stays saturated. X carries the passed units' drains.

The test (BAL = 1, with SHORT = 1). The divider RDA-RDB (2 x 2.8 kOhm,
res_high_po W 10 L 86, switches MDA, MDB at M's level) from VCM to VREF puts
M at 0.45 V, 1.4 kOhm Thevenin, ~52 uA from VCM while BAL = 1 only; Y's mux
takes M (MTN3, MTP3), R1's return moves from VCM (MRC, W 100, ~17 Ohm at
tt, inside R1's 10.0 kOhm) to M (MRM); Rt (three res_high_po W 1 L 76.6,
75.8 kOhm) joins X through MRTX and its far end goes to M (zero state), to
VCM (TN: ~2 uA into X, the negative half's direction) or to VREF (TP: out of
X, the positive half's). The test currents about the zero state are
(VCM - M)/Rt and (M - VREF)/Rt, whatever the follower's offset; what parts
them (blk_balance prints each term, % of the mean drive): the divider's
ratio (div_pct), the pins' source resistance (pins_pct), M's load change
between the states (mload_pct), the follower's offset change (xmove_pct),
and the rest (rest_pct: the switches' on-resistance and Rt's voltage
coefficient).

The bench. `blk_balance` (benches/blk_balance.sp, the cell alone, ZP and ZN
held at 0.75 V) takes for each code: VIN at VCM and VCM +- 20 mV (normal use,
SHORT and BAL low: gpos, gneg as blk_ccii_in counts them, Z rest currents),
then the test's zero state, state N and state P (ZP's sink rise in state N,
ZN's in state P, the test currents); scripts/measure.py balance prints:
step_min/mean/max_pct (G+ - G- per code), nonmono_steps, range_down/up_pct
(G+ - G- from B = 32 to 0 and to 63), gavg_span_pct (the mean's largest move
from B = 32), d_span_na (the input-side offset current's largest move from
B = 32), reading_32_pct (the test's reading 100 (S_P - S_N) / mean at
B = 32) and test_err_32_pct (less the true G+ - G-), pick_code (the least
|reading|: what a search settles on), resid_pct (the true G+ - G- there),
asym_pct and its terms at B = 32.

Figures, schematic (the cell alone), `signoff sim signoff/rectifier.toml
blk_balance --corner C` on commit cc6ae7f, nominal:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| G+ - G- step per code, least / mean / greatest (%), step_min/mean/max_pct | 0.365 / 0.402 / 0.445 | 0.346 / 0.400 / 0.468 | 0.353 / 0.403 / 0.454 |
| steps not rising, nonmono_steps | 0 | 0 | 0 |
| range from B = 32 to 0 / to 63, on G+ - G- (%), range_down/up_pct | 12.22 / 13.10 | 12.06 / 13.16 | 12.27 / 13.14 |
| G+ / G- at B = 32, gpos_32 / gneg_32 | 1.0015 / 1.0005 | 0.9996 / 1.0004 | 1.0044 / 1.0005 |
| the mean's largest move over B (%), gavg_span_pct | 6.55 | 6.58 | 6.57 |
| test null code, ncode | 31 | 31 | 30 |
| d at B = 32 after the test null / its largest move over B (nA) | 1.5 / 26.8 | 8.1 / 15.3 | 7.2 / 37.7 |
| test: G+ / G- read in states P / N at B = 32, gpos_t_32 / gneg_t_32 | 1.0012 / 1.0002 | 0.9992 / 1.0001 | 1.0041 / 1.0004 |
| test's reading less the true G+ - G- at B = 32 (%), test_err_32_pct | -0.007 | 0.044 | -0.019 |
| test currents' asymmetry (%), asym_pct | 0.006 | 0.054 | -0.006 |
| its terms (%): divider / pins / M's load / follower / rest | -0.022 / 0.000 / 0.001 / -0.000 / 0.027 | -0.048 / -0.000 / 0.001 / -0.000 / 0.101 | -0.021 / 0.000 / 0.002 / -0.000 / 0.014 |
| the search's pick (least reading), pick_code | 32 | 32 | 31 |
| true G+ - G- there (%), resid_pct | 0.110 | -0.073 | 0.026 |
| divider current while BAL = 1 (uA), idiv_ua | 51.6 | 45.6 | 58.9 |
| VDD current at rest, B = 32 (uA), iq_ua | 31.0 | 24.0 | 36.4 |

Over mismatch, 21 fixed-seed samples at tt (`--samples 30`, stopped
after 21 of the 30; the others were not run), same commit:

| figure | mean | sigma (n - 1) | least .. greatest |
|---|---|---|---|
| true G+ - G- at B = 32, the untrimmed difference (%), gdiff_32_pct | 0.57 | 3.04 | -4.78 .. 7.12 |
| true G+ - G- at the search's pick, the residual (%), resid_pct | -0.095 | 0.209 | -0.506 .. 0.306 |
| the search's pick, pick_code | 30 | 8 | 14 .. 44 |
| least step over the 63 (%), step_min_pct | 0.330 | 0.031 | 0.265 .. 0.372 |
| greatest step (%), step_max_pct | 0.473 | 0.023 | 0.436 .. 0.514 |
| range to B = 0 (%), range_down_pct | 12.25 | 0.33 | 11.66 .. 12.78 |
| range to 63 (%), range_up_pct | 13.16 | 0.38 | 12.45 .. 13.78 |
| test's reading less the truth at B = 32 (%), test_err_32_pct | 0.006 | 0.146 | -0.281 .. 0.283 |
| test currents' asymmetry (%), asym_pct | 0.024 | 0.157 | -0.313 .. 0.272 |
| its divider term (%), div_pct | -0.003 | 0.163 | -0.348 .. 0.250 |
| its rest term (%), rest_pct | 0.028 | 0.006 | 0.017 .. 0.040 |
| the mean's largest move over B (%), gavg_span_pct | 6.58 | 0.19 | 6.22 .. 6.89 |
| d's largest move over B (nA), d_span_na | 32.2 | 9.5 | 20.8 .. 50.8 |
| VDD current at rest (uA), iq_ua | 32.2 | 2.2 | 29.1 .. 36.8 |

Samples with a step not rising: 0 of 21.

Normal use at B = 32 (BAL, TN, TP low), against the fifth cut, at tt,
nominal: blk_ccii_in (`signoff sim signoff/rectifier.toml blk_ccii_in
--corner tt`), on the cell of commit 19b4dcc but for Rt's far-end switches
(W 8 then; off in normal use), against the same bench on 1190afc: gpos 1.0014
(1.0004), gneg 1.0003 (1.0003), gdiff_pct 0.11 (0.01), gavg_fs_pct 0.27
(0.15), d_na -11.6 (-13.6), vos_mv 0.056 (0.056), inlsb_na 14.12 (14.11),
nhalf_lsb 0.495 (0.495), zp/zn_cout_ff 29.7 / 27.5 (29.7 / 27.5), zp/zn
rout 90 / 108 MOhm (90 / 109), ZN's linearity zn_lin_pct_v070 / v110 0.16 /
0.24 (0.09 / 0.07), hr_min_mv 37.3 (39.7), bw_mhz 5.26 (5.24), ready_us 112.8
(112.8), iq_ua 31.0 (30.3: VCN2K's 0.25 uA and the units' share from VDD),
half_dyn_pct 0.37 (0.20; the follower's part 0.077, the Z- chain's 0.29
against 0.12: failure notes). In the analog top (a scratch copy of
blocks/rectifier.spice and loop_in's deck with the new ports at normal use,
`signoff sim` on a scratch configuration, the same cell, tt): loop_in
pm_deg 56.5 (56.5 in CI on 18feef0), xover err_pct 0.060, imbalance_pct
(imbalance_reset) 0.64, dyn_abs_pct (imbalance_dynamic) 0.465 (0.30 in CI,
limit 0.5). Not run: blk_ccii_in over samples, xover and loop_in at ss_cold
and ff_hot, the main bench (the top and the logic are not wired yet).

### Balance trim at the top (the sixth cut, itov's hold, trim_sar)

The whole trim at the analog top with the logic in d_cosim: the main bench in
the CI run on 64eb75a (`signoff run signoff/rectifier.toml`; the drawn core
as its extraction, the other cells as schematics; the netlists of 835c93a),
nominal and 8 fixed-seed samples at each corner. main reads its 500 kHz
segment under 10 ns a step (the step pacer; largest step 8.65 to 8.78 ns,
row imbalance_max_step); at that step and at half of it the imbalance moves
0.004 / 0.003 / 0.002 points (imb_step, row imbalance_step_error, same run):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| imbalance after the whole trim, nominal (%) | 0.30 | 1.78 | 0.19 |
| imbalance, 8 samples (%) | 0.07 .. 1.35 | 0.08 .. 1.26 | 0.02 .. 2.40 |
| NCODE / BCODE, nominal | 31 / 31 | 32 / 30 | 30 / 30 |
| BCODE over 8 samples | 26 .. 42 | 23 .. 47 | 24 .. 40 |
| BCODE's margin to the nearer end, least over 8 samples | 21 | 16 | 23 |
| trim time, nominal (us) | 955.4 | 956.1 | 955.4 |
| function, VOUT - VREF at 200 mV, nominal / 8 samples (V) | 0.6383 / 0.6179 .. 0.6718 | 0.6345 / 0.6186 .. 0.6742 | 0.6352 / 0.6146 .. 0.6606 |
| offset after trim, 8 samples (mV) | -0.14 .. 0.32 | -0.14 .. 0.21 | -0.12 .. 0.38 |
| supply current, nominal (uA) | 125.2 | 110.5 | 137.1 |

The imbalance row is met on all 24 samples. The function row is not: 4 of
24 samples lie over 0.6656 V, the knob moving only G+ (R22; the seventh cut
below tried the mean-holding half). Nominal at ss_cold the imbalance is
1.78 %, past the budget's 1 % nominal part; it was not apportioned here (DC
against 500 kHz at the found codes was not run). The same top with NCODE 31
in place of the 32 found read 0.11 % (issue 22's run at a 4 ns step, not a
project bench); one null step is about 1.4 % at the 2 uA peak. The CI run's
figures are in the README.

### The mean over the balance code (ccii_in seventh cut, not kept)

Not kept: the product's input conveyor is the sixth cut (the knob on Z-
alone), so the mean of the half-wave gains moves with B (R22 open). At the
analog top the seventh cut (with its gate rails VCN2K and VCPX raised to 2
uA each, which brought the tt search from code 15 to 32) met the function
row on the samples run but missed the imbalance row itself on sample 1
(BCODE 58: 5.10 % at tt, 3.26 % at ss_cold), missed imbalance_reset at
ff_hot (4.46 %) and imbalance_dynamic at tt (0.573 %): `signoff sim
signoff/rectifier.toml main --corner tt,ss_cold,ff_hot -j 6` (stopped after
12 of 27 runs) and `... xover --corner tt,ss_cold,ff_hot` on a scratch
commit of 75975d6's netlist, schematic. The sixth cut met the imbalance
row on all 24 samples (below, "Balance trim at the top"). The record of the
attempt follows.

X's balance units (the knob's text above, "the mean") hold the mean of G+
and G- over the 64 codes; G+ - G- still steps ~0.40 % a code. Reasons and
the attempts not kept: failure notes, ccii_in seventh cut.

Figures, schematic (the cell alone), `signoff sim signoff/rectifier.toml
blk_balance --corner C -j 1` on commit 1d4e502, nominal (the mean's span
over the 64 codes from balance.dat, (max - min) / mean at B = 32):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| the mean's largest move from B = 32 (%), gavg_span_pct | 0.104 (6.55) | 0.037 (6.58) | 0.225 (6.57) |
| the mean's span over the 64 codes (%) | 0.105 | 0.067 | 0.223 |
| G+ - G- step per code, least / mean / greatest (%) | 0.397 / 0.398 / 0.399 | 0.377 / 0.393 / 0.435 | 0.364 / 0.402 / 0.414 |
| steps not rising, nonmono_steps | 0 | 0 | 0 |
| range from B = 32 to 0 / to 63 on G+ - G- (%) | 12.72 / 12.34 | 12.47 / 12.30 | 12.89 / 12.42 |
| G+ from B = 0 to 63 | 0.939 .. 1.064 | 0.937 .. 1.062 | 0.943 .. 1.068 |
| G- from B = 0 to 63 | 1.065 .. 0.939 | 1.061 .. 0.938 | 1.069 .. 0.941 |
| G+ / G- at B = 32, gpos_32 / gneg_32 | 1.0031 / 1.0022 (1.0015 / 1.0005) | 0.9998 / 0.9990 (0.9996 / 1.0004) | 1.0082 / 1.0057 (1.0044 / 1.0005) |
| test null code, ncode | 28 | 31 | 26 |
| d at B = 32 after the test null / its largest move over B (nA) | 31.0 / 6.8 | 12.0 / 7.2 | 28.9 / 26.6 |
| test's reading less the true G+ - G- at B = 32 (%), test_err_32_pct | -0.113 | -0.064 | -0.085 |
| test currents' asymmetry (%), asym_pct | 0.006 | 0.054 | -0.006 |
| the search's pick / true G+ - G- there (%) | 32 / 0.094 | 32 / 0.080 | 32 / 0.254 |
| VDD current at rest, B = 32 (uA), iq_ua | 31.3 | 24.5 | 36.4 |

In brackets: the sixth cut (cc6ae7f, above). Normal use at B = 32, tt,
nominal: `signoff sim signoff/rectifier.toml blk_ccii_in --corner tt -j 1`
on 1d4e502, against the sixth cut: gpos 1.0030 (1.0014), gneg 1.0020
(1.0003), gdiff_pct 0.10 (0.11), gpos_fs / gneg_fs 1.0034 / 1.0021,
gavg_fs_pct 0.28 (0.27), d_na -24.5 (-11.6), vos_mv 0.056 (0.056), inlsb_na
14.12 (14.12), nhalf_lsb 0.495 (0.495), zp/zn_cout_ff 29.4 / 27.6
(29.7 / 27.5), zp/zn rout 98 / 116 MOhm (90 / 108), zn_lin_pct_v070 / v110
0.13 / 0.21 (0.16 / 0.24), hr_min_mv 37.8 (37.3), bw_mhz 5.08 (5.26),
ready_us 112.8 (112.8), iq_ua 31.25 (31.0), half_dyn_pct 0.41 (0.37; the
follower's part 0.098 against 0.077, the copies' 0.31 against 0.29).

In the analog top, the same commit, tt, nominal (the schematic of bias,
ccii_in, itov, comparator; `signoff sim signoff/rectifier.toml BENCH
--corner tt -j 1`): loop_in pm_deg 53.5 (least of three; 56.5 on the sixth
cut), stability_in met; xover err_pct 0.66 (0.06), imbalance_pct
(imbalance_reset) 1.89 (0.64), dyn_abs_pct (imbalance_dynamic) 0.589,
missed (0.465; limit 0.5). The reset code's larger DC terms follow the rest
offset d (-24.5 against -11.6 nA: the P and N copies now differ by 1 %,
0.933 against 0.943), which the null search removes in the trim. A scratch
run of the xover deck on the same netlist with X's units at lvt 0.5/4
(4 x less gate area on SXP and SXN) read dyn_abs_pct 0.517, err_pct 0.12,
imbalance_pct 1.33 (plain ngspice with signoff's .spiceinit; not committed).
The whole top with the trim, `signoff sim signoff/rectifier.toml main
--corner tt --samples 0 -j 1` on 1d4e502 (schematic of bias, ccii_in, itov,
comparator): vout_fs_v 0.6393 (function_tt met), trim_us 955.4, idd_ua
126.7, code 30, ncode 30, bcode 15, imbalance_pct 5.13: the balance search
settles far from the code the block's test picks (failure notes, open).
Not run on this cut: main over its 8 samples, blk_balance over samples,
loop_in and xover at ss_cold and ff_hot.

