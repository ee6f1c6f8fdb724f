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
                      stage-2 coils centre-tapped:   |
                      tap -- LCT || RCT -- VDD       |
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
The stage-2 coils' centre tap carries only common-mode current: RCT across its feed coil
damps the common mode of the gates, so that the enabled stage with no drive has no loop
of its own (top/osapa24.sp; rows rf_idle).

## Ports

The macro, `osapa24` in `top/osapa24.sp`:

| port | kind | meaning |
|---|---|---|
| RFIP, RFIN | RF in | antiphase drive, each from 50 ohm (benches/inc/rf_drive.sp: 0 dBm available differential power, 50 ps edges) |
| RFOUT | RF out | single-ended, into the 50 ohm load |
| EN | VDD logic | 1 transmit, 0 power-down (RF drive may still be present); EN = 1 before the drive arrives or after it ends gives no output (rows rf_idle) |
| CODE2..CODE0 | VDD logic | power code: 7 full power (every Cx unit out), 0 least |
| TM | VDD logic | 1 test mode: detector and comparator on; a level search starts at least 5 us after TM rises (pa_det's VB settles within 1 mV with 88 kohm x 10 pF; cells/pa_det.sp) |
| CLK | VDD logic | tester clock; in test mode its rising edge strobes the comparator (the direct sub-mode, which the sequencer will keep) |
| POL | VDD logic | comparator input-swap polarity, held for a whole level search; a tester finds the VTH trip level in both polarities and averages them (doc/design_review.rst, F6), then converts the mean to power by the detector's law (Results) |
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
`.ci/run` (`make test`, CI=true, empty HOME) on a clean clone of commit e206b04,
2026-12-24 21:58:24 to 23:51:31 UTC, at the corner named; pout's figures come from the
project's power measurement, `benches/power.py`. vd_on and drain efficiency are printed at
every corner and judged at tt. The verdict of that run was SIGNOFF OPEN: every spec item
that failed is on the pending list, and both planted faults were caught (faults 2 of 2).
doc/design_review.rst says which review finding each row covers.

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| pout (dBm) | >= 13 | 15.28 | 14.75 | 13.11 | 15.65 | met (plan: 13.8; ss_hot short, pending stage_targets) |
| pae (%) | >= 22 | 27.2 | 29.2 | 24.2 | 25.3 | met (plan: 25; ss_hot short) |
| pdc (mW, tt) | <= 150 | 120.8 | (99.3) | (81.1) | (141.9) | met (plan: 100; pending stage_targets) |
| wake (ns) | <= 200 | 34.6 | 63.3 | 108.8 | 23.8 | met |
| ipd (uA, ff_hot) | <= 2 | - | - | - | 1.01 | met |
| vds_peak (V, at 0.95 V) | <= 3.7 | 2.01 | 1.89 | 1.68 | 2.10 | met |
| det_err (dB, mean + 3 sigma of 20) | <= 1.5 | 0.42 | 0.88 | 0.74 | 1.05 | met (all 80 samples ran, none rerun) |
| hd3 (dBc, stretch) | <= -35 | -24.5 | -25.4 | -32.1 | -23.9 | missed (stretch) |
| pae_typical (%, stretch) | >= 35 | 27.2 | - | - | - | missed (stretch) |
| model_pout, seq_bench, seq_slack, seq_drc, selftest | | | | | | not built (pending) |
| project: hd2 (dBc) | <= -30 | -32.9 | -30.5 | -31.7 | -30.9 | met |
| project: vd_on (V, tt) | <= 0.3 | 1.12 | (1.06) | (0.93) | (1.20) | missed (pending; three attempts) |
| project: drain_eff (%, tt) | >= 55 | 40.7 | (41.3) | (35.0) | (39.7) | missed (pending) |
| project: output coils' loss (dB; plan, not a row) | <= 1.8 at tt | 2.22 | 2.25 | 2.21 | 2.22 | over (pending stage_targets) |
| project: driver power (mW; plan, not a row) | <= 20 at tt | 36.3 | 26.2 | 21.3 | 46.5 | over (pending stage_targets) |
| project: hv_stress (V, at 0.95 V) | <= 3.7 | 2.64 | 2.38 | 2.21 | 2.86 | met |
| project: lv_stress (V, at 0.95 V) | <= 1.45 | 1.37 | 1.30 | 1.24 | 1.443 | met |
| project: duty_low, duty_high (%, at 0.95 V) | 45 to 55 | 50.0-54.2 | 52.1-54.2 | 50.0-52.1 | 52.1-54.2 | met |
| project: gate_low (V, code walk) | >= -0.2 | -0.03 | +0.11 | +0.20 | -0.14 | met |
| project: gate_low_en (V, enable edge) | >= -0.2 | -0.05 | +0.08 | +0.17 | -0.16 | met |
| project: bank_off (V) | >= -0.2 | 0.17 | 0.14 | 0.23 | 0.19 | met |
| project: code_range (dB, at 0.95 V) | 6 to 8 | 6.58 | 6.27 | 7.87 | 6.50 | met |
| project: rf_idle (dBm, EN = 1 and no drive; coil_rfrac 0 / 1) | <= -60 | -156.8 / -138.6 | -156.1 / -119.0 | -154.3 / -116.1 | -170.2 / -147.6 | met |
| project: cmp_offset (mV, mean + 3 sigma of 20) | <= 1 | 0.19 | 0.13 | 0.29 | 0.34 | met |
| project: swap_resid (mV, 16 mV injected) | <= 0.25 | 0.031 | 0.063 | 0.031 | 0.031 | met |
| project: det_settle (ns, every sample of 20) | <= 10 | 16.94-17.34 | 16.99-17.66 | 17.28-17.69 | 16.05-16.37 | missed (pending) |
| project: det_kick (mV, every sample of 20) | <= 1 | 0.38-0.49 | 0.46-0.68 | 0.56-0.69 | 0.18-0.23 | met |
| project: det_ripple (mV, every sample of 20) | <= 1 | 0.74-0.81 | 0.70-0.80 | 0.67-0.74 | 0.74-0.77 | met |
| project: det_loop (dB, nominal, ss_cold) | <= 0.1 | - | 0.0994 (code 4; parts 0.061, 0.099, 0.066) | - | - | met |
| project, crossing: hd2_ss_cold_hi (dBc) | <= -30 | - | -29.34 (VDD 1.32, VDDPA 0.95 V) | - | - | missed (pending) |
| project, crossing: lv_stress_ss_cold_hi (V) | <= 1.45 | - | 1.553 (VDD 1.32, VDDPA 0.95 V) | - | - | missed (pending) |
| project, crossing: code_range_ss_cold_hi (dB) | 6 to 8 | - | 5.27 (VDD 1.32, VDDPA 0.95 V) | - | - | missed (pending) |
| project, crossing: rf_idle_ff_cold_hi (dBm) | <= -60 | - | - | - | -155.8 (ff devices at -40 C, VDD 1.32, VDDPA 0.95 V, coil_rfrac 0) | met |

Figures in brackets are printed at that corner but not judged there. det_err's, cmp_offset's
figures are the mean plus 3 times the sample standard deviation of each corner's samples,
computed from the samples' logs of that run. The output coils' loss is 10 log10((P_out +
P_coils)/P_out) with P_coils the power in the series resistance of LF1, LF2, LB and LD
(benches/power.py). det_err is largest at ff_hot: pa_det's hold moves its transfer with the
corners (G_F x t -4.9 % at ff_hot against tt, doc/failures.md 97) after a calibration at tt.
det_settle is measured against VDET's level at the end of each 20 ns dwell, so it is a lower
bound of the settling. rf_idle's figures are the simulation's residue: the strongest line
from 0.1 to 7.5 GHz, 200 to 240 ns after the burst, lies under -115 dBm, near 0.11 GHz or
2 GHz (doc/failures.md 112). The detector's per-code errors and harmonic shares of the earlier
runs (cells of bdc6d25) are in git history; they were not recomputed for these cells.

Further mismatch seeds (design review H6) were run on the detector cells of bdc6d25, `signoff
sim signoff/osapa24.toml detector --corner C --samples 20 --seed S`: seed 11 ran 20 of 20 at
ff_hot (0.724 dB, one sample rerun) and 20 of 20 at ss_cold (0.706 dB); seed 12 ran 5 at
ff_hot (0.730 dB, three reruns) and 8 at ss_cold (0.692 dB); seed 13 ran 2 and 2 (0.739 and
0.704 dB), stopped unfinished for time. They have not been run on today's pa_det and pa_comp
(pending H6).

A tester derives the output power from Vtrip, the mean of the two polarities' VTH trip
levels, as P = ((Vtrip - 0.37395 VDD + 4.9 mV) / (0.8211 x 0.2758))^2 / (2 x 50 ohm), in dBm
plus c_cal_db = -0.1659 dB, which is set once at tt, nominal, code 7 (`make cal`); det_err's
figures are taken under this law, whose constants are KDIV, D0, G_F and TAP in
`benches/detector.py` and C_cal in `benches/detector_cal.txt`.

Crossings of supplies, process and passives: doc/crossings.md.

## Set up and run

    make tt      # every bench at the typical corner, printing its figures
    make test    # the project's unit tests, then `signoff run signoff/osapa24.toml`,
                 # then the pending list; fails on SIGNOFF FAIL or ERROR

Also: `make tables` (regenerates `tables/*.csv`), `make corners` (every bench at every
corner, nominal devices), `make mc` (the comparator's and the detector's 20 fixed-seed
mismatch samples at every corner), `make loop` (the detector's two-phase bench against
the tester's full search at tt; the sign-off's row det_loop runs it at ss_cold), `make cal` (regenerates the detector's
calibration, `benches/detector_cal.txt`, at tt), `make idle` (the enabled macro with no
drive, small signal: the least conductance of the gates' and drains' common and
differential modes at 72 crossings of process, temperature, supplies and coil loss,
`dev/idle_ac.sp`), `make crossings` (each block's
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
thread a run). The detector, detector_loop and cmp_offset figures are the benches' own
`cpu_s` in the whole run of e206b04 below, with all eight cores busy; pout, wake, pdown and
vpeak are the user CPU seconds of one `signoff sim dev/drv.toml BENCH --corner tt` each
(pdown at ff_hot, vpeak at 0.95 V), run earlier while other simulations shared the machine;
rf_idle is half the user CPU of `signoff sim signoff/osapa24.toml rf_idle --corner tt --at
coil_rfrac=1`, which ran its two rows' settings at tt side by side (320 s, 2026-12-24).

| bench | corner | CPU s | plan (architecture.md, CI budget) |
|---|---|---|---|
| pout | tt | 45 | <= 60 |
| wake | tt | 126 | <= 60 (over: doc/attempts/wake_cpu-1.md) |
| pdown | ff_hot | 59 | - |
| vpeak | tt, 0.95 V, with the enable edge | 182 | <= 240 |
| rf_idle | tt, coil_rfrac 1 (341 ns) | 160 | - |
| detector | one sample, tt / ss_cold / ss_hot / ff_hot (mean of 20) | 347 / 367 / 350 / 347 | <= 150 (over: pending bench_cpu) |
| detector_loop | ss_cold, nominal, parts 0, 1, 2 | 2051, 2333, 1994 | <= 900 (over) |
| cmp_offset | one sample, mean of 20 at each corner | 70.0 / 80.4 / 78.2 / 81.8 | - |

The last whole run (`.ci/run` on a clean clone of e206b04 with CI=true and an empty HOME:
installs, unit tests (30 passed), `signoff run` with its planted faults, the pending list;
2026-12-24 21:58:24 to 23:51:31 UTC, nothing else running) took 1 h 53 min 7 s of wall
time and 817 minutes of user CPU on 8 cores, against the plan's 45 minutes before the core
is drawn (pending: ci_budget; doc/attempts/ci_budget-2.md). The sign-off ran the locked
rows' benches first; the 80 detector samples (about 470 CPU-minutes by their cpu_s) ended
about 72 minutes in, and rf_idle's nine runs ran beside their last ones; det_loop's three
runs at ss_cold (about 106 CPU-minutes) followed, with the comparator's 80 samples (about
103 CPU-minutes) beside them, and ended 2 min 15 s before the whole run, the planted faults
taking that last part. The detector, det_loop and cmp_offset cost more CPU a
run than in the whole run of b658552 (1 h 28 min 30 s), cmp_offset too, whose cell and
bench did not change between the two (70 to 82 s a sample against 39 to 60 s): the machine
ran slower. rf_idle's nine runs add about 24 to 43 CPU-minutes (160 s a run with one other
run beside it, as in the table; 287 s a run with five, `signoff sim signoff/osapa24.toml
rf_idle --corner tt,ff_hot -j 6`, 28 min 42 s of user CPU for six runs, 2026-12-25).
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
