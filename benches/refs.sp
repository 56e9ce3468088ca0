* errand-bridge bench references: VCM and VREF through their 10 Ohm bench
* source impedances, and IREF, the bench reference current (1.0 uA sunk from
* the pin by a source with 1 GOhm output resistance and real compliance: it
* can't pull the pin below VSS, R16). Included by every bench of the analog top.
.include sources.sp
vcm_src vcm_s 0 0.6
rcm vcm_s vcm 10
vref_src vref_s 0 0.3
rref vref_s vref 10
xiref iref 0 bsink i0=1u r=1g
