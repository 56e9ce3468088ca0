* errand-bridge halves: the two half-waves' gains at DC and at 500 kHz, the
* analog top at the reset output code C0 = 30 and the null code NCODE = {ncode}
* (a parameter: a row's `at = {ncode = N}` or `signoff sim --at ncode=N` sets
* it; this deck does not define it). One run, one mismatch draw:
*   three operating points, VIN at VCM - 20 mV, VCM and VCM + 20 mV through
*   the 1 kOhm source (a DC sweep of the source's level);
*   then a 200 us transient from the VCM point, 20 mV peak at 500 kHz from
*   t = 0, a zero crossing; VREC's half-wave peaks over the last 40 us
*   (20 periods) above the VCM operating point's level.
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
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vin vrec vref vdd d5 d4 d3 d2 d1 d0 n5 n4 n3 n2 n1 n0
dc vin_dc 0.58 0.62 0.02
wrdata halves.dat vin vrec vref vdd d5 d4 d3 d2 d1 d0 n5 n4 n3 n2 n1 n0
tran 2n 200u 0 20n
set appendwrite
wrdata halves.dat vin vrec vref
.endc
