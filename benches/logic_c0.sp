* errand-bridge bench logic inputs for the benches that run no logic: the
* reset code C0 = 30 (D4, D3, D2 and D1 high), SHORT = 0, CMPCLK = 0, each
* from a bench source through 1 kOhm.
vlogic_hi logic_hi 0 {vdd}
vlogic_lo logic_lo 0 0
rd0 logic_lo d0 1k
rd1 logic_hi d1 1k
rd2 logic_hi d2 1k
rd3 logic_hi d3 1k
rd4 logic_hi d4 1k
rd5 logic_lo d5 1k
rshort logic_lo short 1k
rcmpclk logic_lo cmpclk 1k
