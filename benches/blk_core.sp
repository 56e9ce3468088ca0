* blk_core: the core (bridge + ccii_out) alone, wired as blocks/core.spice
* wires them (Y = REP = FS, X = XS = T, TR and BT shared), with two 0 V
* ammeters: vx in the X lead (X current) and vmis in the IS_X lead.
* Stand-ins for what feeds the core at the top:
*   bias cell (benches/sources.sp: 1 GOhm, real compliance), from their own
*   supply vddb so that iq_ua counts the core alone: I_REP (param irep) into REP
*   (71.5 nA = IB/2; IB/32 = 4.47 nA in the null phase), I_TR 10 uA into TR,
*   IS_F 5 uA into BT, IS_X 5 uA from T, 1 uA from IBIAS;
*   VREF 0.30 V through 10 Ohm; NULLPH through 1 kOhm; CS and DS loaded by
*   0.2 pF each (the null comparator's inputs);
*   ccii_in's Z outputs: +I into C and the same I out of D, v(ictl) in uA,
*   each with 30 fF, 20 MOhm output resistance (blk_ccii_in, first cut, tt:
*   40 MOhm from C to D) and compliance to both rails.
* VREC is held by vrec through rsw (1 mOhm) at 0.3, 0.8, 1.35 V, or loaded
* as at the top (rsw opened): R2 45.6 kOhm to VREF, so that VREC reaches the
* compliance edge VREF + 1.05 V at 23 uA, and 5.14 uA sunk (the Is copy and
* the DAC near C0); the sink stays on in every pass and is counted.
* Figures:
*   zerr_pct_vrecNN, copy_pct_vrecNN   worst |Iz - (sqrt(I^2 + IB^2) + Is)|,
*       % of 23 uA, and worst |Iz - Ix|/Ix, %, over I = -23..23 uA, VREC held
*       at NN/100 V; I = the current into C, IB = 2 I_REP, Is = the IS_X current
*   zerr_pct_rload, copy_pct_rload, vrec_max_v   the same, VREC loaded
*   copy_gain_pct     the Z copy's gain error over the signal, VREC at 0.8 V:
*                     (Iz(I) - Iz(0))/(Ix(I) - Ix(0)) - 1 at I = +-23 uA, the
*                     larger in size, signed (mismatch makes it; the trim can't)
*   vcd_min_v, vcd_max_v   lowest and highest C/D node over the sweep (VREC 0.8 V)
*   offs_max_mv       worst |T - REP| over the sweep; offs_mv T - REP at rest
*   foot_err_mv       worst |REP - TR| over the sweep (the foot loop's error)
*   bt_low_v, foot_err_low_mv, offs_max_low_mv   the same sweep with VREF
*                     lowered by bt_v - 0.2 V, so that BT sits near 0.2 V: the
*                     replica's sink side and the foot at the bottom of their range
*   t_v, bt_v, tr_v, rep_v, vc_v   at rest
*   iz0_na            Z current at rest less Is (the bridge rest current, ~IB)
*   bt_pp_mv          BT peak to peak, 2 uA peak 500 kHz sine into C/D, settled
*   t_pp_mv           T peak to peak, the same run
*   xover_core_pct    |mean(Iz - Is) at 500 kHz / mean at 50 kHz - 1|, 2 uA
*                     peak, whole periods after settling (the core's share of
*                     the crossover row)
*   null phase (NULLPH = 1, I_REP = IB/32):
*   vc_null_v, vd_null_v   C and D at rest (the null comparator's common mode)
*   vcd_null_mv       V(C) - V(D) at d = 0 (mismatch makes it)
*   sens_mv_per_na    d(V(C) - V(D))/dd at d = 0, d into C and out of D
*   faked_na          the d that nulls V(C) - V(D): the diodes' own mismatch
*                     seen as an input offset current
*   null_step_mv, tset_us   the step of V(CS) - V(DS) after a 10 nA step of d
*                     (10 ns edge), and the time until it stays within 10% of it
*   iq_ua             mean VDD current at rest, transient (IBIAS's 1 uA
*                     included; I_TR, IS_F, I_REP, IS_X are the bias cell's)
*   cnode_ff          capacitance of node C at rest, 1 MHz, switches open, less
*                     the 30 fF stand-in
*   startup_us        VDD (and the stand-ins' supply) ramped 0 to VDD in 1 ms
*                     from all nodes at 0 V (uic, no operating point): time from
*                     VDD at 90% until T and BT stay within 1 mV of final
*                     (0 if they settle before; settled_at_us from the ramp's
*                     start); startup_vrec_us the same for VREC, loaded
*   start_err_mv      worst of |T|, |BT|, |VREC| at the end of the ramp run
*                     against the operating point (the start reached the same state)

.include sources.sp
.param irep=71.5n ramp=0
* supplies: DC, or a 1 ms ramp from 0 when ramp = 1 (start-up run)
bvdd  vdd  0 v = {vdd}*(1 - {ramp} + {ramp}*min(time/1m, 1))
bvddb vddb 0 v = {vdd}*(1 - {ramp} + {ramp}*min(time/1m, 1))
vref vref_s 0 0.3
rref vref_s vref 10
xirep vddb repi bsource i0={irep}
vmrep repi rep 0
xitr  vddb tr  bsource i0=10u
xisf  vddb bt  bsource i0=5u
vmis  t tis 0
xisx  tis 0 bsink i0=5u
xib   ibias 0 bsink i0=1u
vnp np_s 0 dc 0
rnp np_s nullph 1k
ccs cs 0 0.2p
cds ds 0 0.2p
* ccii_in's Z outputs: ictl = vdc + vsin + vstp, in uA
vdc  ictl n1 dc 0
vsin n1 n2 dc 0 sin(0 0 500k 0 0 0)
vstp n2 0 dc 0 pwl(0 0 1 0)
bcp vddb cin i = max(v(ictl), 0)*1u*(1 - exp(-max(v(vddb, cin), 0)/25m))
bcn cin 0    i = max(-v(ictl), 0)*1u*(1 - exp(-max(v(cin), 0)/25m))
bdp vddb din i = max(-v(ictl), 0)*1u*(1 - exp(-max(v(vddb, din), 0)/25m))
bdn din 0    i = max(v(ictl), 0)*1u*(1 - exp(-max(v(din), 0)/25m))
rzo cin din 40meg
vmc cin c 0
vmd d din 0
cc30 c 0 30f
cd30 d 0 30f
iac 0 c dc 0 ac 0
* VREC: held through rsw, or loaded (rsw opened, r2 set)
vrec vrec_h 0 0.8
rsw  vrec_h vrec 1m
r2   vrec vref 1e15
xild vrec 0 bsink i0=5.14u
* the core
vx    xo t 0
xbridge vdd 0 t c d bt rep tr vref nullph cs ds bridge
xout    vdd 0 rep xo t vrec ibias tr rep bt ccii_out

.control
set num_threads=1
let ifs = 23u
* ---- rest point, VREC held at 0.8 V
op
let v_t = v(t)
let v_bt = v(bt)
let v_tr = v(tr)
let v_rep = v(rep)
let v_c = v(c)
let v_rec0 = v(vrec)
let offs0 = 1000*(v(t) - v(rep))
let iz0 = 1e9*(i(vrec) + 5.14u*(1 - exp(-v(vrec)/25m)) + v(vrec)/1g - i(vmis))
echo "t_v = $&v_t"
echo "bt_v = $&v_bt"
set v_bts = "$&v_bt"
echo "tr_v = $&v_tr"
echo "rep_v = $&v_rep"
echo "vc_v = $&v_c"
echo "offs_mv = $&offs0"
echo "iz0_na = $&iz0"
* ---- DC sweeps: VREC held at 0.3, 0.8, 1.35 V, then loaded as at the top (the pass marked 9)
foreach vr 0.3 0.8 1.35 9
  if $vr = 9
    alter rsw = 1e15
    alter r2 = 45.6k
    set r2s = 45.6e3
  else
    alter rsw = 1m
    alter r2 = 1e15
    alter vrec dc = $vr
    set r2s = 1e15
  end
  dc vdc -23 23 0.25
  let icin = i(vmc)
  let isx = i(vmis)
  let iz = i(vrec) + 5.14u*(1 - exp(-v(vrec)/25m)) + v(vrec)/1g + (v(vrec) - v(vref))/$r2s
  let ix = i(vx)
  let ib = 2*i(vmrep)
  let ideal = sqrt(icin*icin + ib*ib) + isx
  let zerr = 100*abs(iz - ideal)/ifs
  let cpy = 100*abs(iz - ix)/ix
  let zerrmax = vecmax(zerr)
  let cpymax = vecmax(cpy)
  if $vr = 9
    let vrmax = vecmax(v(vrec))
    echo "zerr_pct_rload = $&zerrmax"
    echo "copy_pct_rload = $&cpymax"
    echo "vrec_max_v = $&vrmax"
  else
    let tag = 100*$vr
    echo "zerr_pct_vrec$&tag = $&zerrmax"
    echo "copy_pct_vrec$&tag = $&cpymax"
  end
  if $vr = 0.8
    let offsmax = vecmax(abs(1000*(v(t) - v(rep))))
    let vcdmin = vecmin(v(c))
    if vecmin(v(d)) < vcdmin
      let vcdmin = vecmin(v(d))
    end
    let vcdmax = vecmax(v(c))
    if vecmax(v(d)) > vcdmax
      let vcdmax = vecmax(v(d))
    end
    let footerr = vecmax(abs(1000*(v(rep) - v(tr))))
    * Z copy gain over the signal: (Iz(+-23 uA) - Iz(0))/(Ix(+-23 uA) - Ix(0)) - 1
    let nl = length(iz) - 1
    let nm = nl/2
    let gp = 100*((iz[nl] - iz[nm])/(ix[nl] - ix[nm]) - 1)
    let gn = 100*((iz[0] - iz[nm])/(ix[0] - ix[nm]) - 1)
    let cg = gp
    if abs(gn) > abs(gp)
      let cg = gn
    end
    echo "copy_gain_pct = $&cg"
    echo "offs_max_mv = $&offsmax"
    echo "foot_err_mv = $&footerr"
    echo "vcd_min_v = $&vcdmin"
    echo "vcd_max_v = $&vcdmax"
  end
end
alter rsw = 1m
alter r2 = 1e15
alter vrec dc = 0.8
alter vdc dc = 0
* ---- the foot with BT near 0.2 V: VREF lowered by bt_v - 0.2 V (TR, T and BT
*      follow it), the same sweep
let vrefl = 0.3 - ($v_bts - 0.2)
alter vref dc = $&vrefl
dc vdc -23 23 0.5
let btlow = vecmin(v(bt))
let footl = vecmax(abs(1000*(v(rep) - v(tr))))
let offsl = vecmax(abs(1000*(v(t) - v(rep))))
echo "bt_low_v = $&btlow"
echo "foot_err_low_mv = $&footl"
echo "offs_max_low_mv = $&offsl"
alter vref dc = 0.3
* ---- node C capacitance at rest (1 MHz, 1 A AC into C), less the 30 fF stand-in
alter iac acmag = 1
ac lin 1 1e6 1e6
let cnode = 1e15*imag(1/v(c))/(2*pi*1e6) - 30
echo "cnode_ff = $&cnode"
alter iac acmag = 0
* ---- rest point with VREC loaded as at the top (the start-up's final state)
alter rsw = 1e15
alter r2 = 45.6k
op
let t_l = v(t)
let bt_l = v(bt)
let vrec_l = v(vrec)
set t_ls = "$&t_l"
set bt_ls = "$&bt_l"
set vrec_ls = "$&vrec_l"
alter rsw = 1m
alter r2 = 1e15
* ---- quiescent current from a transient at rest
tran 10n 20u
linearize
let iqv = -1e6*mean(i(bvdd))
echo "iq_ua = $&iqv"
* ---- 2 uA peak into C/D at 500 kHz and at 50 kHz: means of Iz - Is over whole periods
alter @vsin[sin] = [ 0 2 500k 0 0 0 ]
tran 1n 40u 0 2n
linearize
* the window 20..40 us (10 periods)
let msk = time ge 20u
let izs = i(vrec) + 5.14u*(1 - exp(-v(vrec)/25m)) + v(vrec)/1g - i(vmis)
let m500 = mean(izs*msk)/mean(msk)
set m500s = "$&m500"
let btpp = 1000*(vecmax(v(bt)*msk - 9*(1 - msk)) - vecmin(v(bt)*msk + 9*(1 - msk)))
let tpp = 1000*(vecmax(v(t)*msk - 9*(1 - msk)) - vecmin(v(t)*msk + 9*(1 - msk)))
echo "bt_pp_mv = $&btpp"
echo "t_pp_mv = $&tpp"
alter @vsin[sin] = [ 0 2 50k 0 0 0 ]
tran 10n 100u 0 20n
linearize
* the window 40..100 us (3 periods)
let msk = time ge 40u
let izs = i(vrec) + 5.14u*(1 - exp(-v(vrec)/25m)) + v(vrec)/1g - i(vmis)
let m50 = mean(izs*msk)/mean(msk)
let xov = 100*abs($m500s/m50 - 1)
echo "xover_core_pct = $&xov"
alter @vsin[sin] = [ 0 0 500k 0 0 0 ]
* ---- null phase: NULLPH = 1, I_REP = IB/32
alterparam irep = 4.47n
reset
op
let vddv = v(vdd)
alter vnp dc = $&vddv
op
let vcn = v(c)
let vdn = v(d)
let vcdn = 1000*(v(c) - v(d))
echo "vc_null_v = $&vcn"
echo "vd_null_v = $&vdn"
echo "vcd_null_mv = $&vcdn"
* +-2 nA of d about 0
dc vdc -0.002 0.002 0.002
let vcd = 1000*(v(c) - v(d))
let sens = (vcd[2] - vcd[0])/4
echo "sens_mv_per_na = $&sens"
let fd = -vcd[1]/sens
echo "faked_na = $&fd"
* a 10 nA step of d at 5 us (10 ns edge); CS - DS within 10% of the step
alter @vstp[pwl] = [ 0 0 5u 0 5.01u 0.01 ]
tran 10n 40u 0 20n
let vsd = v(cs) - v(ds)
let n = length(vsd)
let v0 = vsd[0]
let vf = vsd[n - 1]
let late = (abs(vsd - vf) gt 0.1*abs(vf - v0))
let tl = vecmax(late*time)
let tset = 1e6*(tl - 5u)
let stp = 1000*(vf - v0)
echo "null_step_mv = $&stp"
if tl > 5e-6
  echo "tset_us = $&tset"
end
* ---- start-up: VDD 0 to {vdd} in 1 ms, uic, from the null phase back to normal
alter @vstp[pwl] = [ 0 0 1 0 ]
alterparam irep = 71.5n
alterparam ramp = 1
reset
alter vnp dc = 0
alter rsw = 1e15
alter r2 = 45.6k
tran 100n 3m uic
let tf = v(t)[length(v(t)) - 1]
let btf = v(bt)[length(v(bt)) - 1]
let vrf = v(vrec)[length(v(vrec)) - 1]
let dvt = (abs(v(t) - tf) gt 1m) + (abs(v(bt) - btf) gt 1m)
let tl = vecmax((dvt gt 0)*time)
let tsu = 1e6*(tl - 0.9m)
let tsa = 1e6*tl
echo "settled_at_us = $&tsa"
if tsu < 0
  let tsu = 0
end
echo "startup_us = $&tsu"
let dvr = abs(v(vrec) - vrf) gt 1m
let tlr = vecmax(dvr*time)
let tsur = 1e6*(tlr - 0.9m)
if tsur < 0
  let tsur = 0
end
echo "startup_vrec_us = $&tsur"
let ser = 1000*abs(tf - $t_ls)
if 1000*abs(btf - $bt_ls) > ser
  let ser = 1000*abs(btf - $bt_ls)
end
if 1000*abs(vrf - $vrec_ls) > ser
  let ser = 1000*abs(vrf - $vrec_ls)
end
echo "start_err_mv = $&ser"
.endc
.end
