* errand-bridge bench logic inputs for the benches that run no logic: the
* reset codes, C0 = 30 (D4, D3, D2 and D1 high) and the null code 32 (N5
* high: no null current), SHORT = 0, NULLPH = 0, CMPCLK = NCMPCLK = 0, the
* balance trim in normal use (BAL = TN = TP = BYP = HOLD = CREF = SWAP = 0,
* BCODE at its reset value 32: B5 high). Each
* level comes through 1 kOhm, a high one from the supply itself, so that it
* follows a supply ramp.
vlogic_lo logic_lo 0 0
rd0 logic_lo d0 1k
rd1 vdd d1 1k
rd2 vdd d2 1k
rd3 vdd d3 1k
rd4 vdd d4 1k
rd5 logic_lo d5 1k
rn0 logic_lo n0 1k
rn1 logic_lo n1 1k
rn2 logic_lo n2 1k
rn3 logic_lo n3 1k
rn4 logic_lo n4 1k
rn5 vdd n5 1k
rshort logic_lo short 1k
rnullph logic_lo nullph 1k
rcmpclk logic_lo cmpclk 1k
rncmpclk logic_lo ncmpclk 1k
rbal logic_lo bal 1k
rtn logic_lo tn 1k
rtp logic_lo tp 1k
rb0 logic_lo b0 1k
rb1 logic_lo b1 1k
rb2 logic_lo b2 1k
rb3 logic_lo b3 1k
rb4 logic_lo b4 1k
rb5 vdd b5 1k
rbyp logic_lo byp 1k
rhold logic_lo hold 1k
rcref logic_lo cref 1k
rswap logic_lo swap 1k
