# det_err bench CPU (architecture.md, CI budget: at most 180 s a sample), attempt 8

What changed (tried on a copy of the deck, phase 1 only): ngspice's KLU solver
(`.options klu`) in place of its default here, Sparse 1.3 ("Using SPARSE 1.3 as Direct
Linear Solver" in the log of every run so far).

Figure: 195.1 s against 189.8 s of CPU for phase 1 (the Sparse run side by side with the
reltol runs of doc/attempts/det_cpu-7.md, the KLU run a few minutes later; the whole run of
`.ci/run` used the other cores during both); the eight codes' levels within 0.02 mV. No
gain, so the matrix solve is not where the time goes; most likely the devices' model
evaluations are (not profiled): the macro holds about 190 MOS instances, 89 of them in
pa_comp, and ngspice evaluates every one at each iteration. Not taken.

Command: `/usr/bin/time -v ngspice -b detector.sp` in build/lead/klu, a copy of
build/lead/rt2e-3's deck with `.options reltol=2e-3 klu`.
