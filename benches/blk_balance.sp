ccii_in balance bench: the balance code B (the knob) and the balance test (BAL, TN, TP), the cell alone
* The cell as the level above wires it (XS tied to X), fed from {vdd}: VIN
* through 1 kOhm, VCM and VREF through 10 Ohm each, IBIAS 1.0 uA sunk by a bench
* source with real compliance (sources.sp), SHORT, BAL, TN, TP, N5..N0 and
* B5..B0 through 1 kOhm. ZP and ZN are held at 0.75 V
* (their rest level in the bridge). Currents are counted positive out of the
* cell; I_X is the current out of X into R1 (into VCM's source).
* First the test null: NCODE searched in the test's zero state at B = 32 (the
* trim's first phase; the deck prints ncode). Then, at that NCODE, for each
* balance code B = 0 .. 63 the deck takes six operating points (three DC
* sweeps):
*   normal use (SHORT, BAL low): VIN at VCM - 20 mV, VCM, VCM + 20 mV, so
*     I_X about -2, 0, +2 uA: the half-wave gains as blk_ccii_in counts them,
*     gpos = ZN's sink change over I_X's change in the positive half, gneg =
*     ZP's in the negative half, and the Z rest currents;
*   the balance test (SHORT, BAL high; Y and R1's return on M; Rt from X to
*     M, VCM, VREF): the zero state, state N (TN), state P (TP): ZP's and ZN's
*     currents, the test current through Rt's switch at X (MRTX's drain
*     current, positive out of X), and the levels of M, X, VCM, VREF and Rt's
*     two ends.
* They are written to balance.dat, one row a code (scale `code`), and
* scripts/measure.py balance prints the figures (the knob's step, range and
* monotonicity, the search's pick and the residual there, the test currents'
* asymmetry and its terms). The deck itself prints iq_ua (the mean VDD current
* at rest, B = 32, transient; IBIAS's 1 uA included) and, at B = 32, the
* divider's current in the balance phase, idiv_ua.
.include sources.sp
vdd vdd 0 dc {vdd}
vcm vcm0 0 0.6
rcm vcm0 vcm 10
vref vref0 0 0.3
rref vref0 vref 10
vin vin0 0 dc 0.6
rin vin0 vin 1k
xib ibias 0 bsink i0=1u r=1g
vzp zp 0 dc 0.75
vzn zn 0 dc 0.75
vsh sh0 0 0
rsh sh0 short 1k
vbal bal0 0 0
rbal bal0 bal 1k
vtn tn0 0 0
rtn tn0 tn 1k
vtp tp0 0 0
rtp tp0 tp 1k
vn0 n0s 0 0
rn0 n0s n0 1k
vn1 n1s 0 0
rn1 n1s n1 1k
vn2 n2s 0 0
rn2 n2s n2 1k
vn3 n3s 0 0
rn3 n3s n3 1k
vn4 n4s 0 0
rn4 n4s n4 1k
vn5 n5s 0 dc {vdd}
rn5 n5s n5 1k
vb0 b0s 0 0
vb1 b1s 0 0
vb2 b2s 0 0
vb3 b3s 0 0
vb4 b4s 0 0
vb5 b5s 0 dc {vdd}
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
rb3 b3s b3 1k
rb4 b4s b4 1k
rb5 b5s b5 1k
xdut vdd 0 vin vcm short x x zp zn ibias n0 n1 n2 n3 n4 n5 vref bal tn tp b0 b1 b2 b3 b4 b5 ccii_in

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all @m.xdut.xmrtx.msky130_fd_pr__nfet_01v8[id]
op
let vddv = v(vdd)
set vddval = "$&vddv"
setplot const
let code = vector(64)
let gpos = vector(64)
let gneg = vector(64)
let zp_rest = vector(64)
let zn_rest = vector(64)
let zp_0 = vector(64)
let zn_0 = vector(64)
let zp_n = vector(64)
let zn_n = vector(64)
let zp_p = vector(64)
let zn_p = vector(64)
let it_0 = vector(64)
let it_n = vector(64)
let it_p = vector(64)
let vm_0 = vector(64)
let vm_n = vector(64)
let vm_p = vector(64)
let vx_0 = vector(64)
let vx_n = vector(64)
let vx_p = vector(64)
let vy_0 = vector(64)
let vy_n = vector(64)
let vy_p = vector(64)
let vcm_0 = vector(64)
let vcm_n = vector(64)
let vcm_p = vector(64)
let vref_0 = vector(64)
let vref_n = vector(64)
let vref_p = vector(64)
let vrtx_0 = vector(64)
let vrtx_n = vector(64)
let vrtx_p = vector(64)
let vrtf_0 = vector(64)
let vrtf_n = vector(64)
let vrtf_p = vector(64)
let icm_n = 0
* ======== the test null: in the test's zero state (SHORT, BAL high, B = 32),
* NCODE by successive approximation on the sign of the input-side offset
* current (I_ZP - I_ZN)/2, as the search's first phase does on V(C) - V(D):
* a trial bit is kept while the offset current stays positive (each step of
* NCODE lowers it by I_NLSB). The codes below all run at this NCODE.
alter vsh dc = $vddval
alter vbal dc = $vddval
let ncode = 0
let nb = 5
while nb >= 0
  let trial = ncode + 2^nb
  let r = trial
  let nn5 = floor(r/32)
  let r = r - 32*nn5
  let nn4 = floor(r/16)
  let r = r - 16*nn4
  let nn3 = floor(r/8)
  let r = r - 8*nn3
  let nn2 = floor(r/4)
  let r = r - 4*nn2
  let nn1 = floor(r/2)
  let nn0 = r - 2*nn1
  let w0 = $vddval*nn0
  let w1 = $vddval*nn1
  let w2 = $vddval*nn2
  let w3 = $vddval*nn3
  let w4 = $vddval*nn4
  let w5 = $vddval*nn5
  alter vn0 dc = $&w0
  alter vn1 dc = $&w1
  alter vn2 dc = $&w2
  alter vn3 dc = $&w3
  alter vn4 dc = $&w4
  alter vn5 dc = $&w5
  op
  if i(vzp) - i(vzn) > 0
    let const.ncode = const.trial
  end
  destroy
  setplot const
  let nb = nb - 1
end
let r = ncode
let nn5 = floor(r/32)
let r = r - 32*nn5
let nn4 = floor(r/16)
let r = r - 16*nn4
let nn3 = floor(r/8)
let r = r - 8*nn3
let nn2 = floor(r/4)
let r = r - 4*nn2
let nn1 = floor(r/2)
let nn0 = r - 2*nn1
let w0 = $vddval*nn0
let w1 = $vddval*nn1
let w2 = $vddval*nn2
let w3 = $vddval*nn3
let w4 = $vddval*nn4
let w5 = $vddval*nn5
alter vn0 dc = $&w0
alter vn1 dc = $&w1
alter vn2 dc = $&w2
alter vn3 dc = $&w3
alter vn4 dc = $&w4
alter vn5 dc = $&w5
echo "ncode = $&ncode"
alter vsh dc = 0
alter vbal dc = 0
let k = 0
while k < 64
  let r = k
  let bb5 = floor(r/32)
  let r = r - 32*bb5
  let bb4 = floor(r/16)
  let r = r - 16*bb4
  let bb3 = floor(r/8)
  let r = r - 8*bb3
  let bb2 = floor(r/4)
  let r = r - 4*bb2
  let bb1 = floor(r/2)
  let bb0 = r - 2*bb1
  let u0 = $vddval*bb0
  let u1 = $vddval*bb1
  let u2 = $vddval*bb2
  let u3 = $vddval*bb3
  let u4 = $vddval*bb4
  let u5 = $vddval*bb5
  alter vb0 dc = $&u0
  alter vb1 dc = $&u1
  alter vb2 dc = $&u2
  alter vb3 dc = $&u3
  alter vb4 dc = $&u4
  alter vb5 dc = $&u5
  let const.code[k] = k
  * ---- normal use: VIN at VCM - 20 mV, VCM, VCM + 20 mV (one sweep)
  alter vsh dc = 0
  alter vbal dc = 0
  dc vin 0.58 0.62 0.02
  let const.zp_rest[k] = i(vzp)[1]
  let const.zn_rest[k] = i(vzn)[1]
  let const.gpos[k] = -(i(vzn)[2] - i(vzn)[1])/(i(vcm)[2] - i(vcm)[1])
  let const.gneg[k] = -(i(vzp)[0] - i(vzp)[1])/(i(vcm)[1] - i(vcm)[0])
  destroy
  setplot const
  * ---- the balance test: zero state then state N (TN swept low to high), then
  * zero state then state P (TP); the zero state's figures from the first sweep
  alter vsh dc = $vddval
  alter vbal dc = $vddval
  dc vtn 0 $vddval $vddval
  let const.zp_0[k] = i(vzp)[0]
  let const.zn_0[k] = i(vzn)[0]
  let const.it_0[k] = @m.xdut.xmrtx.msky130_fd_pr__nfet_01v8[id][0]
  let const.vm_0[k] = v(xdut.m)[0]
  let const.vx_0[k] = v(x)[0]
  let const.vy_0[k] = v(xdut.y)[0]
  let const.vcm_0[k] = v(vcm)[0]
  let const.vref_0[k] = v(vref)[0]
  let const.vrtx_0[k] = v(xdut.rtx)[0]
  let const.vrtf_0[k] = v(xdut.rtf)[0]
  let const.zp_n[k] = i(vzp)[1]
  let const.zn_n[k] = i(vzn)[1]
  let const.it_n[k] = @m.xdut.xmrtx.msky130_fd_pr__nfet_01v8[id][1]
  let const.vm_n[k] = v(xdut.m)[1]
  let const.vx_n[k] = v(x)[1]
  let const.vy_n[k] = v(xdut.y)[1]
  let const.vcm_n[k] = v(vcm)[1]
  let const.vref_n[k] = v(vref)[1]
  let const.vrtx_n[k] = v(xdut.rtx)[1]
  let const.vrtf_n[k] = v(xdut.rtf)[1]
  destroy
  setplot const
  alter vtn dc = 0
  dc vtp 0 $vddval $vddval
  let const.zp_p[k] = i(vzp)[1]
  let const.zn_p[k] = i(vzn)[1]
  let const.it_p[k] = @m.xdut.xmrtx.msky130_fd_pr__nfet_01v8[id][1]
  let const.vm_p[k] = v(xdut.m)[1]
  let const.vx_p[k] = v(x)[1]
  let const.vy_p[k] = v(xdut.y)[1]
  let const.vcm_p[k] = v(vcm)[1]
  let const.vref_p[k] = v(vref)[1]
  let const.vrtx_p[k] = v(xdut.rtx)[1]
  let const.vrtf_p[k] = v(xdut.rtf)[1]
  destroy
  setplot const
  alter vtn dc = 0
  alter vtp dc = 0
  alter vsh dc = 0
  alter vbal dc = 0
  setplot const
  let k = k + 1
end
setscale code
wrdata balance.dat gpos gneg zp_rest zn_rest zp_0 zn_0 zp_n zn_n zp_p zn_p it_0 it_n it_p vm_0 vm_n vm_p vx_0 vx_n vx_p vy_0 vy_n vy_p vcm_0 vcm_n vcm_p vref_0 vref_n vref_p vrtx_0 vrtx_n vrtx_p vrtf_0 vrtf_n vrtf_p

* ======== B = 32: the divider's current in the balance phase (VCM's extra load)
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vb4 dc = 0
alter vb5 dc = $vddval
op
let const.icm_n = i(vcm)
destroy
setplot const
alter vsh dc = $vddval
alter vbal dc = $vddval
op
let idiv = -1e6*(i(vcm) - icm_n)
echo "idiv_ua = $&idiv"
destroy
setplot const
alter vsh dc = 0
alter vbal dc = 0

* ======== quiescent current at B = 32, normal use, from a transient
tran 10n 20u
meas tran iqa avg i(vdd) from=10u to=20u
let iq = -1e6*iqa
echo "iq_ua = $&iq"
.endc
.end
