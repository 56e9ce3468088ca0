* errand-bridge loop_out: stability of the output conveyor's loop, broken
* between its X (T) and XS (loop_probe.sp), in the whole analog top: the real
* bias cell (Is sunk from T), the bridge on T, the input conveyor driving C and
* D, itov on VREC, at the reset code C0. The cells are wired as in
* blocks/rectifier.spice and blocks/core.spice but for the break.
.include refs.sp
.include logic_c0.sp
vdd vdd 0 {vdd}
vin vin_s 0 0.6
rvin vin_s vin 1k
cload vout 0 2p
ccmpout cmpout 0 5f
xbias   vdd 0 iref ibcin ibcout ibcmp lx vrec rep idac vrec bias
xin     vdd 0 vin vcm short xinx xinx c d ibcin ccii_in
xbridge lx c d vref rep bridge
xout    vdd 0 rep lx lxs vrec ibcout ccii_out
xitov   vdd 0 vrec vout vref idac d0 d1 d2 d3 d4 d5 itov
xcmp    vdd 0 vout vref cmpclk cmpout ibcmp comparator
.include loop_probe.sp
.end
