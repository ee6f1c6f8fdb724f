# det_settle (VDET's one-cycle average within 1 mV of the dwell's end, at most 10 ns after an upward code step), attempt 1

What changed, tried and reverted (doc/failures.md 81, 82): pa_det with the detector follower at
30 uA on 60 um (0.5 uA/um), the replica at 10 uA on two 2.5 um copies (2 uA/um, four times the
detector's density), CH 0.5 pF, RDD 1.5 kohm, the sinks' gate NB held by a w=2u pass and 0.5 pF,
Vg0 = 7/16 VDD, C2 255 fF (t = 0.30), and a two-pole isolation (3.3 kohm, 0.2 pF, 3.3 kohm,
50 fF) in front of each comparator input; the bench with a 30 ns lead-in and eight 14.2 ns dwells.

Figure: settle_ns 12.49 (tt), 12.62 (ss_cold), 12.28 ns (ff_hot), nominal, against the dwell's end
(14.2 ns after the step); but 10 and 14 of the 16 searches saturated at tt and ss_cold
(doc/failures.md 82), so it was reverted. pa_det and pa_comp alone (hand runs of
dev/det_settle.sp's stimulus, 1 dB steps): to 1 mV of the final level, 20 to 23 ns (tt) and 26 to
28 ns (ss_cold) at VDET behind the isolation, 16 to 20 ns at the hold; the committed pa_det 28 to
30 ns at tt.

The committed pa_det (10 uA, 1 pF, no isolation) in the committed bench (each code read 20 ns
after its step): 20 samples, 19.13 to 19.30 ns at ff_hot and 19.56 to 19.76 ns at ss_cold; nominal
19.54 (tt), 19.70 (ss_cold), 19.49 (ss_hot), 19.21 ns (ff_hot). The one-cycle average is still
moving by more than 1 mV within 2 ns of the read, at every corner.

Commands: `signoff sim dev/det.toml detector_uncal --corner C --samples 0 -j 1 --out
/work/runs/det/m_C` (C = tt, ss_cold, ff_hot, on the tried cell, kept as each run's cells.spice);
`signoff sim dev/det.toml detector --corner C --samples 0 -j 1 --out /work/runs/det/n_C`
(C = ss_cold, ss_hot, ff_hot, committed cells); `make cal` (tt nominal, uncalibrated: settle_ns
in build/detector_cal/spec/detector_uncal/tt/command.log); `signoff sim signoff/osapa24.toml
detector --corner C --samples 20 -j 2 --out /work/runs/det/main_C` (C = ff_hot, ss_cold).
