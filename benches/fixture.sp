* errand-bridge bench fixture, included by the decks of the analog top: the
* references (refs.sp), the comparators' outputs' loads, VOUT's load, and the
* analog top itself. Each deck adds VDD, the carrier on VIN (through 1 kOhm)
* and the logic inputs (through 1 kOhm).
.include ../blocks/rectifier.spice
.include ../blocks/core.spice
.include refs.sp
* VOUT: 2 pF load, no DC load; CMPOUT, NCMPOUT: a logic input's few fF
cload vout 0 2p
ccmpout cmpout 0 5f
cncmpout ncmpout 0 5f
xdut vdd 0 vin vcm vref iref vrec vout short nullph d0 d1 d2 d3 d4 d5
+ n0 n1 n2 n3 n4 n5 cmpclk cmpout ncmpclk ncmpout
+ bal tn tp b0 b1 b2 b3 b4 b5 byp hold cref swap rectifier
