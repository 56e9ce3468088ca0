* errand-bridge main: the whole IP with the trim logic (trim_sar, Icarus, in
* d_cosim). Schedule (scripts/measure.py holds the same times):
*   0-10 us      VDD ramps from 0; RST_N released at 20 us (reset code C0)
*   460-500 us   offset window at C0, VIN at VCM          -> offset_before_mv
*                (the input conveyor's filtered mirror takes ~300 us to settle
*                from power-up at ss_cold, so TRIM_EN waits until 500 us)
*   500 us       TRIM_EN rises; the search runs ~790 us    -> trim_us
*   1450-1490 us offset window after the search, SHORT released -> offset_after_mv
*   1500 us      200 mV peak, 50 kHz carrier on VIN (at a zero crossing)
*   1660-1700 us two whole periods: mean of VOUT - VREF   -> vout_fs_v
*                mean VDD current                          -> idd_ua
* Logic outputs reach the analog top through dac_bridge (2 ns edges) and
* 1 kOhm; CMPOUT reaches the logic through adc_bridge. Offsets are referred to
* the input by G = 5.027.
.include fixture.sp
vdd vdd 0 pwl(0 0 10u {vdd})
bvin vin_s 0 v = 0.6 + 0.2 * (time > 1500u ? 1 : 0) * sin(6.283185307179586 * 50e3 * time)
rvin vin_s vin 1k
* clock, reset and enable from bench sources with 2 ns edges
vclk clk_a 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
vrst rst_a 0 pwl(0 0 20u 0 20.002u {vdd})
ven en_a 0 pwl(0 0 500u 0 500.002u {vdd})
aadc [clk_a rst_a en_a cmpout] [dclk drst den dcmp] adcb
.model adcb adc_bridge in_low={vdd/2} in_high={vdd/2}
asar [dclk drst den dcmp] [dshort dcmpclk ddone dc5 dc4 dc3 dc2 dc1 dc0] sar
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/trim_sar.vvp"]
adac [dshort dcmpclk ddone dc5 dc4 dc3 dc2 dc1 dc0] [short_l cmpclk_l done code5 code4 code3 code2 code1 code0] dacb
.model dacb dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
rshort short_l short 1k
rcmpclk cmpclk_l cmpclk 1k
rd5 code5 d5 1k
rd4 code4 d4 1k
rd3 code3 d3 1k
rd2 code2 d2 1k
rd1 code1 d1 1k
rd0 code0 d0 1k
.tran 2n 1700u 0 100n
.control
set wr_singlescale
set wr_vecnames
save vout vref vdd done code5 code4 code3 code2 code1 code0 vdd#branch vrec
run
let idd = -vdd#branch
let supply = v(vdd)
meas tran vout_ripple_pp_v pp v(vout) from=1660u to=1700u
wrdata main.dat vout vref done idd supply code5 code4 code3 code2 code1 code0
.endc
