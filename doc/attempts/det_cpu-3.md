# det_err bench CPU (design review R8: at most 90 s a sample), attempt 3

What changed: the bench's reltol, 3e-4 against ngspice's default 1e-3.

Figure: 0.55 s of CPU per simulated ns at 1e-3 against 0.78 s/ns at 3e-4 (about 270 s a
sample at 1e-3, still three times the budget); at 1e-3 the comparator's decisions within
5 mV were erratic (doc/failures.md), so 3e-4 is kept.

Command: `signoff sim dev/det.toml detector_uncal --corner tt --samples 0`, with and
without `.options reltol=3e-4` in the deck.

Analysis: a sample must simulate the PA for the eight codes' settling and two searches
each; at 0.55 to 0.78 s/ns, 90 s covers only 115 to 160 ns of the PA, less than sixteen
searches of three to six strobes need even at a 5 ns strobe. The 90 s of the plan's R8
fix was estimated before the PA existed; the whole run takes about 70 minutes on 8 cores
with this bench (README, CPU time).
