# det_loop (two-phase detector bench against the tester's full search, max 0.1 dB), attempt 1

What changed: first run of the row's bench, benches/detector_loop.py: the two-phase bench
(benches/detector.py: levels under the running PA, then the trips with the RF off and VDET and
the followers' drain held through 1 ohm) and then the tester's full search under the running
PA (10 ns strobes, reltol 3e-4, 10 ps largest step), each search centred on the two-phase trip
of its code and polarity, 1 mV steps, POL = 0 +-16 mV, POL = 1 +-8 mV about the POL = 0 trip
plus the two-phase polarity difference.

Figure (tt, nominal): the run failed: 5 of 16 full searches ended at their window edge, all
POL = 1 (codes 1, 2, 4, 5, 6, at the top). Lower bounds: code 0 0.48 dB (full 683.0 mV against
670.2 mV two-phase; both polarities 11 and 15 mV higher under the RF), codes 1-6 at least 0.05
to 0.09 dB, code 7 0.02 dB. The POL = 0 trips of codes 1-6 agree within 1 mV; the POL = 1 trips
lie 8 mV or more above the two-phase ones, so the full search's polarity difference is larger
(offset_full_mv 14.5 against 7 to 11 mV in phase 2). CPU: 324.9 s two-phase, 1203.3 s full,
1528.2 s in all (budget 15 min).

Command: `signoff sim dev/det.toml detector_loop --corner tt --samples 0 -j 1 --out build/det/nom_detector_loop`.

Cause (not confirmed): phase 2 holds VDET through 1 ohm, so the comparator's kickback onto
VDET, which under the RF lands on the 1 pF hold capacitor with the follower conducting only
near the RF peaks, is gone, and the kickback changes side with POL; code 0's first search
under the RF starts at 35 ns, before the detector and the PA have settled from the operating
point (the two-phase bench reads code 0 at 40 ns).
Next: hold VDET in phase 2 through the follower itself (its gate held so that VDET sits at the
phase-1 level) or through an impedance like the follower's, rerun det_loop with POL = 1
windows of +-16 mV, and start the full search's code 0 at 40 ns as the two-phase bench reads it.
