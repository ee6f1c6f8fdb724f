# det_err bench CPU (architecture.md, CI budget: at most 180 s a sample), attempt 6

Where the time goes (ss_cold, mismatch sample 1, cells/pa_det.sp with the three-copy
replica): of 52.9k time points, phase 1 (196.7 ns under the RF) takes 41.2k, 87 a cycle
(median step 4.9 ps), and phase 2 (44 strobes, 450 ns) 11.8k, 268 a strobe. Phase 1 alone:
168.6 s of the sample's 226.6 s of CPU.

What changed (tried on a copy of that deck, phase 1 only): the RF drive's PULSE sources as
B sources of the same trapezoids, so that their corners set no breakpoints. Phase 1 holds
about twice the time points in the 17 ps after each of the four corners a cycle as
elsewhere; without the breakpoints the step control meets the same corners by its error
estimate.

Figure: 166.3 s against 168.6 s of CPU for phase 1 (1.4 %), the eight codes' levels within
0.06 mV. Not taken: the RF drive stays the specification's PULSE sources
(benches/inc/rf_drive.sp).

Commands: `/usr/bin/time -v ngspice -b detector.sp` in build/lead/expA (the whole deck with
every time point written), expB (phase 1, PULSE) and expC (phase 1, B sources), copies of
`signoff sim dev/det.toml detector --corner ss_cold --samples 2 -j 2 --out build/lead/new_ss_cold`'s
sample-1 deck.
