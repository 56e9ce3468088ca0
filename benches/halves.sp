* errand-bridge halves: the two half-waves' gains at DC and at 500 kHz, the
* analog top at the reset output code C0 = 30 and the null code NCODE = {ncode}
* (a parameter: a row's `at = {ncode = N}` or `signoff sim --at ncode=N` sets
* it; this deck does not define it). One run, one mismatch draw:
*   three operating points, VIN at VCM - 20 mV, VCM and VCM + 20 mV through
*   the 1 kOhm source (a DC sweep of the source's level);
*   then a 200 us transient from the VCM point, 20 mV peak at 500 kHz from
*   t = 0, a zero crossing; VREC's half-wave peaks over the last 40 us
*   (20 periods) above the VCM operating point's level.
* With ncode = 64 the deck finds the null code itself first: the DC null, a
* search over NCODE by the same three operating points (bits 5 to 0, each kept
* while the DC imbalance stays positive, then the least |DC imbalance| of the
* code found and the next one up), so that each mismatch draw is measured at
* its own null, as the trim's null phase leaves it, not at a code that leaves
* its input-side offset current in.
* Both go into halves.dat: the operating points (with the code bits' levels),
* then the transient. scripts/measure.py halves prints the signed DC and
* 500 kHz imbalances 100 (p+ - p-) / max(p+, p-), their difference (the part
* that only the carrier's frequency makes) and each half's 500 kHz peak over
* its DC level, all of VREC - VREF.
.include fixture.sp
vdd vdd 0 {vdd}
* VIN: the level (swept for the operating points, VCM at rest) plus the
* carrier, through the bench's 1 kOhm source impedance
vin_dc vin_d 0 dc 0.6
vin_car vin_s vin_d dc 0 sin(0 20m 500k)
rvin vin_s vin 1k
* logic inputs, each through 1 kOhm: the output DAC at the reset code C0 = 30
* (D4..D1 high, from the supply itself, as in logic_c0.sp), SHORT = NULLPH =
* CMPCLK = NCMPCLK = 0
vlogic_lo logic_lo 0 0
rd0 logic_lo d0 1k
rd1 vdd d1 1k
rd2 vdd d2 1k
rd3 vdd d3 1k
rd4 vdd d4 1k
rd5 logic_lo d5 1k
rshort logic_lo short 1k
rnullph logic_lo nullph 1k
rcmpclk logic_lo cmpclk 1k
rncmpclk logic_lo ncmpclk 1k
* the balance trim in normal use: BAL, TN, TP, BYP, HOLD, CREF, SWAP low,
* BCODE at its reset value 32 (B5 high)
rbal logic_lo bal 1k
rtn logic_lo tn 1k
rtp logic_lo tp 1k
rbyp logic_lo byp 1k
rhold logic_lo hold 1k
rcref logic_lo cref 1k
rswap logic_lo swap 1k
rb0 logic_lo b0 1k
rb1 logic_lo b1 1k
rb2 logic_lo b2 1k
rb3 logic_lo b3 1k
rb4 logic_lo b4 1k
rb5 vdd b5 1k
* the null code: bit k of {ncode} (floor(ncode / 2^k) mod 2) as a level of
* 0 or VDD; the measurement reads the code back from these pins
vn0 n0_l 0 {vdd * (floor(ncode / 1) - 2 * floor(ncode / 2))}
vn1 n1_l 0 {vdd * (floor(ncode / 2) - 2 * floor(ncode / 4))}
vn2 n2_l 0 {vdd * (floor(ncode / 4) - 2 * floor(ncode / 8))}
vn3 n3_l 0 {vdd * (floor(ncode / 8) - 2 * floor(ncode / 16))}
vn4 n4_l 0 {vdd * (floor(ncode / 16) - 2 * floor(ncode / 32))}
vn5 n5_l 0 {vdd * (floor(ncode / 32) - 2 * floor(ncode / 64))}
rn0 n0_l n0 1k
rn1 n1_l n1 1k
rn2 n2_l n2 1k
rn3 n3_l n3 1k
rn4 n4_l n4 1k
rn5 n5_l n5 1k
* the parameter as a level, so that the control block can read it
vncode ncode_l 0 {ncode}
rncode ncode_l 0 1meg
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* scalars that outlive each analysis' plot live in the constants plot, made
* there first and then written element-wise
setplot const
let ncp = 0
let vdv = 0
let imb = 0
op
let const.ncp[0] = v(ncode_l)
let const.vdv[0] = v(vdd)
destroy
setplot const
if ncp > 63.5
  * the DC null. Steps 0..5: successive approximation, bit 5 - s tried and
  * kept while the DC imbalance stays positive (NCODE still too low: VREC at
  * VCM + 20 mV above VREC at VCM - 20 mV, both halves rectified); steps 6
  * and 7: the code found and the next one up, the one with the smaller
  * |DC imbalance| kept; step 8: that code set for the runs below
  setplot const
  let nc = 0
  let best = 0
  let bestabs = 1e9
  let s = 0
  while s < 9
    let c = nc + 2^(5 - s)
    if s = 6
      let c = nc
    end
    if s = 7
      let c = nc + 1
      if c > 63
        let c = 63
      end
    end
    if s = 8
      let c = best
    end
    let k = 0
    while k < 6
      let u = vdv*(floor(c/2^k) - 2*floor(c/2^(k + 1)))
      set kk = "$&k"
      alter vn$kk dc = $&u
      let k = k + 1
    end
    if s < 8
      dc vin_dc 0.58 0.62 0.02
      let vr = v(vrec)
      let const.imb[0] = vr[2] - vr[0]
      destroy
      setplot const
      if s < 6
        if imb > 0
          let nc = c
        end
      else
        if abs(imb) < bestabs
          let bestabs = abs(imb)
          let best = c
        end
      end
    end
    let s = s + 1
  end
  echo "dc_null_code = $&best"
end
save vin vrec vref vdd d5 d4 d3 d2 d1 d0 n5 n4 n3 n2 n1 n0
dc vin_dc 0.58 0.62 0.02
wrdata halves.dat vin vrec vref vdd d5 d4 d3 d2 d1 d0 n5 n4 n3 n2 n1 n0
tran 2n 200u 0 20n
set appendwrite
wrdata halves.dat vin vrec vref
.endc
