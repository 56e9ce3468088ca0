* core: the drawn core of errand-bridge, the current-biased diode bridge and
* the output conveyor that biases it, with the bridge's foot driver.
*
* Ports  VDD VSS  supply
*        VREF     0.30 V: the foot of the TR diode
*        C, D     bridge side nodes; ccii_in's Z+ sources +I into C, its Z- sinks I from D
*        REP      replica top: the bias cell sources I_REP (IB/2 = 71 nA; IB/32 in
*                 the null phase) into it; ccii_out's Y and the foot driver's sense
*        T        bridge top = ccii_out X (and XS): held at REP; the bias cell sinks
*                 Is = 5 uA from it
*        VREC     ccii_out Z: a 1:1 copy of the X current, sqrt(I^2 + IB^2) + Is
*        IBIAS    1.0 uA sunk by the bias cell (a PMOS diode to VDD inside ccii_out)
*        TR       TR = VREF + V_D(I_TR): the bias cell sources I_TR ~10 uA into the
*                 bridge cell's TR diode (one finger of the bridge diode)
*        BT       bridge and replica foot: the foot driver in ccii_out sinks the
*                 bridge current, I_REP and the standing IS_F (5 uA, sourced by the
*                 bias cell) so that REP = TR, hence T = TR and BT = TR - 2 V_D(IB/2)
*        NULLPH   1 in the null phase: the sense switches join C to CS and D to DS
*        CS, DS   the null comparator's inputs
*
* The translinear loop T -> Da -> C -> Dc -> BT against the replica
* REP -> Dr1 -> Dr2 -> BT gives Ia*Ic = Ib*Id = I_REP^2, so the current out
* of X is sqrt(I^2 + IB^2) + Is, IB = 2 I_REP = 143 nA. The cells are the xschem
* leaves build/bridge.spice and build/ccii_out.spice; the two loops (X to XS,
* REP to FS) close here, and the loop benches break them.

.subckt core VDD VSS VREF C D REP T VREC IBIAS TR BT NULLPH CS DS
xbridge VDD VSS T C D BT REP TR VREF NULLPH CS DS bridge
xout    VDD VSS REP T T VREC IBIAS TR REP BT ccii_out
.ends core
