# osapa24 review table

The project's own table of the plan's design review (R1 to R9, `design-review.md` of the
specification's documents) and of the later review cases (issue 4, `doc/design_review.rst`):
each finding, the test or run that covers it, and its result. A result names the run that
made it; "pending" means it stands in `signoff/pending` with its reason.

| finding | test or run | result |
|---|---|---|
| R1: the balun shorts VDDPA to ground | pdown at ff_hot prints the VDDPA current of each copy and the DC current of the balun's series coil LB and of the feed coils; pout prints the stage's DC current (i_stage_ma). The balun's L arm is DC-blocked by CBLK and its C arm is a cap_cmim (top/osapa24.sp) | R1_RESULT |
| R2: the balun alone passes the class-E harmonics | pout prints hd2_dbc and hd3_dbc at code 7 (row hd3, stretch); the detector bench runs on the transistor RFOUT at every code | R2_RESULT |
| R3: the Cx bank cannot switch as drawn | grounded halves with an off-state bias to VDDPA (cells/pa_core.sp); vpeak prints the lowest bank-node voltage (whole walk and settled), each bank node's peak and the drains' common-mode 2f0; project row bank_off (pout.bank_node_min_v >= -0.2 V at code 7); planted fault tests/faults/no_bank_bias.patch, fails = spec:bank_off | R3_RESULT |
| R4: the switch gates have no defined DC level or duty, and see gate-drain stress | coupling caps to G1, G2, an EN-gated hv-replica gate bias, pull-downs at EN = 0; project rows duty_low, duty_high (45-55 %), gate_low (>= -0.2 V), hv_stress (3.7 V), lv_stress (1.45 V) from vpeak at 0.95 V; pdown prints V(G1), V(G2) | R4_RESULT |
| R5: the peak drain voltage is under-budgeted | vpeak at every corner with zero coil DC resistance (row vds_peak at 0.95 V); wake prints the drain peak over the whole run, the enable edge included | R5_RESULT |
| R6: power-down leaks through the driver | EN-gated hv footers in every driver branch, gates held at VSS; pdown at ff_hot and code 0 with RF idle and 0 dBm present (the larger counts, row ipd), printing each block's VDD current | R6_RESULT |
| R7: the detector's level plan does not fit VDD = 1.08 V | PMOS-input StrongARM, follower gate at 3/8 VDD with a replica; the detector bench prints mV per dB, the trip VTH and the error per code at every corner (dev/det.toml); the offset cancellation is held by the project row cmp_offset and its planted fault tests/faults/defeat_swap.patch (fails = spec:cmp_offset, not det_err: see below) | R7_RESULT |
| R8: CI cannot hold the detector row as planned | one transient per sample, codes stepped under the running PA, SAR searches through CMPO; CPU seconds of every bench in the README; one whole `signoff run` timed | R8_RESULT |
| R9: the self-test passes a stuck comparator | needs the sequencer (not built) | pending (signoff/pending: R9) |
| Issue 4, case 1: swapping the comparator inputs on alternate strobes does not cancel its offset | pin POL holds one polarity for a whole search; the tester and the detector bench find each polarity's trip through CMPO and average them (doc/design_review.rst); project row cmp_offset (20 samples, every corner) and the planted fault defeat_swap | C1_RESULT |

Why the swap fault aims at cmp_offset and not det_err: R7 asks that a fault defeating the
offset cancellation fail det_err. The detector bench is not in the sign-off run (its CPU
time, R8), and a fault reruns its row at every corner; cmp_offset measures the same
cancellation on the comparator alone, a few seconds a sample.
