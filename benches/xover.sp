* errand-bridge xover: crossover and half-wave balance, analog top at the
* reset code C0. Three 200 us segments: zero input, 20 mV peak at 50 kHz,
* 20 mV peak at 500 kHz, each switched on at a zero crossing. The first 160 us
* of each segment are discarded (>= 8 filter time constants at ss_cold), then
* VREC is averaged over 40 us of whole periods. scripts/measure.py xover
* prints err_pct = 100 |m500 - m50| / m50 (means above the zero-input level)
* and imbalance_pct = 100 |p+ - p-| / max(p+, p-) of VREC's half-wave peaks
* at 500 kHz above that level, the halves told apart by the input's sign.
* The deck prints bt_pp_mv, the bridge foot BT's peak-to-peak swing over the
* 500 kHz window (R18: the foot driver holds BT through the cusps).
* Before the transient, three operating points of the same netlist and draw:
* VIN at VCM - 20 mV, VCM and VCM + 20 mV (a DC sweep of the source's level);
* xover.dat holds their table, then the transient's. From them the script
* prints imb_dc_pct, the signed DC imbalance 100 (p+ - p-) / max(p+, p-) of
* VREC's levels above the VCM point, imb_500k_pct, the same of the 500 kHz
* peaks, and dyn_abs_pct, their difference's size (the part that only the
* carrier's frequency makes).
.include fixture.sp
.include logic_c0.sp
vdd vdd 0 {vdd}
va50 a50 0 pwl(0 0 200u 0 200.001u 20m 400u 20m 400.001u 0)
va500 a500 0 pwl(0 0 400u 0 400.001u 20m)
* VIN's level (VCM, swept only for the operating points) and the carrier on it
vin_dc vin_d 0 dc 0.6
bvin vin_s vin_d v = v(a50) * sin(6.283185307179586 * 50e3 * time) + v(a500) * sin(6.283185307179586 * 500e3 * time)
rvin vin_s vin 1k
.tran 2n 600u 0 20n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vin vrec vref vout xdut.bt
dc vin_dc 0.58 0.62 0.02
wrdata xover.dat vin vrec vref
run
let vrec_above = vrec - vref
meas tran vrec_zero_v avg vrec_above from=160u to=200u
let btpp = -1
meas tran btpp pp v(xdut.bt) from=560u to=600u
if btpp >= 0
  let bt_pp_mv = 1000*btpp
  echo "bt_pp_mv = $&bt_pp_mv"
end
set appendwrite
wrdata xover.dat vin vrec vout vref
.endc
