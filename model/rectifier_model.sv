// errand-bridge: real-number model of the rectifier (analog top around the
// trim logic). Port list fixed; the body is a placeholder that holds every
// output at its idle level until the equations are filled in.
`timescale 1ns / 1ps

module rectifier_model (
    input  real        vin,      // V at the VIN pin (VCM = 0.6 V)
    input  logic       short_i,  // SHORT: 1 = input conveyor's Y on VCM (search), 0 = on VIN
    input  logic       nullph,   // null phase (bridge at IB/16)
    input  logic [5:0] code,     // output trim DAC
    input  logic [5:0] ncode,    // null DAC, offset binary
    input  logic       cmpclk,   // comparator strobes (rising edge decides)
    input  logic       ncmpclk,
    output logic       cmpout,   // VOUT > VREF + offset, held until next strobe
    output logic       ncmpout,  // CS > DS (null comparator)
    output real        vrec, vout, vref);

  initial begin
    cmpout  = 1'b0;
    ncmpout = 1'b0;
    vrec    = 0.30;
    vout    = 0.30;
    vref    = 0.30;
  end

endmodule
