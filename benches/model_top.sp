* model_top: the analog top (benches/fixture.sp) for the model bench: the trim
* search by operating points, then the rectified means at the codes found.
* Search (SHORT = 1, as rtl/trim_sar.sv runs it, each decision an operating
* point of the whole top with the comparators' inputs read directly, i.e. the
* comparators taken as offset-free): the test null (BAL = 1, the balance
* test's zero state, NULLPH = 1) on NCODE from 0, bits 5 to 0, a bit kept while
* V(CS) > V(DS); the balance (NULLPH = 0) on BCODE from 0, bits 5 to 0, each
* trial read in state N (TN) and state P (TP), a bit kept while VREC in state
* N stays above VREC in state P (one search: no comparator offset to cancel);
* the null phase again (BAL = 0, NULLPH = 1); then offset phase (NULLPH = 0) on
* CODE from 0, bits 5 to 0, a bit kept while V(VOUT) > V(VREF). Then SHORT = 0
* (the centring unit engages) and a transient at 50 kHz: 20 mV peak for 200 us,
* 200 mV peak for 200 us (stepped at a zero crossing), as benches/lin.sp. Each
* segment's first 160 us (>= 8 filter time constants at ss_cold) are settling;
* VOUT - VREF and VREC - VREF are averaged over its last 40 us (two periods).
* Figures: ncode, code, bcode (the trimmed codes); vout_20mv_v, vout_200mv_v,
* vrec_20mv_v, vrec_200mv_v (means above VREF).
.include fixture.sp
vdd vdd 0 {vdd}
vamp amp 0 pwl(0 20m 200u 20m 200.001u 200m 400u 200m)
bvin vin_s 0 v = 0.6 + v(amp) * sin(6.283185307179586 * 50k * time)
rvin vin_s vin 1k
* logic inputs, each a 0 / VDD source through 1 kOhm (moved by the search)
vlg_d0 d0s 0 0
vlg_d1 d1s 0 0
vlg_d2 d2s 0 0
vlg_d3 d3s 0 0
vlg_d4 d4s 0 0
vlg_d5 d5s 0 0
vlg_n0 n0s 0 0
vlg_n1 n1s 0 0
vlg_n2 n2s 0 0
vlg_n3 n3s 0 0
vlg_n4 n4s 0 0
vlg_n5 n5s 0 0
vlg_short shorts 0 {vdd}
vlg_nullph nullphs 0 {vdd}
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
rd4 d4s d4 1k
rd5 d5s d5 1k
rn0 n0s n0 1k
rn1 n1s n1 1k
rn2 n2s n2 1k
rn3 n3s n3 1k
rn4 n4s n4 1k
rn5 n5s n5 1k
rshort shorts short 1k
rnullph nullphs nullph 1k
* the balance trim's nets, moved by the search; BYP, HOLD, CREF, SWAP stay low
* (the search reads VREC directly)
vlg_bal bals 0 {vdd}
vlg_tn tns 0 0
vlg_tp tps 0 0
vlg_b0 b0s 0 0
vlg_b1 b1s 0 0
vlg_b2 b2s 0 0
vlg_b3 b3s 0 0
vlg_b4 b4s 0 0
vlg_b5 b5s 0 0
rbal bals bal 1k
rtn tns tn 1k
rtp tps tp 1k
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
rb3 b3s b3 1k
rb4 b4s b4 1k
rb5 b5s b5 1k
rbyp 0 byp 1k
rhold 0 hold 1k
rcref 0 cref 1k
rswap 0 swap 1k
rcmpclk 0 cmpclk 1k
rncmpclk 0 ncmpclk 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let t = v(vdd)
set vddval = "$&t"
* ---- test null (BAL = 1, zero state): NCODE from 0, bits 5 to 0
set ncode = 0
foreach b 5 4 3 2 1 0
  alter vlg_n$b dc = $vddval
  op
  let dcd = v(xdut.cs) - v(xdut.ds)
  if dcd > 0
    let t = $ncode + 2^$b
    set ncode = "$&t"
  else
    alter vlg_n$b dc = 0
  end
end
echo "test_ncode = $ncode"
* ---- balance: full bias back, BCODE from 0, bits 5 to 0, states N and P
alter vlg_nullph dc = 0
set bcode = 0
foreach b 5 4 3 2 1 0
  alter vlg_b$b dc = $vddval
  alter vlg_tp dc = 0
  alter vlg_tn dc = $vddval
  op
  let t = v(vrec)
  set vrecn = "$&t"
  alter vlg_tn dc = 0
  alter vlg_tp dc = $vddval
  op
  let dvb = $vrecn - v(vrec)
  if dvb > 0
    let t = $bcode + 2^$b
    set bcode = "$&t"
  else
    alter vlg_b$b dc = 0
  end
end
alter vlg_tp dc = 0
echo "bcode = $bcode"
* ---- null phase (BAL = 0): NCODE from 0, bits 5 to 0
alter vlg_bal dc = 0
alter vlg_nullph dc = $vddval
foreach b 5 4 3 2 1 0
  alter vlg_n$b dc = 0
end
set ncode = 0
foreach b 5 4 3 2 1 0
  alter vlg_n$b dc = $vddval
  op
  let dcd = v(xdut.cs) - v(xdut.ds)
  if dcd > 0
    let t = $ncode + 2^$b
    set ncode = "$&t"
  else
    alter vlg_n$b dc = 0
  end
end
echo "ncode = $ncode"
* ---- offset phase: full bias back, CODE from 0, bits 5 to 0
alter vlg_nullph dc = 0
set code = 0
foreach b 5 4 3 2 1 0
  alter vlg_d$b dc = $vddval
  op
  let dvo = v(vout) - v(vref)
  if dvo > 0
    let t = $code + 2^$b
    set code = "$&t"
  else
    alter vlg_d$b dc = 0
  end
end
echo "code = $code"
* ---- trimmed: SHORT falls, the carrier at 20 then 200 mV peak
alter vlg_short dc = 0
save vin vrec vref vout
tran 2n 400u 0 200n
let vrec_above = vrec - vref
let vout_above = vout - vref
meas tran vout_20mv_v avg vout_above from=160u to=200u
meas tran vout_200mv_v avg vout_above from=360u to=400u
meas tran vrec_20mv_v avg vrec_above from=160u to=200u
meas tran vrec_200mv_v avg vrec_above from=360u to=400u
wrdata model_top.dat vin vrec vout vref
.endc
