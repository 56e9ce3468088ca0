* blk_comparator: both instances of the comparator cell from a supply ramp.
* VDD rises from 0 to {vdd} in 1 ms; the run starts from all nodes at 0 V
* (uic: no operating point, no .nodeset), so the SR latch must start by
* itself. CLK stays low (StrongARM in reset) until 1.1 ms, then clocks six
* decisions, high 1 us per decision as trim_sar drives it (2 us period).
*   instance 1 (the cell's default input pair, offset trim): INN = VREF
*     0.30 V through 10 Ohm, INP through a matched 10 Ohm, INP - INN =
*     +1 -1 +1 +1 -1 -1 mV;
*   instance 2 (the null comparator's input pair, parameters as at the top):
*     INP and INN at 0.875 V, each through 4 MOhm with 60 fF (the bridge's C
*     and D at IB/16), INP - INN = +10 -10 +10 +10 -10 -10 mV.
* Each IBIAS is sunk by a bench stand-in of the bias cell's output (1.0 uA,
* 1 GOhm, real compliance); CLK from a 0/VDD source through 1 kOhm with 2 ns
* edges. Prints out1_start_v, out2_start_v (OUT 10 us before the first
* decision), start_ok (1 when both sit within 10% of a rail), errors1,
* errors2 (wrong decisions, pass = 0) and idd_ua (VDD current of both cells
* over the decisions).

.include sources.sp
vdd vdd 0 pwl(0 0 1m {vdd})

* instance 1: VREF and the VOUT stand-in, 10 Ohm each; each input step comes
* 0.5 us before a rising edge
vrefs vrefs 0 0.30
rref vrefs inn1 10
vinp1 inps1 0 pwl(0 0.301 1.1045m 0.301 1.10452m 0.299 1.1065m 0.299 1.10652m 0.301 1.1105m 0.301 1.11052m 0.299)
rinp1 inps1 inp1 10

* instance 2: C and D stand-ins, 4 MOhm and 60 fF each, +-5 mV about 0.875 V;
* each step comes 1.5 us before a rising edge (4.7 time constants of
* 4 MOhm x 80 fF)
vinp2 inps2 0 pwl(0 0.880 1.1035m 0.880 1.10352m 0.870 1.1055m 0.870 1.10552m 0.880 1.1095m 0.880 1.10952m 0.870)
vinn2 inns2 0 pwl(0 0.870 1.1035m 0.870 1.10352m 0.880 1.1055m 0.880 1.10552m 0.870 1.1095m 0.870 1.10952m 0.880)
rinp2 inps2 inp2 4meg
rinn2 inns2 inn2 4meg
cinp2 inp2 0 60f
cinn2 inn2 0 60f

vclk clks 0 pulse(0 {vdd} 1.103m 2n 2n 0.998u 2u)
rclk1 clks clk1 1k
rclk2 clks clk2 1k
xib1 ibias1 0 bsink i0=1u r=1g
xib2 ibias2 0 bsink i0=1u r=1g
cout1 out1 0 5f
cout2 out2 0 5f

xcmp1 vdd 0 inp1 inn1 clk1 out1 ibias1 comparator
xcmp2 vdd 0 inp2 inn2 clk2 out2 ibias2 comparator wp=32 lp=0.5 nfp=4 wt=16 lt=1

.control
set num_threads=1
* 10 ns max step: the 1 ms ramp at 1 ns takes 4.5 min; the edges still get
* short steps from the breakpoints and the truncation-error control (a 1 ns
* max step gave the same twelve decisions at tt)
tran 1n 1.115m 0 10n uic
meas tran out1_start_v find v(out1) at=1.093m
meas tran out2_start_v find v(out2) at=1.093m
let vdd_end = v(vdd)[length(v(vdd)) - 1]
let start_ok = 1
if out1_start_v > 0.1 * vdd_end & out1_start_v < 0.9 * vdd_end
  let start_ok = 0
end
if out2_start_v > 0.1 * vdd_end & out2_start_v < 0.9 * vdd_end
  let start_ok = 0
end
echo "start_ok = $&start_ok"
let vh = vdd_end / 2
let expect = vector(6)
let expect[0] = 1
let expect[1] = 0
let expect[2] = 1
let expect[3] = 1
let expect[4] = 0
let expect[5] = 0
let errors1 = 0
let errors2 = 0
let k = 0
while k < 6
* OUT sampled 10 ns before CLK falls, as trim_sar samples it
  let ts = 1.10399m + 2u * k
  meas tran vo1 find v(out1) at=$&ts
  meas tran vo2 find v(out2) at=$&ts
  let got1 = 0
  if vo1 > vh
    let got1 = 1
  end
  let got2 = 0
  if vo2 > vh
    let got2 = 1
  end
  if got1 <> expect[k]
    let errors1 = errors1 + 1
  end
  if got2 <> expect[k]
    let errors2 = errors2 + 1
  end
  let k = k + 1
end
echo "errors1 = $&errors1"
echo "errors2 = $&errors2"
meas tran iavg avg i(vdd) from=1.103m to=1.115m
let idd_ua = -iavg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
