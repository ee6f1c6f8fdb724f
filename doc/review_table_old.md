# osapa24 review table

The project's own table of the plan's design review (R1 to R9, `design-review.md` of the
specification's documents) and of the later review cases (issue 4, `doc/design_review.rst`):
each finding, the test or run that covers it, and its result. A result names the run that
made it; "pending" means it stands in `signoff/pending` with its reason.

| finding | test or run | result |
|---|---|---|
| R1: the balun shorts VDDPA to ground | pdown at ff_hot prints the VDDPA current of each copy and the DC current of the balun's series coil LB and of the feed coils; pout prints the stage's DC current (i_stage_ma). The balun's L arm is DC-blocked by CBLK and its C arm is a cap_cmim (top/osapa24.sp) | ipd 0.88 uA at ff_hot, the larger of RF idle and 0 dBm present (row met); LB carries -1.9 nA DC and the feed coils 37-39 nA with EN = 0, RF present (pdown, ff_hot); on-state stage current 110 mA at tt (pout). Run: `signoff run signoff/osapa24.toml` (`.ci/run` on a clean clone, 2026-12-22 17:09 UTC) and `signoff sim signoff/osapa24.toml pdown --corner ff_hot` |
| R2: the balun alone passes the class-E harmonics | pout prints hd2_dbc and hd3_dbc at code 7 (row hd3, stretch); the detector bench runs on the transistor RFOUT at every code | open: hd2 about -22 dBc and hd3 -23.5 to -26.4 dBc at code 7 (pout, every corner), against the plan's -30 and -35 dBc (stretch row hd3 missed); the harmonics bias the peak detector by 0.33 dB (tt) to 0.74 dB (ff_hot) (doc/failures.md 30); no trap yet |
| R3: the Cx bank cannot switch as drawn | grounded halves with an off-state bias to VDDPA (cells/pa_core.sp); vpeak prints the lowest bank-node voltage (whole walk and settled), each bank node's peak and the drains' common-mode 2f0; project row bank_off (pout.bank_node_min_v >= -0.2 V at code 7); planted fault tests/faults/no_bank_bias.patch, fails = spec:bank_off | row bank_off met at every corner (lowest off-unit node +0.20 V, at ss_cold, `.ci/run` on a clean clone, 2026-12-22 17:09 UTC); the planted fault no_bank_bias fails bank_off (-0.45 V at ss_hot) and is caught in the faults check; it did not lower Pout (doc/failures.md 23). Open: an on unit's node swings to -0.50 V settled (doc/failures.md 24) |
| R4: the switch gates have no defined DC level or duty, and see gate-drain stress | coupling caps to G1, G2, an EN-gated hv-replica gate bias, pull-downs at EN = 0; project rows duty_low, duty_high (45-55 %), gate_low (>= -0.2 V), hv_stress (3.7 V), lv_stress (1.45 V) from vpeak at 0.95 V; pdown prints V(G1), V(G2) | hv_stress 2.64 V max and lv_stress 1.41 V max (met); duty_low met (54.2 % lowest); duty_high missed (58.3 %) and gate_low missed at ff_hot (-0.25 V): pending with two recorded attempts each; V(G1), V(G2) at EN = 0 about 0 mV (pdown) |
| R5: the peak drain voltage is under-budgeted | vpeak at every corner with zero coil DC resistance (row vds_peak at 0.95 V); wake prints the drain peak over the whole run, the enable edge included | vds_peak at most 2.24 V at 0.95 V (met at every corner, zero coil DC resistance); the wake run's drain peak 1.96 V at tt, enable edge included |
| R6: power-down leaks through the driver | EN-gated hv footers in every driver branch, gates held at VSS; pdown at ff_hot and code 0 with RF idle and 0 dBm present (the larger counts, row ipd), printing each block's VDD current | ipd 0.88 uA at ff_hot in the whole run (0.81 uA with RF present and 0.38 uA idle in `signoff sim signoff/osapa24.toml pdown --corner ff_hot`), against 2 uA (met); the driver draws 0.7 uA of VDD with RF present (pdown, ff_hot) |
| R7: the detector's level plan does not fit VDD = 1.08 V | PMOS-input StrongARM, follower gate at 3/8 VDD with a replica; the detector bench prints mV per dB, the trip VTH and the error per code at every corner (dev/det.toml); the offset cancellation is held by the project row cmp_offset and its planted fault tests/faults/defeat_swap.patch (fails = spec:cmp_offset, not det_err: see below) | open: mV per dB at code 0 is 27.5-29.5 at tt and ff_hot (>= 15); the detector error 0.60 dB at tt nominal after the committed calibration (benches/detector_cal.py's run, second-cut comparator; 0.37 dB at tt and 0.62 dB at ff_hot with the first-cut comparator); ss_cold and ss_hot not yet run on the macro with the second-cut comparator; cmp_offset met at ss_cold and ss_hot, missed at tt (1.03 mV) and ff_hot (1.93 mV); the planted fault defeat_swap gives 27.2 mV at tt on a copy, but the faults check cannot count it while cmp_offset fails without it (pending); det_err pending |
| R8: CI cannot hold the detector row as planned | one transient per sample, codes stepped under the running PA, SAR searches through CMPO; CPU seconds of every bench in the README; one whole `signoff run` timed | missed: one detector sample takes about 890 s of CPU at 100 MHz (doc/failures.md 31, doc/attempts/det_cpu-1..3.md), so det_err runs from dev/det.toml, not in the sign-off run, and stands in signoff/pending; CPU seconds per bench are in the README; the whole `.ci/run` (the sign-off without the detector, its faults included) took 27 min 45 s of wall time on 8 cores |
| R9: the self-test passes a stuck comparator | needs the sequencer (not built) | pending (signoff/pending: R9) |
| Issue 4, case 1: swapping the comparator inputs on alternate strobes does not cancel its offset | pin POL holds one polarity for a whole search; the tester and the detector bench find each polarity's trip through CMPO and average them (doc/design_review.rst); project row cmp_offset (20 samples, every corner) and the planted fault defeat_swap | fixed in the design (POL pin, searches through CMPO averaged); row cmp_offset as R7; the sequencer's rule (one POL per run, PASS in both) stands in signoff/pending (seq_polarity) |

Why the swap fault aims at cmp_offset and not det_err: R7 asks that a fault defeating the
offset cancellation fail det_err. The detector bench is not in the sign-off run (its CPU
time, R8), and a fault reruns its row at every corner; cmp_offset measures the same
cancellation on the comparator alone, a few seconds a sample.
