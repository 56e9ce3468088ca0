# errand-bridge: design failures, their causes and fixes

Each entry is a failure met while designing, with what caused it and what was
done. Figures are from schematic simulations (ngspice, sky130A) unless a line
says otherwise.

## bias

- **The bias did not start from a VDD ramp** (main bench at tt: the whole IP
  drew 1.0 uA, the IREF branch alone). Cause: the PMOS cascode gate VPC came
  from a diode fed by an NMOS sink whose gate came from the cascoded NMOS
  reference, which itself needed VPC: a loop with a zero-current state, which
  the DC operating point hid. Fix: the VPC diode is fed by a plain,
  uncascoded copy of IREF (MPX, MNX0, MNP), so the bench's reference current
  forces it; `blk_bias` now also runs a start-up from VDD = 0.

## whole circuit

- **Offsets before trim of 13 to 31 mV at ss_cold, code pinned at an end**
  (first CI run, main bench): the IP had not settled from power-up when the
  offset window and the search began (VOUT 1.16 V at 50 us, 95 mV at 200 us,
  3 mV at 400 us). Cause: the input conveyor's filtered mirror (see below)
  settles slowly from its power-up state at ss_cold. Fix: the main bench
  raises TRIM_EN at 500 us; the datasheet will give the wait after power-up.
- **Trim range missed (code 0 at tt sample 3)**: the rest errors (Z rest
  currents of both conveyors, the Is pair) reach -150 nA and more, beyond the
  -140 nA window below C0 = 20 with I_LSB = 7 nA. Fix: I_LSB 21.4 nA (1.35 uA
  span), a standing 0.5 uA (I_OFS, 7 bias units) into VREC and C0 = 30, so
  the window is -640 to +710 nA.
- **Full scale 1.3% low at tt** (0.631 V) with the plan's R2 = 5.082 R1: Z copy
  and follower losses. Fix: R2 = 5.15 R1 (0.640 V).
