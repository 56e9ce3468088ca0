* errand-bridge xsweep: crossover against frequency, for the datasheet (no
* row; run by hand). Analog top at the reset code C0, as xover: seven 200 us
* segments, zero input, then 20 mV peak at 50, 100, 200, 500 kHz, 1 and 2 MHz
* (each segment's frequency from a PWL, the sine's phase kept continuous by
* integrating it), each switched on at a zero crossing of its own period.
* The first 160 us of each segment are discarded (>= 8 filter time
* constants at ss_cold), then VREC is averaged over the last 40 us (whole
* periods at every frequency). Prints m_<f>k_mv, the mean of VREC above the
* zero-input level, and xerr_<f>k_pct = 100 (m_f / m_50k - 1).
.include fixture.sp
.include logic_c0.sp
vdd vdd 0 {vdd}
* segment k (k = 1..6) runs from 200k us to 200(k+1) us at fk; phase 0 at its start
bvin vin_s 0 v = 0.6 + (time >= 200u ? 0.02 * sin(6.283185307179586 *
+ (time < 400u ? 50e3 * (time - 200u) : time < 600u ? 100e3 * (time - 400u) :
+  time < 800u ? 200e3 * (time - 600u) : time < 1000u ? 500e3 * (time - 800u) :
+  time < 1200u ? 1e6 * (time - 1000u) : 2e6 * (time - 1200u))) : 0)
rvin vin_s vin 1k
.tran 2n 1400u 0 5n
.control
set num_threads=1
run
let vra = vrec - vref
meas tran m0 avg vra from=160u to=200u
meas tran m50 avg vra from=360u to=400u
meas tran m100 avg vra from=560u to=600u
meas tran m200 avg vra from=760u to=800u
meas tran m500 avg vra from=960u to=1000u
meas tran m1000 avg vra from=1160u to=1200u
meas tran m2000 avg vra from=1360u to=1400u
let a50 = m50 - m0
let a100 = m100 - m0
let a200 = m200 - m0
let a500 = m500 - m0
let a1000 = m1000 - m0
let a2000 = m2000 - m0
let v = 1000*a50
echo "m_50k_mv = $&v"
let v = 100*(a100/a50 - 1)
echo "xerr_100k_pct = $&v"
let v = 100*(a200/a50 - 1)
echo "xerr_200k_pct = $&v"
let v = 100*(a500/a50 - 1)
echo "xerr_500k_pct = $&v"
let v = 100*(a1000/a50 - 1)
echo "xerr_1000k_pct = $&v"
let v = 100*(a2000/a50 - 1)
echo "xerr_2000k_pct = $&v"
.endc
.end
