* errand-bridge: bias cell, shortest bench. IREF from the bench's compliant
* 1.0 uA sink (sources.sp). Outputs held at their working levels by voltage
* sources (sinks and sources printed positive). The replica current I_REP is
* read with NULLPH = 0 and 1 (the null phase's IB/16); the matched pair
* IS_X / IS_REC is swept over VREC's range to show compliance; then a start-up
* run from VDD = 0 (a 1 ms ramp, the startup row's) shows that the cell
* reaches its currents with no operating point to help it (start_i_cout_ua at
* 1.2 ms, start_err_pct, its distance from the operating point's).
.include sources.sp
vdd vdd 0 dc {vdd} pwl(0 0 1m {vdd})
xiref iref 0 bsink i0=1u r=1g
vnull nullph_s 0 0
rnull nullph_s nullph 1k
vcin  ibcin  0 {vdd-0.7}
vcout ibcout 0 {vdd-0.7}
vcmp  ibcmp  0 {vdd-0.7}
vncmp ibncmp 0 {vdd-0.7}
vsx   isx    0 0.9
vsr   isrec  0 0.3
vrep  irep   0 {vdd-0.55}
vtr   itr    0 {vdd-0.5}
visf  isf    0 0.3
vdac  idac   0 0.45
vofs  iofs   0 0.3
xb vdd 0 iref nullph ibcin ibcout ibcmp ibncmp isx isrec irep itr isf idac iofs bias
.control
set num_threads=1
op
let i_cin_ua = -i(vcin)*1e6
let i_cout_ua = -i(vcout)*1e6
let i_cmp_ua = -i(vcmp)*1e6
let i_ncmp_ua = -i(vncmp)*1e6
let i_sx_ua = -i(vsx)*1e6
let i_srec_ua = -i(vsr)*1e6
let i_rep_na = i(vrep)*1e9
let i_tr_ua = i(vtr)*1e6
let i_sf_ua = i(visf)*1e6
let i_dac_na = i(vdac)*1e9
let i_ofs_na = i(vofs)*1e9
let idd_ua = -i(vdd)*1e6
let srec_minus_sx_na = (i_srec_ua - i_sx_ua)*1e3
echo "i_cin_ua = $&i_cin_ua"
echo "i_cout_ua = $&i_cout_ua"
echo "i_cmp_ua = $&i_cmp_ua"
echo "i_ncmp_ua = $&i_ncmp_ua"
echo "i_sx_ua = $&i_sx_ua"
echo "i_srec_ua = $&i_srec_ua"
echo "srec_minus_sx_na = $&srec_minus_sx_na"
echo "i_rep_na = $&i_rep_na"
echo "i_tr_ua = $&i_tr_ua"
echo "i_sf_ua = $&i_sf_ua"
echo "i_dac_na = $&i_dac_na"
echo "i_ofs_na = $&i_ofs_na"
echo "idd_ua = $&idd_ua"
set cout_op = $&i_cout_ua
set irep_op = $&i_rep_na
* ---- compliance of the replica source at the null-phase REP and BT levels
alter vrep dc = 1.25
op
let i_rep_hi_na = i(vrep)*1e9
echo "i_rep_at_1v25_na = $&i_rep_hi_na"
alter vrep dc = {vdd-0.55}
* ---- null phase
alter vnull dc = {vdd}
op
let i_rep_null_na = i(vrep)*1e9
let rep_ratio = $irep_op / i_rep_null_na
echo "i_rep_null_na = $&i_rep_null_na"
echo "rep_ratio = $&rep_ratio"
alter vnull dc = 0
* ---- IS_F compliance over BT's range (0.2 to 0.9 V)
dc visf 0.2 0.9 0.05
let isf = i(visf)*1e6
let isf_min = vecmin(isf)
echo "i_sf_min_ua = $&isf_min"
* ---- I_TR compliance: TR up to 1.2 V at the least supply
dc vtr 0.8 1.25 0.05
let itr = i(vtr)*1e6
let itr_min = vecmin(itr)
echo "i_tr_min_ua = $&itr_min"
* ---- matched pair over VREC's range
dc vsr 0.25 1.4 0.05
let isr = -i(vsr)*1e6
let isr_min = vecmin(isr)
let isr_max = vecmax(isr)
echo "i_srec_min_ua = $&isr_min"
echo "i_srec_max_ua = $&isr_max"
* ---- start-up from a 1 ms supply ramp, no operating point
tran 1u 1.2m uic
meas tran i_cout_end find i(vcout) at=1.2m
let start_ua = -i_cout_end*1e6
echo "start_i_cout_ua = $&start_ua"
let start_err_pct = 100*abs(start_ua/$cout_op - 1)
echo "start_err_pct = $&start_err_pct"
.endc
.end
