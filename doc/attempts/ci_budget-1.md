# ci_budget (architecture.md, CI budget: the whole run of `.ci/run`, faults included, at most 60 minutes on 8 cores), attempt 1

Before: the sign-off starts the runs of the locked rows first (pout, wake, pdown, vpeak,
the 80 detector samples: about 36 minutes on 8 cores), then the project's rows in the order
of their [[spec]] entries. det_loop, first among them, was one run a corner of about 25
minutes (the two-phase bench, then the tester's full search of the eight codes, 947 ns
under the RF), so the whole run was the sum: 1 h 2 min 26 s (run of 491aefc), with six
cores idle for most of det_loop's last 16 minutes.

What changed: the full search is split in three runs a corner, side by side
(benches/detector_loop.py, the row's `at = {loop_part = [0, 1, 2]}`): codes 0-2 from the
start (372 ns); a lead-in search at code 2, then codes 3-5 (487 ns); a lead-in at code 5,
then codes 6-7 (372 ns). The lead-in gives the first judged code the history that it has in
the whole search (a code held and searched for 100 ns before the step); it is printed
(lead_diff_db) and not judged. Each part runs the whole two-phase bench (about 200 s).

Figures:
1. Two parts (codes 0-3; a lead-in at code 3, then 4-7), tt and ss_cold, four runs side by
   side: the judged codes' trips equal the whole search's of the run of 491aefc to the DAC
   step (tt 0.3755 dB at code 0, ss_cold 0.5413 dB at code 0, codes 4-7 0.0182 to
   0.1109 dB as before); the lead-in code 3 read 0.32 dB (tt) and 0.38 dB (ss_cold) off
   against 0.08 and 0.38 dB in the whole search. CPU 968 and 1288 s (tt), 1039 and 1238 s
   (ss_cold). `signoff sim signoff/osapa24.toml detector_loop --corner C --samples 0 --at
   loop_part=P -j 1 --out build/lead/split/C_P`.
2. Kept, three parts: whole run of b3c5f51 (`.ci/run` on a clean clone, 2026-12-23 15:31
   to 16:42 UTC, with a design-only diagnosis's two ngspice runs sharing the machine): the
   judged codes as the whole search within 0.02 dB (ss_cold code 7 0.073 against
   0.056 dB, the others equal); CPU 731, 956 and 824 s (tt), 793, 996 and 805 s (ss_cold);
   the six runs from 16:21 to 16:41 UTC. That run took 1 h 10 min 21 s, the detector samples
   205 to 245 s on average on the loaded machine, so it is not the budget's figure.
3. Kept, the quiet whole run of b3c5f51 (`.ci/run` on a clean clone, 2026-12-23 17:03 to
   18:00 UTC, nothing else running): 56 min 40 s, 444 CPU-minutes, SIGNOFF OPEN; the locked
   rows' runs dispatched by 17:38, det_loop's six runs 17:38 to 17:59 (CPU 764, 1015 and
   862 s at tt, 840, 1042 and 859 s at ss_cold), the planted faults 63 s. Met, with 3 min
   20 s to spare: the run is still the locked rows' 35 minutes plus det_loop's longest part.
   The run of e0ddee1 (the same benches, 18:10 to 19:08 UTC, nothing else running): 57 min
   35 s, det_loop's runs from 38 minutes into the run; the margin is 2 to 3 minutes.
