* errand-bridge loop_in: stability of the input conveyor's loop, broken
* between its X and XS (loop_probe.sp), in the whole analog top: the real
* bias cell, ZP and ZN into the bridge and the output conveyor, itov and both
* comparators as their next stages, at the reset codes. The cells are wired
* as in blocks/rectifier.spice but for the break.
.include ../blocks/core.spice
.include refs.sp
.include logic_c0.sp
vdd vdd 0 {vdd}
vin vin_s 0 0.6
rvin vin_s vin 1k
cload vout 0 2p
ccmpout cmpout 0 5f
cncmpout ncmpout 0 5f
xbias vdd 0 iref nullph ibcin ibcout ibcmp ibncmp t vrec rep tr bt idac vrec bias
xin   vdd 0 vin vcm short lx lxs c d ibcin n0 n1 n2 n3 n4 n5
+ vref bal tn tp b0 b1 b2 b3 b4 b5 ccii_in
xcore vdd 0 vref c d rep t vrec ibcout tr bt nullph cs ds core
xitov vdd 0 vrec vout vref idac d0 d1 d2 d3 d4 d5 short byp hold cref swap cp cn itov
xcmp  vdd 0 cp cn cmpclk cmpout ibcmp comparator
xncmp vdd 0 cs ds ncmpclk ncmpout ibncmp comparator wp=32 lp=0.5 nfp=4 wt=16 lt=1
.include loop_probe.sp
.end
