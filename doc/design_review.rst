osapa24 design review table
===========================

The project's own table of the design reviews held on osapa24: the review of the plan
(R1 to R9), the review of the first cut (F1 to F6), the review of the amended plan (G1 to
G5), the review of the closed corners (H1 to H6), one reviewer on the amendments (J1 to J4)
and the second review of the plan (its case 1, which F6 restates). The findings are
those of the specification's review document, ``design-review.md``; each line here names
the test or run that covers it and its result. A result names the run that made it;
"pending" means it stands in ``signoff/pending`` with its reason and best figure.

Runs named below:

- *whole run*: ``signoff run signoff/osapa24.toml`` through ``.ci/run`` on a clean clone
  of commit adb59a0 (2026-12-23 08:52 to 10:00 UTC; verdict SIGNOFF OPEN), schematic core,
  nominal devices unless the row takes samples.
- *whole run of c093218*: the same through ``.ci/run`` (CI=true, empty HOME) on a clean
  clone of commit c093218 (2026-12-24 01:26:38 to 02:27:17 UTC; verdict SIGNOFF FAIL for
  its two planted-fault patches alone, mended in d34d4c9 and checked by hand: README,
  results). Rows H1 to J4 cite it.
- *whole run of e206b04*: the same through ``.ci/run`` (CI=true, empty HOME) on a clean
  clone of commit e206b04 (2026-12-24 21:58:24 to 23:51:31 UTC; verdict SIGNOFF OPEN,
  faults 2 of 2); the README's results.
