* core: the drawn core of errand-bridge, the current-biased diode bridge and
* the output conveyor that biases it.
*
* Ports  VDD VSS  supply
*        VREF     0.30 V; the bridge foot BT and the replica foot sit on it
*        C, D     bridge side nodes; ccii_in's Z+ sources +I into C, its Z- sinks I from D
*        REP      replica top: the bias cell sources I_REP = 71 nA into it; ccii_out's Y
*        T        bridge top = ccii_out X (and XS): held at REP = VREF + 2 V_D(71 nA);
*                 the bias cell sinks Is = 5.0 uA from it
*        VREC     ccii_out Z: a 1:1 copy of the X current, sqrt(I^2 + IB^2) + Is
*        IBIAS    1.0 uA sunk by the bias cell (a PMOS diode to VDD inside ccii_out)
*
* The translinear loop T -> Da -> C -> Dc -> BT against the replica
* REP -> Dr1 -> Dr2 -> BT gives Ia*Ic = Ib*Id = I_REP^2, so the current out
* of X is sqrt(I^2 + IB^2) + Is, IB = 2 I_REP = 143 nA. The cells are the xschem
* leaves build/bridge.spice and build/ccii_out.spice.

.subckt core VDD VSS VREF C D REP T VREC IBIAS
xbridge T C D VREF REP bridge
xout    VDD VSS REP T T VREC IBIAS ccii_out
.ends core
