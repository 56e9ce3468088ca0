* errand-bridge bench current sources with a real output resistance and a
* real compliance: the current falls to zero as the pin comes within a few
* tens of mV of the source's own rail, so a bench source can never pull a pin
* past VSS or VDD (design review R16). Used for the bench reference current
* IREF and for the stand-ins of the bias cell's outputs in the block benches.
*   xname n ref bsink   i0=1u r=1g   sinks i0 from n into ref (ref at or below n)
*   xname vp n  bsource i0=1u r=1g   sources i0 from vp into n (vp at or above n)
* r is the source's output resistance (1 GOhm: a cascoded mirror's order).
.subckt bsink n ref i0=1u r=1g
bi n ref i = {i0} * (1 - exp(-max(v(n, ref), 0) / 25m))
rout n ref {r}
.ends bsink
.subckt bsource vp n i0=1u r=1g
bi vp n i = {i0} * (1 - exp(-max(v(vp, n), 0) / 25m))
rout vp n {r}
.ends bsource
* The output conveyor's Z as a bench source (design review R16): a cascoded
* PMOS copy, ~1 GOhm (MZC's gain over MZ's output resistance: MZ's drain moves
* ~1 mV as VREC swings 0.3 to 1.35 V), that leaves saturation as its pin comes
* within vmin of VDD (MZ and MZC at ~0.1 V VDsat each at 28 uA). The current
* follows a waveform: ctl's voltage, read as amperes (a PWL source in the deck).
*   xname vp n ctl zsource r=1g vmin=0.2
.subckt zsource vp n ctl r=1g vmin=0.2
bi vp n i = v(ctl) * (1 - exp(-max(v(vp, n) - {vmin}, 0) / 25m))
rout vp n {r}
.ends zsource
