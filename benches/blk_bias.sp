* errand-bridge: bias cell, shortest bench. Outputs held at their working
* levels by voltage sources (sinks and sources printed positive); the matched pair IS_X / IS_REC is swept over
* VREC's range to show compliance; then a start-up run from VDD = 0 (a 10 us
* ramp) shows that the cell reaches its currents with no operating point to
* help it (start_i_cout_ua at 40 us).
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
iref iref 0 1u
vcin  ibcin  0 {vdd-0.7}
vcout ibcout 0 {vdd-0.7}
vcmp  ibcmp  0 {vdd-0.7}
vsx   isx    0 0.9
vsr   isrec  0 0.3
vrep  irep   0 {vdd-0.5}
vdac  idac   0 0.45
vofs  iofs   0 0.3
xb vdd 0 iref ibcin ibcout ibcmp isx isrec irep idac iofs bias
.control
op
let i_cin_ua = -i(vcin)*1e6
let i_cout_ua = -i(vcout)*1e6
let i_cmp_ua = -i(vcmp)*1e6
let i_sx_ua = -i(vsx)*1e6
let i_srec_ua = -i(vsr)*1e6
let i_rep_na = i(vrep)*1e9
let i_dac_na = i(vdac)*1e9
let i_ofs_na = i(vofs)*1e9
let idd_ua = -i(vdd)*1e6
echo "i_cin_ua = $&i_cin_ua"
echo "i_cout_ua = $&i_cout_ua"
echo "i_cmp_ua = $&i_cmp_ua"
echo "i_sx_ua = $&i_sx_ua"
echo "i_srec_ua = $&i_srec_ua"
echo "i_rep_na = $&i_rep_na"
echo "i_dac_na = $&i_dac_na"
echo "i_ofs_na = $&i_ofs_na"
echo "idd_ua = $&idd_ua"
print v(xb.vn) v(xb.vnc) v(xb.vpc) v(iref) v(xb.na0) v(xb.nb5) v(xb.pa0) v(xb.pa6)
dc vsr 0.2 1.4 0.05
let isr = i(vsr)*1e6
print isr
tran 10n 40u uic
meas tran i_cout_40us find i(vcout) at=40u
let start_ua = -i_cout_40us*1e6
echo "start_i_cout_ua = $&start_ua"
.endc
.end
