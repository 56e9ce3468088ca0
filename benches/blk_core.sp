* blk_core: the core (bridge + ccii_out) alone, fed by ideal bench stand-ins
* for what feeds it at the top: VREF 0.30 V through 10 Ohm, I_REP 70 nA into
* REP, Is 5.0 uA sunk from T (the bias cell's IS_X), 1.0 uA sunk from IBIAS,
* and +I into C / -I from D standing for ccii_in's Z+ and Z- (with 30 fF on
* each for their output capacitance). VREC is held by a voltage source at
* 0.3, 0.8 and 1.35 V, and then loaded as at the top instead (R2 = 50.8 kOhm
* to VREF, 5.14 uA sunk for the Is copy and the DAC at IB), so that VREC rises
* with the current.
* I is swept over -23..23 uA.
* Figures:
*   zerr_pct_vrecNN   worst |Iz - (sqrt(I^2 + IB^2) + Is)| over the sweep, % of 23 uA
*   copy_pct_vrecNN   worst |Iz - Ix| / Ix over the sweep, % (Z copy of the X current)
*   zerr_pct_rload, copy_pct_rload, vrec_max_v   the same with VREC loaded as at the top
*   offs_mv, offs_max_mv   T - REP (X - Y) at I = 0, and its worst over the sweep
*   vcd_min_v, vcd_max_v   lowest and highest C/D node voltage over the sweep
*   t_v               T at I = 0
*   iz0_na            Z current at I = 0, VREC = 0.8 V, less Is (the bridge rest current, ideal 140 nA)
*   cnode_ff          capacitance of node C at rest, 1 MHz, without the 30 fF stand-in
*   iq_ua             mean VDD current at rest, from a transient (IBIAS's 1 uA included)

.include $ROOT/blocks/core.spice

vdd  vdd 0 {vdd}
vref vref_s 0 0.3
rref vref_s vref 10
irep 0 rep 70n
iis  t 0 5u
ibias ibias 0 1u
* +I into C, the same I out of D (Z- of ccii_in)
iin  0 cin dc 0 ac 0
vsc  cin c 0
fd   d 0 vsc 1
cc30 c 0 30f
cd30 d 0 30f
* VREC: held through rsw (1 mOhm), or loaded (rsw opened, r2 and ild set)
vrec vrec_h 0 0.8
rsw  vrec_h vrec 1m
r2   vrec vref 1e15
ild  vrec 0 0
xcore vdd 0 vref c d rep t vrec ibias core

.control
set num_threads=1
let ifs = 23u
* ---- DC sweeps: VREC held at 0.3, 0.8, 1.35 V, then loaded as at the top (the pass marked 9)
foreach vr 0.3 0.8 1.35 9
  if $vr = 9
    alter rsw = 1e15
    alter r2 = 50.8k
    alter ild dc = 5.14u
    let r2v = 50.8k
    let ildv = 5.14u
  else
    alter vrec dc = $vr
    let r2v = 1e15
    let ildv = 0
  end
  dc iin -23u 23u 0.25u
  let iin_v = i(vsc)
  let iz = i(vrec) + (v(vrec) - v(vref))/r2v + ildv
  let ix = i(vref) - (v(vrec) - v(vref))/r2v - 70n + 5u
  let ideal = sqrt(iin_v*iin_v + 140n*140n) + 5u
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
    let offs = 1000*(v(t) - v(rep))
    let offsmax = vecmax(abs(offs))
    let vcmin = vecmin(v(c))
    let vdmin = vecmin(v(d))
    let vcmax = vecmax(v(c))
    let vdmax = vecmax(v(d))
    let vcdmin = vcmin
    if vdmin < vcmin
      let vcdmin = vdmin
    end
    let vcdmax = vcmax
    if vdmax > vcmax
      let vcdmax = vdmax
    end
    echo "offs_max_mv = $&offsmax"
    echo "vcd_min_v = $&vcdmin"
    echo "vcd_max_v = $&vcdmax"
  end
end
* ---- rest point, VREC held at 0.8 V
alter rsw = 1m
alter r2 = 1e15
alter ild dc = 0
alter vrec dc = 0.8
alter iin dc = 0
op
let iz0 = 1e9*(i(vrec) - 5u)
let offs0 = 1000*(v(t) - v(rep))
let t0 = v(t)
echo "iz0_na = $&iz0"
echo "offs_mv = $&offs0"
echo "t_v = $&t0"
* ---- node C capacitance at rest (1 MHz, 1 A AC into C), less the 30 fF stand-in
alter iin ac = 1
ac lin 1 1e6 1e6
let cnode = 1e15*imag(1/v(c))/(2*pi*1e6) - 30
echo "cnode_ff = $&cnode"
alter iin ac = 0
* ---- quiescent current from a transient at rest
tran 10n 20u
meas tran iqa avg i(vdd) from=10u to=20u
let iq = -1e6*iqa
echo "iq_ua = $&iq"
.endc
.end
