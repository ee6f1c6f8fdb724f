# osapa24

osapa24 is a 2.4 GHz differential class-E power amplifier hard macro on IHP SG13G2 for a
duty-cycled radio SoC: at least 13 dBm into 50 ohm at every corner, output settled within
200 ns of enable, and a production test mode in which an on-chip detector, comparator
and sequencer let a tester check output power without an RF instrument. The circuit is
hand-written SPICE for ngspice, sized from gm/ID and delay tables that the project
generates from the kit (`tables/`).

What stands: every analog block in transistors, wired into the macro with its logic; a
bench for every transistor row, the detector row among them; the project's own power
measurement (`benches/power.py`, the pout bench's post script, with its tests); the
sign-off running in CI.
Not built yet: the sequencer, the Python model, the drawn core and the self-test. Every
row that is not met or not built stands in `signoff/pending` with its reason and best
figure; `make test` prints that list after the verdict.

## Block diagram

```
 VDD 1.08-1.32 V                                   VDDPA 0.85-0.95 V
   |                                                 |           |
   |                                              LF1 0.90 nH  LF2 0.61 nH   (Q = 8, top/coil.sp)
 EN --> pa_bias --VGB (hv replica), VBD, VBN         |           |
                     |                               D1          D2
 RFIP,RFIN -> match -> pa_drv: stage 1 -> stage 2 --CC2--> G1, G2 of pa_core
                      (hv, EN footers, coil loads)   |    M1, M2 sg13_hv switches
                                                     |    Cp1 at D1, Cp2 at D2
                       gate 2f0 trap: CG1, CG2 -- GM -- LG -- VSS
                       drain 2f0 trap: CD1, CD2 -- DM -- LD -- VSS
 CODE[2:0], EN -> gating (B_k = EN and not CODE_k) -----> Cx bank: grounded halves
                                                      D1 -- LB --+
                                                      D2 -- CB --+-- NBO -- CBLK -- RFOUT (50 ohm)
                                                                                  | tap
 TM, CLK, POL, VTH --> pa_comp (charge-sampled StrongARM, swap) <-- pa_det <------+
                         |                                  (follower + replica)
                        CMPO
```

The drains' and the gates' second harmonics are common mode (the halves run in
antiphase), so each 2f0 trap sits between the two nodes' midpoint and VSS and is not
seen by the differential fundamental (top/osapa24.sp).

## Ports

The macro, `osapa24` in `top/osapa24.sp`:

| port | kind | meaning |
|---|---|---|
| RFIP, RFIN | RF in | antiphase drive, each from 50 ohm (benches/inc/rf_drive.sp: 0 dBm available differential power, 50 ps edges) |
| RFOUT | RF out | single-ended, into the 50 ohm load |
| EN | VDD logic | 1 transmit, 0 power-down (RF drive may still be present) |
| CODE2..CODE0 | VDD logic | power code: 7 full power (every Cx unit out), 0 least |
| TM | VDD logic | 1 test mode: detector and comparator on |
| CLK | VDD logic | tester clock; in test mode its rising edge strobes the comparator (the direct sub-mode, which the sequencer will keep) |
| POL | VDD logic | comparator input-swap polarity, held for a whole level search; a tester finds the VTH trip level in both polarities and averages them (doc/design_review.rst, F6) |
| VTH | analog in | tester-set comparator level, 0 to VDD |
| CMPO | VDD logic out | the comparator's latched decision: 1 when the detected level is above VTH's, in both polarities |
| VDD | supply | 1.08-1.32 V: bias, driver, detector, comparator and logic |
| VDDPA | supply | 0.85-0.95 V: output stage |
| VSS | supply | ground |

The leaf cells (`cells/`), in the order of their `.subckt` lines:

| cell | port | meaning |
|---|---|---|
| pa_bias | VDD, VSS | bias supply and ground |
| | EN | 1 on; 0 opens the header and pulls VGB, VBD, VBN to VSS |
| | VGB | switch-gate DC for pa_core, from an sg13_hv replica of the switch (0 V at EN = 0) |
| | VBD | gate bias of the driver's two stages, from an sg13_hv replica of the driver devices |
| | VBN | about 10 uA into pa_det's reference device |
| pa_drv | VDD, VSS | driver supply and ground |
| | EN | 1 transmit; 0 opens every branch (EN-gated footers) |
| | VBD | stage gate bias from pa_bias |
| | INP, INN | stage-1 gates, after the input match in the top (DC-blocked there) |
| | S1P, S1N, S2P, S2N | stage-1 and stage-2 drains; their coil loads are in the top |
| | G1, G2 | the switch gates, through the coupling caps; G1 in phase with RFIP |
| pa_core | D1, D2 | switch drains; the feed coils, balun and drain trap are in the top |
| | G1, G2 | switch gates, AC-driven by pa_drv |
| | VGB | gate DC from pa_bias |
| | ENB | 1 in power-down: pulls G1, G2 to VSS |
| | B0, B1, B2 | 1 switches bank unit k in (more C, less power); the top makes Bk = EN and not CODEk |
| | VDDPA, VSS | the off units' bias resistors' supply; ground |
| pa_det | VDD, VSS | supply and ground |
| | TM | 1 on; 0: no static current, every node tied |
| | VBN | bias from pa_bias (0 V at EN = 0) |
| | RFOUT | the macro's output (the capacitive tap's input) |
| | VTH | tester level, the replica follower's gate |
| | VDET, VREP | detector output (the hold behind a two-pole RC) and replica output, pa_comp's inputs |
| pa_comp | VDD, VSS | supply and ground |
| | TM | test mode; 0 holds OUT at 0 |
| | CLK | strobe (CLK and TM, made in the top): low resets and samples, a rising edge decides, the SR latch holds the decision |
| | SWAP | input swap (the macro's POL) |
| | INP, INN | inputs, 0.15 V to VDD - 0.3 V |
| | OUT | 1 when V(INP) > V(INN), in both SWAP states |

pa_core and pa_drv take some sizes as subcircuit parameters (pa_core: msw, cp1w, cp2w;
pa_drv: m2, w1, ng1, cc1w, cc2w), and pa_bias its reference's; each default is the
design, and the design-only bench dev/stage_top.sp varies them.

## Results

Schematic (the core is not drawn yet), nominal devices unless a row takes mismatch. Every
figure below comes from one whole sign-off run, `signoff run signoff/osapa24.toml`, through
`.ci/run` (`make test`, CI=true, empty HOME) on a clean clone of commit c093218,
2026-12-24 01:26:38 to 02:27:17 UTC, at the corner named; pout's figures come from the
project's power measurement, `benches/power.py`. vd_on and drain efficiency are printed at
every corner and judged at tt. The verdict of that run was SIGNOFF FAIL, for its planted
faults alone: the patch no_bank_bias no longer applied to the re-commented pa_core.sp, and
defeat_swap.patch had lost its first lines saying it is a deliberate test bug; every spec
item that failed was on the pending list. Both patches are mended in d34d4c9 and checked by
hand (below); the whole run was not repeated. doc/design_review.rst says which review
finding each row covers.

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| pout (dBm) | >= 13 | 15.36 | 14.85 | 13.20 | 15.70 | met (plan: 13.8; ss_hot short, pending stage_targets) |
| pae (%) | >= 22 | 27.5 | 29.6 | 24.6 | 25.4 | met (plan: 25; ss_hot short) |
| pdc (mW, tt) | <= 150 | 121.7 | (100.1) | (81.4) | (142.7) | met (plan: 100; pending stage_targets) |
| wake (ns) | <= 200 | 35.0 | 63.3 | 107.9 | 24.2 | met |
| ipd (uA, ff_hot) | <= 2 | - | - | - | 0.95 | met |
| vds_peak (V, at 0.95 V) | <= 3.7 | 2.00 | 1.88 | 1.67 | 2.09 | met |
| det_err (dB, mean + 3 sigma of 20) | <= 1.5 | 0.46 | 0.73 | 0.58 | 0.77 | met (all 80 samples ran; one tt sample rerun, H6) |
| hd3 (dBc, stretch) | <= -35 | -24.1 | -25.2 | -32.1 | -23.3 | missed (stretch) |
| pae_typical (%, stretch) | >= 35 | 27.5 | - | - | - | missed (stretch) |
| model_pout, seq_bench, seq_slack, seq_drc, selftest | | | | | | not built (pending) |
| project: hd2 (dBc) | <= -30 | -33.1 | -30.5 | -31.7 | -31.2 | met |
| project: vd_on (V, tt) | <= 0.3 | 1.13 | (1.07) | (0.95) | (1.21) | missed (pending; three attempts) |
| project: drain_eff (%, tt) | >= 55 | 41.2 | (41.9) | (35.6) | (40.0) | missed (pending) |
| project: output coils' loss (dB; plan, not a row) | <= 1.8 at tt | 2.18 | 2.20 | 2.16 | 2.19 | over (pending stage_targets) |
| project: output coils' power (mW: LF1 + LF2 + LB + LD) | - | 22.4 (6.72 + 7.38 + 7.69 + 0.60) | 20.1 | 13.5 | 24.4 | - |
| project: driver power (mW; plan, not a row) | <= 20 at tt | 36.6 | 26.4 | 21.5 | 47.0 | over (pending stage_targets) |
| project: driver coils' power (mW) | - | 12.8 | 9.7 | 7.2 | 14.7 | - |
| project: hv_stress (V, at 0.95 V) | <= 3.7 | 2.64 | 2.38 | 2.21 | 2.87 | met |
| project: lv_stress (V, at 0.95 V) | <= 1.45 | 1.37 | 1.30 | 1.24 | 1.448 | met |
| project: duty_low, duty_high (%, at 0.95 V) | 45 to 55 | 50.0-54.2 | 52.1-54.2 | 50.0-52.1 | 52.1-54.2 | met |
| project: gate_low (V, code walk) | >= -0.2 | -0.03 | +0.10 | +0.20 | -0.14 | met |
| project: gate_low_en (V, enable edge) | >= -0.2 | -0.05 | +0.08 | +0.17 | -0.16 | met |
| project: bank_off (V) | >= -0.2 | 0.17 | 0.15 | 0.24 | 0.19 | met |
| project: code_range (dB, at 0.95 V) | 6 to 8 | 6.59 | 6.29 | 7.84 | 6.52 | met |
| project: cmp_offset (mV, mean + 3 sigma of 20) | <= 1 | 0.053 | 0.325 | 0.314 | 0.124 | met |
| project: swap_resid (mV, 16 mV injected) | <= 0.25 | 0 | 0.063 | 0.063 | 0 | met |
| project: det_settle (ns, every sample of 20) | <= 10 | 19.48-19.63 | 19.56-19.76 | 19.43-19.58 | 19.13-19.30 | missed (pending) |
| project: det_kick (mV, every sample of 20) | <= 1 | 3.57-4.09 | 3.56-4.16 | 4.08-4.73 | 3.58-3.91 | missed (pending) |
| project: det_ripple (mV, every sample of 20) | <= 1 | 26.5-27.3 | 22.5-23.4 | 21.2-22.1 | 30.3-31.3 | missed (pending) |
| project: det_loop (dB, nominal, ss_cold) | <= 0.1 | (0.38, code 0: runs of 491aefc and b3c5f51; `make loop`) | 0.54 (code 0; parts 0.54, 0.38, 0.11) | - | - | missed (pending) |
| project, crossing: hd2_ss_cold_hi (dBc) | <= -30 | - | -29.27 (VDD 1.32, VDDPA 0.95 V) | - | - | missed (pending) |
| project, crossing: lv_stress_ss_cold_hi (V) | <= 1.45 | - | 1.553 (VDD 1.32, VDDPA 0.95 V) | - | - | missed (pending) |
| project, crossing: code_range_ss_cold_hi (dB) | 6 to 8 | - | 5.28 (VDD 1.32, VDDPA 0.95 V) | - | - | missed (pending) |

Figures in brackets are printed at that corner but not judged there. det_err's figures are
the mean plus 3 times the sample standard deviation of each corner's err_db, computed from
the samples' logs of that run. The output coils' loss is 10 log10((P_out + P_coils)/P_out)
with P_coils the power in the series resistance of LF1, LF2, LB and LD (benches/power.py).
The cells are those of the run of b3c5f51 (the output stage, driver, detector and
comparator were re-commented, not changed), and every figure that both runs print agrees but det_err at ss_cold (0.73 dB here, 0.71 dB
there; the detector bench gained its kick probe and rerun in between). det_settle is
measured against VDET's level at the end of each 20 ns dwell, so a figure near 19.5 ns says
that VDET did not settle within the dwell: the true settling is longer (dev/det_settle.sp at
tt: 4 mV short of final 20 ns after a 1 dB step, doc/attempts/det_settle-1.md).

Planted faults, checked by hand on d34d4c9 (each patch applied to a copy, its row's bench
at the four corners with `signoff sim`): no_bank_bias gives bank_off -0.46, -0.57, -0.48 and -0.35 V at tt, ss_cold, ss_hot and
ff_hot against the row's -0.2 V (`signoff sim signoff/osapa24.toml pout --corner
tt,ss_cold,ss_hot,ff_hot` on the patched copy), and defeat_swap gives swap_resid 16.72,
16.66, 16.72 and 16.91 mV against 0.25 mV (cmp_swap likewise): both caught. The
sign-off's own faults check on them has not run since the mend.

Further mismatch seeds (design review H6), `signoff sim signoff/osapa24.toml detector
--corner C --samples 20 --seed S` on the same cells, figure from the samples that ran:
seed 11 ran 20 of 20 at ff_hot (0.724 dB, one sample rerun) and 20 of 20 at ss_cold
(0.706 dB); seed 12 ran 5 at ff_hot (0.730 dB, three reruns) and 8 at ss_cold (0.692 dB);
seed 13 ran 2 and 2 (0.739 and 0.704 dB). Seeds 12 and 13 were stopped unfinished for time,
so their figures stand on few samples. Each stop was numerical, in a phase-2 decision at
ff_hot; the bench reran the sample whole with another rshunt and every rerun ran through
(doc/failures.md 83; the cause is open, pending H6).

det_err per code in the run of adb59a0 (mean over the samples of P_det - P_true, dB, codes 0 to 7; the detector's cells are the same, its calibration unchanged):
tt -0.22 -0.24 -0.25 -0.24 -0.20 -0.14 -0.05 -0.00; ss_cold -0.28 -0.22 -0.14 -0.06
+0.21 +0.36 +0.51 +0.63; ss_hot -0.06 -0.14 -0.22 -0.29 -0.27 -0.20 -0.07 +0.02; ff_hot -0.41
-0.41 -0.47 -0.51 -0.55 -0.54 -0.58 -0.61 (19 samples at ss_cold and ff_hot).
The harmonics' share (harm_db, the peak of RFOUT over its fundamental) spans -0.17 to +0.52 dB at tt, -0.36 to +0.82 dB at ss_cold, -0.23 to +0.63 dB at ss_hot
and +0.01 to +0.16 dB at ff_hot;
mV per dB at code 0 is 17.1 to 39.1 over the corners and samples. The committed calibration is
c_cal_db = -0.1328 (`make cal`, tt, nominal). Crossings of supplies, process and passives:
doc/crossings.md.

## Set up and run

    make tt      # every bench at the typical corner, printing its figures
    make test    # the project's unit tests, then `signoff run signoff/osapa24.toml`,
                 # then the pending list; fails on SIGNOFF FAIL or ERROR

Also: `make tables` (regenerates `tables/*.csv`), `make corners` (every bench at every
corner, nominal devices), `make mc` (the comparator's and the detector's 20 fixed-seed
mismatch samples at every corner), `make loop` (the detector's two-phase bench against
the tester's full search at tt; the sign-off's row det_loop runs it at ss_cold), `make cal` (regenerates the detector's
calibration, `benches/detector_cal.txt`, at tt), `make crossings` (each block's
shortest bench at the crossings of doc/crossings.md). `make core`, `make model`,
`make burst` and `make selftest` stop with a message: those parts are not built yet.

## Tools it needs

- `signoff`, the project's sign-off command (on the machine's PATH; `signoff help`). Its
  last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
  that failed is on the pending list `signoff/pending`.
- ngspice 45 with the kit's OSDI models, and the IHP SG13G2 kit under `$PDK_ROOT`
  (`ihp-sg13g2`).
- Icarus Verilog 13 (`iverilog`): the detector bench's tester runs in it through
  ngspice's `d_cosim`.
- Python 3.11 with numpy (bench scripts, `benches/power.py`) and pytest (`tests/`); GNU make.

`.ci/run` installs make (apt), numpy and pytest (pip), checks that the others are on the
machine, and runs `make test`.

## CPU time of one run of each bench

Single-thread CPU seconds of one run of each bench on this 8-core machine (one ngspice
thread a run). The detector, detector_loop, cmp_offset and cmp_swap figures are the
benches' own `cpu_s` in the whole run of c093218 below; pout, wake, pdown and vpeak are the
user CPU seconds of one `signoff sim dev/drv.toml BENCH --corner tt` each (pdown at
ff_hot, vpeak at 0.95 V), run earlier while other simulations shared the machine.

| bench | corner | CPU s | plan (architecture.md, CI budget) |
|---|---|---|---|
| pout | tt | 45 | <= 60 |
| wake | tt | 126 | <= 60 (over: doc/attempts/wake_cpu-1.md) |
| pdown | ff_hot | 59 | - |
| vpeak | tt, 0.95 V, with the enable edge | 182 | <= 240 |
| detector | one sample, tt / ss_cold / ss_hot / ff_hot (mean of 20) | 292 / 266 / 198 / 213 (tt holds one sample rerun, 528 s) | <= 150 (over: pending bench_cpu) |
| detector_loop | ss_cold, nominal, parts 0, 1, 2 (codes 0-2; 3-5 and 6-7 after a lead-in) | 820, 1017, 872 | <= 900 (part 1 over) |
| cmp_offset | one sample, mean of 20 at each corner | 33.4 / 35.7 / 33.7 / 41.4 | - |
| cmp_swap | tt / ss_cold / ss_hot / ff_hot | 26.7 / 30.4 / 30.4 / 24.5 | - |

The last whole run (`.ci/run` on a clean clone of c093218 with CI=true and an empty HOME:
installs, unit tests (30 passed), `signoff run` with its planted faults, the pending list;
2026-12-24 01:26:38 to 02:27:17 UTC, nothing else running) took 1 h 0 min 39 s of wall time
on 8 cores and 458 minutes (27,501 s) of user CPU, against the plan's 45 minutes before the
core is drawn (pending: ci_budget). The sign-off ran the locked rows' benches first; the
last detector sample ended about 02:13, 47 minutes in (80 samples, about 323 CPU-minutes:
the detector's phase 1 keeps its 20 ns dwells while VDET settles in 19 to 20 ns, and the
kick probe adds 27 ns); then det_loop's three runs at ss_cold (its tt runs left the
sign-off) with the comparator's 80 samples beside them, until 02:27. The planted faults
did not run (above). The run of b3c5f51 with det_loop at two corners took 56 min 40 s and
444 CPU-minutes; the detector's samples there cost 167 to 218 s on average, here 198 to 292 s, with the
kick probe's 27 ns and one rerun at tt.
## Files

| path | what |
|---|---|
| `cells/*.sp` | the five leaf cells, one a file, each size's reason beside its device |
| `top/osapa24.sp`, `top/coil.sp` | the macro (coils, balun, 2f0 traps, match, logic, wire loads) and the Q = 8 coil |
| `benches/` | the benches: plain decks, and command benches where a script is needed |
| `signoff/osapa24.toml` | the sign-off configuration; it includes the locked `signoff/osapa24.limits.toml` |
| `signoff/pending` | what is not met or not built yet, a row each, with its reason and best figure |
| `tables/`, `scripts/tables.py` | the generated sizing tables and their generator |
| `dev/` | block benches and configurations used while designing (not sign-off), and `dev/cross.toml` |
| `doc/design_review.rst` | the review table: each review finding, its test or run, its result |
| `doc/failures.md` | each design failure met: what, cause, fix |
| `doc/attempts/` | each recorded attempt at a missed limit or target |
| `doc/crossings.md` | the crossings of supplies, process and passives, and what each block did there |
| `benches/power.py`, `benches/rawfile.py` | the project's power measurement (pout, PAE, DC powers, harmonics, vd_on, each coil's loss from whole RF cycles) and the ngspice raw-file reader it shares with `benches/stress.py` |
| `tests/` | checks of the project's own scripts (`test_power.py` with its cases in `tests/cases/`, `test_stress.py`); `tests/faults/` the planted faults |
