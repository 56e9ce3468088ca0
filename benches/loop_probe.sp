* errand-bridge loop probe, included by loop_in and loop_out. The deck breaks
* one conveyor's loop between its X (node lx) and XS (node lxs) with a 0 V
* source vi (+ on lxs) and injects a current ii into lxs. Middlebrook's double
* injection gives the loop gain whatever the impedances on the two sides:
*   run 1, voltage injected by vi:       Tv = -V(lx)/V(lxs)
*   run 2, current injected by ii:       Ti = I(vi)/(1 - I(vi))
*   T = (Tv Ti - 1)/(Tv + Ti + 2)
* Operating points: VIN = VCM (rest), VCM + 0.2 V and VCM - 0.2 V (full
* current both ways), set on the bench source vin. Each prints pm_deg and
* ugf_mhz, the same names each time: every printed value is judged.
vi lxs lx dc 0 ac 0
ii 0 lxs dc 0 ac 0
.control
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
  meas ac fu when tdb = 0 fall=1
  meas ac phu find tph at=fu
  let pm = 180 + phu
  * a loop whose phase starts near -360 wraps: bring the margin into (-180, 180]
  if pm > 180
    let pm = pm - 360
  end
  let ugf = fu/1e6
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&ugf"
  let a0 = tdb[0]
  echo "loop_gain_db_dc = $&a0"
end
.endc
