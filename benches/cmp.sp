* cmp: the comparator_offset row. The comparator (the cell's default input
* pair, instance 1 at the top) sees VOUT through the itov cell's real Rf-Cf
* (INP) and VREF 0.30 V through 10 Ohm (INN), each through the itov cell's
* input mux (CP = VOUT, CN = VREF, one switch each, with the cell's equal
* 4.1 pF on CP and on CN), clocked at 1 MHz
* through 1 kOhm with 2 ns edges. A current ramp into VREC moves VOUT - VREF from -3.0 mV
* up at 0.3 mV per decision (to +3.0 mV at 20 us at tt: 4.7 sigma of the
* row's 0.64 mV either way; R2 scales both at the corners); the run stops
* once OUT has passed its mid level. The 0.3 mV step quantises each sample's
* figure (it adds 0.09 mV rms, 0.3 mV / sqrt(12), to a sigma of 0.64 mV) and
* halves the run against 0.15 mV; an offset beyond +-3 mV gives no flip or a
* flip at the first decision, and then no figure. The
* trim DAC sits at code 20 (D2, D4). Prints offset_mv: VOUT - VREF at the
* rising clock edge of the first decision that flips OUT to 1.
* Bias: the comparator's 1.0 uA (IB_CMP) and the DAC's 214.3 nA (I_DAC) come
* from bench stand-ins of the bias cell's outputs (sources.sp: 1 GOhm, real
* compliance), so this row does not follow the bias cell's port list.

vdd vdd 0 {vdd}
.include refs.sp
xibcmp ibias 0 bsink i0=1u r=1g
xidac vdd idac bsource i0=214.3n r=1g
cload vout 0 2p

* code 20 (D2, D4 high) through 1 kOhm
vd0 d0s 0 0
vd1 d1s 0 0
vd2 d2s 0 {vdd}
vd3 d3s 0 0
vd4 d4s 0 {vdd}
vd5 d5s 0 0
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
rd4 d4s d4 1k
rd5 d5s d5 1k
* SHORT high, as during the search: the half-LSB centring unit is dumped
rshort vdd short 1k

* VREC current from a stand-in of the output conveyor's Z (sources.sp: ~1 GOhm
* to VDD, out of saturation within 0.2 V of VDD): 428.6 nA (code 20 at the
* DAC's nominal 21.43 nA) - 3.0 mV / R2 (59.1 nA at 50.8 kOhm) at the operating
* point, then a ramp of 0.3 mV/us / R2 = 5.9 nA/us, started one tau (14 us,
* 82.6 nA) ahead so that VOUT itself ramps from t = 0. The 1 GOhm adds ~1.5 nA
* (0.08 mV at VOUT), which only moves the ramp's start.
viin iin_a 0 pwl(0 369.5n 1n 452.1n 80u 924.1n)
xiin vdd vrec iin_a zsource r=1g vmin=0.2

vclk clks 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
rclk clks clk 1k

* stop flag: opens the stop condition after the first decision (OUT may start
* at either level: the latch takes no .nodeset, and an operating point picks
* one of its states)
vgate gate 0 pwl(0 0 1.2u 0 1.21u 1)

* the balance-trim controls low (normal use): the comparator sees VOUT and VREF
* through the itov cell's input mux (CP = VOUT, CN = VREF), one switch each
vbal_lo bal_lo 0 0
rbyp bal_lo byp 1k
rhold bal_lo hold 1k
rcref bal_lo cref 1k
rswap bal_lo swap 1k
xitov vdd 0 vrec vout vref idac d0 d1 d2 d3 d4 d5 short byp hold cref swap cp cn itov
xcmp vdd 0 cp cn clk out ibias comparator
cout out 0 5f

.control
set num_threads=1
* 0.5 ns max step: the default 1 ns step biases a decision by ~0.05 mV
* stop past OUT's mid level at every corner (VDD / 2 <= 0.99 V) and below VDD
stop when v(out) > 1.3 when v(gate) > 0.5
tran 1n 22u 0 0.5n
let vh = @vdd[dc] / 2
meas tran tflip when v(out)=$&vh rise=1 from=1.2u
* the decision was made at the last rising clock edge before the flip
let n = floor((tflip - 0.5u) / 1u)
let tdec = 0.5u + n * 1u
let dv = (v(vout) - v(vref)) * 1000
meas tran offset_mv find dv at=$&tdec
meas tran start_mv find dv at=0.4u
.endc
.end