- **Balance trim, first integration: BCODE 15, imbalance 6.10 % at tt**
  (main, nominal, the knob's first pass 8c78331 with the first itov hold).
  The held VOUT and VREC at the strobes were mV away from their levels (a
  probe deck of the top: at BCODE 32 the operating points give V_N - V_P =
  -0.13 mV, the strobe read -6.7 mV). Cause: the knob's gate-line inverters
  ran from VCN2, the conveyor's own cascode bias: a change of B5 pulled VCN2
  down 0.38 V for about 8 us (probe, B 32 to 16 in state N), the X stage's
  gates A and B ran to the rail and VREC swung 300 to 700 mV through the
  trial. With B held, a state change N to P settles in about 0.5 us (probe),
  and a repeated trial's reading stands 0.14 mV from the operating points'.
  Fix (the sixth cut): the gate lines on VCN2K, a copy of the bias of their
  own; then BCODE 32 and 0.80 % at tt nominal, and over 24 samples the
  imbalance row met (doc/blocks.md, "Balance trim at the top").
- **Model row missed at ff_hot with the balance trim in** (2.03 %, limit 2 %;
  CI on 835c93a). The transistor top's op-point search for the model's
  comparison (benches/model_top.sp) landed on BCODE 24 / 25 / 21 where the
  trim in main lands on 31 / 30 / 30. Cause: model_top held BCODE at 0
  through its test null, where trim_sar holds 32; B moves Z-'s rest current,
  so the null was found for another rest and its residue read as a gain
  difference in the balance. Fix, on the branch wip-model-top (4df6ab6, not
  in the CI'd commit): BCODE at 32 through the test null; then model at
  ff_hot 1.50 %, BCODE 29 (`signoff sim signoff/rectifier.toml model
  --corner ff_hot`). The row and the model's planted fault stay on the
  pending list until a CI run carries the fix.
- **The imbalance figures were the main bench's time-step error** (issue
  22). main read its 500 kHz window at its 100 ns maximum step (20 points a
  period); the deck's comment had checked only how well the parabola finds a
  sampled sine's peak at that step, not how far the circuit's own solution
  is off at it. The row imbalance_step_error (imb_step: the same segment on
  the analog top at the reset codes, at main's step and at half of it) read
  0.68 / 1.44 / 0.17 points at tt / ss_cold / ff_hot at 100 ns against 50 ns
  (limit 0.1; 1.16 / 2.32 / 1.72 % against 0.48 / 0.87 / 1.55 %), so CI on
  835c93a's 0.08 to 2.33 % over 24 samples and its nominal 0.38 / 1.85 /
  0.13 % were read at a step that does not resolve the figure. At the fine
  step (CI on 64eb75a): 0.02 to 2.40 %, nominal 0.30 / 1.78 / 0.19 %; the
  nominal ss_cold figure stays past the budget's 1 % (main finds NCODE 32
  there; the issue's fixed-code run that read 0.11 % had NCODE 31), so that
  statement was kept. Fix: the step pacer (benches/pacer.sp) holds
  the step under 10 ns over the 500 kHz segment alone, and main prints its
  largest step there (row imbalance_max_step). Tried and not kept: source
  breakpoints (a pulse source every 25 ns: the step after each breakpoint is
  cut to a tenth and to order one, four steps a breakpoint, 35,166 points
  and a largest step of 13.3 ns over 200 us); XSPICE's triangle oscillator,
  whose corners are temporary breakpoints (57,651 points, largest 7.0 ns);
  a second transient at a 10 ns maximum step after the trim in main's deck
  (not run in main: a small deck with trim_sar in d_cosim and two transients
  hung at the second start); a 10 ns maximum step over the
  whole run (196,000 steps at least). The pacer's step halves with any
  event-driven element in the netlist (main has the logic's bridges; an RC
  alone with an idle adc_bridge: 6,350 points against 2,900 at 6 MHz), so
  pace_f is 3 MHz and imb_step carries an idle adc_bridge. Scratch runs at
  ss_cold on the top at the reset codes, 200 us (`signoff sim` on scratch
  decks, extracted core): -2.32 % at 100 ns, -1.074 % at 10 ns, -1.078 %
  at 4 ns, -1.069 % with the pacer at 6 MHz without an event-driven
  element (largest step 9.08 ns). Cost: main's 500 kHz segment went from
  about 5,300 points to about 32,000 (main at tt, nominal, 6.9 to 12.1 min
  on one core); in CI on 64eb75a main took 355 core-minutes (115 on
  835c93a) and the whole run 86 min (47.5). Open: xover reads
  imbalance_reset and imbalance_dynamic at its 20 ns maximum step, whose
  error was not measured (issue 22's table: 0.17 % at 20 ns against 0.11 %
  at 4 ns at ss_cold on the trimmed top); imbalance_dynamic reads 0.465 % at
  tt against its 0.5 %.
- **Function row missed on 4 of 24 samples with the balance trim in**
  (0.6146 to 0.6742 V, main over 3 corners x 8 samples on the netlists of
  11ac6a7; 0.6199 to 0.6560 V before the trim, CI on 18feef0, other draws).
  Cause (R22): the sixth cut's knob scales Z- alone, so the search sets G+
  onto G- and the full-scale gain follows G- alone; on sample 1 (BCODE 42 /
  47 / 40) the knob's own move of the mean, ~0.2 % a code, accounts for
  most of the excess. Not every failing sample has a large BCODE (sample 8
  at tt: BCODE 29, CODE 50, untrimmed offset 4.5 mV): not apportioned. The
  mean-holding half was built (ccii_in seventh cut, below) and not kept.
  Open; on the pending list.

## ccii_in

- **'could not find a valid modelname' for nfet_01v8 at L = 28 um.** The
  largest L with a model bin is 20 um. Fix: L = 20 um.
- **Tail current 25% low.** Mirrors with unequal finger widths do not copy in
  the ratio of total W across model bins. Fix: equal finger widths in every
  mirror (4 um PMOS, 2 um NMOS).
- **Folded cascode starved.** Folding sinks under half the tail plus the branch
  current. Fix: sinks sized for I_tail/2 + I_branch.
- **X shorted to VDD in the netlist** (xschem exit 10, empty log): two
  instances on the same label positions. Fix: moved apart.
- **Top mirror in triode at ff_hot** (lvt X-stage device leaves 0.19-0.22 V
  above its gate node): offset 2-3.6 mV. Fix: MP7/MP8 in weak inversion at
  large area.
- **2-8% Z copy errors**: X-stage devices near triode at full current (cascode
  bias pairs mis-sized). Fix: resized the triode devices of the bias pairs so
  the main devices keep 0.28 V (PMOS) and 0.13 V (NMOS) at full current.
- **270 nA ZN rest current at ff_hot**: the helper diode's cascode in triode
  (lvt Vsg only 0.28 V at rest). Fix: regular-Vt pfet_01v8 for MPHD/MPZN.
- **19 deg phase margin at full source current**: the fast half of the signal
  reached node B and came to A only through the floating class-AB device
  (~0.5 uA). Fix: CAB between A and B, Miller capacitance on B only, nulling
  resistor RZB.
- **Z output capacitance 81 fF** with 120/2 and 80/2 cascodes (~0.39 fF per um
  of cascode width). Fix: 40/1 and 30/1 cascodes, at a cost in ZP linearity at
  the ends of its range (0.3-0.45% of full scale on the block bench).

- **+3.3% follower gain at 500 kHz** (crossover row 4.6% at tt in the whole
  circuit): the top mirror's pole (0.55 MHz, 2.2 pF on its gate) sat in the
  loop band. Fix: the mirror is low-passed (MOS resistor string and a 1.8 pF
  MIM), the tail cascoded, the fast half of the signal fed to both X-stage
  gates, Miller capacitors from X to both gates through one nulling resistor.
  Crossover now 0.04 / 0.005 / 0.15% at tt / ss_cold / ff_hot.
- **0.34 mV systematic offset at ss_cold** after that: gate leakage of a MOS
  filter capacitor through nearly-off resistors. Fix: MIM capacitor, low-Vt
  resistors.

Second cut (input-side null R12, matched half-waves R13/R19, start-up R14).
Figures are schematic, `blk_ccii_in` at tt, 30 fixed-seed mismatch samples
unless a line says otherwise.

- **Half-wave gain difference at +-2 uA far over its budget (1% sigma)**:
  3.6% sigma over 30 samples (-5.6 to +10.5%), nominal 0.02%. Three recorded
  attempts of the second cut, all with the X stage and its Z copies on
  regular-Vt devices (pfet_01v8 W/L 60 at 27 um2, nfet_01v8 W/L 40 at
  20 um2) and both Z- paths through one copy and one mirror stage each:
  2.3% sigma (17 samples), 2.1% (12 samples) and 3.0% (12 samples) in scratch
  runs of the cell's variants while designing, then 3.6% over 30 samples for
  the cell kept. Cause (analysis): at the imbalance row's 2 uA peaks the
  class-AB copies sit near their ~2 uA rest current, in moderate inversion at
  gm/I ~20 per V; each copy pair's sigma(I)/I = gm/I x sigma(dVt) is ~2% at
  these areas (5.9 and 3.4 mV um over sqrt(27) and sqrt(20) um), so each
  half's gain spreads ~2-2.5% and their difference ~3.5%. 1% needs about ten
  times the area on MPX/MPZP/MPH and MNX/MNZP/MNH, all on the fast gate nodes
  A and B (about 0.45 and 0.35 pF of gate now, estimated from the areas at
  8.4 fF/um2 and two thirds of it in saturation): the loop's rest bandwidth (2 to 3 MHz)
  and the crossover row would not survive it. Not fixed: the imbalance row
  stays pending with its figure; the next step is a balance trim from the
  output path (architecture, gain match).
- **Input-side offset current d over its budget**: 85 nA sigma (budget 70),
  -193 to +163 nA; the null DAC's span (+-32 x 8.7 nA = +-278 nA) is 3.3
  sigma, short of the plan's 4. Cause: the same copy mismatch at rest (Z+ rest
  sigma 76 nA, Z- 115 nA). Not fixed; it goes with the gain match above.
- **Follower offset 0.54 mV sigma** (budget 0.5 mV; first cut 0.59 mV over
  150 samples). Not fixed; the output trim removes it, it costs null span.
- **Large-signal slewing at 500 kHz and 1 MHz**: X's fundamental falls 11%
  (500 kHz) and 57% (1 MHz) below its 50 kHz value at 200 mV peak (30-sample
  means), against 0.2% and 1.3% at 20 mV. The stretch row linearity_1mhz
  reads 17.8% at ss_cold (lin, nominal) against 1.7% in the first cut. Cause:
  the class-AB handover at full scale with the larger regular-Vt X-stage
  gates. Not fixed (a stretch row; the 50 kHz rows are met).
- **Slow start at ss_cold in the first cut (about 300 us)**: the filtered top
  mirror's MOS resistors had their bodies on VDD. Fix: RF1..RF6 in one n-well
  tied to LG (no body effect), fewer of them; ready 112 us at tt over 30
  samples, and the whole top's startup row 74 us at ss_cold.

Third cut (full-scale half-wave gains, the function row's share; review R13).
blk_ccii_in now prints gavg_fs_pct = 100 ((gpos_fs + gneg_fs)/2 - 1). Before
it: gpos_fs 3.07%, gneg_fs 1.93%, gavg_fs 1.49% sigma (30 fixed-seed samples
at tt, the bench's own full-scale points in a scratch deck; the same seeds as
`signoff sim`). Where the spread comes from (scratch, tt, nominal: each
device's gate offset by 1 mV, times its sigma(Vt) = A_VT/sqrt(WL) from the
kit: 5.856 mV um pfet_01v8, 3.356 nfet_01v8): gpos_fs MPX 1.47, MPH 1.45,
MNZN 0.89, MNHD 0.88% per sigma, the rest under 0.11; gneg_fs MNZP 1.31, MNX
1.29. At 20 uA the A copies run at gm/I ~13 per V, the B copies ~17.

- **Attempt 1, the Z- paths' second mirror stage at 4x the area** (MNHD/MNZN
  80/2 at W/L 40, 160 um2; MPHD/MPZN 120/2, 240 um2): gpos_fs 2.59% sigma,
  gavg_fs 1.33% (scratch, 30 samples at tt). It fell short at 500 kHz: with
  attempt 2 also in, xover at tt read imbalance_pct 3.31% (project row
  imbalance_reset, at most 3%) and err_pct 0.54%; without the bigger mirrors
  1.59% and 0.07%. Cause: the HN and HP diode nodes carry 4x the gate, so
  ZN lags ZP at the 2 uA peaks, as the first try at more area here found.
  Not kept: the mirror stays 40/1 and 60/1.
- **Attempt 2, source degeneration of the A copies** (MPX, MPZP, MPH on
  3.3 kOhm res_high_po W 2 L 19 each; MPB1, the class-AB replica, on 22 kOhm
  so that the rest current holds): gm R ~0.9 at 20 uA halves the A pairs'
  share, 6 mV at rest leaves the rest bandwidth and the crossover alone.
  Headroom (scratch, nominal, +-0.2 V, Z at the bridge levels): A falls from
  0.50 to 0.42 V at ss_cold full source current, MN6A keeps 49 mV over its
  Vdsat there; MPX 100 mV. No degeneration on the B copies: MNZP keeps only
  15 mV at ff_hot (hr_min_mv) under ZP at 0.25 V.
  Kept. blk_ccii_in, 30 samples at tt: gpos_fs 3.07 -> 2.00% sigma (0.953
  to 1.038), gneg_fs 1.93% (unchanged), gavg_fs_pct 1.49 -> 1.14% sigma
  (-2.49 to +2.97), gdiff_fs_pct 3.20%, gdiff_pct (+-2 uA) 3.30% sigma (was
  3.6), vos 0.54 mV and d 81.5 nA sigma. Nominal: hr_min_mv 41.6 / 37.6 mV,
  ready 113 / 152 us, iq 20.6 / 17.6 uA at tt / ss_cold; loop_in pm_deg
  54.2 / 55.6 / 49.7 deg at tt / ss_cold / ff_hot; xover at tt err_pct
  0.07%, imbalance_pct 1.59%, bt_pp 13.9 mV. Still open: gneg_fs (the B
  pair, no headroom for degeneration, area on the fast node B) and so the
  0.5% budget of the Z copies; next, the B copies' area against the loop, or
  the balance trim (architecture, gain match).

Fifth cut (the dynamic term of the imbalance row, review R20 and R23). "Block
scratch" runs are a deck of the cell alone (not a project bench): ZP and ZN
held at 0.75 V, VIN 20 mV peak at 500 kHz through 1 kOhm, each half's peak
over the last 20 us against the same half at VCM +- 20 mV DC, nominal; the
figure D is ZN's positive-half change less ZP's negative-half change, the
cell's share of the top's dynamic term (the top's own, at the DC null, came
within 0.1 to 0.4 % of it). blk_ccii_in now prints the same figures
(half_dyn_pct and its parts).

- **Where the dynamic term comes from** (halves bench and block scratch,
  fourth-cut cell): the top's 500 kHz imbalance less its +-20 mV DC imbalance
  is -0.92 / +1.14 / -1.87 % at tt / ss_cold / ff_hot (nominal, NCODE 32);
  the Z currents into C and D carry it (-1.18 / +1.01 / -1.93 %, ammeters
  between the cell and the bridge, scratch), the core adds 0.1 to 0.4 %.
  Inside the cell, X's own current carries most of it (its halves differ by
  -1.42 / +0.46 / -2.35 %); the Z- chain's extra stage adds +0.26 / +0.56 /
  +0.03 % against Z+. Small-signal runs at +-20 mV (X/VIN at 500 kHz 1.014
  against 1.006 at tt; loop gain 17.7 against 13.6 dB) do not account for it,
  nor does the low-passed mirror's fixed pull-up into A. It is large-signal:
  X carries 2.9 to 3.1 % of second harmonic at 20 mV, 500 kHz, at every
  corner, from the class-AB X stage, whose transconductance runs from 59 to
  101 uS across +-2 uA at tt, with only ~2.3 of loop gain at 1 MHz to hold it
  down; the peaks see its projection 2 a2 cos(phi2 - 2 phi1), whose phase
  moves with the corner. The floating pair was one-sided at rest (MPF
  0.18 uA, MNF 0.05 uA), so the split was too: from rest to -20 mV MPX fell
  0.23 uA while MNX rose 1.77 uA, to +20 mV +1.08 / -0.91 uA.
