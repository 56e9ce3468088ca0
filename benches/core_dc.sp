* core_dc: the drawn core's row (signoff/core.toml), its shortest bench: the
* core (bridge + ccii_out, wired as in blocks/core.spice) with its stand-ins as
* in blk_core (bias outputs from benches/sources.sp, 1 GOhm and real
* compliance; ccii_in's Z outputs as +-I into C and D with 40 MOhm between
* them, 30 fF each and compliance to both rails), VREC loaded as at the top
* (R2 45.6 kOhm to VREF, 5.14 uA sunk). One DC sweep of the bridge current
* I = -23..23 uA (full scale at ff_hot, res low). Figures:
*   copy_pct_rload   worst |Iz - Ix| / Ix over the sweep, %: the output
*                    conveyor's Z copy of the current that the bridge draws
*                    from its X (the architecture gives it 0.3 %)
*   zerr_pct_rload   worst |Iz - (sqrt(I^2 + IB^2) + Is)|, % of 23 uA: the
*                    rectified output against the ideal bridge law, with I
*                    the current measured into C (vmc), after the 40 MOhm:
*                    that resistor's current (0.48 % of I at +-2 uA, tt) is
*                    not in the figure, as it would be against v(ictl)
*   vcd_min_v        lowest C/D node over the sweep (the Z sinks' headroom)
*   copy_gain_pct    the Z copy's gain over the signal, (Iz(I) - Iz(0)) /
*                    (Ix(I) - Ix(0)) - 1 at I = +-23 uA, the larger in size,
*                    signed (mismatch makes it; the trim can't remove it)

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
* ccii_in's Z outputs: ictl in uA, the DC sweep's source
vdc  ictl 0 dc 0
bcp vddb cin i = max(v(ictl), 0)*1u*(1 - exp(-max(v(vddb, cin), 0)/25m))
bcn cin 0    i = max(-v(ictl), 0)*1u*(1 - exp(-max(v(cin), 0)/25m))
bdp vddb din i = max(-v(ictl), 0)*1u*(1 - exp(-max(v(vddb, din), 0)/25m))
bdn din 0    i = max(v(ictl), 0)*1u*(1 - exp(-max(v(din), 0)/25m))
rzo cin din 40meg
vmc cin c 0
vmd d din 0
cc30 c 0 30f
cd30 d 0 30f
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
alter rsw = 1e15
alter r2 = 45.6k
dc vdc -23 23 0.25
let icin = i(vmc)
let isx = i(vmis)
let iz = i(vrec) + 5.14u*(1 - exp(-v(vrec)/25m)) + v(vrec)/1g + (v(vrec) - v(vref))/45.6e3
let ix = i(vx)
let ib = 2*i(vmrep)
let ideal = sqrt(icin*icin + ib*ib) + isx
let zerr = 100*abs(iz - ideal)/ifs
let cpy = 100*abs(iz - ix)/ix
let zerrmax = vecmax(zerr)
let cpymax = vecmax(cpy)
let vcdmin = vecmin(v(c))
if vecmin(v(d)) < vcdmin
  let vcdmin = vecmin(v(d))
end
echo "copy_pct_rload = $&cpymax"
echo "zerr_pct_rload = $&zerrmax"
echo "vcd_min_v = $&vcdmin"
let nl = length(iz) - 1
let nm = nl/2
let gp = 100*((iz[nl] - iz[nm])/(ix[nl] - ix[nm]) - 1)
let gn = 100*((iz[0] - iz[nm])/(ix[0] - ix[nm]) - 1)
let cg = gp
if abs(gn) > abs(gp)
  let cg = gn
end
echo "copy_gain_pct = $&cg"
.endc
.end
