# det_loop (two-phase detector bench against the tester's full search, max 0.1 dB), attempt 4

What changed: pa_det's replica as three followers at 30 uA with 100 fF on VREP
(doc/attempts/det_err-2.md), the calibration regenerated; then the full search's windows
(benches/detector_loop.py).

Figures (nominal; largest |P_det two-phase - P_det full search| over the codes):
1. With the three-copy replica, the full search as before (1 mV steps, POL = 0 +-16 mV,
   +-32 mV at code 0, POL = 1 +-16 mV): tt 0.29 dB at code 0, codes 1-7 0.02 to 0.12 dB
   (was 0.47 dB at code 0 and 0.11 to 0.15 dB at codes 1-5); offset_full_mv 6.5. ss_cold:
   no figure, the POL = 0 searches of codes 1-3 ended at their top (the full search reads
   over 16 mV higher there; 0.56 dB at code 0 and at least 0.40 to 0.49 dB at codes 1-3).
   CPU 1510 and 1528 s. Whole run of 2026-12-23 07:13 UTC (`.ci/run` on a clean clone of
   49d0683), bench detector_loop.
2. The full search in 2 mV steps as the two-phase bench's own searches, POL = 0 +-32 mV,
   POL = 1 +-16 mV: tt 0.36 dB at code 0, codes 1-7 0.04 to 0.11 dB; ss_cold 0.55 dB at
   code 0, codes 1-3 0.38 to 0.45 dB, codes 4-7 0.04 to 0.10 dB, but code 6's POL = 1
   search ended at its top (+16 mV from its centre). CPU 1415 and 1427 s.
   `signoff sim dev/det.toml detector_loop --corner C --out build/lead/loop_C` (C = tt,
   ss_cold).
3. Kept: 2 mV steps, both polarities +-32 mV (5 bits each, 81 strobes as before). Whole run
   of 2026-12-23 08:52 UTC (`.ci/run` on a clean clone of adb59a0): tt 0.36 dB at code 0,
   codes 1-7 0.02 to 0.11 dB; ss_cold 0.55 dB at code 0, codes 1-3 0.38 to 0.45 dB, codes
   4-7 0.04 to 0.11 dB; no search at a window edge; CPU 1830 and 1834 s.

Cause: VDET's settling on the macro (doc/failures.md 68): the full search reads each code
over 50 ns and more while VDET still rises, most at ss_cold and at the low codes; the
polarity difference under the RF (offset_full_mv 6.5 to 8.5 mV) differs from phase 2's by
up to 16 mV at ss_cold code 6.
