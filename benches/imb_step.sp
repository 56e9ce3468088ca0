* errand-bridge imb_step: the time step's error in the imbalance figure. The
* analog top at the reset codes (logic_c0.sp) goes through main's 500 kHz
* segment from rest: 20 mV peak from t = 0 (a zero crossing), 200 us, the
* half-wave peaks read over the last 40 us (20 periods) above the operating
* point's level, as main reads its window. The segment runs twice on the
* same netlist: at main's step (the step pacer at pace_f, as in main), then
* at half of it (the pacer at twice pace_f); imb_step.dat holds the two
* transients, each under its own header. scripts/measure.py imb_step prints
* each run's imbalance, its largest step in the segment, and err_pct, the
* two signed imbalances' difference.
.include fixture.sp
.include logic_c0.sp
.include pacer.sp
vdd vdd 0 {vdd}
bvin vin_s 0 v = 0.6 + 0.02 * sin(6.283185307179586 * 500e3 * time)
rvin vin_s vin 1k
* an event-driven element on a DC node, as main has its logic's bridges:
* with one in the netlist ngspice's step control takes half the pacer's step
* (pacer.sp), so this keeps the pacer's step at main's
aidle [vdd] [didle] idleb
.model idleb adc_bridge in_low={vdd / 2} in_high={vdd / 2}
* the pacers: main's step first, then half of it
vpen1 pen1 0 1
vpen2 pen2 0 0
xpace1 pen1 step_pacer f={pace_f}
xpace2 pen2 step_pacer f={2 * pace_f}
.tran 2n 200u 0 100n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vin vrec vref
run
wrdata imb_step.dat vin vrec vref
alter vpen1 dc = 0
alter vpen2 dc = 1
tran 2n 200u 0 100n
set appendwrite
wrdata imb_step.dat vin vrec vref
.endc
