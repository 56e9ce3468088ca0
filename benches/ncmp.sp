* ncmp: the null comparator, the comparator cell with the null instance's
* input pair (wp=32 lp=0.5 nfp=4 wt=16 lt=1, as at the top), reading the
* bridge's C and D through the sense switches. Stand-ins of C and D: a source
* through 4 MOhm (the node's resistance at IB/16: two diodes at IB/32 in
* parallel) with 60 fF (the node's budget), on each input. CLK from a 0/VDD
* source through 1 kOhm with 2 ns edges, high 1 us per decision (2 us
* period); IBIAS sunk by a bench stand-in of IB_NCMP (1.0 uA, 1 GOhm, real
* compliance).
* Schedule (INP - INN steps 1.5 us, 4.7 time constants, before each rising
* edge at 1, 3, 5 ... us):
*   1-23 us   decisions at +-10 mV, four at each common mode 0.875, 0.70 and
*             1.05 V (+10 -10 -10 +10 mV each);
*   from 25 us  the offset ramp at 0.875 V: INP - INN from -20 mV up at
*             1 mV per decision (to +20 mV at 103.5 us); the run stops once
*             OUT has flipped.
* Prints errors_875, errors_700, errors_1050 (wrong decisions, pass = 0),
* offset_mv (INP - INN at the comparator's pins, midway between the rising
* edges of the last ramp decision that gives OUT = 0 and the first that gives
* OUT = 1), kick_mv and kick_diff_mv (largest move of one input and of
* INP - INN in the 0.9 us after the rising edge of the 6th decision, inputs
* steady) and cin_ff (small-signal capacitance into
* INP at 100 kHz, 0.875 V, StrongARM in reset, INN held through its 4 MOhm).
* Schematic figures (signoff sim): offset sigma 3.44 mV, mean -1.05 mV, over
* 30 samples at tt, no wrong decision at +-10 mV in any; nominal cin_ff 21.5
* / 21.1 / 22.5 fF and kick_mv 8.2 / 3.0 / 37 (kick_diff_mv 0.41 / 0.40 /
* 0.45) at tt / ss_cold / ff_hot.

.include sources.sp
vdd vdd 0 {vdd}

* common mode and half the difference, summed into each side's source
vcm cm 0 pwl(0 0.875 7.5u 0.875 7.502u 0.700 15.5u 0.700 15.502u 1.050 23.5u 1.050 23.502u 0.875)
vdh dh 0 pwl(0 5m 1.5u 5m 1.502u -5m 5.5u -5m 5.502u 5m 9.5u 5m 9.502u -5m 13.5u -5m 13.502u 5m
+ 17.5u 5m 17.502u -5m 21.5u -5m 21.502u 5m 23.5u 5m 23.502u -10m 103.5u 10m)
binp inps 0 v = v(cm) + v(dh)
binn inns 0 v = v(cm) - v(dh)
vacp inps inpa dc 0 ac 1
rinp inpa inpn 4meg
rinn inns innn 4meg
cinp inpn 0 60f
cinn innn 0 60f
* zero-volt ammeter into INP for cin_ff
vmp inpn inp 0
vmn innn inn 0

vclk clks 0 pulse(0 {vdd} 1u 2n 2n 0.998u 2u)
rclk clks clk 1k
xib ibias 0 bsink i0=1u r=1g
cout out 0 5f

xdut vdd 0 inp inn clk out ibias comparator wp=32 lp=0.5 nfp=4 wt=16 lt=1

* stop flag: opens the stop condition once the ramp has begun
vgate gate 0 pwl(0 0 26u 0 26.01u 1)

.control
set num_threads=1
ac lin 1 100k 100k
let cin = imag(i(vmp) / v(inp)) / (2 * pi * 100k)
let cin_ff = cin * 1e15
echo "cin_ff = $&cin_ff"
* 0.5 ns max step: the default 1 ns step biases a decision by ~0.05 mV
* stop past OUT's mid level at every corner (VDD / 2 <= 0.99 V) and below VDD
stop when v(out) > 1.3 when v(gate) > 0.5
tran 1n 106u 0 0.5n
let vh = @vdd[dc] / 2
* expected OUT of the twelve fixed decisions, sampled 10 ns before CLK falls
let expect = vector(12)
let expect[0] = 1
let expect[1] = 0
let expect[2] = 0
let expect[3] = 1
let expect[4] = 1
let expect[5] = 0
let expect[6] = 0
let expect[7] = 1
let expect[8] = 1
let expect[9] = 0
let expect[10] = 0
let expect[11] = 1
let errors_875 = 0
let errors_700 = 0
let errors_1050 = 0
let k = 0
while k < 12
  let ts = 1.99e-6 + 2e-6 * k
  meas tran vo find v(out) at=$&ts
  let got = 0
  if vo > vh
    let got = 1
  end
  if got <> expect[k]
    if k < 4
      let errors_875 = errors_875 + 1
    else
      if k < 8
        let errors_700 = errors_700 + 1
      else
        let errors_1050 = errors_1050 + 1
      end
    end
  end
  let k = k + 1
end
echo "errors_875 = $&errors_875"
echo "errors_700 = $&errors_700"
echo "errors_1050 = $&errors_1050"
* kickback on the 6th decision (rising edge at 11 us)
meas tran vp0 find v(inp) at=11u
meas tran vpmax max v(inp) from=11u to=11.9u
meas tran vpmin min v(inp) from=11u to=11.9u
let dv = v(inp) - v(inn)
meas tran vd0 find dv at=11u
meas tran vdmax max dv from=11u to=11.9u
meas tran vdmin min dv from=11u to=11.9u
let kick_mv = 1000 * max(vpmax - vp0, vp0 - vpmin)
let kick_diff_mv = 1000 * max(vdmax - vd0, vd0 - vdmin)
echo "kick_mv = $&kick_mv"
echo "kick_diff_mv = $&kick_diff_mv"
* offset: the decision at the last rising edge before OUT's first rise in the ramp
meas tran tflip when v(out)=$&vh rise=1 from=25.5u
let n = floor((tflip - 1u) / 2u)
let tdec = 1u + n * 2u
let tprev = tdec - 2u
let dmv = dv * 1000
meas tran d_one find dmv at=$&tdec
meas tran d_zero find dmv at=$&tprev
let offset_mv = (d_one + d_zero) / 2
echo "offset_mv = $&offset_mv"
.endc
.end
