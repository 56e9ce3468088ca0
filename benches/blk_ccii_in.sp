ccii_in block bench: offset, rest currents, null DAC, half-wave gains, Z headroom, start-up, quiescent current, bandwidth
* The cell alone, as the level above wires it (XS tied to X), fed from {vdd}.
* VIN through 1 kOhm, VCM through 10 Ohm, IBIAS 1.0 uA sunk by a bench source
* with real compliance (sources.sp, the bias cell's place), SHORT low through
* 1 kOhm, N5..N0 through 1 kOhm at code 32 (null zero) unless a figure says
* otherwise; the balance inputs at normal use (VREF 0.30 V, BAL, TN, TP low,
* B = 32). ZP and ZN are held by voltage sources: 0.75 V (their rest level in
* the bridge) for the rest and gain figures, 0.25, 0.7 and 1.1 V for the
* copy sweeps, the full-scale bridge levels for the headroom figures.
* Currents are counted positive out of the cell; I_X is the current out of X
* into R1 (into VCM's source).
* Figures:
*   vos_mv            Y - X at VIN = VCM (Z at 0.75 V)
*   zp_rest_na zn_rest_na  Z currents at rest, Z at 0.75 V
*   d_na              input-side offset current (I_ZP - I_ZN)/2 at rest, code 32
*                     (it includes Vos/R1)
*   inlsb_na          null DAC step: -(d(63) - d(0))/63
*   zp_step_na zn_step_na  mean ZP and ZN change per code step (sign check:
*                     ZP falls, ZN rises as N rises)
*   dnl_lsb           null DAC: largest |step/inlsb - 1| over the 63 steps
*   null_span_na      32 x inlsb, the null's reach either way
*   d32_na            d at code 32 from the sweep (equals d_na)
*   nhalf_lsb         the null DAC's centring unit: d at code 32 with SHORT
*                     high (unit dumped to VCM) less d_na (SHORT low, unit into
*                     X), in steps: +0.5 (half a step of NCODE)
*   gpos gneg         half-wave gains at +-2 uA of I_X, counted from the rest
*                     point (I_X(rest) +- 2 uA, as the null removes the rest):
*                     gpos = -[I_ZN(+2 uA) - I_ZN(rest)]/2 uA (ZN sinks: the
*                     positive half's bridge-top current), gneg = -[I_ZP(-2 uA)
*                     - I_ZP(rest)]/2 uA (ZP sinks: the negative half's)
*   gdiff_pct         100 (gpos - gneg)
*   gpos_fs gneg_fs gdiff_fs_pct  the same at VIN = VCM +- 0.2 V (full scale),
*                     per unit of the actual I_X change; ix_fs_ua that change
*   gavg_fs_pct       100 ((gpos_fs + gneg_fs)/2 - 1): the full-scale half-wave
*                     gains' mean, the share of the function row (mean output)
*   hr_*_mv           Vds - Vdsat (PMOS: |Vds| - |Vdsat|) of the Z output
*                     devices at the full-scale peaks, Z outputs at the bridge's
*                     full-scale levels: sink side 0.25 V, source side 1.20 V
*                     (tt, 1.8 V), 1.12 V (ss_cold, 1.62 V), 1.31 V (ff_hot,
*                     1.98 V), chosen by {vdd}; names: hr_<device>_mv;
*                     hr_min_mv the least of the eight
*   hr_zn_sink_pct hr_zp_sink_pct  the sinking Z current at 0.25 V against
*                     the same at 0.75 V, % off (a device out of saturation
*                     shows here)
*   zp_err_pct_* zn_err_pct_*  Z gain against X over VCM +- 0.2 V, Z held at
*                     0.25, 0.7, 1.1 V (suffix _v025, _v070, _v110)
*   sink_match_pct_*  ZP's sink at VCM - 0.2 V against ZN's at VCM + 0.2 V
*   zp_lin_pct_* zn_lin_pct_*  worst deviation from the end-point line, % of 20 uA
*   vos_p_mv vos_n_mv Y - X at VIN = VCM +- 0.2 V (Z at 0.7 V)
*   zp_rout_mohm zn_rout_mohm  Z output resistance at rest (0.65 to 0.85 V)
*   zp_cout_ff zn_cout_ff      Z output capacitance at rest, at 1 MHz
*   iq_ua             mean VDD current at rest, transient (IBIAS's 1 uA included)
*   bw_mhz peaking_db -3 dB frequency and peaking of V(X)/V(VIN pin)
*   gerr_ac_pct_<op> gerr_ac_pct gerr_ac_500k_pct  | |V(X)/V(Y)| - 1 |, small
*                     signal, at rest and +-0.2 V, to 1 MHz and to 500 kHz
*   tr_pct_a<A>_f<f>  transient: X's fundamental over Y's, % off 1, A = 20 and
*                     200 mV peak, f = 50 kHz, 500 kHz, 1 MHz
*   tr_500k_vs_50k_pct_a20  | gain at 500 kHz / gain at 50 kHz - 1 | in %
*                     (what the crossover row sees of the follower), and the
*                     1 MHz and 200 mV variants
*   half_x_pos_pct half_x_neg_pct  X's current at 20 mV peak, 500 kHz: each
*                     half's peak (over 40..60 us) against its level at VIN =
*                     VCM +- 20 mV (DC), % off; half_zn_pos_pct, half_zp_neg_pct
*                     the same for ZN's sink in the positive half and ZP's sink
*                     in the negative half (the top's half-wave currents)
*   half_dyn_pct      half_zn_pos - half_zp_neg: the cell's share of the
*                     imbalance row's dynamic term (Z held at 0.75 V);
*                     half_x_dyn_pct = half_x_pos - half_x_neg, the follower's
*                     part; half_copy_dyn_pct the rest, the Z chains' part
*                     (Z-'s copy and mirror stage against Z+'s copy)
*   ready_us          start-up: VDD ramped 0 to {vdd} in 1 ms (N5 with it),
*                     time from VDD at 90% (0.9 ms) until ZP and ZN sit within
*                     2 nA and Y - X within 20 uV of their values at 2 ms
*   ready_drift_na    |I_ZP(1.8 ms) - I_ZP(2 ms)|: the reference has settled
.include sources.sp
vdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vcm vcm0 0 0.6
rcm vcm0 vcm 10
vin vin0 0 dc 0.6 ac 1
rin vin0 vin 1k
vsh sh0 0 0
rsh sh0 short 1k
xib ibias 0 bsink i0=1u r=1g
vzp zp 0 dc 0.75 ac 0
vzn zn 0 dc 0.75 ac 0
vn0 n0s 0 dc 0 pwl(0 0 1 0)
vn1 n1s 0 dc 0 pwl(0 0 1 0)
vn2 n2s 0 dc 0 pwl(0 0 1 0)
vn3 n3s 0 dc 0 pwl(0 0 1 0)
vn4 n4s 0 dc 0 pwl(0 0 1 0)
vn5 n5s 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
rn0 n0s n0 1k
rn1 n1s n1 1k
rn2 n2s n2 1k
rn3 n3s n3 1k
rn4 n4s n4 1k
rn5 n5s n5 1k
* the balance phase's inputs at normal use: VREF 0.30 V through 10 Ohm, BAL, TN,
* TP low, the balance code B5..B0 at 32 (B5 high) through 1 kOhm
vref vref0 0 0.3
rref vref0 vref 10
vbal bal 0 0
vtn tn 0 0
vtp tp 0 0
vb0 b0s 0 0
vb1 b1s 0 0
vb2 b2s 0 0
vb3 b3s 0 0
vb4 b4s 0 0
vb5 b5s 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
rb3 b3s b3 1k
rb4 b4s b4 1k
rb5 b5s b5 1k
xdut vdd 0 vin vcm short x x zp zn ibias n0 n1 n2 n3 n4 n5 vref bal tn tp b0 b1 b2 b3 b4 b5 ccii_in

.control
set num_threads=1
* ======== rest point (Z at 0.75 V, code 32)
op
let vos = 1000*(v(xdut.y) - v(x))
echo "vos_mv = $&vos"
let izpr = 1e9*i(vzp)
let iznr = 1e9*i(vzn)
echo "zp_rest_na = $&izpr"
echo "zn_rest_na = $&iznr"
let drest = (izpr - iznr)/2
echo "d_na = $&drest"
set drestv = "$&drest"
let vddv = v(vdd)
set vddval = "$&vddv"
let vzs = 1.20 + 0.11*(vddv gt 1.9) - 0.08*(vddv lt 1.7)
set vzsrc = "$&vzs"
let t1 = i(vcm)
let t2 = i(vzp)
let t3 = i(vzn)
set ixr = "$&t1"
set zpr = "$&t2"
set znr = "$&t3"

* ======== null DAC: d over the 64 codes (one operating point each)
setplot const
let dv = vector(64)
let zpv = vector(64)
let znv = vector(64)
let code = 0
while code < 64
  let r = code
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
  alter vn0 dc = $&u0
  alter vn1 dc = $&u1
  alter vn2 dc = $&u2
  alter vn3 dc = $&u3
  alter vn4 dc = $&u4
  alter vn5 dc = $&u5
  op
  let const.zpv[code] = i(vzp)
  let const.znv[code] = i(vzn)
  let const.dv[code] = (i(vzp) - i(vzn))/2
  destroy
  setplot const
  let code = code + 1
end
alter vn0 dc = 0
alter vn1 dc = 0
alter vn2 dc = 0
alter vn3 dc = 0
alter vn4 dc = 0
alter vn5 dc = $vddval
let lsb = -(dv[63] - dv[0])/63
let inlsb = 1e9*lsb
echo "inlsb_na = $&inlsb"
set inlsbv = "$&inlsb"
let zps = 1e9*(zpv[63] - zpv[0])/63
let zns = 1e9*(znv[63] - znv[0])/63
echo "zp_step_na = $&zps"
echo "zn_step_na = $&zns"
let k = 0
let dnlmax = 0
while k < 63
  let dn = abs((dv[k] - dv[k+1])/lsb - 1)
  if dn > dnlmax
    let dnlmax = dn
  end
  let k = k + 1
end
echo "dnl_lsb = $&dnlmax"
let span = 32*inlsb
echo "null_span_na = $&span"
let d32 = 1e9*dv[32]
echo "d32_na = $&d32"
* the centring unit: half a step of NCODE into X while SHORT = 0, dumped to
* VCM while SHORT = 1 (the search); d at code 32 with SHORT high, against d_na
alter vsh dc = $vddval
op
let dsh = 1e9*(i(vzp) - i(vzn))/2
alter vsh dc = 0
let nhalf = (dsh - ($drestv))/($inlsbv)
echo "nhalf_lsb = $&nhalf"
setplot const

* ======== half-wave gains at +-2 uA of I_X from rest (Z at 0.75 V)
dc vin 0.56 0.64 0.0005
let ixg = i(vcm) - $ixr
let izpg = i(vzp)
let izng = i(vzn)
meas dc zn_at_p2 find izng when ixg=2e-6
meas dc zp_at_m2 find izpg when ixg=-2e-6
let gpos = -(zn_at_p2 - $znr)/2e-6
let gneg = -(zp_at_m2 - $zpr)/2e-6
let gdiff = 100*(gpos - gneg)
echo "gpos = $&gpos"
echo "gneg = $&gneg"
echo "gdiff_pct = $&gdiff"

* ======== full scale: VIN = VCM +- 0.2 V (Z at 0.75 V)
dc vin 0.4 0.8 0.4
let ixf = i(vcm)
let izpf = i(vzp)
let iznf = i(vzn)
let dxp = ixf[1] - $ixr
let dxm = $ixr - ixf[0]
let gposf = -(iznf[1] - $znr)/dxp
let gnegf = -(izpf[0] - $zpr)/dxm
let gdifff = 100*(gposf - gnegf)
let ixfs = 1e6*(dxp + dxm)/2
echo "gpos_fs = $&gposf"
echo "gneg_fs = $&gnegf"
echo "gdiff_fs_pct = $&gdifff"
let gavgf = 100*((gposf + gnegf)/2 - 1)
echo "gavg_fs_pct = $&gavgf"
echo "ix_fs_ua = $&ixfs"
let zn75 = iznf[1]
let zp75 = izpf[0]
set zn75v = "$&zn75"
set zp75v = "$&zp75"

* ======== Z headroom at the full-scale peaks, Z at the bridge's levels
* positive peak: ZN sinks at 0.25 V, ZP sources at the source-side level
alter vin dc = 0.8
alter vzn dc = 0.25
alter vzp dc = $vzsrc
op
let h1 = 1000*(@m.xdut.xmnzn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmnzn.msky130_fd_pr__nfet_01v8[vdsat])
let h2 = 1000*(@m.xdut.xmnznc.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmnznc.msky130_fd_pr__nfet_01v8[vdsat])
let h3 = 1000*(abs(@m.xdut.xmpzp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpzp.msky130_fd_pr__pfet_01v8[vdsat]))
let h4 = 1000*(abs(@m.xdut.xmpzpc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmpzpc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let hzn = 100*(i(vzn)/$zn75v - 1)
echo "hr_mnzn_mv = $&h1"
echo "hr_mnznc_mv = $&h2"
echo "hr_mpzp_mv = $&h3"
echo "hr_mpzpc_mv = $&h4"
echo "hr_zn_sink_pct = $&hzn"
let hmin1 = h1
let hmin1 = (h2 lt hmin1)*h2 + (h2 ge hmin1)*hmin1
let hmin1 = (h3 lt hmin1)*h3 + (h3 ge hmin1)*hmin1
let hmin1 = (h4 lt hmin1)*h4 + (h4 ge hmin1)*hmin1
set hmin1v = "$&hmin1"
* negative peak: ZP sinks at 0.25 V, ZN sources at the source-side level
alter vin dc = 0.4
alter vzp dc = 0.25
alter vzn dc = $vzsrc
op
let h5 = 1000*(@m.xdut.xmnzp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmnzp.msky130_fd_pr__nfet_01v8[vdsat])
let h6 = 1000*(@m.xdut.xmnzpc.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmnzpc.msky130_fd_pr__nfet_01v8[vdsat])
let h7 = 1000*(abs(@m.xdut.xmpzn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpzn.msky130_fd_pr__pfet_01v8[vdsat]))
let h8 = 1000*(abs(@m.xdut.xmpznc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmpznc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let hzp = 100*(i(vzp)/$zp75v - 1)
echo "hr_mnzp_mv = $&h5"
echo "hr_mnzpc_mv = $&h6"
echo "hr_mpzn_mv = $&h7"
echo "hr_mpznc_mv = $&h8"
echo "hr_zp_sink_pct = $&hzp"
let hmin = $hmin1v
let hmin = (h5 lt hmin)*h5 + (h5 ge hmin)*hmin
let hmin = (h6 lt hmin)*h6 + (h6 ge hmin)*hmin
let hmin = (h7 lt hmin)*h7 + (h7 ge hmin)*hmin
let hmin = (h8 lt hmin)*h8 + (h8 ge hmin)*hmin
echo "hr_min_mv = $&hmin"
alter vin dc = 0.6

* ======== DC sweeps at the three Z hold voltages
foreach vz 0.25 0.7 1.1
  alter vzp dc = $vz
  alter vzn dc = $vz
  dc vin 0.4 0.8 0.01
  * sinks: ZP sinks when X sinks (VIN low, index 0), ZN when X sources (index n)
  let ix = i(vcm)
  let izp = i(vzp)
  let izn = i(vzn)
  let n = length(ix) - 1
  let dx = ix[n] - ix[0]
  let ezp = 100*((izp[n] - izp[0])/dx - 1)
  let ezn = 100*(-(izn[n] - izn[0])/dx - 1)
  let rzp = izp[0]/ix[0]
  let rzn = -izn[n]/ix[n]
  let smatch = 100*(rzp/rzn - 1)
  let lzp = izp - (izp[0] + (izp[n] - izp[0])*(ix - ix[0])/dx)
  let lzn = izn - (izn[0] + (izn[n] - izn[0])*(ix - ix[0])/dx)
  let lzpm = 100*maximum(abs(lzp))/20e-6
  let lznm = 100*maximum(abs(lzn))/20e-6
  let vosp = 1000*(v(xdut.y)[n] - v(x)[n])
  let vosn = 1000*(v(xdut.y)[0] - v(x)[0])
  if $vz = 0.25
    set sfx = v025
  end
  if $vz = 0.7
    set sfx = v070
  end
  if $vz = 1.1
    set sfx = v110
  end
  echo "zp_err_pct_$sfx = $&ezp"
  echo "zn_err_pct_$sfx = $&ezn"
  echo "sink_match_pct_$sfx = $&smatch"
  echo "zp_lin_pct_$sfx = $&lzpm"
  echo "zn_lin_pct_$sfx = $&lznm"
  if $vz = 0.7
    echo "vos_p_mv = $&vosp"
    echo "vos_n_mv = $&vosn"
  end
end
alter vzp dc = 0.75
alter vzn dc = 0.75

* ======== Z output resistance at rest: the slope of each Z current against its own voltage
dc vzp 0.65 0.85 0.1
let rzpo = abs(0.2/(i(vzp)[2] - i(vzp)[0]))/1e6
echo "zp_rout_mohm = $&rzpo"
dc vzn 0.65 0.85 0.1
let rzno = abs(0.2/(i(vzn)[2] - i(vzn)[0]))/1e6
echo "zn_rout_mohm = $&rzno"

* ======== Z output capacitance at rest, from the reactive current at 1 MHz
alter vin acmag = 0
alter vzp acmag = 1
ac lin 1 1meg 1meg
let czp = abs(imag(i(vzp)))/(2*pi*1e6)*1e15
echo "zp_cout_ff = $&czp"
alter vzp acmag = 0
alter vzn acmag = 1
ac lin 1 1meg 1meg
let czn = abs(imag(i(vzn)))/(2*pi*1e6)*1e15
echo "zn_cout_ff = $&czn"
alter vzn acmag = 0
alter vin acmag = 1

* ======== quiescent current from a transient (VIN = VCM)
tran 10n 20u
meas tran iqa avg i(vdd) from=10u to=20u
let iq = -1e6*iqa
echo "iq_ua = $&iq"

* ======== follower bandwidth
ac dec 40 1k 1g
let h = db(v(x)/v(vin))
let h3 = h[0] - 3
meas ac f3 when h = $&h3 fall=1
let bw = f3/1e6
echo "bw_mhz = $&bw"
let pk = maximum(h) - h[0]
echo "peaking_db = $&pk"

* ======== follower flatness against V(Y), small signal, three operating points
setplot const
let gworst = 0
let gworst5 = 0
foreach vd 0 0.2 -0.2
  let vinv = 0.6 + $vd
  alter vin dc = $&vinv
  ac dec 40 10 1meg
  let ge = abs(100*(mag(v(x)/v(xdut.y)) - 1))
  set opn = rest
  if $vd = 0.2
    set opn = src
  end
  if $vd = -0.2
    set opn = snk
  end
  meas ac gemax_$opn max ge
  meas ac gemax5_$opn max ge from=10 to=500k
  unlet gcur gcur5
  let gcur = gemax_$opn
  let gcur5 = gemax5_$opn
  echo "gerr_ac_pct_$opn = $&gcur"
  if gcur > gworst
    let const.gworst = gcur
  end
  if gcur5 > gworst5
    let const.gworst5 = gcur5
  end
end
echo "gerr_ac_pct = $&gworst"
echo "gerr_ac_500k_pct = $&gworst5"
alter vin dc = 0.6

* ======== follower flatness from transients: fundamental of X over that of Y
setplot const
let g50 = 1
foreach a 0.02 0.2
  foreach f 50e3 500e3 1e6
    alter @vin[sin] = [ 0.6 $a $f ]
    setplot const
    let per = 1/$f
    let tstop = 8*per + 20u
    let tstart = tstop - 4*per
    let tstep = per/400
    tran $&tstep $&tstop 0 $&tstep
    let wt = 2*pi*$f*time
    let xs = (v(x) - 0.6)*sin(wt)
    let xc = (v(x) - 0.6)*cos(wt)
    let ys = (v(xdut.y) - 0.6)*sin(wt)
    let yc = (v(xdut.y) - 0.6)*cos(wt)
    set an = a20
    set tag = a20_f50k
    if $f = 500e3
      set tag = a20_f500k
    end
    if $f = 1e6
      set tag = a20_f1m
    end
    if $a = 0.2
      set an = a200
      set tag = a200_f50k
      if $f = 500e3
        set tag = a200_f500k
      end
      if $f = 1e6
        set tag = a200_f1m
      end
    end
    meas tran ixs_$tag integ xs from=$&tstart to=$&tstop
    meas tran ixc_$tag integ xc from=$&tstart to=$&tstop
    meas tran iys_$tag integ ys from=$&tstart to=$&tstop
    meas tran iyc_$tag integ yc from=$&tstart to=$&tstop
    unlet g gp r5 r1
    let g = sqrt(ixs_$tag^2 + ixc_$tag^2)/sqrt(iys_$tag^2 + iyc_$tag^2)
    let gp = 100*(g - 1)
    echo "tr_pct_$tag = $&gp"
    if $f = 50e3
      let const.g50 = g
    end
    if $f = 500e3
      let r5 = abs(100*(g/g50 - 1))
      echo "tr_500k_vs_50k_pct_$an = $&r5"
    end
    if $f = 1e6
      let r1 = abs(100*(g/g50 - 1))
      echo "tr_1m_vs_50k_pct_$an = $&r1"
    end
  end
end
alter @vin[sin] = [ 0.6 0 50e3 ]

* ======== the half-waves at 20 mV peak: 500 kHz peaks against the +-20 mV DC
* levels, Z held at 0.75 V (the cell's share of the imbalance row's dynamic
* term). The top's positive half carries ZN's sink, its negative half ZP's
* sink; X's own halves are the follower's part.
foreach lv 58 60 62
  let lvv = $lv/100
  alter vin dc = $&lvv
  op
  let t1 = i(vcm)
  let t2 = i(vzp)
  let t3 = i(vzn)
  set hx$lv = "$&t1"
  set hzp$lv = "$&t2"
  set hzn$lv = "$&t3"
end
alter vin dc = 0.6
alter @vin[sin] = [ 0.6 0.02 500e3 ]
tran 5n 60u 0 5n
let hxw = i(vcm) - ($hx60)
let hzpw = i(vzp) - ($hzp60)
let hznw = i(vzn) - ($hzn60)
let hxmax = -1
let hxmin = 1
let hzpmin = 1
let hznmin = 1
meas tran hxmax max hxw from=40u to=60u
meas tran hxmin min hxw from=40u to=60u
meas tran hzpmin min hzpw from=40u to=60u
meas tran hznmin min hznw from=40u to=60u
if hxmax > 0
  if hxmin < 0
    if hzpmin < 0
      if hznmin < 0
        let x_pos = 100*(hxmax/(($hx62) - ($hx60)) - 1)
        let x_neg = 100*(hxmin/(($hx58) - ($hx60)) - 1)
        let zn_pos = 100*(hznmin/(($hzn62) - ($hzn60)) - 1)
        let zp_neg = 100*(hzpmin/(($hzp58) - ($hzp60)) - 1)
        let dyn = zn_pos - zp_neg
        let xdyn = x_pos - x_neg
        let cdyn = dyn - xdyn
        echo "half_x_pos_pct = $&x_pos"
        echo "half_x_neg_pct = $&x_neg"
        echo "half_zn_pos_pct = $&zn_pos"
        echo "half_zp_neg_pct = $&zp_neg"
        echo "half_dyn_pct = $&dyn"
        echo "half_x_dyn_pct = $&xdyn"
        echo "half_copy_dyn_pct = $&cdyn"
      end
    end
  end
end
alter @vin[sin] = [ 0.6 0 50e3 ]

* ======== start-up: VDD (and N5, code 32) ramped from 0 in 1 ms, no .nodeset or .ic
alter @vdd[pwl] = [ 0 0 1e-3 $vddval 1 $vddval ]
alter @vn5[pwl] = [ 0 0 1e-3 $vddval 1 $vddval ]
alter @vb5[pwl] = [ 0 0 1e-3 $vddval 1 $vddval ]
tran 0.5u 2m 0 1u
let izps = i(vzp)
let izns = i(vzn)
let voss = v(xdut.y) - v(x)
meas tran zps_end find izps at=2m
meas tran zns_end find izns at=2m
meas tran voss_end find voss at=2m
meas tran zps_18 find izps at=1.8m
let e1 = abs(izps - zps_end)/2n
let e2 = abs(izns - zns_end)/2n
let e3 = abs(voss - voss_end)/20u
let em = e1
let em = (e2 gt em)*e2 + (e2 le em)*em
let em = (e3 gt em)*e3 + (e3 le em)*em
meas tran t_settled when em=1 cross=last
let ready = 1e6*(t_settled - 0.9e-3)
echo "ready_us = $&ready"
let drift = 1e9*abs(zps_18 - zps_end)
echo "ready_drift_na = $&drift"
.endc
.end
