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
| R1 | 10.0 kOhm, res_high_po, W = 1 um | inside ccii_in, X to VCM |
| I_FS | 20 uA peak at 200 mV | 23 uA at ff_hot (res low) |
| IB | 143 nA | bridge rest current, two branches of IB/2 = 71 nA (one bias unit) |
| I_REP | 71 nA | IB/2 into the replica stack; 4.6 nA in the null phase (the bridge at IB/16) |
| TR, T | 1.03 / 1.15 / 0.90 V | TR = VREF + V_D(I_TR), I_TR = 10 uA into one bridge-diode finger; the foot driver holds REP, hence T, at TR (tt / ss_cold / ff_hot, blk_core) |
| BT | 0.44 / 0.27 / 0.64 V | bridge foot, TR - 2 V_D(IB/2), moved by the foot driver; IS_F = 5 uA standing through it |
| I_NLSB | 8.7 nA | null DAC step into X, offset binary (code 32 = 0), span +-278 nA (blk_ccii_in, tt) |
| I_LSB | 21.4 nA | I_DAC / 10; C0 = 30 cancels IB + I_OFS at tt, mid-range |
| I_OFS | 0.5 uA | standing current into VREC (7 bias units), so rest errors of either sign are in the trim range |
| Is | 5.0 uA | standing sink on T, cancelled by a matched sink on VREC; keeps the X stage fast at rest |
| R2 | 5.084 x R1 = 50.8 kOhm | G (1 + pi IB / (2 I_FS)), G = 5.027, with the Z outputs saturated (R15); 5 pieces of L 30.12 against R1's one of L 29.6, ends included |
| LSB/2 centring | 11.2 nA | half a DAC unit sunk from VREC once SHORT falls, so the trimmed VOUT lies within +-LSB/2 of VREF (blk_itov, tt) |
| tau | (R2 + Rf) Cf = 14 us | >= 10 us ff_hot, <= 20 us ss_cold |

All signal resistors (R1, R2, Rf) are res_high_po of one width (1 um), so
that their ratios hold over corners.

## Matching figures (30 fixed-seed mismatch samples at tt, schematic)

From `signoff sim signoff/rectifier.toml BENCH --corner tt --samples 30` on
the cells named; the architecture's budgets in brackets.

| block, bench | figure | sigma (min .. max) | budget |
|---|---|---|---|
| ccii_in third cut (A copies on 3.3 kOhm), blk_ccii_in | half-wave gain difference at +-2 uA, gdiff_pct | 3.30 % (-5.44 .. +9.15) | 1 % |
| ccii_in, blk_ccii_in | input-side offset current at rest, d_na (Z+/Z- rest difference over 2, Vos/R1 included) | 81.5 nA | 70 nA |
| ccii_in, blk_ccii_in | full-scale half-wave gains gpos_fs / gneg_fs | 2.00 / 1.93 % | 0.5 % (Z copies) |
| ccii_in, blk_ccii_in | their mean, gavg_fs_pct (the function row's share) | 1.14 % (-2.49 .. +2.97) | |
| ccii_in, blk_ccii_in | Y - X offset, vos_mv | 0.54 mV | 0.5 mV |
| ccii_out second cut (lvt 100/1), blk_core | Z copy gain, copy_gain_pct | 1.17 % (-3.46 .. +2.04) | 0.5 % |
| ccii_out fourth cut (lvt 140/1.4), drawn and extracted, core_dc | Z copy gain, copy_gain_pct | 1.06 % (-1.67 .. +2.55); 1.40 % with 100/1 drawn | 0.5 % |
| comparator (400 kOhm loads), cmp | offset_mv (the comparator_offset row) | 0.64 mV | 1.0 mV (row 1.5) |

The ccii_in and ccii_out figures come from block bench runs on the cells
committed as 2d737be (ccii_in) and the second-cut ccii_out; the comparator's
from the cmp run on 41b70d3. Three attempts each on the half-wave gains and on
the Z copy are in the failure notes; the Z copy's third attempt met 0.44 %
on blk_core but was taken out at the top (imbalance at 500 kHz, ff_hot).

## Ports

| cell | ports, in order | job |
|---|---|---|
| bias | VDD VSS IREF NULLPH IB_CIN IB_COUT IB_CMP IB_NCMP IS_X IS_REC I_REP I_TR IS_F I_DAC I_OFS | cascoded mirrors from IREF; the replica's bias drops to about 1/16 while NULLPH = 1 |
| ccii_in | VDD VSS VIN VCM SHORT X XS ZP ZN IBIAS N0 N1 N2 N3 N4 N5 | input class-AB CCII, SHORT mux at Y, R1 from X to VCM, 6-bit null DAC into X |
| bridge | VDD VSS T C D BT REP TR VREF NULLPH CS DS | Da T->C, Db T->D, Dc C->BT, Dd D->BT; replica REP->MID->BT; TR diode TR->VREF; sense switches C->CS, D->DS while NULLPH = 1 |
| ccii_out | VDD VSS Y X XS Z IBIAS TR FS BT | output CCII: PMOS X stage into T, Z a cascoded 1:1 copy; foot driver: FS against TR, an NMOS sink on BT |
| itov | VDD VSS VREC VOUT VREF IDAC D0 D1 D2 D3 D4 D5 | R2, Rf, Cf, 6-bit steered DAC sinking from VREC |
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
xin   VDD VSS VIN VCM SHORT xin xin C D ibcin N0 N1 N2 N3 N4 N5                 ccii_in
xcore VDD VSS VREF C D REP T VREC ibcout TR BT NULLPH CS DS                      core
xitov VDD VSS VREC VOUT VREF idac D0 D1 D2 D3 D4 D5                              itov
xcmp  VDD VSS VOUT VREF CMPCLK CMPOUT ibcmp                                      comparator
xncmp VDD VSS CS DS NCMPCLK NCMPOUT ibncmp                                       comparator
core: xbridge VDD VSS T C D BT REP TR VREF NULLPH CS DS bridge
      xout    VDD VSS REP T T VREC IBIAS TR REP BT ccii_out
```

## Comparator timing (trim_sar)

CMPCLK low resets the StrongARM; its rising edge starts a decision, which the SR
latch holds on CMPOUT until the next rising edge. trim_sar raises CMPCLK for
one CLK period (1 us at 1 MHz) and samples CMPOUT at the CLK edge that lowers
it.

## Trim search (trim_sar)

A rising edge of TRIM_EN seen after the reset (two-flop synchroniser) starts
a search with SHORT = 1. Null phase: NULLPH = 1 (the bias cell drops the
replica's current to about 1/16, so the bridge runs at IB/16), NCODE cleared, 32 periods of
settling, then bits 5 to 0: the trial bit set, 8 periods, NCMPCLK high for
one period, the bit kept when NCMPOUT = 1 (CS above DS). Then NULLPH = 0 and
the offset phase: CODE cleared, 112 periods, then bits 5 to 0 with 112
periods each, CMPCLK for one period, the bit kept when CMPOUT = 1 (VOUT above
VREF). SHORT then falls (the half-LSB centring unit engages) and TRIM_DONE
rises: 879 periods from TRIM_EN at 1 MHz. A TRIM_EN edge during a search is
ignored. Reset: CODE = C0 = 30, NCODE = 32, SHORT = NULLPH = 0, and the
synchroniser and the edge register high, so that TRIM_EN high at the release
of RST_N is not an edge: a TRIM_EN held high through the release (or rising
in the CLK period of the release) starts nothing until it has been low for a
period and rises again. The main bench raises TRIM_EN 400 us after VDD
reaches 90%, the startup row's bound.
