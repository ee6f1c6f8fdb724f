# cmp_offset, attempt 2

Row: cmp_offset (at most 1 mV, mean + 3 sigma of 20 samples, every corner).

What changed: cells/pa_comp.sp with transmission-gate swap (l = 0.35 um, w = 12 um) and
sampling gates after the swap, and a level shift (about 31 fF to a plate PL, 25 fF to VSS
on each of A and B) that takes the pair's gates down about 0.42 V after sampling, timed
by a NAND interlock and an inverter chain (doc/failures.md 32-35).

Figure: 0.32 mV at ss_cold and 0.53 mV at ss_hot (met), 1.03 mV at tt (worst sample
1.19 mV) and 1.90 mV at ff_hot with one of 20 samples saturating the +-32 mV window
(missed). What is left after averaging grows about with the square of the raw offset
(raw sigma 8.4 mV at 0.2 V common mode, tt).

Command: `signoff sim dev/det.toml cmp_offset --corner C --samples 20 -j 2`, on a copy of
the project holding this pa_comp.sp.