- **Attempts at the 1.7 uA rest, none kept** (block scratch, D at tt /
  ss_cold / ff_hot, base -1.16 / +1.03 / -2.31 %): Miller capacitance moved
  to A (CCA 12 x 12, CCB 7.5 x 7.5: -0.57 % at tt) or to B (-1.77 %); CAB
  doubled (-1.66 %) or halved (-0.62 %); all compensation x 0.6 (-0.37 /
  +1.16 / -1.53 %) or x 1.5 (-2.0 / +0.65 / -3.0 %); MPX and its copies at
  twice W (-2.03 % at tt) or MNX and its copies at half W (-0.55 %); A's
  degeneration removed (-1.13 %); F2's branch split 0.25 / 0.75 into A (+3.5
  / +6.1 / +0.3 % and -2.1 / -2.0 / -2.1 %, the latter with the rest risen to
  2.9 uA); the floating pair balanced at 1.7 uA (+1.40 / +2.42 / +0.23 %);
  a small fast mirror from F1 into A (-1.60 / -0.43 / -2.17 %). A fast mirror
  into B read -0.20 / +0.37 / -0.16 %, but its 0.25 uA into B threw the
  class-AB bias (rest 33 uA at tt, 58 uA at ff_hot): not a design, only a
  sign that a class-A X stage has no dynamic term. With F2's split at 0.75
  into A the term no longer moved with the corner (-4.1 +- 0.2 % at a 1.9 uA
  rest, -2.1 % at 2.9 uA), and it rose with the rest current.
- **Kept: the X-stage rest at 3.5 uA, the floating pair balanced at rest,
  F2's branch 0.6 into A and 0.4 into B** (MNB1 W 8 -> 2.5, MPB1 W 13 ->
  11.3, RSB1 22 -> 46 kOhm for the same replica drop, MN6A W 2 -> 2.4, MN6
  W 2 -> 1.6). Block scratch, D against the rest with the pair balanced:
  +1.03 / +1.50 / +0.32 % at 2.5 uA, +0.48 / +0.73 / +0.02 % at 3.5 uA,
  +0.26 / +0.41 / -0.04 % at 5 uA; the split at 0.6 centres it: +0.20 /
  +0.35 / -0.20 %, sigma 0.22 % over 30 samples at tt (0.38 % before). At
  the top, at each draw's own DC null (halves bench, ncode 64, nominal and 8
  samples): mean +0.15 / +0.22 / -0.10 %, sigma 0.27 / 0.17 / 0.30 %
  (nominal +0.27 / +0.31 / -0.04 %), from -0.92 / +1.14 / -1.87 % nominal.
  blk_ccii_in at tt / ss_cold / ff_hot: iq 30.3 / 23.5 / 35.4 uA (20.6 /
  17.6 / 24.6; the ~25 uA block budget is passed, the supply row has the
  room), bw 5.2 / 4.0 / 5.7 MHz (3.2 / 2.6 / 3.7), X's 200 mV fundamental at
  500 kHz -3.7 / -20.9 / -3.9 % (-10.4 / -22.6 / -10.5 %), hr_min_mv 39.7 /
  37.6 / 12.3 mV (41.6 / 37.6 / 15.4), ready_us unchanged.
- **Its cost: the input-side offset current** d grows with the rest (each
  copy's rest error is gm x its threshold's mismatch): 142 nA sigma over 30
  samples at tt (81.5 before; block scratch, the same seeds as blk_ccii_in),
  against the null DAC's +-278 nA. Fix: the null DAC's step 8.7 -> 14.1 nA
  (its unit diode MPDU 13 -> 8 fingers), span +-451 nA, 3.2 sigma; the null
  residue (2 d / I_pk, d within half a step once centred, below) rises to
  +-0.7 % of the row's 20 mV peak. The half-wave gain difference at +-2 uA fell from 3.29 to
  2.68 % sigma (block scratch, 30 samples at tt): the copies run in stronger
  inversion.
- **Nominal imbalance after the trim 0.95 / 1.30 / 0.22 % with the fifth
  cut** (main, nominal, tt / ss_cold / ff_hot, before the centring unit;
  the architecture's budget for the nominal part is 1 % at every corner). Cause: the null search ends on the
  highest NCODE that leaves V(C) above V(D), so the input-side offset current
  it leaves lies 0 to 1 step positive, and a step (14.1 nA) is 1.4 % of the
  row's 2 uA peaks (2 d / I_pk); NCODE was 31 at every corner, half a step
  short of the DC balance. Fix: a centring unit in the null DAC, half a unit
  (four of the unit's 0.5/20 devices in series), steered into X once SHORT
  falls and into VCM through the search, as the output DAC's half-LSB unit
  (R16): nhalf_lsb 0.49 / 0.48 / 0.51 (blk_ccii_in); nominal imbalance after
  the trim 0.22 / 0.55 / 0.44 %, NCODE 31 at every corner (main, nominal).
  At the reset codes it shifts the half-waves by half a step:
  imbalance_reset 1.11 / 1.08 / 1.52 % (xover; 0.40 / 0.33 / 0.86 % before).

Sixth cut (the balance code B and the balance test, review R20-R25). "Block
scratch" as above; blk_balance is the new bench (the knob over the 64 codes
and the test's three states, the cell alone). Figures at tt, nominal, unless
a line says otherwise.

- **Scheme chosen: 64 steered units under a fourth cascode finger of each H
  diode, Z- alone.** The sink side: the HN diode's cascode MNHDC keeps three
  fingers of 7.5/1, a fourth (MKHDA, W 7.05) carries a quarter of the diode's
  current into SHD, where 64 lvt 2/8 units take it either from HN or from VDD
  (bits high: VDD); the diode carries I_HN / (1 - B/256) and MNZN, 7 of
  MNHD's 8 fingers, copies it. The source side: the same under MNHC (MKHPA,
  SHP), units to the HP diode (bits high) or dumped to VDD: HP gets
  (3/4 + B/256) of MNH's current, MPZN is 8/7 of MPHD. Both sides are 1 at
  B = 32 and rise ~0.45 % a code. Nothing is added on ZP, ZN, X, A or B;
  HN and HP carry the units' drains (zn_cout 28.3 against 27.5 fF). The
  units' gate lines come from inverters on VCN2K, a copy of the cascode bias.
- **Attempt 1, dump slices beside the Z outputs' own cascodes and X's**
  (units 1/8 nfet and 1/6 lvt pfet, 31 always on to keep the gains at B = 32;
  not kept). The Z outputs' resistance fell from 90 / 109 to 4.4 / 10.8 MOhm:
  a slice at a cascode's source takes a share that follows the source's
  voltage, so the cascode no longer multiplies the copy's output resistance
  (rout ~ ro_casc / f). The lvt pfet units against the nfet ones left gpos
  at 0.953 at B = 32, zn_rest 339 nA.
- **Attempt 2, slices at the H mirrors and X's cascodes, units of another
  length than the cascode** (nfet 1/8 beside 30/1; not kept): gpos 1.053,
  gneg 1.039 at B = 32 and ZN's linearity 3.3-3.7 % of 20 uA (0.07-0.27 %
  before). Cause: a unit of L 8 beside a finger of L 1 differs in threshold,
  so the share is exp(dVt / n UT) times the W/L ratio in weak inversion and
  moves toward W/L as the current rises: 1.06 % at 0.5 uA to 0.68 % at 25 uA
  against 0.415 % by W/L (block scratch, one unit beside 30/1). A stack of
  eight 1/1 units: 0.50 to 0.37 % (body effect). Fix (kept): a fourth finger
  of the cascode itself (same L and density, so its quarter holds at every
  level) and the fine division among 64 identical units below it: 13.1 to
  12.6 % of the diode's current over 0.5 to 25 uA for 12.5 % nominal.
