* errand-bridge bench references: VCM and VREF through their 10 Ohm bench
* source impedances, and IREF, the bench reference current (1.0 uA sunk from
* the pin). Included by every bench of the analog top.
vcm_src vcm_s 0 0.6
rcm vcm_s vcm 10
vref_src vref_s 0 0.3
rref vref_s vref 10
iref iref 0 1u
