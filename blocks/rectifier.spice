* errand-bridge: the analog top, six blocks wired (see doc/blocks.md).
*
*  VIN -[SHORT mux]- Y ccii_in X -R1- VCM       I = (VIN - VCM) / R1
*                      null DAC into X: (N - 32) I_NLSB (input-side null, R12)
*                      ZP -> C    ZN -> D        into the bridge
*  core: bridge (T, C, D, BT; TR diode on VREF; sense switches to CS, DS)
*        + ccii_out (Y = REP, X = T; foot driver holds REP at TR by moving BT)
*        current out of X: sqrt(I^2 + IB^2) + Is, copied 1:1 to VREC
*  bias: IS_X sinks Is from T, IS_REC the matched Is from VREC (R5); I_OFS
*        sources a standing 0.5 uA into VREC, so the reset code C0 sits
*        mid-range; I_TR into TR, IS_F into BT; I_REP drops to IB/32 while
*        NULLPH = 1 (the null phase runs the bridge at IB/16, R17)
*  itov: R2 VREC-VREF, Rf-Cf to VOUT, DAC sinks code x I_LSB from VREC, and
*        half an LSB more once SHORT falls (the trim straddles VREF, R16)
*  balance trim (BAL, TN, TP, B5..B0): with BAL the input conveyor's Y and
*        R1's return sit on M, the midpoint of a divider from VCM to VREF, and
*        its test resistor Rt runs from X to M (zero state), VCM (TN: state N)
*        or VREF (TP: state P); B scales Z-'s whole output by (1 + e) and Z+'s
*        by (1 - e), e = (B - 32) x step (the half-wave gains' difference)
*  itov's hold: BYP bypasses Rf (VOUT follows VREC with R2 Cf), HOLD opens
*        Rf (Cf holds VOUT); the offset comparator's inputs cp, cn come
*        through itov's mux: VOUT and VREF in normal use, VREF -> VREC with
*        CREF, exchanged with SWAP
*  comparators: VOUT against VREF (CMPCLK, CMPOUT) for the offset trim;
*        CS against DS (NCMPCLK, NCMPOUT) for the null: the same cell with a
*        small input pair (wp, lp, nfp; tail wt, lt): pfet_01v8_lvt W 32 L 0.5
*        (16 um2, 3.4 mV sigma, 21 fF an input, ncmp bench at tt), so that it
*        loads the ~4 MOhm C and D nodes lightly in the null phase
*
* The logic (trim_sar) is not in this cell: it drives SHORT, NULLPH, D0..D5,
* N0..N5, CMPCLK, NCMPCLK, BAL, TN, TP, B0..B5, BYP, HOLD, CREF and SWAP and
* reads CMPOUT and NCMPOUT. Nothing ideal
* stands between the blocks.

.subckt rectifier VDD VSS VIN VCM VREF IREF VREC VOUT SHORT NULLPH D0 D1 D2 D3 D4 D5
+ N0 N1 N2 N3 N4 N5 CMPCLK CMPOUT NCMPCLK NCMPOUT
+ BAL TN TP B0 B1 B2 B3 B4 B5 BYP HOLD CREF SWAP
xbias VDD VSS IREF NULLPH ibcin ibcout ibcmp ibncmp T VREC REP TR BT idac VREC bias
xin   VDD VSS VIN VCM SHORT xin xin C D ibcin N0 N1 N2 N3 N4 N5
+ VREF BAL TN TP B0 B1 B2 B3 B4 B5 ccii_in
xcore VDD VSS VREF C D REP T VREC ibcout TR BT NULLPH CS DS core
xitov VDD VSS VREC VOUT VREF idac D0 D1 D2 D3 D4 D5 SHORT BYP HOLD CREF SWAP cp cn itov
xcmp  VDD VSS cp cn CMPCLK CMPOUT ibcmp comparator
xncmp VDD VSS CS DS NCMPCLK NCMPOUT ibncmp comparator wp=32 lp=0.5 nfp=4 wt=16 lt=1
.ends rectifier
