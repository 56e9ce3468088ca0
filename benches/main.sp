* errand-bridge main: the whole IP with the trim logic (trim_sar, Icarus, in
* d_cosim). Schedule (scripts/measure.py holds the same times):
*   0-10 us      VDD ramps from 0; RST_N released at 20 us (reset codes)
*   370-410 us   offset window at the reset codes, VIN at VCM -> offset_before_mv,
*                before_drift_mv (the top is ready 400 us after VDD reaches
*                90%: the startup row's bound)
*   410 us       TRIM_EN rises: test null, balance, null, then offset phase
*                                                           -> trim_us, bcode
*   1510-1550 us offset window after the search, SHORT released -> offset_after_mv
*   1560 us      20 mV peak, 500 kHz on VIN (at a zero crossing)
*   1720-1760 us 20 whole periods: VREC's half-wave peaks above the
*                after-window level                         -> imbalance_pct
*                (the segment's largest time step         -> imb_step_max_ns)
*   1760 us      200 mV peak, 50 kHz (at a zero crossing)
*   1920-1960 us two whole periods: mean of VOUT - VREF     -> vout_fs_v
*                mean VDD current                          -> idd_ua
* Logic outputs reach the analog top through dac_bridge (2 ns edges) and
* 1 kOhm; CMPOUT and NCMPOUT reach the logic through adc_bridge. Offsets are
* referred to the input by G = 5.027.
.include fixture.sp
vdd vdd 0 pwl(0 0 10u {vdd})
bvin vin_s 0 v = 0.6 + (time > 1560u && time < 1760u ? 0.02 * sin(6.283185307179586 * 500e3 * (time - 1560u)) : 0)
+ + (time >= 1760u ? 0.2 * sin(6.283185307179586 * 50e3 * (time - 1760u)) : 0)
rvin vin_s vin 1k
* CLK (1 MHz) is a sine about VDD/2 that the adc_bridge squares: no corner
* points, so its edges cost no time-step cut-backs (a 2 ns-edge pulse cost
* about 24 steps a period, two thirds of this bench's steps). The logic sees
* each edge at the first time step past VDD/2, within the 100 ns max step: up
* to 0.1 us of edge jitter, which changes no decision of the synchronous
* logic (it has no timing model), only trim_us by up to 0.1 us. CLK runs
* through the reset (0 to 30 us: RST_N is released at 20 us and the
* asynchronous reset only acts on an edge of RST_N or CLK) and from 390 us to
* 1411 us, through the whole search and 1000 periods past the TRIM_EN edge at
* 410 us (a search longer than the trim_time row's 1000 us leaves TRIM_DONE
* low and fails the row). In between and after, the logic holds its outputs (reset, then idle),
* and the analog top has no clock input of its own (CMPCLK and NCMPCLK are
* logic outputs): the missing periods change no node of the top.
bclk clk_a 0 v = (time < 30u || (time > 390u && time < 1411u)) ? {vdd} / 2 * (1 - cos(6.283185307179586 * 1e6 * time)) : 0
* reset and enable from bench sources with 2 ns edges
vrst rst_a 0 pwl(0 0 20u 0 20.002u {vdd})
ven en_a 0 pwl(0 0 410u 0 410.002u {vdd})
aadc [clk_a rst_a en_a cmpout ncmpout] [dclk drst den dcmp dncmp] adcb
.model adcb adc_bridge in_low={vdd/2} in_high={vdd/2}
asar [dclk drst den dcmp dncmp] [dshort dnullph dcmpclk dncmpclk ddone dc5 dc4 dc3 dc2 dc1 dc0
+ dn5 dn4 dn3 dn2 dn1 dn0 dbal dtn dtp dbyp dhold dcref dswap db5 db4 db3 db2 db1 db0] sar
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/trim_sar.vvp"]
adac [dshort dnullph dcmpclk dncmpclk ddone dc5 dc4 dc3 dc2 dc1 dc0 dn5 dn4 dn3 dn2 dn1 dn0
+ dbal dtn dtp dbyp dhold dcref dswap db5 db4 db3 db2 db1 db0]
+ [short_l nullph_l cmpclk_l ncmpclk_l done code5 code4 code3 code2 code1 code0
+ ncode5 ncode4 ncode3 ncode2 ncode1 ncode0 bal_l tn_l tp_l byp_l hold_l cref_l swap_l
+ bcode5 bcode4 bcode3 bcode2 bcode1 bcode0] dacb
.model dacb dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
rshort short_l short 1k
rnullph nullph_l nullph 1k
rcmpclk cmpclk_l cmpclk 1k
rncmpclk ncmpclk_l ncmpclk 1k
rd5 code5 d5 1k
rd4 code4 d4 1k
rd3 code3 d3 1k
rd2 code2 d2 1k
rd1 code1 d1 1k
rd0 code0 d0 1k
rn5 ncode5 n5 1k
rn4 ncode4 n4 1k
rn3 ncode3 n3 1k
rn2 ncode2 n2 1k
rn1 ncode1 n1 1k
rn0 ncode0 n0 1k
rbal bal_l bal 1k
rtn tn_l tn 1k
rtp tp_l tp 1k
rbyp byp_l byp 1k
rhold hold_l hold 1k
rcref cref_l cref 1k
rswap swap_l swap 1k
rb5 bcode5 b5 1k
rb4 bcode4 b4 1k
rb3 bcode3 b3 1k
rb2 bcode2 b2 1k
rb1 bcode1 b1 1k
rb0 bcode0 b0 1k
* The time step: 100 ns at most, but over the 500 kHz segment (1560 to
* 1760 us), where the step pacer (pacer.sp, from 1559 to 1761 us) holds it
* under 10 ns: the half-wave peaks need that step (row imbalance_step_error
* compares the segment at this step and at half of it, imb_step), and main
* prints its largest step there (row imbalance_max_step). The measurement
* refines each half-wave's peak by a parabola through the largest sample
* and its neighbours.
.include pacer.sp
vpace pace_en 0 pwl(0 0 1559u 0 1559.01u 1 1761u 1 1761.01u 0)
xpace pace_en step_pacer f={pace_f}
.tran 2n 1960u 0 100n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vin vout vref vrec vdd done code5 code4 code3 code2 code1 code0 ncode5 ncode4 ncode3 ncode2 ncode1 ncode0 bcode5 bcode4 bcode3 bcode2 bcode1 bcode0 vdd#branch
run
let idd = -vdd#branch
let supply = v(vdd)
meas tran vout_ripple_pp_v pp v(vout) from=1920u to=1960u
wrdata main.dat vin vout vref vrec done idd supply code5 code4 code3 code2 code1 code0 ncode5 ncode4 ncode3 ncode2 ncode1 ncode0 bcode5 bcode4 bcode3 bcode2 bcode1 bcode0
.endc
