# errand-bridge: datasheet

A current-mode precision full-wave rectifier for SKY130 (sky130A), for a
wearable bioimpedance front end. It turns a 2 to 200 mV peak carrier
(50 kHz nominal) on VIN into a DC magnitude on VOUT: 0.64 V above VREF at
200 mV peak, linear within 1 % of full scale. All-conveyor topology: an
input current conveyor (CCII) turns VIN - VCM into a current through R1, a
current-biased diode bridge takes its magnitude, an output CCII copies the
bridge-top current to VREC, and R2 with an Rf-Cf filter gives VOUT. A 6-bit
output trim and a 6-bit input-side null, searched by the on-chip logic
`trim_sar` against two comparators, remove the offset.

Where a figure comes from: every figure below names the run that made it and
what was simulated. "Extracted" means the drawn core (bridge and ccii_out,
`layout/core.tcl`) as its capacitance-only extraction with the other cells
as schematics; "schematic" means schematics only; "model" means the
real-number model (`model/rectifier_model.sv`, doc/model.md).

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 .. 1.98 V, 0 V | one supply; VSS is the only substrate tie |
| VIN | analog in | VCM +- 0.2 V | the carrier; the bench drives it through 1 kOhm |
| VCM | analog in | 0.60 V | input common level (R1's return), from a low-impedance reference (10 Ohm in the benches) |
| VREF | analog in | 0.30 V | output reference (R2, Cf, the comparator's other input) |
| IREF | analog in | 1.0 uA sunk from the pin | bias reference; every bias current is a copy |
| VOUT | analog out | VREF .. VREF + 0.7 V | the rectified mean, Rf-Cf filtered (tau 14 us); 2 pF load, no DC load |
| VREC | analog out | VREF .. VREF + 1.05 V | the unfiltered rectified voltage (R2's top) |
| SHORT | logic in | 0 / VDD | 1: the input conveyor's Y on VCM (trim search); from trim_sar |
| NULLPH | logic in | 0 / VDD | 1: null phase (bridge at IB/16, sense switches closed); from trim_sar |
| D5..D0 | logic in | 0 / VDD | output trim code CODE (sinks CODE x 21.4 nA from VREC); reset 30 |
| N5..N0 | logic in | 0 / VDD | null code NCODE, offset binary (32 = no current); reset 32 |
| CMPCLK, NCMPCLK | logic in | 0 / VDD | strobes of the output and null comparators (rising edge decides) |
| CMPOUT, NCMPOUT | logic out | 0 / VDD | VOUT > VREF; CS > DS (held until the next strobe) |

The trim logic `trim_sar` (rtl/trim_sar.sv) drives SHORT, NULLPH, D, N and
the strobes from CLK (1 MHz), RST_N (asynchronous, active low), TRIM_EN and
the two comparator outputs, and reports TRIM_DONE.

## Operating conditions

| quantity | min | typ | max |
|---|---|---|---|
| VDD | 1.62 V | 1.8 V | 1.98 V |
| temperature | 0 C | 27 C | 70 C |
| carrier amplitude (peak) | 2 mV | | 200 mV |
| carrier frequency | | 50 kHz | 500 kHz (crossover row); 1 MHz is a stretch row, not met |
| CLK (trim logic) | | 1 MHz | |
| IREF | | 1.0 uA | |

Corners of the sign-off: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C,
resistors and capacitors high), ff_hot (ff, 1.98 V, 70 C, low); mismatch
over 8 fixed-seed samples at each corner where matching sets a row.

## Using it: power-up and trim

1. Raise VDD with RST_N low; CODE = 30 and NCODE = 32 (the reset codes) hold
   the output within a few mV of its trimmed value at tt.
2. Release RST_N and wait at least 400 us after VDD reaches 90 % before
   raising TRIM_EN (the startup row's bound; the analog top is ready within
   55 to 76 us at the three corners).
3. A rising edge of TRIM_EN starts a search: 879 CLK periods (879 us at
   1 MHz) to TRIM_DONE: a null phase (NCODE, 86 periods, the bridge at IB/16)
   then the offset phase (CODE, 790 periods, 112 a trial for the filter to
   settle). VIN is not watched during the search (SHORT = 1). A TRIM_EN edge
   during a search is ignored. Note: if TRIM_EN is already high when RST_N is
   released, the synchroniser sees that as a rising edge and a search starts
   (found by the logic bench's authors in a separate Icarus run; the bench
   does not test it).
4. After TRIM_DONE the codes hold until the next search or reset.

## Electrical characteristics

TABLE

## Error budget: where the errors come from

OFFSET

## Noise (an estimate)

ngspice has no periodic noise analysis and its devices are silent in a
transient, so this is an estimate from `.noise` at two operating points of
the analog top at the reset codes (benches/noise.sp, `signoff sim
signoff/rectifier.toml noise --corner tt,ss_cold,ff_hot`, commit 56995bd,
extracted core): the rms noise of VOUT - VREF from 1 Hz to 10 MHz (the Rf-Cf
filter sets the band), referred to the input by G = 5.027. It leaves out the
clocked parts (comparators, logic) and the carrier's switching of the bridge.

| operating point | tt | ss_cold | ff_hot |
|---|---|---|---|
| at rest (VIN = VCM), output, uV rms | 69.2 | 71.5 | 68.2 |
| steered (VIN = VCM + 100 mV DC), output, uV rms | 215.6 | 222.5 | 205.0 |
| steered, referred to the input, uV rms | 42.9 | 44.3 | 40.8 |

## Layout

LAYOUT

## Plots

PLOTS

## Known limits

LIMITS
