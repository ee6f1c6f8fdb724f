# det_err bench CPU (architecture.md, CI budget: at most 180 s a sample), attempt 7

What changed (tried on a copy of the deck, phase 1 only): phase 1 at reltol 5e-3 against
the committed 2e-3.

Figure: 123.6 s against 189.8 s of CPU for phase 1 (35 % less; both run side by side while
the whole run of `.ci/run` used the other cores), but the eight codes' VDET levels moved by
-2.5 to -4.4 mV (code 7 -2.5, code 0 -3.9, code 4 -4.2 mV): 0.1 to 0.2 dB, against the
0.2 mV that 1e-3 to 2e-3 moved them (doc/failures.md 66). Not taken: the code-to-code part
alone (1.9 mV) is most of det_loop's 0.1 dB.

Commands: `/usr/bin/time -v ngspice -b detector.sp` in build/lead/rt2e-3 and rt5e-3, copies
of the phase-1 deck of doc/attempts/det_cpu-6.md (ss_cold, mismatch sample 1) with only
`.options reltol` changed.
