* blk_foot: stability of the core's two feedback loops, the foot loop and the
* X loop, each broken in turn (Middlebrook double injection, as in
* loop_probe.sp), at rest and at full current both ways (+-23 uA into C and
* out of D). The core alone, wired as blocks/core.spice wires it but for the
* two breaks, fed by the bench stand-ins of blk_core:
*   bias cell (benches/sources.sp, 1 GOhm, real compliance): I_REP 71.5 nA (IB/2) into
*   REP, I_TR 10 uA into TR, IS_F 5 uA into BT, IS_X 5 uA from T, 1 uA from
*   IBIAS; VREF 0.30 V through 10 Ohm; NULLPH low through 1 kOhm; CS and DS
*   loaded by 0.2 pF each (the null comparator's inputs);
*   ccii_in's Z outputs: +I into C and the same I out of D, each with 30 fF
*   and a 20 MOhm output resistance (blk_ccii_in, first cut, tt), and
*   compliance to both rails;
*   VREC loaded as at the top: 45.6 kOhm to VREF (VREC reaches VREF + 1.05 V
*   at 23 uA) and 5.14 uA sunk (the Is copy and the DAC near C0).
* Breaks, each a 0 V source vi_* (+ on the sense side) with a current
* injection ii_* into the sense side; AC magnitude 1 on one of them at a time:
*   foot loop: REP (force: the replica top and Y) | FS (sense)
*   X loop:    T (force: X, the bridge top)       | XS (sense)
*   Tv = -V(force)/V(sense), Ti = I(vi)/(1 - I(vi)), T = (Tv Ti - 1)/(Tv + Ti + 2)
* Figures (suffix _rest, _src: +23 uA, _snk: -23 uA, _null: the null phase
* at rest, NULLPH = 1 and I_REP = IB/32; a measurement that fails prints
* nothing):
*   pm_deg_foot_*, gm_db_foot_*, ugf_mhz_foot_*   foot loop
*   pm_deg_x_*,    gm_db_x_*,    ugf_mhz_x_*      X loop
*   pm_deg_foot, gm_db_foot, pm_deg_x, gm_db_x    the worst of the four
*   gain margin: -|T| in dB where the phase of T first falls through -180 deg

.include sources.sp
.param irep=71.5n
vdd  vdd 0 {vdd}
vddb vddb 0 {vdd}
vref vref_s 0 0.3
rref vref_s vref 10
xirep vddb rep bsource i0={irep}
xitr  vddb tr  bsource i0=10u
xisf  vddb bt  bsource i0=5u
xisx  t 0 bsink i0=5u
xib   ibias 0 bsink i0=1u
vnp np_s 0 0
rnp np_s nullph 1k
ccs cs 0 0.2p
cds ds 0 0.2p
* ccii_in's Z outputs: v(ictl) in uA, + into C and out of D
vctl ictl 0 dc 0
bcp vddb c i = max(v(ictl), 0)*1u*(1 - exp(-max(v(vddb, c), 0)/25m))
bcn c 0    i = max(-v(ictl), 0)*1u*(1 - exp(-max(v(c), 0)/25m))
bdp vddb d i = max(-v(ictl), 0)*1u*(1 - exp(-max(v(vddb, d), 0)/25m))
bdn d 0    i = max(v(ictl), 0)*1u*(1 - exp(-max(v(d), 0)/25m))
rzo c d 40meg
cc30 c 0 30f
cd30 d 0 30f
* VREC as at the top
r2  vrec vref 45.6k
xild vrec 0 bsink i0=5.14u
* the core, broken: foot loop at REP | FS, X loop at T | XS
vi_f fs rep dc 0 ac 0
ii_f 0 fs dc 0 ac 0
vi_x xs t dc 0 ac 0
ii_x 0 xs dc 0 ac 0
xbridge vdd 0 t c d bt rep tr vref nullph cs ds bridge
xout    vdd 0 rep t xs vrec ibias tr fs bt ccii_out

.control
set num_threads=1
let pmw_foot = 1000
let gmw_foot = 1000
let pmw_x = 1000
let gmw_x = 1000
let nok_foot = 0
let nok_x = 0
op
let vddv = v(vdd)
set vddvs = "$&vddv"
* lp: 1 foot loop, 2 X loop; iv: the current into C and out of D, uA
foreach lp 1 2
  if $lp = 1
    set lpn = foot
  else
    set lpn = x
  end
  foreach iv 0 23 -23 99
    * 99: the null phase at rest (NULLPH = 1, I_REP = IB/32)
    if $iv = 99
      alterparam irep = 4.47n
    else
      alterparam irep = 71.5n
    end
    reset
    if $iv = 99
      alter vnp dc = $vddvs
      alter vctl dc = 0
      set opn = null
    else
      alter vnp dc = 0
      alter vctl dc = $iv
      set opn = rest
    end
    if $iv > 0
      if $iv < 99
        set opn = src
      end
    end
    if $iv < 0
      set opn = snk
    end
    * run 1: voltage injection
    if $lp = 1
      alter vi_f acmag = 1
    else
      alter vi_x acmag = 1
    end
    ac dec 50 1k 1g
    if $lp = 1
      let tv = -v(rep)/v(fs)
    else
      let tv = -v(t)/v(xs)
    end
    set pv = $curplot
    alter vi_f acmag = 0
    alter vi_x acmag = 0
    * run 2: current injection
    if $lp = 1
      alter ii_f acmag = 1
    else
      alter ii_x acmag = 1
    end
    ac dec 50 1k 1g
    if $lp = 1
      let ib2 = i(vi_f)
    else
      let ib2 = i(vi_x)
    end
    alter ii_f acmag = 0
    alter ii_x acmag = 0
    let ti = ib2/(1 - ib2)
    let tvv = {$pv}.tv
    let tt = (tvv*ti - 1)/(tvv + ti + 2)
    let tdb = db(tt)
    let tph = 180/pi*cph(tt)
    * bring the low-frequency phase near 0 (negative feedback: T > 0 at DC)
    let ph0 = tph[0]
    if ph0 > 90
      let tph = tph - 360
    end
    if ph0 < -270
      let tph = tph + 360
    end
    * crossings by linear interpolation (no meas: a failed search leaves -1)
    let fr = real(frequency)
    let np = length(tdb)
    let fu = -1
    let phu = -1000
    let f180 = -1
    let g180 = 1000
    let k = 1
    while k < np
      if fu < 0
        if tdb[k] <= 0
          if tdb[k-1] > 0
            let w = tdb[k-1]/(tdb[k-1] - tdb[k])
            let fu = fr[k-1] + w*(fr[k] - fr[k-1])
            let phu = tph[k-1] + w*(tph[k] - tph[k-1])
          end
        end
      end
      if f180 < 0
        if tph[k] <= -180
          if tph[k-1] > -180
            let w = (tph[k-1] + 180)/(tph[k-1] - tph[k])
            let f180 = fr[k-1] + w*(fr[k] - fr[k-1])
            let g180 = tdb[k-1] + w*(tdb[k] - tdb[k-1])
          end
        end
      end
      let k = k + 1
    end
    if fu > 0
      if phu > -1000
        let pm = 180 + phu
        let ugf = fu/1e6
        echo "pm_deg_{$lpn}_{$opn} = $&pm"
        echo "ugf_mhz_{$lpn}_{$opn} = $&ugf"
        if $lp = 1
          if pm < pmw_foot
            let pmw_foot = pm
          end
          let nok_foot = nok_foot + 1
        else
          if pm < pmw_x
            let pmw_x = pm
          end
          let nok_x = nok_x + 1
        end
      end
    end
    if f180 > 0
      if g180 < 1000
        let gm = -g180
        echo "gm_db_{$lpn}_{$opn} = $&gm"
        if $lp = 1
          if gm < gmw_foot
            let gmw_foot = gm
          end
        else
          if gm < gmw_x
            let gmw_x = gm
          end
        end
      end
    end
    let a0 = tdb[0]
    echo "loop_gain_db_dc_{$lpn}_{$opn} = $&a0"
  end
end
* the worst of the four, only when all four phase margins were measured
if nok_foot = 4
  echo "pm_deg_foot = $&pmw_foot"
  if gmw_foot < 1000
    echo "gm_db_foot = $&gmw_foot"
  end
end
if nok_x = 4
  echo "pm_deg_x = $&pmw_x"
  if gmw_x < 1000
    echo "gm_db_x = $&gmw_x"
  end
end
.endc
.end
