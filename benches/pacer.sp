* errand-bridge step pacer, included by main and imb_step: while EN is high it
* holds ngspice's time step under 10 ns at pace_f in a netlist with an
* event-driven element (under 18 ns without one: see below), and while EN is
* low it leaves the step alone. ngspice's maximum step is one figure for the whole run, and
* each source breakpoint costs about four steps (the step after one is cut
* to a tenth and its order to one); the pacer works through the
* truncation-error control instead: three sines 120 degrees apart, gated by
* EN, each on its own 1 kOhm / 1 pF, whose charges the step must follow.
* Nothing here connects to the circuit under test. The step it sets, with
* the configuration's reltol of 1e-4, on an RC alone at pace_f = 3 MHz: at
* most 8.8 ns, 6.2 ns on average, with an event-driven element in the
* netlist (main has its logic's bridges), and twice that without one; it
* scales as 1 / pace_f. The circuit's own truncation error can only make
* the step shorter.
.param pace_f = 3e6
.subckt step_pacer en f={pace_f}
b0 s0 0 v = v(en) * sin(6.283185307179586 * {f} * time)
b1 s1 0 v = v(en) * sin(6.283185307179586 * {f} * time + 2.0943951023931953)
b2 s2 0 v = v(en) * sin(6.283185307179586 * {f} * time + 4.1887902047863905)
r0 s0 p0 1k
r1 s1 p1 1k
r2 s2 p2 1k
c0 p0 0 1p
c1 p1 0 1p
c2 p2 0 1p
.ends step_pacer