- *sim C*: ``signoff sim signoff/osapa24.toml BENCH --corner C`` (dev configurations
  where named).

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - finding
     - test or run
     - result
   * - R1: the balun shorts VDDPA to ground
     - Both balun arms DC-blocked (CB, CBLK cap_cmim); the drain trap's coil returns through
       CD1, CD2 (top/osapa24.sp). pdown at ff_hot prints I(VDDPA) and the feed and balun
       coils' DC currents; pout prints the stage's DC current (i_stage_ma). Row ipd.
     - ipd 0.95 uA at ff_hot (whole run; met); the only DC path is through M1, M2.
   * - R2: the balun alone passes the class-E harmonics
     - A 2f0 common-mode trap on the drains, before the balun (doc/failures.md 45); pout
       prints hd2_dbc and hd3_dbc; project row hd2 (<= -30 dBc, every corner) and its
       crossing row hd2_ss_cold_hi; stretch row hd3; the detector bench runs on the
       transistor RFOUT at every code and prints harm_db per code.
     - hd2 -33.1, -30.5, -31.7, -31.2 dBc at tt, ss_cold, ss_hot, ff_hot (whole run, met at the four corners); -29.27 dBc at the crossing
       ss_cold, VDD 1.32 V, VDDPA 0.95 V (pending: hd2_ss_cold_hi); hd3 -23.3 to -32.1 dBc (stretch,
       missed).
   * - R3: the Cx bank cannot switch as drawn
     - Grounded halves with an off-state bias to VDDPA (cells/pa_core.sp); project row
       bank_off; planted fault tests/faults/no_bank_bias.patch (fails = spec:bank_off);
       vpeak prints the lowest bank-node voltage over the walk.
     - bank_off met at every corner (lowest +0.15 V, ss_cold, whole run); the fault is caught in
       the whole run (bank_off -0.35 to -0.57 V at the four corners with the patch). Open: an on unit's node swings to -0.54 to -0.70 V on the walk
       (doc/failures.md 24).
   * - R4: the switch gates' DC level, duty and gate-drain stress
     - Coupling caps, an EN-gated hv-replica gate bias, pull-downs at EN = 0, and a 2f0
       common-mode trap on the gates (doc/failures.md 47); project rows duty_low,
       duty_high, gate_low (code walk), gate_low_en (enable edge), hv_stress, lv_stress
       (and lv_stress_ss_cold_hi at the crossing) from vpeak at 0.95 V.
     - duty_low, duty_high and gate_low met at every corner (duty 50.0 to 54.2 %; lowest gate
       on the walk -0.141 V, ff_hot); gate_low_en met (lowest gate at the enable edge -0.159 V,
       ff_hot; the driver's start-up kick, doc/failures.md 54); hv_stress at most 2.87 V,
       lv_stress at most 1.448 V (ff_hot); 1.553 V at the crossing ss_cold, VDD 1.32 V
       (pending: lv_stress_ss_cold_hi) (whole run).
   * - R5: the peak drain voltage is under-budgeted
     - vpeak at 0.95 V with zero coil DC resistance over the eight codes and, now, the
       enable edge with RF present (vd_peak_en_v, vdg_max_v); wake prints the drain peak
       over its run.
     - vds_peak at most 2.09 V at 0.95 V, ff_hot, at the enable edge (whole run, met); drain
       peak plus the gate's lowest level at most 2.25 V at ff_hot (2.09 V and -0.159 V, each
       at its own time, so a bound) against the plan's 3.5 V; the largest drain-gate voltage
       2.13 V (vdg_max_v, whole run).
   * - R6: power-down leaks through the driver
     - EN-gated hv footers, gates held at VSS; pdown at ff_hot, code 0, RF idle and 0 dBm
       present (the larger counts), row ipd.
     - ipd 0.95 uA at ff_hot (whole run; met).
   * - R7: the detector's level plan does not fit VDD = 1.08 V
     - Follower gate at 3/8 VDD with a replica; charge-sampled StrongARM with a 0.15 V to
       VDD - 0.3 V input range (cells/pa_comp.sp); the detector bench prints mV per dB,
       the trip and the error per code at every corner (row det_err); the offset
       cancellation is held by cmp_offset and by swap_resid with the planted fault
       defeat_swap.
     - mV per dB at code 0: 17.1 to 39.1 over the corners and samples (>= 15); det_err 0.46,
       0.71, 0.58, 0.77 dB at tt, ss_cold, ss_hot, ff_hot (mean + 3 sigma of 20; met; whole
       run of 491aefc, rshunt 1 Gohm, doc/failures.md 69); cmp_offset 0.053, 0.325, 0.314, 0.124 mV
       (met at every corner); swap_resid 0 to 0.063 mV with 16.7 to 16.9 mV injected (met), and the fault defeat_swap is caught in the whole run: swap_resid 16.7 to 16.9 mV at the four corners with the patch.
   * - R8: CI cannot hold the detector row as planned
     - Two-phase detector bench (F1); CPU seconds of every bench and the whole run in the
       README.
     - The detector row runs in the sign-off; a sample costs 167 to 218 s of CPU on average
       at the four corners against the plan's 180 s (pending: bench_cpu), and the whole run
       took 56 min 40 s (444 CPU-minutes; run of b3c5f51), within the plan's 60 minutes.
   * - R9: the self-test passes a stuck comparator
     - Needs the sequencer (not built).
     - Pending (signoff/pending: R9).
   * - F1: the detector row cannot run in CI as planned
     - benches/detector.py in two phases, one ngspice process a sample: levels and true
       power under the running PA, then the trips with the RF off and VDET held; row
       det_err at every corner with 20 samples; project row det_loop (nominal, tt and
       ss_cold) against the tester's full search.
     - det_err runs in the sign-off at every corner with 20 samples: 0.46, 0.71, 0.58, 0.77 dB
       at tt, ss_cold, ss_hot, ff_hot (met; whole runs of 491aefc and b3c5f51, all 80 samples);
       det_loop 0.38 dB at tt and 0.54 dB at ss_cold, both at code 0 (missed, pending;
       doc/attempts/det_loop-5.md; runs of 491aefc and b3c5f51, the latter with the full
       search in three runs a corner; 0.36 and 0.55 dB in the run of adb59a0).
   * - F2: the output stage does not switch as class E
     - pout prints vd_on_v and drain_eff_pct; project rows vd_on and drain_eff (tt).
     - Not fixed: vd_on 1.13 V and drain efficiency 41.2 % at tt (pending, attempts
       vd_on-1, drain_eff-1); pout and PAE at every corner in the README.
   * - F3: the harmonics are 8 to 11 dB over target
     - As R2: the drain trap, rows hd2 and hd2_ss_cold_hi, the detector's harm_db per code.
     - hd2 met at the four corners; the detector's harmonic share still spans 0.15 to 1.2 dB
       over the codes (harm_db, whole run; ff_hot least, ss_cold most), within det_err.
   * - F4: the comparator's residual offset follows its common mode
     - Charge sampling at one common mode (cells/pa_comp.sp); cmp_offset at every corner,
       20 samples, +-128 mV window, 1/16 mV steps.
     - cmp_offset 0.053, 0.325, 0.314, 0.124 mV (whole run; met); no search at a window edge.
   * - F5: the files tell their history, not the design
     - One doc/ folder (this table, doc/failures.md, doc/attempts/), one dev/ folder; each
       cell file holds the design with a reason beside each device; no file names an
       issue (the before-stop check).
     - Done: each cell file and top/osapa24.sp opens with a one-line title, the reason for
       each size beside its device; the ports are in the README, the history in
       doc/failures.md (70 to 73 hold what the cells' headers said).
   * - F6: alternate-strobe swapping does not cancel the offset
     - POL holds one polarity for a search; the tester averages both (case 1 below);
       swap_resid with the planted fault; the sequencer's part pending.
     - swap_resid 0 to 0.063 mV with 16.7 to 16.9 mV injected (met); the fault defeat_swap is caught in the whole run: swap_resid 16.7 to 16.9 mV at the four corners with the patch; seq_polarity pending.
   * - G1: a detector sample does not fit the budget with its searches under the RF
     - Phase 2 runs with no RF (EN stays 1 so that pa_bias keeps the replica's current,
       doc/failures.md 61) and VDET held; det_loop checks the split; CPU a sample in the
       README.
     - 167 to 218 s a sample on average against 180 s (pending: bench_cpu; run of
       b3c5f51); det_loop 0.38 dB at tt and 0.54 dB at ss_cold, both at code 0 (missed,
       pending; doc/attempts/det_loop-5.md): phase 1 reads VDET before it settles, and the
       strobes' kick on VDET under the RF, which phase 2 leaves out, lifts the full search
       (doc/failures.md 68, measured in part).
   * - G2: the CI total is over budget
     - The swap fault aimed at the nominal row swap_resid (4 short runs, not 80 samples);
       det_loop's full search split in three runs a corner that run side by side
       (doc/attempts/ci_budget-1.md); the README's CPU table and the whole run's time.
     - The whole run took 56 min 40 s (444 CPU-minutes) on 8 cores, within the plan's 60
       minutes (run of b3c5f51, nothing else running): the locked rows' benches first (35
       minutes), then det_loop's six runs beside the other rows (21 minutes), the faults
       63 s.
   * - G3: in test mode a tester cannot hold a code
     - The direct sub-mode: the detector bench and det_loop set the code from CODE with
       TM = 1 and strobe through CLK; the sequencer's bench comes with the sequencer.
     - Used by both detector benches; the sequencer's part pending (seq_bench).
   * - G4: ZVS at 50 % duty can put the drain past the stress row at ff_hot
     - vpeak with the enable edge at 0.95 V and zero coil DC resistance; hv_stress.
     - Drain peak plus the gate's lowest level at most 2.25 V at ff_hot (the stage does not
       reach ZVS, so the drain peaks at about 2.2 VDDPA); hv_stress at most 2.87 V (whole run).
   * - G5: the extracted core would take CI past its limit
     - The merged extracted netlist comes with the drawn core.
     - Pending (signoff/pending: G5, pa_core).
   * - H1: the output network's coils, not the switches, take most of the power
     - pout prints each output coil's loss (the power in its series resistance, over the
       analysed cycles) and the driver coils' total (benches/power.py: loss_<coil>_mw,
       p_coil_out_mw, coil_out_loss_db, p_coil_drv_mw); the plan's targets stand in the
       pending row stage_targets; project row drain_eff.
     - Output coils' loss 2.18, 2.20, 2.16, 2.19 dB at tt, ss_cold, ss_hot, ff_hot against the plan's 1.8 dB at tt (whole run of c093218); at tt LF1 6.72, LF2 7.38, LB 7.69,
       LD 0.60 mW, driver coils 12.8 mW. Reworks of the switch, the driver and the
       lattice (doc/attempts/stage_targets-1.md, -2.md; doc/failures.md 74 to 77) kept no
       variant: none held ss_hot's output and hd2 with less driver or DC power. Missed
       (pending: stage_targets, drain_eff).
   * - H2: the drain trap shorts the waveform's own second harmonic
     - The plan's first choice tried: the drains' trap moved after the balun, the shunt
       capacitance and feed coils re-tuned, then each drain tuned by its own feed coil
       (doc/attempts/vd_on-2.md, -3.md; dev/stage_pout.sp); rows vd_on, hd2.
     - Best turn-on 0.38 V on both drains, on a network that fails hd2 (-24.8 dBc) at 32 %
       drain efficiency (vd_on-3); the landed network stays: vd_on 1.133 V at tt (whole
       run of c093218). The lattice loads D1 and D2 unlike at the harmonics, so one feed coil
       moves both turn-ons in opposite directions (doc/failures.md 76). vd_on has its three
       recorded attempts (pending).
   * - H3: the detector row leaves out what a tester meets
     - The detector bench prints settle_ns, kick_mv (a one-strobe probe at code 7 under
       the RF) and ripple_mv on det_err's own runs; project rows det_settle, det_kick,
       det_ripple (every corner, 20 samples, every sample); det_loop at ss_cold in the
       sign-off, tt by `make loop`. pa_comp has an input stage inside its swap, so its
       sampling no longer takes charge from VDET (dev/cmp_kick.sp); pa_det's hold sits
       behind a two-pole RC and VDET is its output (doc/failures.md 91 to 110).
     - Whole run of e206b04 (README): kick 0.18 to 0.69 mV and ripple 0.67 to 0.81 mV over the corners'
       80 samples, met; det_loop 0.0994 dB at ss_cold (met); settle 16.05 to 17.69 ns (missed,
       pending; a lower bound, the reference being the 20 ns dwell's end;
       doc/attempts/det_settle-1.md, -2.md). Before: kick 3.56 to 4.73 mV, ripple 21.2 to
       31.3 mV, det_loop 0.54 dB (whole run of c093218).
   * - H4: the whole run has no room for the drawn core
     - det_loop at ss_cold only; the README's CPU table and the whole run's time.
     - The whole run of e206b04 took 1 h 53 min 7 s on 8 cores against the plan's 45 minutes, on
       a machine slower than b658552's 1 h 28 min 30 s (README, CPU time)
       (pending: ci_budget; doc/attempts/ci_budget-2.md); the detector 347 to 367 (means of 20 at the four corners) s a sample
       against 150 s, since its dwells stay at 20 ns while VDET settles in 16 to 18 ns and
       pa_comp's input stage costs time in every step (pending: bench_cpu).
   * - H5: the specification's own measurement has no tests
     - benches/power.py, the pout bench's post script: pout, PAE, each supply's DC power,
       hd2, hd3, vd_on and the coil losses from the last 10 whole cycles; tests in
       tests/test_power.py with their cases in tests/cases/: a sine of known amplitude
       and the same at twice it (+6.02 dB), the supply currents in both orders, harmonics
       and coil losses of known level, an empty waveform, a missing vector, a missing
       coil, less than one cycle, values that are not finite, DC power that is not
       positive.
     - The tests pass in the whole run of c093218 (30 passed); on the landed design the module's
       figures equal the deck's former .control figures within 0.0075 dB (hd2, ff_hot),
       0.004 dB (hd3), 3 mV (vd_on) at tt, ff_hot and the crossing (runs of
       `signoff sim signoff/osapa24.toml pout` before and after the change).
   * - H6: the detector row holds only on the draws it was run on
     - The bench reruns a sample whole with another rshunt after a numerical stop in a
       phase-2 decision and prints retried (benches/detector.py); det_err at ff_hot and
       ss_cold with three further seeds (11, 12, 13).
     - On the detector cells of bdc6d25 (not rerun on those of b658552, whose 80 samples of
       the sign-off's seed ran with no reruns): seed 11: all 20 samples ran at ff_hot (0.724 dB, one rerun) and ss_cold (0.706 dB);
       seed 12: 5 samples at ff_hot (0.730 dB over those, three reruns) and 8 at ss_cold
       (0.692 dB); seed 13: 2 and 2 (0.739, 0.704 dB); seeds 12 and 13 were stopped
       unfinished. Every stop came at ff_hot, about 0.75 ns after CLK reached pa_comp, and
       every rerun ran through; the cause is not found (doc/failures.md 83; pending: H6).
   * - J1: zero-voltage turn-on and the power level are tied by the drain capacitance
     - pout prints pdc and vd_on at every corner; row pdc; the parallel-circuit form's C_T
       budget tried with the trap after the balun (vd_on-2.md).
     - pdc 121.7 mW at tt (met against 150; the plan's 100 mW missed, pending
       stage_targets); vd_on 1.13, 1.07, 0.95, 1.21 V at tt, ss_cold, ss_hot, ff_hot (judged at tt; pending).
   * - J2: a 1.2 dB coil budget is below what Q = 8 allows
     - pout's coil-loss split (H1) against the 1.8 dB target.
     - 2.18 dB at tt (missed, pending stage_targets); the balun's series coil carries
       57 mA for 37 mA into the load and the feed coil on D2 92 mA of reactive current
       (doc/failures.md 75).
   * - J3: settling to 1 mV in 10 ns and 1 mV of ripple cannot both hold on a peak hold
     - As H3: det_settle, det_ripple and det_kick on det_err's runs at every corner.
     - As H3: the ripple and the kick are met behind the RC and the buffered comparator,
       and the settling is not (16 to 18 ns); faster RCs tried gave 12.6 to 14.9 ns with 1.2
       to 2.2 mV of ripple (doc/failures.md 98, 108; doc/attempts/det_settle-2.md).
   * - J4: the detector's CPU was counted from a round 100 ns
     - The README's CPU table from the whole run's cpu_s, against 150 s a sample.
     - 347 to 367 (means of 20 at the four corners) s a sample (whole run of e206b04, all eight cores busy); phase 1 by
       trapezoidal integration saves 28 % of its iterations (doc/failures.md 109); its
       dwells stay at 20 ns (pending: bench_cpu, ci_budget).
   * - Second review, case 1: alternate-strobe swapping (as F6)
     - See F6 and the section below.
     - As F6.
   * - K1: the enabled stage oscillates near 2.16 GHz without RF drive
     - Rows rf_idle (every corner, both coil_rfrac), rf_idle_ff_cold_hi; dev/idle_ac.sp, 72 crossings.
     - Damped centre tap on the stage-2 coils: met, -116 to -170 dBm (whole run of e206b04; doc/failures.md 112).

Case 1 of the second review: swapping the comparator inputs within a search
-----------------------------------------------------------------------------

If the comparator's inputs are swapped on alternate strobes and the one-bit decisions are
combined, every even set of strobes ties whenever the input is within the offset of the
threshold, and either tie rule moves the trip point by the whole offset: 10 mV of offset
is 0.67 dB at 15 mV/dB, against 0.2 dB allowed for all mismatch. A tester that sees only
the combined bit cannot undo it.

What the design does instead: the macro's pin ``POL`` holds one swap polarity for a whole
search (a whole sequencer run, once the sequencer exists). The tester finds the ``VTH``
trip level once in each polarity through the macro's decision pin ``CMPO`` and averages
the two levels; the comparator's offset enters the two with opposite signs and cancels
to first order. The detector bench finds its levels the same way, through ``CMPO``,
never through an inner node. Rule for the sequencer: one polarity per run, selected by
``POL``; the part passes when PASS holds in both polarities (``seq_polarity``, pending
until the sequencer exists).
