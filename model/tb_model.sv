// errand-bridge: carrier bench for the real-number model (the model bench and
// the model records run it). Fixed codes and SHORT from plusargs (+BCODE, the
// balance knob, 32 by default; the balance phase's other inputs held at 0, as
// in normal use); the carrier
// is a list of segments read from +SEGS=FILE, one a line:
//     duration_s  amplitude_v  fcar_hz  average_s
// vin = VCM + amplitude sin(2 pi fcar (t - segment start)), so that each
// segment starts at a zero crossing. For each segment the bench prints
//     seg K amp A fcar F vout V vrec V
// with the means of VOUT - VREF and VREC - VREF over the segment's last
// average_s, and "done" at the end. A missing or garbled file is fatal.
`timescale 1ns / 1ps

module tb_model;
  real        vin, vrec, vout, vref;
  logic       short_i, nullph, cmpclk, ncmpclk;
  logic [5:0] code, ncode, bcode;
  logic       cmpout, ncmpout;

  rectifier_model dut (.vin(vin), .short_i(short_i), .nullph(nullph), .code(code),
                       .ncode(ncode), .cmpclk(cmpclk), .ncmpclk(ncmpclk),
                       .cmpout(cmpout), .ncmpout(ncmpout), .vrec(vrec), .vout(vout),
                       .vref(vref), .bal(1'b0), .tn(1'b0), .tp(1'b0), .bcode(bcode),
                       .byp(1'b0), .hold(1'b0), .cref(1'b0), .swap(1'b0));

  integer fd, k, n, ic, inc, ibc, ish, inp, cnt;
  string  segs;
  real    dur, amp, fcar, tavg, t0, t, dt, vcm, so, sr;

  initial begin
    ic = 30; inc = 32; ibc = 32; ish = 0; inp = 0; dt = 10.0e-9; vcm = 0.6;
    void'($value$plusargs("CODE=%d", ic));
    void'($value$plusargs("NCODE=%d", inc));
    void'($value$plusargs("BCODE=%d", ibc));
    void'($value$plusargs("SHORT=%d", ish));
    void'($value$plusargs("NULLPH=%d", inp));
    void'($value$plusargs("DT=%f", dt));
    void'($value$plusargs("VCM=%f", vcm));
    code = ic[5:0]; ncode = inc[5:0]; bcode = ibc[5:0]; short_i = ish[0];
    nullph = inp[0]; cmpclk = 1'b0; ncmpclk = 1'b0;
    vin = vcm;
    if (!$value$plusargs("SEGS=%s", segs)) $fatal(1, "no +SEGS=FILE");
    fd = $fopen(segs, "r");
    if (fd == 0) $fatal(1, "cannot open %s", segs);
    k = 0;
    // sample vin and the outputs half a model step after each model update
    #(dt * 0.5e9);
    while (!$feof(fd)) begin
      n = $fscanf(fd, "%f %f %f %f\n", dur, amp, fcar, tavg);
      if (n != 4) begin
        if ($feof(fd) && n <= 0) break;
        $fatal(1, "segment %0d: garbled line in %s", k, segs);
      end
      if (dur <= 0.0 || tavg <= 0.0 || tavg > dur || fcar <= 0.0)
        $fatal(1, "segment %0d: bad values", k);
      t0 = $realtime * 1.0e-9;
      so = 0.0; sr = 0.0; cnt = 0;
      t = 0.0;
      while (t < dur) begin
        vin = vcm + amp * $sin(6.283185307179586 * fcar * t);
        #(dt * 1.0e9);
        t = $realtime * 1.0e-9 - t0;
        if (t > dur - tavg) begin
          so = so + (vout - vref);
          sr = sr + (vrec - vref);
          cnt = cnt + 1;
        end
      end
      cmpclk = 1'b1; ncmpclk = 1'b1;
      #(dt * 0.5e9);
      cmpclk = 1'b0; ncmpclk = 1'b0;
      #(dt * 0.5e9);
      $display("seg %0d amp %.6e fcar %.6e vout %.9e vrec %.9e cmp %0d ncmp %0d", k, amp, fcar,
               so / cnt, sr / cnt, cmpout, ncmpout);
      k = k + 1;
    end
    if (k == 0) $fatal(1, "no segment in %s", segs);
    $display("done");
    $finish;
  end
endmodule
