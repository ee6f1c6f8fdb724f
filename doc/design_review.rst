osapa24 design review table
===========================

The project's own table of the design reviews held on osapa24: the review of the plan
(R1 to R9), the review of the first cut (F1 to F6), the review of the amended plan (G1 to
G5) and the second review of the plan (its case 1, which F6 restates). The findings are
those of the specification's review document, ``design-review.md``; each line here names
the test or run that covers it and its result. A result names the run that made it;
"pending" means it stands in ``signoff/pending`` with its reason and best figure.

Runs named below:

- *whole run*: ``signoff run signoff/osapa24.toml`` through ``.ci/run`` on a clean clone
  of commit adb59a0 (2026-12-23 08:52 to 10:00 UTC; verdict SIGNOFF OPEN), schematic core,
  nominal devices unless the row takes samples.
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
     - Done in this revision; the history is in doc/failures.md.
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
   * - Second review, case 1: alternate-strobe swapping (as F6)
     - See F6 and the section below.
     - As F6.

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
