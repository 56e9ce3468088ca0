* blk_comparator: six decisions at +-1 mV (INP - INN), INN = VREF 0.30 V
* through 10 Ohm, INP through a matched 10 Ohm, CLK from an ideal 0/VDD source
* through 1 kOhm with 2 ns edges, high 1 us per decision (as trim_sar drives
* it), IBIAS sunk by an ideal 1.0 uA source. Prints errors (wrong decisions,
* pass = 0), out_start_v (OUT before the first decision: the cell starts at
* 0), idd_ua (mean VDD current over the six decisions) and v_ibias_v
* (IBIAS pin voltage; the bias cell needs 0.35 V to VDD).

vdd vdd 0 {vdd}
vrefs vrefs 0 0.30
rref vrefs inn 10
* INP - INN: +1 -1 +1 +1 -1 -1 mV, changed 0.5 us before each rising edge
vinp inps 0 pwl(0 0.301 2.5u 0.301 2.502u 0.299 4.5u 0.299 4.502u 0.301 8.5u 0.301 8.502u 0.299)
rinp inps inp 10
vclk clks 0 pulse(0 {vdd} 1u 2n 2n 0.998u 2u)
rclk clks clk 1k
ibias ibias 0 1u
cout out 0 5f

xdut vdd 0 inp inn clk out ibias comparator

.control
set num_threads=1
* 0.5 ns max step: the default 1 ns step biases the decision by ~0.05 mV
tran 1n 13u 0 0.5n
meas tran out_start_v find v(out) at=0.9u
meas tran v_ibias_v find v(ibias) at=0.9u
let vh = @vdd[dc] / 2
let errors = 0
* expected OUT at the end of each CLK-high period (sampled 10 ns before it falls)
let expect = vector(6)
let expect[0] = 1
let expect[1] = 0
let expect[2] = 1
let expect[3] = 1
let expect[4] = 0
let expect[5] = 0
let k = 0
while k < 6
  let ts = 1.99e-6 + 2e-6 * k
  meas tran vo find v(out) at=$&ts
  let got = 0
  if vo > vh
    let got = 1
  end
  if got <> expect[k]
    let errors = errors + 1
  end
  let k = k + 1
end
echo "errors = $&errors"
meas tran iavg avg i(vdd) from=1u to=13u
let idd_ua = -iavg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
