* errand-bridge xsweep: crossover against frequency, for the datasheet (no
* row; run by hand). Analog top at the reset code C0, as xover. Segments:
* zero input (0 to 40 us), 20 mV peak at 50 kHz (40 to 240 us: the filter
* settles from zero, 8 time constants at ss_cold), then 60 us each at 100,
* 200, 500 kHz, 1 and 2 MHz (each a whole number of periods, so the sine
* stays continuous; each starts at phase 0). VREC's mean is taken over each
* segment's last 20 us (the zero segment's last 20 us, 50 kHz's last 40 us):
* between the later segments the mean moves only by the crossover error
* (under 1 % of 58 mV), and 40 us (about 3 time constants) leaves 5 % of
* that, under 0.05 % of the mean. Prints m_50k_mv, the 50 kHz mean above
* the zero-input level, and xerr_<f>k_pct = 100 (m_f / m_50k - 1).
.include fixture.sp
.include logic_c0.sp
vdd vdd 0 {vdd}
bvin vin_s 0 v = 0.6 + (time >= 40u ? 0.02 * sin(6.283185307179586 *
+ (time < 240u ? 50e3 * (time - 40u) : time < 300u ? 100e3 * (time - 240u) :
+  time < 360u ? 200e3 * (time - 300u) : time < 420u ? 500e3 * (time - 360u) :
+  time < 480u ? 1e6 * (time - 420u) : 2e6 * (time - 480u))) : 0)
rvin vin_s vin 1k
.tran 2n 540u 0 5n
.control
set num_threads=1
save vrec vref
run
let vra = vrec - vref
meas tran m0 avg vra from=20u to=40u
meas tran m50 avg vra from=200u to=240u
meas tran m100 avg vra from=280u to=300u
meas tran m200 avg vra from=340u to=360u
meas tran m500 avg vra from=400u to=420u
meas tran m1000 avg vra from=460u to=480u
meas tran m2000 avg vra from=520u to=540u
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
