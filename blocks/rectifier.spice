* errand-bridge: the analog top, six blocks wired (see docs/blocks.md).
*
*  VIN -[SHORT mux]- Y ccii_in X -R1- VCM       I = (VIN - VCM) / R1
*                      ZP -> C    ZN -> D        into the bridge
*  core: bridge (T, C, D, foot on VREF) + ccii_out (Y = REP, X = T)
*        current out of X: sqrt(I^2 + IB^2) + Is, copied 1:1 to VREC
*  bias: IS_X sinks Is from T, IS_REC the matched Is from VREC (R5); I_OFS
*        sources a standing 0.5 uA into VREC, so the reset code C0 sits mid-range
*  itov: R2 VREC-VREF, Rf-Cf to VOUT, DAC sinks code x I_LSB from VREC
*  comparator: VOUT against VREF, clocked by CMPCLK, for the trim search
*
* The logic (trim_sar) is not in this cell: it drives SHORT, D0..D5 and CMPCLK
* and reads CMPOUT. Nothing ideal stands between the blocks.

.subckt rectifier VDD VSS VIN VCM VREF IREF VREC VOUT SHORT D0 D1 D2 D3 D4 D5 CMPCLK CMPOUT
xbias VDD VSS IREF ibcin ibcout ibcmp T VREC REP idac VREC bias
xin   VDD VSS VIN VCM SHORT xin xin C D ibcin ccii_in
xcore VDD VSS VREF C D REP T VREC ibcout core
xitov VDD VSS VREC VOUT VREF idac D0 D1 D2 D3 D4 D5 itov
xcmp  VDD VSS VOUT VREF CMPCLK CMPOUT ibcmp comparator
.ends rectifier
