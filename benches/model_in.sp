* model_in: the model's input-side parameters, ccii_in alone (scripts/model_bench.py
* runs it at each corner after $SIGNOFF_HEADER and $SIGNOFF_NETLIST). Wired as
* blk_ccii_in: VIN through 1 kOhm, VCM 0.6 V through 10 Ohm, IBIAS 1.0 uA sunk by
* a bench source, SHORT low, null code 32 unless said, ZP and ZN held at 0.75 V
* (their rest level in the bridge). Currents positive out of the cell; I_X is
* the current out of X into R1. Figures (model parameters):
*   r1_kohm        R1 as the model sees it: 0.4 V over the change of I_X between
*                  VIN = VCM -+ 0.2 V (the follower's gain and Vos included)
*   d_na           input-side offset current at rest, (I_ZP - I_ZN)/2, code 32,
*                  SHORT high (as in the null phase: the centring unit off X)
*   nhalf_na       the null DAC's centring unit: d with SHORT high less d with
*                  SHORT low (it steers into X once SHORT falls), ~I_NLSB/2
*   inlsb_na       null DAC step, -(d(63) - d(0))/63 (offset binary, 32 = 0)
*   gpos_lo gneg_lo  half-wave gains at VIN = VCM +- 20 mV (the small carrier's
*                  peak): gpos = ZN's sink change over I_X's change (the positive
*                  half's bridge-top current), gneg = ZP's sink change likewise
*   gpos_hi gneg_hi  the same at VIN = VCM +- 200 mV (full scale)
*   ix_lo_ua ix_hi_ua  |I_X| change at 20 and 200 mV (mean of both signs)
*   cz_ff          ZP's output capacitance at rest, at 1 MHz (the bridge node
*                  C's load from this side: the model's crossover lag)
.include sources.sp
vdd vdd 0 {vdd}
vcm vcm0 0 0.6
rcm vcm0 vcm 10
vin vin0 0 dc 0.6
rin vin0 vin 1k
vsh sh0 0 0
rsh sh0 short 1k
xib ibias 0 bsink i0=1u r=1g
vzp zp 0 dc 0.75 ac 0
vzn zn 0 dc 0.75 ac 0
vn0 n0s 0 dc 0
vn1 n1s 0 dc 0
vn2 n2s 0 dc 0
vn3 n3s 0 dc 0
vn4 n4s 0 dc 0
vn5 n5s 0 dc {vdd}
rn0 n0s n0 1k
rn1 n1s n1 1k
rn2 n2s n2 1k
rn3 n3s n3 1k
rn4 n4s n4 1k
rn5 n5s n5 1k
* VREF (the balance test's divider foot) through 10 Ohm; the balance trim in
* normal use: BAL, TN, TP low, BCODE 32 (B5 high), each through 1 kOhm
vrefs vrefs 0 0.30
rref vrefs vref 10
vbal bal_s 0 0
rbal bal_s bal 1k
rtn bal_s tn 1k
rtp bal_s tp 1k
rb0 bal_s b0 1k
rb1 bal_s b1 1k
rb2 bal_s b2 1k
vb3 b3_s 0 0
rb3 b3_s b3 1k
vb4 b4_s 0 0
rb4 b4_s b4 1k
vb5 b5_s 0 {vdd}
rb5 b5_s b5 1k
xdut vdd 0 vin vcm short x x zp zn ibias n0 n1 n2 n3 n4 n5
+ vref bal tn tp b0 b1 b2 b3 b4 b5 ccii_in

.control
set num_threads=1
* every figure kept across analyses is kept as a variable ($NAME)
* rest, and the two ends of the null DAC
op
* the supply level, for the logic inputs that the deck moves
let t = v(vdd)
set vddval = "$&t"
let t = i(vcm)
set ix0 = "$&t"
let t = i(vzp)
set zp0 = "$&t"
let t = i(vzn)
set zn0 = "$&t"
* D_OS with SHORT high, as the null phase sees it (the null DAC's centring unit
* dumped to VCM); the centring unit from the same point with SHORT low
alter vsh dc = $vddval
op
let t = (i(vzp) - i(vzn))/2
set dsh = "$&t"
alter vsh dc = 0
let dna = 1e9*$dsh
echo "d_na = $&dna"
let nhalf = 1e9*($dsh - ($zp0 - $zn0)/2)
echo "nhalf_na = $&nhalf"
alter vn5 dc = 0
op
let t = (i(vzp) - i(vzn))/2
set d00 = "$&t"
alter vn0 dc = $vddval
alter vn1 dc = $vddval
alter vn2 dc = $vddval
alter vn3 dc = $vddval
alter vn4 dc = $vddval
alter vn5 dc = $vddval
op
let t = (i(vzp) - i(vzn))/2
set d63 = "$&t"
let inlsb = -1e9*($d63 - $d00)/63
echo "inlsb_na = $&inlsb"
alter vn0 dc = 0
alter vn1 dc = 0
alter vn2 dc = 0
alter vn3 dc = 0
alter vn4 dc = 0
* VIN = VCM - 0.2, - 0.02, + 0.02, + 0.2 V (suffixes m200 m20 p20 p200)
alter vin dc = 0.4
op
let t = i(vcm)
set ixm200 = "$&t"
let t = i(vzp)
set zpm200 = "$&t"
alter vin dc = 0.58
op
let t = i(vcm)
set ixm20 = "$&t"
let t = i(vzp)
set zpm20 = "$&t"
alter vin dc = 0.62
op
let t = i(vcm)
set ixp20 = "$&t"
let t = i(vzn)
set znp20 = "$&t"
alter vin dc = 0.8
op
let t = i(vcm)
set ixp200 = "$&t"
let t = i(vzn)
set znp200 = "$&t"
alter vin dc = 0.6
let r1 = 0.4/($ixp200 - $ixm200)/1000
echo "r1_kohm = $&r1"
let gphi = -($znp200 - $zn0)/($ixp200 - $ix0)
let gnhi = -($zpm200 - $zp0)/($ix0 - $ixm200)
let gplo = -($znp20 - $zn0)/($ixp20 - $ix0)
let gnlo = -($zpm20 - $zp0)/($ix0 - $ixm20)
echo "gpos_hi = $&gphi"
echo "gneg_hi = $&gnhi"
echo "gpos_lo = $&gplo"
echo "gneg_lo = $&gnlo"
* the balance knob: the half-wave gains at +-20 mV at BCODE 40 and 24 (B3 and
* B5, then B3 and B4 high), each from its own rest point; bstep_pct is G+'s
* step a code, bstep_neg_pct G-'s fall a code, over those 16 codes
foreach bc 40 24
  if $bc = 40
    alter vb3 dc = $vddval
  else
    alter vb5 dc = 0
    alter vb4 dc = $vddval
  end
  alter vin dc = 0.6
  op
  let t = i(vcm)
  set kix0 = "$&t"
  let t = i(vzp)
  set kzp0 = "$&t"
  let t = i(vzn)
  set kzn0 = "$&t"
  alter vin dc = 0.62
  op
  let t = -(i(vzn) - $kzn0)/(i(vcm) - $kix0)
  set kgp$bc = "$&t"
  alter vin dc = 0.58
  op
  let t = -(i(vzp) - $kzp0)/($kix0 - i(vcm))
  set kgn$bc = "$&t"
end
alter vin dc = 0.6
alter vb3 dc = 0
alter vb4 dc = 0
alter vb5 dc = $vddval
let bstep = 100*($kgp40 - $kgp24)/16
let bstepn = 100*($kgn24 - $kgn40)/16
echo "bstep_pct = $&bstep"
echo "bstep_neg_pct = $&bstepn"
let ixhi = 1e6*($ixp200 - $ixm200)/2
let ixlo = 1e6*($ixp20 - $ixm20)/2
echo "ix_hi_ua = $&ixhi"
echo "ix_lo_ua = $&ixlo"
* ZP's output capacitance at rest, from its reactive current at 1 MHz
alter vzp acmag = 1
ac lin 1 1meg 1meg
let czp = abs(imag(i(vzp)))/(2*pi*1e6)*1e15
echo "cz_ff = $&czp"
.endc
