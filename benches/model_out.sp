* model_out: the model's output-side parameters, itov alone. VREF 0.30 V through
* 10 Ohm, IDAC sourced by a bench source (sources.sp) of the bias cell's I_DAC
* as model_core measured it (.param idac_bias, in A, set before this deck), VREC
* held by a source that reads its current, VOUT held by another for the
* resistor and capacitor figures. Each logic input is a 0 / VDD source through
* 1 kOhm. Figures (model parameters):
*   r2_kohm      R2: 0.1 V more across it (VREC 0.31 to 0.41 V) over its
*                current's change (Rf's current taken out), code 0
*   rf_kohm      Rf: VREC 0.41 V, VOUT 0.30 V, the current through it
*   cf_pf        Cf (VOUT to VREF), from VOUT's reactive current at 10 kHz
*   ilsb_na      output DAC step: (I(63) - I(0)) / 63 at VREC 0.31 V, SHORT high
*   ihalf_na     the centring unit: extra current sunk at code 30 once SHORT falls
*   idac30_na    DAC current at code 30, SHORT high (printed)
.include sources.sp
vdd vdd 0 {vdd}
vrefs vrefs 0 0.30
rref vrefs vref 10
xidac vdd idac bsource i0={idac_bias} r=1g
vrec vrec 0 dc 0.31
vout vout 0 dc 0.30 ac 0
vshort short_s 0 {vdd}
rshort short_s short 1k
vd0 d0s 0 0
vd1 d1s 0 0
vd2 d2s 0 0
vd3 d3s 0 0
vd4 d4s 0 0
vd5 d5s 0 0
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
rd4 d4s d4 1k
rd5 d5s d5 1k
* the hold and the comparator's mux in normal use: BYP, HOLD, CREF, SWAP low
* through 1 kOhm; the mux's outputs cp, cn load nothing here
vhl hold_s 0 0
rbyp hold_s byp 1k
rhold hold_s hold 1k
rcref hold_s cref 1k
rswap hold_s swap 1k
xdut vdd 0 vrec vout vref idac d0 d1 d2 d3 d4 d5 short byp hold cref swap cp cn itov

.control
set num_threads=1
* code 0: R2 and Rf
op
* the supply level, for the logic inputs that the deck moves
let t = v(vdd)
set vddval = "$&t"
let t = -i(vrec) - i(vout)
set i0a = "$&t"
alter vrec dc = 0.41
op
let t = -i(vrec) - i(vout)
set i0b = "$&t"
let t = i(vout)
set irfb = "$&t"
let r2 = 0.1/($i0b - $i0a)/1000
echo "r2_kohm = $&r2"
let rf = 0.11/$irfb/1000
echo "rf_kohm = $&rf"
alter vout acmag = 1
ac lin 1 10k 10k
let cf = abs(imag(i(vout)))/(2*pi*1e4)*1e12
echo "cf_pf = $&cf"
alter vout acmag = 0
alter vrec dc = 0.31
* code 63
alter vd0 dc = $vddval
alter vd1 dc = $vddval
alter vd2 dc = $vddval
alter vd3 dc = $vddval
alter vd4 dc = $vddval
alter vd5 dc = $vddval
op
let t = -i(vrec) - i(vout)
set i63 = "$&t"
let ilsb = 1e9*($i63 - $i0a)/63
echo "ilsb_na = $&ilsb"
* code 30, SHORT high then low
alter vd0 dc = 0
alter vd5 dc = 0
op
let t = -i(vrec) - i(vout)
set i30 = "$&t"
let i30n = 1e9*($i30 - $i0a)
echo "idac30_na = $&i30n"
alter vshort dc = 0
op
let ih = 1e9*(-i(vrec) - i(vout) - $i30)
echo "ihalf_na = $&ih"
.endc
