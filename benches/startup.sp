* errand-bridge startup: the analog top from a supply ramp, 0 to VDD in 1 ms,
* with no .nodeset, no .ic and no operating point (uic): every node starts at
* 0 V. The logic inputs sit at the reset codes (logic_c0.sp; their high
* levels follow the supply), VIN at VCM. The record runs to 2.5 ms;
* scripts/measure.py startup prints ready_us: from VDD at 90% until VOUT is
* within 1 mV and the supply current within 1% of their final values (the
* means over the last 50 us), and fails if either still moves there.
.include fixture.sp
.include logic_c0.sp
vdd vdd 0 pwl(0 0 1m {vdd})
vin_src vin_s 0 0.6
rvin vin_s vin 1k
.tran 100n 2.5m 0 1u uic
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout vref vdd vdd#branch
run
let idd = -vdd#branch
let supply = v(vdd)
wrdata startup.dat vout vref idd supply
.endc
