ccii_in block bench: follower offset, Z copy errors, sink match, quiescent current, bandwidth
* The cell alone, as the level above wires it (XS tied to X), fed from {vdd}.
* VIN through 1 kOhm, VCM through 10 Ohm, IBIAS an ideal 1.0 uA sink (the bias
* cell's place), SHORT low through 1 kOhm. ZP and ZN are held by voltage
* sources at 0.25, 0.7 and 1.1 V in turn (the bridge nodes' range).
* Figures (suffix _v025, _v070, _v110 = the Z hold voltage):
*   vos_mv            Y - X at VIN = VCM (Z at 0.7 V)
*   vos_p_mv vos_n_mv Y - X at VIN = VCM +- 0.2 V
*   zp_err_pct_*      ZP gain against X: dI(ZP)/dI(X) - 1 over VCM +- 0.2 V
*   zn_err_pct_*      ZN gain against X, sign inverted: -dI(ZN)/dI(X) - 1
*   sink_match_pct_*  ZP's sink at VIN = VCM - 0.2 V against ZN's sink at
*                     VCM + 0.2 V, each per unit of X current
*   zp_lin_pct_* zn_lin_pct_*  worst deviation from the end-point line,
*                     % of 20 uA
*   zp_rest_na zn_rest_na      Z currents at rest (Z at 0.7 V), positive out of the cell
*   zp_rout_mohm zn_rout_mohm  Z output resistance at rest (0.6 to 0.8 V)
*   zp_cout_ff zn_cout_ff      Z output capacitance at rest, at 1 MHz
*   iq_ua             mean VDD current at rest, transient (IBIAS's 1 uA included)
*   bw_mhz            -3 dB frequency of V(X)/V(VIN pin), Z at 0.7 V
*   peaking_db        largest rise of that response above its low-frequency value
* Follower flatness, V(X) against V(Y) (the pair's gate, after the SHORT mux):
*   gerr_ac_pct_<op>  largest | |V(X)/V(Y)| - 1 | in %, 10 Hz to 1 MHz, small
*                     signal at VIN = VCM (rest), VCM + 0.2 V (src: full source
*                     current) and VCM - 0.2 V (snk), Z at 0.7 V
*   gerr_ac_pct       the worst of the three; gerr_ac_500k_pct the same to 500 kHz
*   tr_pct_a<A>_f<f>  transient: amplitude of X's fundamental over Y's, in % off 1,
*                     VIN = VCM + A sin(2 pi f t), A = 20 and 200 mV peak, f = 50 kHz,
*                     500 kHz, 1 MHz; 4 whole periods after 4 periods and 20 us
*   tr_500k_vs_50k_pct_a20  | gain at 500 kHz / gain at 50 kHz - 1 | in %, 20 mV
*                     (what the crossover row sees of the follower);
*                     tr_1m_vs_50k_pct_a20, and both for a200, likewise

vdd vdd 0 {vdd}
vcm vcm0 0 0.6
rcm vcm0 vcm 10
vin vin0 0 dc 0.6 ac 1
rin vin0 vin 1k
vsh sh0 0 0
rsh sh0 short 1k
ib ibias 0 1u
vzp zp 0 dc 0.7 ac 0
vzn zn 0 dc 0.7 ac 0
xdut vdd 0 vin vcm short x x zp zn ibias ccii_in

.control
set num_threads=1
* ---- rest point and offsets (Z at 0.7 V)
op
let vos = 1000*(v(xdut.y) - v(x))
echo "vos_mv = $&vos"
let izpr = 1e9*i(vzp)
let iznr = 1e9*i(vzn)
echo "zp_rest_na = $&izpr"
echo "zn_rest_na = $&iznr"
* ---- DC sweeps at the three Z hold voltages
foreach vz 0.25 0.7 1.1
  alter vzp dc = $vz
  alter vzn dc = $vz
  dc vin 0.4 0.8 0.01
  * currents out of the cell: I(X) into R1 = current into VCM's source,
  * I(ZP) and I(ZN) out of the cell into their holding sources
  let ix = i(vcm)
  let izp = i(vzp)
  let izn = i(vzn)
  let n = length(ix) - 1
  let dx = ix[n] - ix[0]
  let ezp = 100*((izp[n] - izp[0])/dx - 1)
  let ezn = 100*(-(izn[n] - izn[0])/dx - 1)
  * sinks: ZP sinks when X sinks (VIN low, index 0), ZN sinks when X sources (index n)
  let rzp = izp[0]/ix[0]
  let rzn = -izn[n]/ix[n]
  let smatch = 100*(rzp/rzn - 1)
  * linearity: deviation from the line through the end points, % of 20 uA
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
alter vzp dc = 0.7
alter vzn dc = 0.7
* ---- Z output resistance at rest: the slope of each Z current against its own voltage
dc vzp 0.6 0.8 0.1
let rzp = abs(0.2/(i(vzp)[2] - i(vzp)[0]))/1e6
echo "zp_rout_mohm = $&rzp"
dc vzn 0.6 0.8 0.1
let rzn = abs(0.2/(i(vzn)[2] - i(vzn)[0]))/1e6
echo "zn_rout_mohm = $&rzn"
* ---- Z output capacitance at rest, from the reactive current at 1 MHz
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
* ---- quiescent current from a transient (VIN = VCM)
tran 10n 20u
meas tran iqa avg i(vdd) from=10u to=20u
let iq = -1e6*iqa
echo "iq_ua = $&iq"
* ---- follower bandwidth
ac dec 40 1k 1g
let h = db(v(x)/v(vin))
let h3 = h[0] - 3
meas ac f3 when h = $&h3 fall=1
let bw = f3/1e6
echo "bw_mhz = $&bw"
let pk = maximum(h) - h[0]
echo "peaking_db = $&pk"
* ---- follower flatness against V(Y), small signal, three operating points
setplot const
let gworst = 0
let gworst5 = 0
foreach vd 0 0.2 -0.2
  let vinv = 0.6 + $vd
  alter vin dc = $&vinv
  ac dec 40 10 1meg
  let ge = abs(100*(mag(v(x)/v(xdut.y)) - 1))
  meas ac gemax max ge
  meas ac gemax5 max ge from=10 to=500k
  set opn = rest
  if $vd = 0.2
    set opn = src
  end
  if $vd = -0.2
    set opn = snk
  end
  echo "gerr_ac_pct_$opn = $&gemax"
  if gemax > gworst
    let const.gworst = gemax
  end
  if gemax5 > gworst5
    let const.gworst5 = gemax5
  end
end
echo "gerr_ac_pct = $&gworst"
echo "gerr_ac_500k_pct = $&gworst5"
alter vin dc = 0.6
* ---- follower flatness from transients: fundamental of X over that of Y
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
    meas tran ixs integ xs from=$&tstart to=$&tstop
    meas tran ixc integ xc from=$&tstart to=$&tstop
    meas tran iys integ ys from=$&tstart to=$&tstop
    meas tran iyc integ yc from=$&tstart to=$&tstop
    let g = sqrt(ixs^2 + ixc^2)/sqrt(iys^2 + iyc^2)
    let gp = 100*(g - 1)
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
.endc
.end
