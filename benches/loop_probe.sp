* errand-bridge loop probe, included by loop_in, loop_out and loop_foot. The
* deck breaks one loop between its force node (lx) and its sense input (lxs)
* with a 0 V source vi (+ on lxs) and injects a current ii into lxs.
* Middlebrook's double injection gives the loop gain whatever the impedances
* on the two sides:
*   run 1, voltage injected by vi:       Tv = -V(lx)/V(lxs)
*   run 2, current injected by ii:       Ti = I(vi)/(1 - I(vi))
*   T = (Tv Ti - 1)/(Tv + Ti + 2)
* Operating points: VIN = VCM (rest), VCM + 0.2 V and VCM - 0.2 V (full
* current both ways), set on the bench source vin. Each prints pm_deg,
* ugf_mhz and gm_db (gain margin: -|T| in dB where the phase has turned 180
* degrees from its low-frequency value), the same names each time: every
* printed value is judged. Each measure starts from an impossible value
* (-1 Hz, 1e6 deg or dB) and a figure is printed only if its measure ran (a failed meas keeps the old
* value, and inside a foreach that would repeat the previous pass's figure);
* a loop whose phase never turns 180 degrees below 1 GHz prints
* gm_none = 1 in place of gm_db.
vi lxs lx dc 0 ac 0
ii 0 lxs dc 0 ac 0
.control
set num_threads=1
foreach vd 0 0.2 -0.2
  let vinv = 0.6 + $vd
  alter vin dc = $&vinv
  alter @vi[acmag] = 1
  alter @ii[acmag] = 0
  ac dec 50 1k 1g
  let tv = -v(lx)/v(lxs)
  set pv = $curplot
  alter @vi[acmag] = 0
  alter @ii[acmag] = 1
  ac dec 50 1k 1g
  let ib2 = i(vi)
  let ti = ib2/(1 - ib2)
  let tvv = {$pv}.tv
  let t = (tvv*ti - 1)/(tvv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let fu = -1
  meas ac fu when tdb = 0 fall=1
  if fu > 0
    let phu = 1e6
    meas ac phu find tph at=fu
    if phu < 1e5
      let pm = 180 + phu
      * a loop whose phase starts near -360 wraps: bring the margin into (-180, 180]
      if pm > 180
        let pm = pm - 360
      end
      let ugf = fu/1e6
      echo "pm_deg = $&pm"
      echo "ugf_mhz = $&ugf"
    end
  end
  let a0 = tdb[0]
  echo "loop_gain_db_dc = $&a0"
  * the phase 180 degrees below its low-frequency value (0 or -360 deg there)
  let ph0 = 360*floor((tph[0] + 180)/360)
  let level = ph0 - 180
  let f180 = -1
  meas ac f180 when tph = $&level fall=1
  if f180 > 0
    let g180 = 1e6
    meas ac g180 find tdb at=f180
    if g180 < 1e5
      let gm = -g180
      echo "gm_db = $&gm"
    end
  else
    echo "gm_none = 1"
  end
end
.endc