- **The units' charge on the cascode bias**: with the gate lines' inverters
  on VCN2 the follower's 500 kHz half-wave difference (half_x_dyn_pct) rose
  from 0.075 to 0.108 % (block scratch with VCN2K ideal: 0.080 %). Fix: VCN2K,
  a copy of VCN2's pair (0.25 uA), for the gate lines and the fixed units.
- **Open: the Z- chain's share of the dynamic term rose** (half_copy_dyn_pct
  0.12 % before, 0.26-0.29 % with the units): the quarter of the diode's
  current that passes SHD (64 units of 16 um2 for matching) is slower than
  the cascode; sending all the sink units to HN raised it to 1.3 %, all the
  source units to HP lowered it to 0.0 % (block scratch). Smaller units (1/8,
  8 um2) made it worse (half_dyn 0.46 against 0.40 %), so it is not SHD's
  capacitance alone. At the top (xover at tt on a scratch copy of the top
  with the new ports at normal use): imbalance_dynamic 0.465 % against 0.30 %
  on the fifth cut (limit 0.5 %), crossover 0.06 %, imbalance_reset 0.64 %.
  Not mended in this cut; a way to try: the source side's share through SHP
  raised so that its lag (which lowers ZN's 500 kHz peak) cancels the sink
  side's (which raises it).
- **Not done: the mean of G+ and G- does not hold.** B moves Z- alone, so
  the mean moves by half the correction (gavg_span_pct 6.6 % over the 64
  codes; R22). Steering X's own cascodes (every copy by 1/(1 - f_x)) needs a
  standing share at B = 32, hence the Z+ copies at (1 - f_x0) and the Z-
  mirrors adjusted again, with units of the cascodes' own finger as above;
  X's drains would carry the steered units. Next cut.
- **R1's return switch at 28 Ohm** (MRC W 60: 0.28 % of R1, over the
  0.2 % asked). Fix: W 100 (~17 Ohm at tt), R1's length 29.6 -> 29.55.
- **The test's asymmetry at ss_cold, 0.32 %** (blk_balance nominal, Rt's
  far-end switches W 8; 0.09 % at tt, 0.03 % at ff_hot): almost all in the
  rest term (0.36 %), the two switches' on-resistances over Rt: MRTN's source
  at VCM has 0.3 V less gate drive than MRTP's at VREF, more so at 1.62 V.
  Fix: W 40 each.
- **The divider's term over mismatch** (div_pct, M off the pins' midpoint
  in the zero state): M's Thevenin resistance (1.4 kOhm) carries the zero
  state's current back through R1 and Rt, the follower's offset over them
  (0.54 mV sigma: ~0.1 %), and the divider's own ratio (2 x 2.8 kOhm at 860
  um2, ~0.1 %): div_pct 0.16 % sigma over 21 samples at tt (-0.35 .. +0.25 %),
  inside the 0.2 % asked per term, with no margin. The bench nulls first, as the trim's first phase
  does (NCODE by successive approximation in the zero state at B = 32), so
  that the input-side offset current is not in the term.

Seventh cut (the mean of the half-wave gains over the balance code, review
R22). "Block scratch" as above; figures nominal unless a line says
otherwise.

- **Scheme kept: X's every copy scaled against B by steered units under X's
  own cascodes, the H units kept.** A fifth finger beside each X cascode
  (MKXPA lvt pfet 5.85/1 beside MPXC's 4 x 10/1, MKXNA nfet 4.385/1 beside
  MNXC's 4 x 7.5/1) takes ~12.5 % of X's stage current; 64 units under each
  (lvt 1/8) pass it to X (bits high) or dump it (P side to VSS, N side from
  VDD; the 64th always dumped). X receives (1 - f (64 - B)/64) of the stage
  current, so each copy of it (Z+ directly, Z- through the H diodes) falls
  ~0.2 % a code while the H units raise Z- ~0.4 %: G+ and G- move by about
  +- half the step. The copies MPZP, MPH (0.933) and MNZP, MNH (0.943) carry
  the standing share at B = 32. Why not the H units halved with a Z+ knob:
  Z+ has no diode to steer (its copies come straight off A and B) and
  slices at a copy's cascode source cost its output resistance (sixth cut,
  attempt 1). blk_balance on 1d4e502, tt / ss_cold / ff_hot: gavg_span_pct
  0.10 / 0.04 / 0.23 (6.55 / 6.58 / 6.57 on the sixth cut), steps 0.397 ..
  0.399 / 0.377 .. 0.435 / 0.364 .. 0.414 %, none falling.
- **Attempt 1: the P units' gates on VCP2's level** (a copy at VCP2's
  sizes). SXP sat 0.11 V below PX: MKXPA near triode, took 10.3 % for the
  13.3 % by W. Fix: VCPX, its own pair sunk by three MNBCP2s' worth (0.35 V
  below VCP2), MKXPA keeps ~0.31 V at every corner.
- **Attempt 2: units of L 2 and L 4.** The dumped share bent with B (X's
  step -0.17 % a code at B = 0, -0.23 % at 62; mean span 0.86 %): the
  dumped units' drains sit at the rails, the passed ones' at X, so length
  modulation favours the dump. Fix: L 8 (mean span 0.09 % at tt, block
  scratch).
- **Attempt 3: the P copies narrowed without their source resistor.**
  MPZP and MPH stand on RSZP and RSH (gm R ~0.9 at 20 uA): narrowing them
  to 0.914 of MPX gave 0.964 of the current, the full-scale G+ 3 % high
  against G- (the class-AB small-signal gains hid it: both sides conduct at
  +-2 uA). Fix: RSZP, RSH scaled with the copies (L 19 -> 20.37), the P and
  N factors set separately by the full-scale gains (gpf, gnf at +-20 uA,
  block scratch: 1.0034 / 1.0021 against 1.0033 / 1.0022 on the sixth cut).
- **Open: the gains at B = 32 at ff_hot rose ~0.4 %** (gpos_32 / gneg_32
  1.0082 / 1.0057 against 1.0044 / 1.0005): the fifth fingers' share at
  ff_hot is larger than at tt (one finger of 5.85 against four of 10).
- **Open: the offset after the test null, d32_na, rose** to 31.0 / 12.0 /
  28.9 nA (1.5 / 8.1 / 7.2 on the sixth cut; the null's step is 14 nA), and
  the test's reading less the truth at B = 32 to -0.11 / -0.06 / -0.09 %
  (-0.007 / 0.044 / -0.019): the units pass a share that depends on X's
  level through their drains (X at M in the test, at VCM in normal use).
  Not mended in this cut.
- **Open: the 500 kHz dynamic term over its limit at the top**
  (imbalance_dynamic 0.589 % at tt, xover on 1d4e502; 0.465 % on the sixth
  cut, limit 0.5 %). Cause (estimate): the units' gate area on SXP and SXN
  (64 x 8 um2 each side, a few pF against 12 uS of the units' gm at rest:
  a pole near 1 MHz) delays the part of X's current that passes the units,
  and the P side's delay is not the N side's. Attempt (scratch xover on the
  same netlist, units lvt 0.5/4, a quarter of the area): 0.517 %. Not
  mended in this cut; ways to try: smaller units with the dumped drains
  held near X's level (so length modulation does not bend the step), or a
  smaller standing share.
- **The reset code's DC terms rose at the top** (xover at tt: err_pct 0.66,
  imbalance_reset 1.89 % against 0.06 and 0.64, limit 3 %): the P and N
  copies differ (0.933, 0.943), so X's rest current leaves -24.5 nA of
  input-side offset (blk_ccii_in d_na, -11.6 before), which the null search
  removes in the trim.
