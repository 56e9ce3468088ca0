* errand-bridge loop_foot: stability of the bridge foot driver's loop (REP
* sensed against TR, BT moved by the foot's NMOS sink), broken between REP
* (lx, which stays on the replica and on the output conveyor's Y) and the foot
* driver's sense input FS (lxs) (loop_probe.sp), in the whole analog top: the
* real bias cell (I_REP, I_TR, IS_F), the bridge with the input conveyor
* driving C and D, the output conveyor on T, itov on VREC, both comparators,
* at the reset codes. The cells are wired as in blocks/rectifier.spice and
* blocks/core.spice but for the break.
.include refs.sp
.include logic_c0.sp
vdd vdd 0 {vdd}
vin vin_s 0 0.6
rvin vin_s vin 1k
cload vout 0 2p
ccmpout cmpout 0 5f
cncmpout ncmpout 0 5f
xbias   vdd 0 iref nullph ibcin ibcout ibcmp ibncmp t vrec lx tr bt idac vrec bias
xin     vdd 0 vin vcm short xinx xinx c d ibcin n0 n1 n2 n3 n4 n5
+ vref bal tn tp b0 b1 b2 b3 b4 b5 ccii_in
xbridge vdd 0 t c d bt lx tr vref nullph cs ds bridge
xout    vdd 0 lx t t vrec ibcout tr lxs bt ccii_out
xitov   vdd 0 vrec vout vref idac d0 d1 d2 d3 d4 d5 short byp hold cref swap cp cn itov
xcmp    vdd 0 cp cn cmpclk cmpout ibcmp comparator
xncmp   vdd 0 cs ds ncmpclk ncmpout ibncmp comparator wp=32 lp=0.5 nfp=4 wt=16 lt=1
.include loop_probe.sp
.end
