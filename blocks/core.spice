* core: the drawn core of errand-bridge, the current-biased diode bridge and
* the output conveyor that biases it and drives its foot.
*
* Ports  VDD VSS  supply
*        VREF     0.30 V; the TR diode's foot
*        C, D     bridge side nodes; ccii_in's Z+ sources +I into C, its Z- sinks I from D
*        REP      replica top: the bias cell sources I_REP into it (IB/2 = 71 nA,
*                 IB/32 in the null phase); ccii_out's Y and FS
*        T        bridge top = ccii_out X (and XS), held at REP; the bias cell
*                 sinks Is = 5.0 uA from it
*        VREC     ccii_out Z: a 1:1 copy of the X current, sqrt(I^2 + IB^2) + Is
*        IBIAS    1.0 uA sunk by the bias cell (a PMOS diode to VDD inside ccii_out)
*        TR       bridge-top reference: the bias cell sources I_TR ~10 uA into
*                 the TR diode, TR = VREF + V_D(I_TR)
*        BT       bridge foot: the bias cell sources IS_F = 5 uA into it; the foot
*                 driver sinks it with the bridge current, holding REP = TR
*        NULLPH   null phase (logic): closes the sense switches C -> CS, D -> DS
*        CS, DS   sense outputs to the null comparator
*
* The translinear loop T -> Da -> C -> Dc -> BT against the replica
* REP -> Dr1 -> Dr2 -> BT gives Ia*Ic = Ib*Id = I_REP^2, so the current out
* of X is sqrt(I^2 + IB^2) + Is, IB = 2 I_REP = 143 nA. The foot loop holds
* REP = TR, so T = TR and BT = TR - 2 V_D(IB/2). The cells are the xschem
* leaves build/bridge.spice and build/ccii_out.spice.

.subckt core VDD VSS VREF C D REP T VREC IBIAS TR BT NULLPH CS DS
xbridge VDD VSS T C D BT REP TR VREF NULLPH CS DS bridge
xout    VDD VSS REP T T VREC IBIAS TR REP BT ccii_out
.ends core
