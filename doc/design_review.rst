errand-bridge: cases from the second review of the plan
=======================================================

The second review read the plan and the specification without simulating.
Each case below was held against the circuit as built, by the shortest run
that shows it; what was run, and what it gave, is stated with the case. The
project's review table (findings R1 to R19, each with its run and result) is
in the project's review document.

Case 1: an input-side offset unbalances the two half-waves
----------------------------------------------------------

The case holds. A voltage offset Voff at the input conveyor makes the two
half-wave peaks at 20 mV correspond to 20 mV + Voff and 20 mV - Voff, so the
imbalance is about 2 Voff / 20 mV: 0.3 mV already spends the 3% limit. The
trim DAC can't help: it takes the same current from both half-waves. The
locked imbalance row runs without mismatch, so it can't see it.

Built so far: the input conveyor's own offset is 0.41 mV sigma (30 mismatch
samples at tt, block bench ``blk_ccii_in``, schematic). Its Z outputs add a
second, larger term that acts the same way: the ZP - ZN difference of their
rest currents is 179 nA sigma (same run), which at R1 = 10 kOhm is an input
offset of about 1.8 mV sigma.

Rule kept then: a project row ran the xover bench's imbalance figure over 8
fixed-seed mismatch samples at tt, ss_cold and ff_hot, against the same 3%
limit. In the CI run on commit 1fa6d09 it read 3.6% to 49% (worst at ff_hot),
every sample over the limit, while the nominal imbalance row read 0.86 / 0.92
/ 2.0% at tt / ss_cold / ff_hot.

Since then (second and third cuts): the locked imbalance row itself runs over
8 samples at each corner, on the main bench after the whole trim search, and
the input conveyor carries a null DAC into X that a null phase of the search
sets from V(C) - V(D) at IB/16 (review findings R12 and R17). The null works:
in the CI run on commit 310b26f (main bench, 8 samples at each corner,
schematic) the null codes spread from 17 to 41, and the nominal imbalance is
0.64 / 1.87 / 1.31% at tt / ss_cold / ff_hot. The row is still missed, 0.37%
to 5.74% with 7 of 24 samples over 3%, now from the second term the null
can't remove: the two half-waves' gain difference at the 2 uA peaks, 3.3%
sigma over 30 samples of the input conveyor's block bench (finding R19; five
recorded attempts in the failure notes). It stays on the pending list; the
next step is a balance trim from the output path.

Case 2: VREC read while the filter still moves
-----------------------------------------------

The case held for the plan, which averaged VREC "with no filter wait": until
Cf has settled, Rf draws current from VREC, which then reads low by
R2 / (R2 + Rf) of VOUT's remaining error.

Fixed in the benches: ``lin`` and ``xover`` discard the first 160 us of each
200 us segment (8 time constants at the slowest corner's 20 us; 11 at tt)
after every change of amplitude or frequency, then average VREC over whole
periods of the carrier. Rule kept: two project rows, ``lin_settled`` and
``xover_settled``, print the largest difference between VREC's mean and
VOUT's mean over the averaging windows (zero once no mean current flows in
Rf), against 0.05% of full scale and 0.3% of the 50 kHz mean.
