* model_core: the model's bridge, output-copy and bias parameters: the bias cell
* (IREF 1.0 uA from the bench reference, refs.sp), the bridge and ccii_out wired
* as at the top (blocks/core.spice, blocks/rectifier.spice), with ccii_in's Z
* outputs as bench sources into C and D (+-I, compliance to both rails, 30 fF
* each, as in core_dc, but with no resistance between C and D: the model's law
* is the bridge's own). VREC, and the bias cell's IS_REC
* and I_OFS outputs, are held at 0.30 V (VREC's rest level at the top) by
* separate sources that read their currents; the X stage's current into T is
* read by vx, the IS_X sink's by vmis. I_DAC feeds a source at 0.58 V (the itov
* diode's level, blk_itov). Figures (model parameters):
*   ib_na       bridge rest current: the current into T at I = 0, less IS_X
*   ib_null_na  the same with NULLPH = 1 (the null phase's bridge bias)
*   isx_ua      IS_X, the standing sink on T (Is)
*   isrec_ua    IS_REC, the matched sink on VREC
*   iofs_ua     I_OFS, the standing source into VREC
*   idac_na     I_DAC, the bias of the output trim DAC's reference
*   kz          the Z copy gain: change of the Z current over the change of the
*               X stage's current between I = 0 and I = +-10 uA (mean of both)
*   iz0_ua      Z current at rest (printed; the model gives kz (IB + Is))
*   law_pct     bridge law at I = +-2 uA: (I_T - sqrt(I^2 + IB^2)) / I, % (printed)
.include refs.sp
vdd vdd 0 {vdd}
vnp np_s 0 dc 0
rnp np_s nullph 1k
* ccii_in's Z outputs: I = v(ictl) uA, out of C's source, into D's sink
vctl ictl 0 dc 0
bcp vdd cin i = max(v(ictl), 0)*1u*(1 - exp(-max(v(vdd, cin), 0)/25m))
bcn cin 0   i = max(-v(ictl), 0)*1u*(1 - exp(-max(v(cin), 0)/25m))
bdp vdd din i = max(-v(ictl), 0)*1u*(1 - exp(-max(v(vdd, din), 0)/25m))
bdn din 0   i = max(v(ictl), 0)*1u*(1 - exp(-max(v(din), 0)/25m))
vmc cin c 0
vmd d din 0
cc30 c 0 30f
cd30 d 0 30f
* VREC and the bias cell's VREC outputs held at 0.30 V, each read on its own
vrec vrec 0 0.30
visrec isrec 0 0.30
viofs iofs 0 0.30
vidac idac 0 0.58
* bias cell: the other bias sinks from VDD (their pins at VDD, inside compliance)
xbias vdd 0 iref nullph vdd ibcout vdd vdd tis isrec rep tr bt idac iofs bias
vmis t tis 0
vx xo t 0
xbridge vdd 0 t c d bt rep tr vref nullph cs ds bridge
xout    vdd 0 rep xo t vrec ibcout tr rep bt ccii_out
ccs cs 0 0.2p
cds ds 0 0.2p

.control
set num_threads=1
op
* the supply level, for the logic inputs that the deck moves
let t = v(vdd)
set vddval = "$&t"
let t = i(vx) - i(vmis)
set it0 = "$&t"
let ibna = 1e9*$it0
echo "ib_na = $&ibna"
let t = i(vx)
set ix0 = "$&t"
let t = i(vrec)
set iz0 = "$&t"
let isx = 1e6*i(vmis)
echo "isx_ua = $&isx"
let isrec = -1e6*i(visrec)
echo "isrec_ua = $&isrec"
let iofs = 1e6*i(viofs)
echo "iofs_ua = $&iofs"
let idac = 1e9*i(vidac)
echo "idac_na = $&idac"
let iz0u = 1e6*$iz0
echo "iz0_ua = $&iz0u"
alter vctl dc = 10
op
let t = i(vx)
set ixp = "$&t"
let t = i(vrec)
set izp = "$&t"
alter vctl dc = -10
op
let t = i(vx)
set ixm = "$&t"
let t = i(vrec)
set izm = "$&t"
let kz = (($izp - $iz0)/($ixp - $ix0) + ($izm - $iz0)/($ixm - $ix0))/2
echo "kz = $&kz"
alter vctl dc = 2
op
let t = i(vx) - i(vmis)
set itp2 = "$&t"
alter vctl dc = -2
op
let t = i(vx) - i(vmis)
set itm2 = "$&t"
let law = 100*(($itp2 + $itm2)/2 - sqrt(4e-12 + $it0*$it0))/2e-6
echo "law_pct = $&law"
alter vctl dc = 0
alter vnp dc = $vddval
op
let ibn = 1e9*(i(vx) - i(vmis))
echo "ib_null_na = $&ibn"
.endc
