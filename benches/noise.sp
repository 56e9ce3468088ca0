* errand-bridge noise: an estimate from .noise, no row (ngspice has no
* periodic noise analysis and its devices are silent in transient, so the
* noise of the clocked trim loop and of the carrier's switching is not in
* it). Analog top at the reset codes (logic_c0.sp), at two operating points:
* VIN = VCM (the bridge at rest, where the rectifier's small-signal gain is
* near zero) and VIN = VCM + 100 mV DC (the bridge steered to one side, gain
* about G = 5.027). Output noise of VOUT - VREF integrated from 1 Hz to
* 10 MHz (the Rf-Cf filter, tau 14 us, sets the band); each referred to
* the input by G. Prints:
*   onoise_rest_uv, onoise_dc100_uv   rms output noise, uV
*   inoise_rest_uv, inoise_dc100_uv   the same divided by G, uV rms
.include fixture.sp
.include logic_c0.sp
vdd vdd 0 {vdd}
vin_s vin_s 0 dc 0.6 ac 1
rvin vin_s vin 1k
.control
set num_threads=1
* at rest: VIN = VCM
noise v(vout, vref) vin_s dec 20 1 10meg
setplot noise2
let on = 1e6 * onoise_total
let inr = on / 5.027
echo "onoise_rest_uv = $&on"
echo "inoise_rest_uv = $&inr"
setplot const
* steered: VIN = VCM + 100 mV DC
alter vin_s dc = 0.7
op
let vrec_dc100 = v(vrec)
echo "vrec_dc100_v = $&vrec_dc100"
noise v(vout, vref) vin_s dec 20 1 10meg
setplot noise4
let on = 1e6 * onoise_total
let inr = on / 5.027
echo "onoise_dc100_uv = $&on"
echo "inoise_dc100_uv = $&inr"
.endc
.end
