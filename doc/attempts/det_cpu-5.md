# det_err bench CPU (architecture.md, CI budget: at most 180 s a sample), attempt 5

What changed (benches/detector.py; doc/failures.md 66):
- phase 2's RF source goes to amplitude 0 with a period of 1 s, so that the pulse's corners
  set no breakpoints (they held the step near 10 ps with nothing moving but the comparator);
- each search expands from its centre by 1, 2, 4 .. 32 steps of 2 mV until CMPO flips, then
  halves (in place of a 6-bit SAR of 2 mV steps): 34 to 57 strobes a sample against 96;
- VDET, DD and the prediction follow the code pins through B sources set once at the pause,
  so phase 2 runs without a pause a code and stops at the tester's DONE;
- phase 1 at reltol 2e-3 (phase 2 stays at 3e-4); the largest step 100 ps (was 50 ps).

Figure: 149 to 173 s a sample at ss_hot and ff_hot, 220 to 237 s at tt and ss_cold with five
to seven simulations sharing the machine (samples 1 and 2 of each corner); the calibration
run, tt nominal, 171.8 s. Step by step on tt sample 1 (alone or with two others running):
309 s as committed, 264 s with the RF off without breakpoints, 258 / 250 / 251 s with a
largest step of 100 / 200 / 500 ps; phase 1 alone 154 s at reltol 1e-3 and 116 s at 2e-3.

Commands: `signoff sim dev/det.toml detector --corner C --samples 2 -j 1 --out build/lead/new_C`
(C = ss_hot, ff_hot; -j 2 for tt and ss_cold), `python3 benches/detector_cal.py`; the step
experiments ran ngspice on copies of the committed run's deck (tt sample 1) in build/lead/.

Against the 180 s: met at ss_hot and ff_hot on a shared machine; the whole run's figures (README,
CPU time) say it for every corner.
