* blk_itov: itov alone. DC current into VREC, VREF 0.30 V through 10 Ohm,
* IDAC 214.3 nA from a bench source with real compliance (the bias cell's
* three units, sources.sp), VOUT loaded by 2 pF.
* Prints tau_us (VOUT step response, 63 %), r2_kohm, idac_c0/c1/c30/c32/c63_na
* (DAC current sunk from VREC), dac_compliance_pct (code 63 current at VREC
* 0.28 V against 0.40 V), dac_swing_pct (at VREC 1.30 V against 0.40 V), dnl_max_lsb (largest abs DNL over 64 codes,
* endpoint LSB), ripple_v (VOUT ripple amplitude, (max-min)/2, full-wave
* rectified 20 uA peak at 50 kHz on the 643 nA rest current, IB + I_OFS, at
* the reset code 30) and
* vout_mean_v (mean of VOUT - VREF over the same period), v_idac_v (IDAC pin
* voltage; the bias cell needs 0.2 to 0.8 V). SHORT is high (the half-LSB
* centring unit dumped, as during a search) except for ihalf_na: the extra
* current sunk from VREC once SHORT falls, at the reset code 30 (R16).
* The balance-trim controls BYP, HOLD, CREF and SWAP are low (normal use:
* Rf closed, no bypass, the comparator's inputs CP = VOUT and CN = VREF); CP
* and CN carry no comparator here, only the cell's own switches and wire loads.

vdd vdd 0 {vdd}
vrefs vrefs 0 0.30
rref vrefs vref 10
.include sources.sp
xidac vdd idac bsource i0=214.3n r=1g
vshort short_s 0 {vdd}
rshort short_s short 1k
cload vout 0 2p
* balance-trim controls low, each through 1 kOhm
vbal_lo bal_lo 0 0
rbyp bal_lo byp 1k
rhold bal_lo hold 1k
rcref bal_lo cref 1k
rswap bal_lo swap 1k

* code: swept by the DC analysis; each bit is an ideal 0/VDD source through
* 1 kOhm. Transient: code 30 (D1 to D4).
vcode code 0 dc 0
bd0 d0s 0 v = {vdd}*(floor((v(code)+0.5)/1)  - 2*floor((v(code)+0.5)/2))
bd1 d1s 0 v = {vdd}*(floor((v(code)+0.5)/2)  - 2*floor((v(code)+0.5)/4))
bd2 d2s 0 v = {vdd}*(floor((v(code)+0.5)/4)  - 2*floor((v(code)+0.5)/8))
bd3 d3s 0 v = {vdd}*(floor((v(code)+0.5)/8)  - 2*floor((v(code)+0.5)/16))
bd4 d4s 0 v = {vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bd5 d5s 0 v = {vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
rd4 d4s d4 1k
rd5 d5s d5 1k

* input current into VREC: DC (1 uA x v(iset), 2 uA) for the code sweep and the
* compliance sweep; in the transient
* 643 nA rest, a 10 uA step at 5 us (tau), then from 200 us a full-wave
* rectified 20 uA peak, 50 kHz carrier on the 643 nA rest (ripple).

vmode mode 0 dc 0
viset iset 0 dc 2
bin 0 vrec i = v(mode) > 0.5 ? (time < 200u ? (time > 5u ? 10.643u : 0.643u) : 20u*abs(sin(2*3.14159265*50k*(time-200u))) + 0.643u) : 1u*v(iset)

xdut vdd 0 vrec vout vref idac d0 d1 d2 d3 d4 d5 short byp hold cref swap cp cn itov

.options reltol=1e-5 abstol=1e-14
.control
set num_threads=1
* --- DAC: DC sweep of the 64 codes with 2 uA into VREC
dc vcode 0 63 1
let idacn = (2e-6 - i(vrefs)) * 1e9
let i0 = idacn[0]
let i1 = idacn[1]
let i30 = idacn[30]
let i32 = idacn[32]
let i63 = idacn[63]
let lsb = (i63 - i0) / 63
let steps = idacn[1,63] - idacn[0,62]
let dnl = steps / lsb - 1
let dnlmax = vecmax(abs(dnl))
let r2k = (v(vrec)[0] - v(vref)[0]) / i(vrefs)[0] / 1000
let vrec63 = v(vrec)[63]
echo "r2_kohm = $&r2k"
echo "idac_c0_na = $&i0"
echo "idac_c1_na = $&i1"
echo "idac_c30_na = $&i30"
echo "idac_c32_na = $&i32"
echo "idac_c63_na = $&i63"
echo "lsb_na = $&lsb"
echo "dnl_max_lsb = $&dnlmax"
echo "vrec_c63_v = $&vrec63"
let vidac = v(idac)[0]
echo "v_idac_v = $&vidac"
* --- the half-LSB centring unit: extra current sunk at code 30 once SHORT falls
alter vcode dc = 30
op
let ion = (2e-6 - i(vrefs)) * 1e9
set ion_na = $&ion
alter vshort dc = 0
op
let ihalf = (2e-6 - i(vrefs)) * 1e9 - $ion_na
echo "ihalf_na = $&ihalf"
alter vshort dc = {vdd}
* --- compliance: code 63, input current swept so that VREC crosses 0.28 V;
* DAC current at VREC 0.28 V against VREC 0.40 V (percent)
alter vcode dc = 63
dc viset -1 25 0.01
let idac2 = (1e-6 * v(iset) - i(vrefs)) * 1e9
meas dc ia find idac2 when v(vrec)=0.28
meas dc ib find idac2 when v(vrec)=0.40
let comp = (ia / ib - 1) * 100
echo "dac_compliance_pct = $&comp"
meas dc ic find idac2 when v(vrec)=1.30
let swing = (ic / ib - 1) * 100
echo "dac_swing_pct = $&swing"
* --- transient at code 30: tau from the step, ripple from the carrier
alter vcode dc = 30
alter vmode dc = 1
tran 20n 400u 0 50n
meas tran v0 find v(vout) at=4.9u
meas tran vf find v(vout) at=199u
let vth = v0 + 0.6321 * (vf - v0)
meas tran t63 when v(vout)=$&vth rise=1 from=5u
let tau_us = (t63 - 5u) * 1e6
echo "tau_us = $&tau_us"
meas tran vmax max v(vout) from=380u to=400u
meas tran vmin min v(vout) from=380u to=400u
meas tran vavg avg v(vout) from=380u to=400u
meas tran vravg avg v(vref) from=380u to=400u
let ripple = (vmax - vmin) / 2
let vmean = vavg - vravg
echo "ripple_v = $&ripple"
echo "vout_mean_v = $&vmean"
.endc
.end
