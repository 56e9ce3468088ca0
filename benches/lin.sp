* errand-bridge lin: linearity of the rectified mean, analog top at the reset
* code C0. Carrier {fcar} (set by the row), amplitudes 2 5 10 20 50 100 150
* 200 mV peak, one per 200 us segment, stepped at zero crossings. Each
* segment's first 160 us (>= 8 filter time constants at ss_cold) are
* discarded, so that Cf has settled and VREC's mean is VOUT's DC; VREC is
* averaged over the last 40 us (whole periods at 50 kHz and 1 MHz).
* scripts/measure.py lin prints err_pct_fs: the largest deviation of the means
* from their least-squares line, % of the line at 200 mV. The deck prints
* vcd_min_v, the lowest voltage of the bridge nodes C and D over the 200 mV
* segment's last 40 us: the Z sinks' headroom (R11, R15).
.include fixture.sp
.include logic_c0.sp
vdd vdd 0 {vdd}
vamp amp 0 pwl(0 2m 200u 2m 200.001u 5m 400u 5m 400.001u 10m 600u 10m 600.001u 20m
+ 800u 20m 800.001u 50m 1000u 50m 1000.001u 100m 1200u 100m 1200.001u 150m
+ 1400u 150m 1400.001u 200m 1600u 200m)
bvin vin_s 0 v = 0.6 + v(amp) * sin(6.283185307179586 * {fcar} * time)
rvin vin_s vin 1k
.tran 2n 1600u 0 {min(200n, 0.01/fcar)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vin vrec vref vout xdut.c xdut.d
run
let vrec_above = vrec - vref
let vout_above = vout - vref
meas tran vrec_200mv_v avg vrec_above from=1560u to=1600u
meas tran vout_200mv_v avg vout_above from=1560u to=1600u
let vcmin = 10
let vdmin = 10
meas tran vcmin min v(xdut.c) from=1560u to=1600u
meas tran vdmin min v(xdut.d) from=1560u to=1600u
if vcmin < 5
  if vdmin < 5
    let vcdmin = vcmin
    if vdmin < vcmin
      let vcdmin = vdmin
    end
    echo "vcd_min_v = $&vcdmin"
  end
end
wrdata lin.dat vin vrec vout vref
.endc
