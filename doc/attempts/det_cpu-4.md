# det_err bench CPU (architecture.md, CI budget: at most 180 s a sample), attempt 4

What changed: the detector bench in two phases (benches/detector.py): one transient, paused by
ngspice between the phases. Phase 1 (196.7 ns): the codes 0-7 under the running PA, each
code's detector level, drain level and true power read once settled, no strobe, reltol 1e-3.
Phase 2 (772 ns): the RF source at 0, VDET and the followers' drain held at each code's
phase-1 level, 75 strobes of 10 ns of level search (2 mV steps), reltol 3e-4. Largest time
step 50 ps (the 10 ps of the full search doubled phase 2's time points: 130k against 70k
for the same phase 2, while phase 1 ran at a median step of 3.6 ps at either cap).

Figure: 291.8 s (68 strobes) and 326.7 s (75 strobes) of CPU for one sample at tt, nominal,
on a machine that ran 6 to 8 ngspice processes at the time; about 1.05e5 time points in all,
phase 1 at about 0.85 s of CPU per simulated ns and phase 2 at about 1.8 s a strobe (about
580 time points of the whole macro a strobe, each some 2 ms). Missed by 1.6 to 1.8 times;
against about 890 s a sample for the full search under the RF, 2.7 to 3 times less.

Command: `signoff sim dev/det.toml detector_uncal --corner tt --samples 0 -j 1 --out build/det/nom_detector_uncal`
(cpu_s in its command.log; `/usr/bin/time`: 324.8 s user).

Next: phase 2 costs the whole macro's device evaluations at every time point although only
pa_det and pa_comp move; fewer strobes need a better prediction of each trip than the servo
of phase 1 gives at code 7 (its distance from the trip moved by 16 to 18 mV from code 6 to 7),
and phase 1's length is held by the detector's settling (20 ns a code).
