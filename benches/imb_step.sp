* errand-bridge imb_step: the time step's error in the imbalance figure. The
* analog top at the reset codes (logic_c0.sp) goes through main's 500 kHz
* segment from rest: 20 mV peak from t = 0 (a zero crossing), 200 us, the
* half-wave peaks read over the last 40 us (20 periods) above the operating
* point's level, as main reads its window. The segment runs twice on the
* same netlist: at main's step (100 ns maximum, main's .tran), then at half
* of it; imb_step.dat holds the two transients, each under its own header.
* scripts/measure.py imb_step prints each run's imbalance, its largest step
* in the segment, and err_pct, the two signed imbalances' difference.
.include fixture.sp
.include logic_c0.sp
vdd vdd 0 {vdd}
bvin vin_s 0 v = 0.6 + 0.02 * sin(6.283185307179586 * 500e3 * time)
rvin vin_s vin 1k
.tran 2n 200u 0 100n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vin vrec vref
run
wrdata imb_step.dat vin vrec vref
tran 2n 200u 0 50n
set appendwrite
wrdata imb_step.dat vin vrec vref
.endc
