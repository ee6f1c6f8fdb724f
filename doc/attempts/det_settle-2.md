# det_settle (VDET's one-cycle average within 1 mV of the dwell's end, at most 10 ns after an upward code step), attempt 2

What changed (kept; doc/failures.md 91 to 100, 101 to 107, 108): pa_det's hold on an internal
node H (a 160 um, l=0.5u follower at 20 uA, CH 0.5 pF, the tap's DC through 1 kohm from a 10 pF
VB, the sinks' gate NB and the followers' drain DD stiffened), VDET behind a two-pole RC
(3.5 kohm into 300 fF, then 3.3 kohm into pa_comp's pin); pa_comp with a complementary cascoded
input stage inside its swap, so its sampling no longer kicks the pins (0.06 to 0.27 mV on the
kick bench against 72 to 120 mV); the bench's phase 2 holds H.

Figure (the detector bench, nominal, 20 ns dwells): settle_ns 17.04 (tt), 17.40 (ss_cold),
17.45 (ss_hot), 16.14 ns (ff_hot); with it ripple_mv 0.75, 0.75, 0.70 and 0.77 mV and kick_mv
0.41, 0.58, 0.61 and 0.19 mV, both within their 1 mV. pa_det alone with 50 fF pins (the cell's
first cut, second pole 13 kohm): 9.1 to 11.9 ns at 0.7 V peak and 12.4 to 16.1 ns at 1.8 V
peak. pa_det alone on 430 fF pins (the committed cell, against the level 40 ns after the step): 18.1 and 24.4 ns at
ss_cold, 15.8 and 21.9 ns at ff_hot, at 0.7 and 1.8 V peak (doc/failures.md 111). Faster RCs on the macro (2 kohm / 200 fF and 2 kohm into the pin): 14.85 (ss_hot) and
12.59 ns (ff_hot), with ripple_mv 1.21 and 2.16 mV.

Why it stays short of 10 ns (doc/failures.md 98): the follower's Cgs puts G's swing on the
hold (0.12 V peak to peak), and two real poles that take it to under 1 mV at 2.4 GHz need about
5 ns more than the hold's own 2 to 3 ns; pa_comp's 0.43 pF pin makes the second pole the
slower one.

Commands: `make cal` (tt: build/detector_cal/spec/detector_uncal/tt/command.log); `signoff sim
dev/det.toml detector --corner C --samples 0 -j 1 --out /work/runs/n_C` (ss_cold) and, on copies
of the tree with each RC, `--out /work/runs/vN/C` (ss_hot, ff_hot); `signoff sim dev/det.toml
det_settle --corner C` (pa_det alone).
