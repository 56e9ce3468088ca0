* errand-bridge loop_in: stability of the input conveyor's loop, broken
* between its X and XS (loop_probe.sp), in the whole analog top: the real
* bias cell, ZP and ZN into the bridge and the output conveyor, itov and the
* comparator as their next stages, at the reset code C0. The cells are wired
* as in blocks/rectifier.spice but for the break.
.include ../blocks/core.spice
.include refs.sp
.include logic_c0.sp
vdd vdd 0 {vdd}
vin vin_s 0 0.6
rvin vin_s vin 1k
cload vout 0 2p
ccmpout cmpout 0 5f
xbias vdd 0 iref ibcin ibcout ibcmp t vrec rep idac vrec bias
xin   vdd 0 vin vcm short lx lxs c d ibcin ccii_in
xcore vdd 0 vref c d rep t vrec ibcout core
xitov vdd 0 vrec vout vref idac d0 d1 d2 d3 d4 d5 itov
xcmp  vdd 0 vout vref cmpclk cmpout ibcmp comparator
.include loop_probe.sp
.end