- **Open: the top's balance search settles far off** (main at tt, nominal,
  on 1d4e502: bcode 15, imbalance_pct 5.13 %, against ~32 that blk_balance's
  test picks at tt; vout_fs_v 0.639 V met). Cause not found in this cut.
  Looked at (block scratch, B 32 -> 24 -> 32 at 5 us and 25 us): VCPX
  kicks to 1.01 V and is back within 8 us; VCN2K falls to 0.28 V and ZP's
  rest moves ~220 nA 8 us after the change, as on the sixth cut's cell
  (~260 nA), so the kick alone does not tell the two cuts apart. Next: the
  balance phase's waveforms in main (VCN2K, VCPX, SXP, SXN, the test's
  readings per trial) against the sixth cut's.
  Then (75975d6): VCN2K and VCPX at 2 uA each (0.25 and 0.75 uA), so the
  rails recover inside a trial: main at tt nominal BCODE 32, imbalance
  1.19 %. Over samples (main, 3 corners, stopped after 12 of 27 runs; a
  scratch commit with 75975d6's netlist): sample 1 landed on BCODE 58 / 57
  (imbalance 5.10 / 3.26 % at tt / ss_cold), where the sixth cut's search
  on its own draw had landed near 42 with 0.75 %; xover at the three
  corners: imbalance_reset 4.46 % at ff_hot (limit 3 %), imbalance_dynamic
  0.573 % at tt (limit 0.5 %). Not apportioned (a likely part: B moves X's
  P and N shares apart, so d moves with B after the test null and the test
  reads it as a gain difference). **Not kept**: the product's input
  conveyor is the sixth cut; R22 stays open (whole circuit, above).

## bridge and ccii_out (the core)

- **Z copy depended on VREC (3% copy error at 0.3 V and 1.35 V).** Cause:
  strong drain-induced barrier lowering of lvt at L = 0.5 um and a cascode gain
  of only ~17. Fix: MX/MZ at L = 1 um with regular-Vt cascodes at L = 1 um.
- **MX in triode at full scale** (VSD 0.03-0.10 V): the cascode-gate diode gave
  too high a VC. Fix: MBC pfet_01v8 1/3.
- **Tail and mirror nodes collided at the corners**: the input common mode (T)
  spans 0.56 V at ff_hot to 1.18 V at ss_cold. Fix: lvt mirror and X stage,
  input pair at W/L 20.
- **Offset sigma 3.1 mV with an lvt input pair of 20 um2.** Fix: regular-Vt
  pair of 80 um2 (1.1 mV).
- **Phase margin 32 deg at rest**: the nulling resistor (13 kOhm) was below
  1/gm of the X device at rest. Fix: about 39 kOhm.
- **Gain margin 1.6 dB at full scale** with the nulling resistor at 98 kOhm or a
  2 uA tail (gm(M1) RZ near 1 flattens the loop gain). Fix: 39 kOhm, 1 uA tail.
- **Bridge diodes left saturation at ff_hot** at L = 0.5 um: V_D(70 nA) was
  only 0.07 V, under 3 V_T, and the square-root law broke (-54 nA at
  I = 1 uA). Fix: L = 0.75 um (V_D 0.13 V at ff_hot).

- **T moved 81 mV pp at a 20 mV, 500 kHz carrier**: loop crossover only 1 MHz,
  set by gm of the X device at 1.1 uA against ~0.45 pF on its gate. Fix: Is
  = 5 uA (bias cell), tail 2 uA, Miller 0.6 pF, nulling 29 kOhm: 12 mV pp at
  tt, phase margin 52 deg or more. A capacitor on T made it worse (it lowers
  the output pole).
- **The bias did not start** is listed under bias above.

Second cut (fixed top, moving foot, review R11, R15, R17, R18). Figures are
schematic figures of blk_core and blk_foot, nominal unless a sample count is
given.

- **Foot loop with the replica pole inside it: phase margin 17 deg at
  ff_hot** (blk_foot, no bootstrap). Cause: the foot driver senses REP, which
  the replica holds only through 2 r_d(IB/2), ~1 MOhm (16 MOhm in the null
  phase), against the Y and FS gates. Fix: CB (~0.5 pF MIM) from REP to BT in
  the bridge cell: REP follows BT above that pole; 57 deg or more at rest,
  +-23 uA and in the null phase at all three corners.
- **X loop phase margin 40 deg at ff_hot, at rest, once CB was in.** Cause:
  M2's gate couples the X-loop tail into REP, and the foot loop answers
  through BT and CB, so Y moves with T near the crossing. Fix: CC from
  17 x 17 to 20 x 20 um (56 deg at ff_hot).
- **Z copy error 0.33% (VREC held at 0.3 V) and 0.36% (1.35 V) at ss_cold,
  +-23 uA** (budget 0.3%). Cause: at 28 uA MX and MZ keep only 0.14 V of VSD
  under VREC = 1.35 V at 1.62 V (gds/Id ~2 per V), and the L = 1 cascodes
  pass ~1.7 mV of the 0.85 V VREC-to-T difference to the MZ drain. Tried:
  MBC L 4 to 10 (moves the error from one end to the other: 0.14/1.82% at
  L = 10); MX/MZ 200/1, 150/1.5, 200/2 (0.27/0.35% at best; 200/2 left the
  X loop 29 deg); regular-Vt MX/MZ (0.11/0.14%, but G falls under the
  error-amplifier tail at ss_cold: T - REP 40 mV at full scale). Fix:
  MXC/MZC 180/1.5 (twice the cascode gain at the same VDsat): 0.19/0.28%.
- **X loop gain margin 1.5 dB (ss_cold) and 3.6 dB (tt) after that**: the
  heavier NX node and gm(M1) x RZ, the level at which the loop gain flattens
  above the Miller zero, put a -180 deg crossing near 12 MHz at ~0 dB.
  Fix: error-amplifier tail 2 to 1 uA (MNT 8/2), CC 20 x 20: gain margin
  7.0 dB or more, phase margin 56 deg or more (blk_foot, three corners).
- **Foot offset (REP - TR) up to 17 mV, sigma 5.7 mV** (30 samples at tt)
  with a 4/1 pair on 2/2 mirrors; it moves T, BT and every C/D window. Fix:
  pair 8/2, mirrors 4/4 (2.7 mV sigma, 8 mV worst); their poles cost foot
  phase margin (46 deg at ff_hot), so CF went from 16 x 16 to 20 x 20 um
  (57 deg).
- **Z copy gain error 1.1% sigma** (three attempts in the third cut below, none kept; copy_gain_pct, blk_core, 30
  samples at tt: -3.5..+2.0%), against the plan's 0.5% for the copies and
  1% for the whole output gain (R13). Cause: MX/MZ are lvt (13.9 mV um) at
  100 um2 each, and at 28 uA they run at gm/I ~10 per V. Regular-Vt MX/MZ
  (5.9 mV um, 2.4 times less; nominal copy error 0.11/0.14%) need the
  error amplifier's output to reach ~0.45 V at ss_cold, below its NMOS-pair
  tail (0.48 V); area (500 um2) would load G and T; source degeneration has
  no headroom under VREC = 1.35 V at 1.62 V. Not fixed in this cut.
- **The sink-side bridge node** (listed as open below) now keeps 0.27 V or
  more at +-23 uA at all three corners (vcd_min_v 0.277 / 0.280 / 0.274 at
  tt / ss_cold / ff_hot, 0.267 worst over 30 samples at tt), with T fixed at
  TR and the foot moving.
- **Z current 0.5% low at ff_hot, in proportion to the signal** (zerr
  0.57..0.69% of 23 uA at ff_hot against 0.05..0.14% at tt; the copy itself
  is within 0.1%). Cause: the two reversed bridge diodes (Db and Dc when D is
  the source-side node) sit at 0.36 V of reverse bias at ff_hot, where their
  drain junction in the source-tied well is forward biased: each passes 67 nA
  at -23 uA (0.3 nA at tt), so T sources 130 nA less than sqrt(I^2 + IB^2).
  A gain error within ~4 nA of a line, not a shape error; not fixed, the
  bridge diodes and their wells are the plan's (lvt, W 6, L 0.75, body on
  source).

Third cut (the Z copy gain over mismatch). Figures are schematic. "Scratch"
runs are a DC-only copy of blk_core's sweeps (same models, same fixed
seeds 1..30, same .spiceinit; it reproduces blk_core's copy_gain_pct of the
second cut sample for sample); the rest are `signoff sim` runs of the benches
named.

- **What the copy gain error is made of.** The sky130 models vary only the
  threshold in mismatch. Measured on 100 instances at tt: 1.05 mV sigma a
  device for pfet_01v8_lvt 100/1 and 0.64 mV for pfet_01v8 100/1 (1.6 times
  less, not 2.4). A 1 mV source in series with the MZ gate moves
  copy_gain_pct by 1.07% (lvt 100/1), 1.36% (regular, W/L 100), 1.05%
  (regular, W/L 50) and 0.82% (regular, W/L 33): the sensitivity is about
  gm/I, lower where the device runs in stronger inversion. sigma(copy gain)
  is the product of the two, and the 0.27 V Z stack at 1.62 V
  (VREC = 1.35 V) bounds how far the inversion can be pushed.
- **Attempt 1: regular-Vt MX/MZ 100/1 on a folded-cascode amplifier: no
  better (1.36% sigma, scratch, 30 samples at tt).** The folded cascode
  (NMOS pair into fold sources MP1/MP2, cascodes MC1/MC2, NMOS mirror MN4/MN5)
  lets G fall to ~0.3 V, below the pair's tail, which regular-Vt MX/MZ need at
  ss_cold (G 0.49 V at full scale with 100/1). But at the same area the
  regular device's higher gm/I ate most of its better threshold matching
  (prediction 1.23%, sample 1.36%). The folded cascode also brought a
  systematic offset of 1.0 / 2.3 mV (tt / ff_hot): the plain NMOS mirror's
  diode sat at 0.55 V and its output (G) at 0.8..1.1 V. Fix of that part:
  cascodes MN6/MN7 on the mirror (gate diode MNCB, 0.5 uA from MP3), offs_mv
  0.04 / -0.02 / 0.11 mV at tt / ss_cold / ff_hot (blk_core; 0.15 / 0.07 / 0.29
  with the old amplifier).
