* blk_hold: the balance decision. The itov cell with the offset comparator
* (the comparator cell with its default input pair, as instance xcmp at the
* top, on itov's CP and CN), VREC fed by a stand-in of the output conveyor's Z
* (sources.sp: zsource, ~1 GOhm, real compliance), VREF 0.30 V through
* 10 Ohm, IDAC and the comparator's IBIAS from bench stand-ins of the bias
* cell's outputs (sources.sp: 1 GOhm, real compliance), VOUT loaded by 2 pF.
* The offset DAC holds its reset code 30 (D1 to D4) and SHORT is high, as
* during the balance phase. Every logic net (BYP, HOLD, CREF, SWAP, CMPCLK)
* comes from a 0/VDD bench source through 1 kOhm with 2 ns edges, on 1 us
* periods. The schedule is scripts/measure.py's (HOLD_*); times in us:
*   3        CREF rises, Rf closed, zero state (the plan's order, R24)
*   10-53    a long trial: state N with BYP for 20 us, HOLD, state P (equal
*            current) for 20 us, strobe: V_N and V_P settled, the hold's droop
*   53-69    zero state, Rf closed (the search's first wait, N_BAL0 = 16)
*   69-363   search 0 (SWAP = 0): 21 trials of 14 us, V_N - V_P stepped from
*            -2.0 to +2.0 mV by 0.2 mV
*   363      SWAP rises (HOLD = 0, zero state), a 2 us wait
*   365-659  search 1 (SWAP = 1): the same 21 trials
*   660      CREF falls; 664-670 one trial with CREF rising 1 us into the hold
*            (R24's failing order, for the record)
* A trial (from its start t0): TN and BYP rise (VOUT follows VREC through
* R2 Cf); t0 + N_BN: BYP falls and HOLD rises (Cf holds V_N); t0 + N_BN +
* N_BH: state N ends and state P begins (the Z current falls through the rest
* level in 100 ns and rises to P's in 100 ns, as X's current reverses);
* t0 + N_BN + N_BH + N_BP: CMPCLK high for one period; at its fall HOLD and TP
* fall; one period of zero state follows. N_BN = 8, N_BH = 1, N_BP = 3: with
* the equal capacitors on CP and CN the bypass settles with R2 x ~18 pF and
* VREC after the reversal with R2 x ~5 pF; at 6 and 2 VOUT ended 0.20 mV short
* of V_N and VREC 0.17 mV short of V_P at ss_cold.
* Currents into VREC: 0.643 uA (IB + I_OFS, cancelled by the DAC's code 30)
* + 0.35 uA of rest + the bridge-top current: 2.0 uA in state N, 2.0 uA less
* the trial's step in state P (4 nA, ~0.2 mV at VREC, a step).
* Writes hold.dat (time, vrec, vout, vref, out, supply); scripts/measure.py
* hold prints the figures.

vdd vdd 0 {vdd}
vrefs vrefs 0 0.30
rref vrefs vref 10
.include sources.sp
xidac vdd idac bsource i0=214.3n r=1g
xibcmp ibias 0 bsink i0=1u r=1g
cload vout 0 2p
cout out 0 5f

* offset DAC at code 30 (D1 to D4 high), SHORT high, each through 1 kOhm
vlo lo 0 0
vhi hi 0 {vdd}
rd0 lo d0 1k
rd1 hi d1 1k
rd2 hi d2 1k
rd3 hi d3 1k
rd4 hi d4 1k
rd5 lo d5 1k
rshort hi short 1k

* --- the schedule: unit gates (0/1, 2 ns edges), summed into each logic net
* long trial: N 10-30, HOLD from 30, P 31-51, strobe 51-52
vgl_n gl_n 0 pwl(0 0 10u 0 10.002u 1 31u 1 31.1u 0)
vgl_p gl_p 0 pwl(0 0 31.1u 0 31.2u 1 52u 1 52.1u 0)
vgl_b gl_b 0 pwl(0 0 10u 0 10.002u 1 30u 1 30.002u 0)
vgl_h gl_h 0 pwl(0 0 30u 0 30.002u 1 52u 1 52.002u 0)
vgl_c gl_c 0 pwl(0 0 51u 0 51.002u 1 52u 1 52.002u 0)
* the two searches: 21 trials each, period 14 us, from 69 and 365 us
vg0_n g0_n 0 pulse(0 1 69u 2n 100n 8.998u 14u 21)
vg0_p g0_p 0 pulse(0 1 78.1u 100n 100n 3.8u 14u 21)
vg0_b g0_b 0 pulse(0 1 69u 2n 2n 7.998u 14u 21)
vg0_h g0_h 0 pulse(0 1 77u 2n 2n 4.998u 14u 21)
vg0_c g0_c 0 pulse(0 1 81u 2n 2n 0.998u 14u 21)
vg1_n g1_n 0 pulse(0 1 365u 2n 100n 8.998u 14u 21)
vg1_p g1_p 0 pulse(0 1 374.1u 100n 100n 3.8u 14u 21)
vg1_b g1_b 0 pulse(0 1 365u 2n 2n 7.998u 14u 21)
vg1_h g1_h 0 pulse(0 1 373u 2n 2n 4.998u 14u 21)
vg1_c g1_c 0 pulse(0 1 377u 2n 2n 0.998u 14u 21)
* R24's order: N with BYP 664-668, HOLD from 668, CREF rises at 669
vgr_n gr_n 0 pwl(0 0 664u 0 664.002u 1 670u 1 670.1u 0)
vgr_b gr_b 0 pwl(0 0 664u 0 664.002u 1 668u 1 668.002u 0)
vgr_h gr_h 0 pwl(0 0 668u 0 668.002u 1 670u 1 670.002u 0)
vcref_g cref_g 0 pwl(0 0 3u 0 3.002u 1 660u 1 660.002u 0 669u 0 669.002u 1)
vswap_g swap_g 0 pwl(0 0 363u 0 363.002u 1)

* logic nets: 0/VDD through 1 kOhm
bbyp byp_s 0 v = {vdd} * (v(gl_b) + v(g0_b) + v(g1_b) + v(gr_b))
bhold hold_s 0 v = {vdd} * (v(gl_h) + v(g0_h) + v(g1_h) + v(gr_h))
bclk clk_s 0 v = {vdd} * (v(gl_c) + v(g0_c) + v(g1_c))
bcref cref_s 0 v = {vdd} * v(cref_g)
bswap swap_s 0 v = {vdd} * v(swap_g)
rbyp byp_s byp 1k
rhold hold_s hold 1k
rclk clk_s clk 1k
rcref cref_s cref 1k
rswap swap_s swap 1k

* VREC's current (read as amperes by the zsource): rest 0.993 uA, + 2.0 uA in
* state N, + 2.0 uA - the trial's step in state P. The step of trial k
* (0..20) of either search is (k - 10) x 4 nA (V_N - V_P = (k - 10) x ~0.2 mV)
bctl ctl 0 v = 0.993u + 2.0u * (v(gl_n) + v(g0_n) + v(g1_n) + v(gr_n))
+ + (2.0u - 4n * (floor((time - (time < 364u ? 69u : 365u)) / 14u) - 10)) * (v(g0_p) + v(g1_p))
+ + 2.0u * v(gl_p)
xz vdd vrec ctl zsource r=1g vmin=0.2

xitov vdd 0 vrec vout vref idac d0 d1 d2 d3 d4 d5 short byp hold cref swap cp cn itov
xcmp vdd 0 cp cn clk out ibias comparator

.control
set num_threads=1
* 1 ns max step: with 10 ns or 3 ns the decision at V_N - V_P = -0.2 or 0 mV
* came out wrong (a held VOUT 0.13 mV below V_N read as above it), with 1 ns
* all 21 decisions of a search were in order (about 10 min a run)
tran 1n 671u 0 1n
let vrec = v(vrec)
let vout = v(vout)
let vref = v(vref)
let out = v(out)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata hold.dat vrec vout vref out supply
.endc
.end