- **Attempt 2: regular-Vt MX/MZ 150/3 (W/L 50, 450 um2) on the old
  compensation: X loop phase margin 25 to 36 deg at rest** (loop_out 24.7 /
  36.2 / 30.1 deg at ff_hot / ss_cold / tt; 22 deg at ff_hot in the null
  phase, blk_foot), against 56 deg or more before. Cause: the gate on G
  grew from ~0.5 pF (lvt 100/1, both devices) to ~4 pF, which put the
  X-stage pole gm(MX)/C_G and the nulling network's pole 1/(RZ C_G) near the
  2 MHz crossing. Its copy gain predicted 0.45% (1.06%/mV x 0.43 mV).
- **Attempt 3 (met its block budget, then taken out at the top): regular-Vt MX/MZ 110/3.3 (W/L 33, 363 um2), CC 28 x 28
  (~1.6 pF), RZ 120 squares (~39 kOhm), on the folded cascode with the
  cascoded mirror.** copy_gain_pct over 30 samples at tt (blk_core): -0.02% mean, 0.44%
  sigma, -0.94..+0.89% (was -0.19% mean, 1.17% sigma, -3.46..+2.04%). The sensitivity at W/L 33 is
  0.82%/mV and the pair's threshold difference 0.48 mV sigma (prediction
  0.39%); Y-X offset sigma 0.91 mV over the same samples (was
  1.18 mV). X loop crossing 1.25 MHz (was 2.1 MHz); phase margin (loop_out) 66.9 /
  73.6 / 59.7 deg at tt / ss_cold / ff_hot, loop_foot 61.5 / 65.8 / 56.8 deg;
  blk_foot X loop 59.4 deg or more at rest, +-23 uA and in the null phase,
  gain margin 9.4 dB or more. Nominal copy errors (blk_core) 0.093 / 0.034 /
  0.076 / 0.072% at tt (VREC 0.3, 0.8, 1.35 V, loaded), 0.177 / 0.096 /
  0.249 / 0.203% at ss_cold (were 0.194 / 0.105 / 0.277 / 0.221), 0.065 / 0.009 /
  0.053 / 0.051% at ff_hot; vrec_max_v 1.341 / 1.339 / 1.335 V. At the fh_lowv
  crossing (crossings.toml, blk_core) the Z copy error is 0.52% at VREC =
  1.35 V and 0.34% loaded as at the top (were 1.13 / 0.46%): better, still
  over 0.3%, so that crossing stays open (MZC keeps only ~0.11 V there at
  28 uA; VC, set by MBC, was not moved in this cut). Costs: quiescent current 18.0 / 17.6 / 18.5 uA
  (was 15.4 / 15.2 at tt / ss_cold; limit 20): 2 uA in the fold sources and
  1 uA in the two cascode-gate diodes; the lower crossing lets T move 44 mV
  pp at 500 kHz, 2 uA peak (t_pp_mv, 13 mV before), bt_pp_mv 18 mV (13), and
  xover_core_pct 0.21 / 0.19 / 0.24% (0.04% at tt before; the whole
  crossover row's limit is 3%, not rerun). Layout must interleave MX and MZ
  finger by finger in one common-centroid row with end dummies, so that
  gradients add no more than ~0.1 mV between them (0.08% of copy gain).
  Not rerun here: main, lin, xover, startup (the whole top).
  At the whole top (xover, nominal, `signoff sim`, the input conveyor's
  third cut in place) it failed: the project row imbalance_reset (20 mV,
  500 kHz, reset codes) read 2.52 / 0.29 / 4.61% at tt / ss_cold / ff_hot
  (limit 3%), against 1.59% at tt with the second-cut ccii_out (same input
  conveyor) and 1.58 / 0.60 / 2.79% before either third cut; bt_pp 18.8 /
  14.7 / 25.9 mV. The null can't remove this part (a dynamic difference of
  the half-waves at 500 kHz, not an offset current), so the locked
  imbalance row would fail nominally at ff_hot. A smaller CC, for a faster
  X loop, made it worse: 7.55% at ff_hot with CC 22 x 22 (loop_out 38.7 deg
  there) and 5.46% with 24 x 24 (46.6 deg). Cause, not yet traced: the
  slower, larger X stage lets T move 44 to 52 mV pp at 500 kHz, and the
  half-waves charge the C and D nodes' unequal capacitances (the Z+ and Z-
  outputs are built differently) through different diodes. Decision: the
  second-cut ccii_out (lvt 100/1) is back in the product; the function row
  stays pending with the Z copy gain at 1.17% sigma. Next step: this X
  stage with its bandwidth restored (more gm in the folded cascode, or a
  split of MX from the copy so that the copy's area stays off G), rechecked
  on xover at ff_hot first.

## drawn core (layout/core.tcl)

First cut of both cells, from the notes kept while drawing them; each was
met and mended before the cell passed DRC (KLayout and Magic) and LVS.

- **The generator's width is per finger.** `magic::gencell ... w 40 nf 4`
  drew four fingers of 40 um. Fix: the script passes w = W/nf. Found while
  exploring, before drawing.
- **Mirrored wires painted as inverted boxes** (bridge). `rect` passed the
  corners unsorted, so shapes drawn in a flipped device's frame reached Magic
  with negative height. Fix: `rect` sorts the corners (before any check ran).
- **C and D stubs cannot share one track each** (bridge). In a two-row
  common-centroid array a device's column partner swaps sides, so C must lie
  above D on one side and below it on the other; MID, REP and BT likewise.
  Fix: two tracks each for C, D and MID, joined by metal1 jumpers; C and D
  stay equal in length and layers, their jumpers 4 um apart (the one
  asymmetry left).
- **C and D saw different neighbours** (bridge, first extraction: C-T 4.45 fF
  against D-T 3.57 fF, C-BT 2.96 against 3.27 fF). Fix: a second T track below
  the C/D group and BT moved to the free slot: 4.86 / 5.10 fF to T, 2.54 /
  2.44 fF to BT, C 16.37 and D 16.61 fF in all (signoff extract).
- **Drops of different nets clashed** (ccii_out: every unit of a group dropped
  its own guard ring to VDD; the best shift of the bottom row still left 13
  clashes). Fix: a group's shared ring drops only from optional points at unit
  edges, kept where nothing clashes; the row-offset search runs to 6 um in
  25 nm steps (0 clashes at 4.55 um).
- **First DRC of ccii_out failed in both decks**: capm.2b / capm.11 (the MIM
  top-plate via pad 0.6 um from the bottom plate, the two MIMs 1.0 um apart;
  1.2 and 1.34 um needed: pad moved 1.6 um out, MIMs 3 um apart); m1.2 (the
  generator stops a ring's metal1 0.055 um short of its box, so abutted units
  left 0.11 um gaps: one continuous metal1 strip over each group's ring);
  m2.2 / via2.2 (drops of one net from both rows met a track 0.06 to 0.4 um
  apart: one merged metal2 and via2 piece there).
- **Tcl: `expr {min({*}...)}`** fails to parse ("missing operator"). Fix:
  `tcl::mathfunc::min {*}...`.

- **The VSS tap ring's tie failed DRC** (bridge, m1.5: the metal1 piece ended
  flush with its mcon). Fix: metal1 0.15 um past the contact.
- **The first tap ring cost C and D 0.41 fF each** (its metal1 strap beside
  the C/D port lines). Fix: tap and li only on that side: +0.20 fF each,
  equal for C and D (16.58 / 16.81 fF in all, signoff extract).
- **The first dummies shorted nets and failed LVS** (ccii_out: tied to the
  channel's VDD line like active units, they left no clean row shift within
  6 um; one at 18.35 um made the cell 15122 um2). Fix: each dummy tied to its
  group's own ring, adding no channel wire; the cascode array placed first
  and the NMOS part slid on its own: 14160 um2.

- **The function row over mismatch, missed on the extracted core** (CI on
  ecc1454: 0.6142 to 0.6704 V over 24 samples, limit 0.6144 to 0.6656 V; 6
  outside, from 3 of the 8 draws; met on the schematics, 0.6159 to 0.6624 V
  on b0573ef). The drawn core draws its mismatch unit by unit (each unit a
  separate device), so the samples are other draws of the same spread; the
  Z copy's gain spread on the extracted core is 1.40 % sigma (core_dc, 30
  samples at tt) against 1.17 % on the schematic, the same within the
  estimate's own spread. With ccii_in's half-wave mean at 1.14 % the output
  gain spreads about 1.8 % sigma, and the row's +-4 % is about 2.2 sigma:
  the schematic run met it by 1.5 mV. Not mended in this cut; the row is on
  the pending list. Next attempt: MX/MZ at twice to four times the area
  (lvt 140/1.4 or 200/2, W/L kept for the Z stack's headroom) with CC and RZ
  redone for the X-stage pole, watching imbalance_reset at ff_hot, which the
  third cut's slower X stage pushed over 3 %.

- **ccii_out, fourth cut, attempt 1: MX/MZ 200/2** (lvt, 400 um2 each, 20
  units of 20/2 ABBA x5 with dummies). With CC/RZ unchanged the X loop fell
  to 33.5 deg at ff_hot (extracted; tt 41.1): four times the gate area on G
  puts the RZ C_G pole and the X-stage pole near the 2 MHz crossing. Every
  compensation that gave back 45 deg pushed imbalance_reset at ff_hot to 4.4
  to 5.5 % (extracted: RZ/CC 150 sq/22 um 48.0 deg 4.44 %, 120/24 52.4 deg
  5.49 %), and RZ 190 squares left 4 dB of gain margin at ss_cold (schematic).
  On the schematic more damping raised imbalance_reset; on the extracted core
  the underdamped loop gave 11 %. Not kept.
- **ccii_out, fourth cut, attempt 2 (kept): MX/MZ 140/1.4** (196 um2 each, W/L
  100 kept for the Z stack), RZ 90 to 108 squares, CC 20 x 20 um. Z copy gain
  1.06 % sigma (core_dc, extracted, 30 samples at tt; 1.40 % before; the
  0.8 % aimed at is not reached); loop_out 55.6 / 63.8 / 47.4 deg (44.99 at
  ff_hot with RZ 90); imbalance_reset 1.53 / 0.53 / 2.64 %; the function row
  met over 24 samples, 0.6180 to 0.6545 V (main at three corners, extracted);
  ccii_out 13311 um2. Costs: 3.8 deg of phase margin at ff_hot and about
  0.9 dB of gain margin at ss_cold. The imbalance row stays open (the input
  conveyor's cause), worst sample 6.2 %.

## itov and comparator

- **Comparator decided backwards** (all six decisions wrong at +-1 mV): the
  fast StrongARM tail kicked the 500 kOhm preamp outputs by 0.3 V within the
  1 ns decision. Fix: a weak clocked tail (0.42/4), StrongARM pair 16/2, and
  a 0.5 ns maximum step in its benches.
- **Latch start random across corners.** Fix: `.nodeset v(q)=0` inside the
  cell, with skewed latch sizes as the power-up fallback (the nodeset won't
  survive extraction; to be shown with a supply ramp before the layout).
- **pfet_01v8 needs 1.14 V of VSG at 1 uA**: no headroom at 1.62 V. Fix:
  pfet_01v8_lvt for the bias, the pair and the StrongARM (600 um2 a side for
  its worse mismatch).
- **tau 16.6 us in place of 14**: the 2 pF VOUT load adds to Cf. Fix: Cf
  11.0 pF.
- **The latch's `.nodeset` hid its start** (the nodeset won't survive
  extraction, and a cell may hold none). Fix: removed; the skewed latch now
  starts by itself: `blk_comparator` ramps VDD from 0 in 1 ms with `uic` and
  both instances sit at OUT = 0 before the first decision, then decide right
  at +-1 mV (instance 1) and +-10 mV (null instance), tt, ss_cold and ff_hot,
  schematic, nominal.
- **cmp gave no figure in 5 of 30 samples** once the `.nodeset` was gone: an
  operating point may settle the latch in either state, OUT started at VDD
  and the bench's `stop when v(out) > 0.9` fired at t = 0. Cause: the bench
  assumed OUT = 0 at the start. Fix: cmp and ncmp open the stop condition
  only after the first decision (and look for the flip from there).
- **ncmp found no flip at ff_hot**: the run stopped at OUT > 0.9 V, below the
  flip level VDD/2 = 0.99 V there. Fix: stop at 1.3 V (above VDD/2 and below
  VDD at every corner); cmp had the same latent fault (it runs at tt only).
- **Null instance out of headroom with an L = 1 um pair**: pfet_01v8_lvt at
  W/L 16 to 24, L 1, needs VSG 0.55-0.58 V at 1 uA at ss_cold, leaving
  nothing for the tail with inputs at 1.05 V and VDD 1.62 V. Fix: W 32 L 0.5
  nf 4 (W/L 64, VSG 0.43 V at ss_cold) on a wide tail (W 16 L 1): tail 0.15 V,
  preamp gain 7.4 at 1.05 V (scratch DC runs at the three corners).
- **xschem wrote no parameters on the cell's `.subckt` line**: a top-level
  netlist (`top_is_subckt`) takes only the pins from the symbol, not its
  template. Fix: the parameters and their defaults (instance 1's sizes) sit in
  the body as one `.param` line; ngspice lets an instance's values override
  them (the null instance's 21 fF input against 0.73 pF shows that they do,
  under `signoff sim`).
- **Instance 1 decided wrong at +-1 mV at the crossing ff, 1.98 V, 70 C,
  res/cap high** (blk_comparator: 5 of 6 wrong; cmp offset 0.93 mV; `make
  crossings`, commit 2706d46). Cause: the preamp's 500 kOhm loads put its
  outputs at ~0.60 V with res high, while the lvt pair's VSG at 1 uA is only
  ~0.3 V at ff and 70 C: with the inputs at 0.30 V the tail sat at ~0.6 V, the
  pair left saturation and the preamp's gain fell to about 1 (its outputs
  1 mV apart for 1 mV in), so the StrongARM's own offset decided. Fix: loads
  400 kOhm (5 x L 245.3): 0.4 V nominal, ~0.5 V at res high; gain ~6.5 in
  place of 8. After it: no wrong decision at the three crossings and at tt,
  ss_cold, ff_hot (blk_comparator), cmp offset 0.12 mV at ff_rchigh, sigma
  0.64 mV over 30 samples at tt (0.60 mV with the 500 kOhm loads, same bench).
  The crossings configuration keeps the case as two rows.
- **Balance trim, first try: the hold kick took half the budget.** Rf's
  series switch (HOLD) was a transmission gate of W 1 each: with BYP's it
  kicked the held VOUT by -0.076 mV at tt (blk_hold, before commit c50f5d4; budget
  0.1 mV for all kicks of a trial). Cause: at V_N ~0.42 V only the nfet
  conducts, so its channel charge and gate step are not cancelled by the
  pfet's. Fix: both minimum, 0.42 x 0.15 (-0.050 / -0.031 mV at tt / ss_cold).
- **Balance trim: VOUT short of V_N at the end of N_BN = 4** (-0.058 mV in a
  trial, -0.36 mV in a search's first trial, tt, blk_hold on c50f5d4). Cause:
  the bypass's time constant is (R2 + Ron)(Cf + 2 pF + the comparator's input),
  ~0.85 us rather than R2 Cf's 0.7 us, and every trial starts ~7 mV off V_N
  (the period of zero state with Rf closed before it; a search's first trial
  starts ~100 mV off). Fix: the waits from the settling figures (N_BN = 5; the
  first trial of a search needs its own lead-in); the bench runs N_BN = 6.
- **Balance trim: the equal capacitors on CP and CN outgrew the waits**
  (blk_hold at N_BN 6, N_BP 2 on a08f927, tt and ss_cold: VOUT 0.054 / 0.20
  mV short of V_N at the hold, VREC 0.053 / 0.17 mV short of V_P at the
  strobe; the thresholds +-0.06 mV only because the two shortfalls lean the
  same way). Cause: during the balance VREC carries CXN through the mux, so
  the bypass settles with R2 x ~18 pF in place of ~14 pF, and VREC after the
  reversal with R2 x ~5 pF. The long trial's droop read 0.28 mV at tt for the
  same reason (it was read 0.5 us into state P, with VREC still settling and
  the held VOUT following it through the comparator's input). Fix: waits
  N_BN 8, N_BP 3 in the bench (first trial of a search: 10), the droop read
  from 3 us into state P.
- **Balance decisions out of order in simulation** (blk_hold at 10 ns and 3 ns
  maximum step: the trial at V_N - V_P = -0.2 mV, or at 0, read V_N above
  with the held VOUT 0.13 mV below V_N; the same deck at 1 ns put all 21 in
  order). Cause: the time step, not the circuit (breakpoints every 0.5 ns
  over the strobe's first 20 ns did not mend it, so the steps before the
  strobe matter). Fix: 1 ns maximum step in blk_hold (~10 min a run).
- **Balance decision at ff_hot: the held VOUT read ~0.4 mV high, kicks
  0.13 mV in all** (blk_hold on the files of 458fa23: the decision turns at
  V_N - V_P = -0.44 mV with either SWAP while the held error is -0.08 mV;
  hold kick -0.072, strobe kick -0.043, droop +0.015 mV). Cause, shown on a
  diagnostic deck (one short search, 11 trials at 0.18 mV steps on
  blk_hold's schedule, `signoff sim` at ff_hot on the cell of 9b2f0ea; the
  deck is not kept): the comparator's strobe kicks both of its inputs up,
  CN (on VREC: R2 and ~0.5 pF) by 17.7 mV and CP (on the held VOUT, 13 pF
  behind the mux's 4 kOhm) by 5.3 mV, so CP - CN swings -13 mV during the
  decision, the same way with either SWAP; the decision turned at -0.45 mV.
  With 4 pF added on CP and on CN (same deck) the swing fell to -2.9 mV and
  the decision turned at +0.07 mV, within one step of the held error. Fix:
  CXP and CXN, 3 MIM units (4.1 pF) each on CP and CN (bottom on VREF), Cf
  8 -> 5 units so that VOUT's capacitance in normal use (Cf + CXP through
  CP's switch) holds at 11.0 pF; VOUT's two mux switches made transmission
  gates, so that CXP follows VOUT over its whole range (an nfet alone stops
  at ~0.9 V at 1.62 V). Figures after the fix in the blocks notes (itov).
- **Balance trim: a wider hold pfet did not cut the hold kick** (the
  proposal: its overlap step opposes the nfet's charge). With the hold
  gate's pfet at pfet_01v8_lvt 2 x 0.35 the kick at ff_hot was -0.061 mV on
  13 pF (diagnostic deck as above), about -0.8 fC, as before. Cause: the
  BYP and HOLD nfets each leave half their channel and their overlap step on
  VOUT (~0.4 fC each at ff_hot), and the pfet, barely on at V_N ~0.41 V,
  brings back only its overlap. Fix: MHD, a dummy nfet 0.42 x 0.15 with
  source and drain on VOUT, gated by ho (the hold's rising edge, one gate
  after the nfets' gates fall): a full channel and two overlaps, the sum of
  the two halves, tracking them over corners. Kick +0.004 mV at ff_hot,
  +0.007 mV at tt (same deck).
- **The hold gate in normal use: ~820 kOhm at ss_cold** (found on a DC
  scratch run of the gate alone, `signoff sim` at tt and ss_cold: the
  0.42 x 0.15 transmission gate of regular devices is 26 kOhm at VOUT
  0.9 V at tt, and 820 kOhm at 0.8 V at ss_cold, 1.62 V, -40 C, where
  neither device conducts; against Rf's 1 MOhm). Cause: a regular pfet
  needs ~1 V of VSG, and the nfet's VGS with its body effect falls to its
  threshold from ~0.7 V. blk_itov ran at tt only, where it showed as tau
  +0.5 %, ripple -3.5 %, VOUT's mean -0.2 mV (c50f5d4 against 1190afc).
  Fix: the pfet pfet_01v8_lvt 2 x 0.35: <= 7 kOhm at tt, <= 40 kOhm at
  ss_cold over 0.3-1.1 V; Rf less the gate's ~6 kOhm at tt (pieces L 306.7
  -> 304.85). Figures after the fix in the blocks notes (itov).

## model (model/, scripts/model_bench.py)

- **model_core, first cut:** core_dc's 40 MOhm stand-in between C and D was
  copied in; the bridge law then read -0.65 % at +-2 uA, which was that
  resistor's current, not the bridge. Fix: no resistor between C and D (the
  Z stand-ins keep their compliance): -0.17 %.
- **Block decks run by hand, outside signoff,** stopped in ccii_in with a
  BSIM4 error (Vsat negative) and read IS_X 5.31 uA for 5.007 uA: without
  signoff's start-up file (ngbehavior=hsa) the kit's models go wrong. Fix:
  ngspice with SPICE_USERINIT_DIR, which signoff sets for command benches.
- **model_out:** `alter ... dc = {vdd}` inside `.control` is not expanded, so
  the DAC sweep read 0 nA. Fix: read the supply with v(vdd) after the first
  operating point.
- **model_in:** `let const.NAME` did not keep values across analyses. Fix:
  `set NAME = "$&t"`.
- **The model fault's first choice could not be caught:** bit 4's drain
  relabelled as bit 3's (weights 16 and 8 swapped) leaves code 30 (both bits
  on) unchanged, so the row cannot see it (worked out, not simulated). The
  fault is bit 4 drawn with 8 units: 6.6 / 6.9 / 5.0 % at tt / ss_cold /
  ff_hot against 0.2 / 0.4 / 1.0 %.
- **The model at 1 MHz** (records): 0.30 % against the transistors' 17.4 %.
  Its crossover is one lag of a few ns and leaves out the bridge nodes'
  slewing and the conveyors' bandwidth. Not mended: the model is stated as
  valid at its 50 kHz carrier (doc/model.md).
- **The model at ff_hot** (row): 1.03 %, from the bridge-law shortfall
  (-1.1 % at +-2 uA) and the 200 mV gains measured with Z held at 0.75 V.
  Under 2 %; not improved yet. With the input conveyor's fifth cut it reads
  1.25 % at ff_hot (CI on 18feef0), the 20 mV mean 1.25 % high in the model;
  still under 2 %, not apportioned further.

- **The balance test's residue, found with the model** (worked out from its
  equations and seen in the logic bench's targets; not a miss of the model):
  the test null leaves the zero state with a residue r of 0 to 1 null step
  (0 to 14.1 nA, SHORT high, so no centring unit), which adds to state P's
  current and comes off state N's. The balance then settles on G+ - G- =
  -2 r / 2 uA: 0 to -1.4 %, -0.7 % for a residue of half a step (1.75 codes
  of B at 0.2 % a side), and keeps it in normal use. Fix (trim_sar): the
  swapped search runs one null step above the test null's code (NCODE + 1,
  held at 63), so the residue is r in one search and r - step in the other
  and the mean of the two codes centres it, as it cancels the comparator's
  offset. The logic bench checks the mean against the offset-free targets
  at both null codes, averaged (`make logic-bench`: failures 0,
  reset_unknown 0). Chosen over a centring unit in the balance phase, which
  would need a second control of the null DAC's half-step unit in the input
  conveyor.

## trim logic flow (flow/)

- **STA script, first run:** `sta::unconstrained_endpoints` is not in this
  OpenSTA, so the run stopped after the flow had finished. Fix: the result of
  `check_setup -verbose` (1 = clean; a probe SDC without output delays gave
  18 unconstrained endpoints and 0).
- **Parser tests:** the whole-run test copied its case folder with
  `copytree`, which keeps file times, so the "report older than the run"
  check fired. Fix: `shutil.copy`, so the reports are dated after the stamp.
- **First flow bench run refused as stale** (flow/run.sh edited while it
  ran): the intended behaviour. Rerun on unchanged sources: all three rows
  met.
- **CI's tool check:** `yosys -p 'help NAME'` exits 0 for an unknown
  command, so it could not see a missing read_slang. Fix: grep the usage
  line in the captured output (captured first, so that SIGPIPE under
  pipefail gives no false failure).

## trim logic bench (tb/)

- **Icarus 13 stopped on the table of cases** ("sorry: Unpacked structs not
  supported"). Fix: each case is a `run_case(...)` call with plain arguments.
- **Three false failures on the first run** ("outputs known before the
  search", in the searches after a reset). Cause: in Icarus 13, `$isunknown`
  of a concatenation of automatic variables returns 1 though every bit is
  known (a short test showed it). Fix: a function `unknown(v)` that tests
  `(^v) === 1'bx`, used throughout; then failures = 0, reset_unknown = 0.

- **Balance trim, first cut: the first trial decided before VOUT had
  settled** (logic bench, case "R9: low end of 32..48", balance target
  32.50: the unswapped search landed on 31, the swapped one on 32; failures
  2). Cause: each trial waited N_BN = 4 periods in state N with Rf bypassed,
  but the first search's first trial starts from the zero state's level,
  about 94 mV under V_N, and 4 us are 6.0 R2 (Cf + C_load) poles at tt (0.66
  us in the model): 0.24 mV left, against 0.41 mV a code of B. The swapped
  search starts from the last V_N held and did not miss. Fix: each search's
  first trial waits N_BN0 = 8 periods (9.8 poles at ss_cold, 0.82 us); later
  trials step by at most half the last and keep 4. Then failures 0; 8
  periods more, 912 us from the TRIM_EN edge.

## Resolved since the first cut

- **The sink-side bridge node at full scale** (first cut: 0.14 V at tt,
  -0.07 V at ff_hot with the foot on VREF, R11). Fix: the bridge top held at
  TR = VREF + V_D(I_TR) and the foot moved by a foot driver (see the core,
  second cut): the lowest C/D node at 200 mV is 0.27 to 0.28 V in blk_core
  and 0.32 V at ss_cold in lin (whole top, project row vcd_min).
- **Z rest-current mismatch of the input conveyor** (first cut 179 nA sigma):
  now 85 nA sigma, and the null phase removes it (see ccii_in, second cut).
