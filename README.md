# osapa24

osapa24 is a 2.4 GHz differential class-E power amplifier hard macro on IHP SG13G2 for a
duty-cycled radio SoC: at least 13 dBm into 50 ohm at every corner, output settled within
200 ns of enable, and a production test mode in which an on-chip detector, comparator
and sequencer let a tester check output power without an RF instrument. The circuit is
hand-written SPICE for ngspice, sized from gm/ID and delay tables that the project
generates from the kit (`tables/`).

What stands: every analog block in transistors, wired into the macro with its logic; a
bench for every transistor row, the detector row among them; the sign-off running in CI.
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

Ports: `top/osapa24.sp` (`RFIP RFIN RFOUT EN CODE2 CODE1 CODE0 TM CLK POL VTH CMPO VDD
VDDPA VSS`). POL holds one comparator swap polarity for a whole level search; a tester
finds the VTH trip level in both polarities and averages them (doc/design_review.rst).
In test mode (TM = 1) CODE sets the code directly and every CLK rising edge strobes the
comparator (the direct sub-mode, which the sequencer keeps).

## Results

Schematic (the core is not drawn yet), nominal devices unless a row takes mismatch. Every
figure below comes from one whole sign-off run, `signoff run signoff/osapa24.toml` (through
`make test` in `.ci/run` on a clean clone, 2026-12-22), at the corner named, except where
the row says otherwise. The verdict of that run was SIGNOFF OPEN: what is not met stands in
`signoff/pending`.

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| pout (dBm, code 7) | >= 13 | 16.04 | 15.74 | 13.41 | 16.29 | met |
| pae (%) | >= 22 | 29.4 | 31.2 | 22.9 | 27.6 | met |
| pdc (mW, tt) | <= 150 | 133.7 | - | - | - | met |
| wake (ns) | <= 200 | 85.0 | 132.5 | 148.8 | 65.4 | met |
| ipd (uA, ff_hot) | <= 2 | - | - | - | 0.88 | met |
| vds_peak (V, at 0.95 V) | <= 3.7 | 2.17 | 2.15 | 1.79 | 2.24 | met |
| hd3 (dBc, stretch) | <= -35 | -23.6 | -23.6 | -25.4 | -23.9 | missed (stretch) |
| pae_typical (%, stretch) | >= 35 | 29.4 | - | - | - | missed (stretch) |
| det_err (dB, 20 samples) | <= 1.5 | 0.60 nominal | not run | not run | not run | pending: not in the sign-off run (CPU); see below |
| model_pout, seq_bench, seq_slack, seq_drc, selftest | | | | | | not built (pending) |
| project: hv_stress (V) | <= 3.7 | 2.45 | 2.27 | 2.12 | 2.64 | met |
| project: lv_stress (V) | <= 1.45 | 1.36 | 1.24 | 1.14 | 1.41 | met |
| project: duty_low (%) | >= 45 | 56.3 | 56.3 | 54.2 | 54.2 | met |
| project: duty_high (%) | <= 55 | 58.3 | 58.3 | 56.3 | 58.3 | missed (pending) |
| project: gate_low (V) | >= -0.2 | -0.17 | -0.04 | +0.04 | -0.25 | missed at ff_hot (pending) |
| project: bank_off (V) | >= -0.2 | 0.22 | 0.20 | 0.28 | 0.23 | met |
| project: code_range (dB) | 6 to 8 | 6.86 | 7.29 | 7.96 | 6.29 | met |
| project: cmp_offset (mV, 20 samples) | <= 1 | 1.03 | 0.32 | 0.53 | 1.93 (19 samples) | missed at tt, ff_hot (pending) |

det_err: the detector bench runs from `dev/det.toml` (`make mc`), not in the sign-off run:
one sample costs about 900 s of CPU. Its 0.60 dB is the calibration run's error after the
committed calibration (`python3 benches/detector_cal.py`, tt, nominal). cmp_offset: mean + 3 sigma of the
20 samples of each corner, read from that run's per-sample logs; the run itself reports the
row as an error, since at ff_hot sample 11's search ran out of its +-32 mV window; the
ff_hot figure is 1.93 mV, of the other 19 samples.

## Set up and run

    make tt      # every bench at the typical corner, printing its figures
    make test    # the project's unit tests, then `signoff run signoff/osapa24.toml`,
                 # then the pending list; fails on SIGNOFF FAIL or ERROR

Also: `make tables` (regenerates `tables/*.csv`), `make corners` (every bench at every
corner, nominal devices), `make mc` (the comparator's and the detector's 20 fixed-seed
mismatch samples at every corner), `make loop` (the detector's two-phase bench against
the tester's full search, tt and ss_cold), `make cal` (regenerates the detector's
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
- Python 3.11 with numpy (bench scripts) and pytest (`tests/`); GNU make.

`.ci/run` installs make (apt), numpy and pytest (pip), checks that the others are on the
machine, and runs `make test`.

## CPU time of one run of each bench

User CPU seconds of one `signoff sim` of each bench, measured with `/usr/bin/time` on this
8-core machine (one ngspice thread a run) after the second-cut driver:

| bench | corner | CPU s | plan (R8) |
|---|---|---|---|
| pout | tt | 46 | <= 60 |
| wake | tt | 115 | <= 60 (over) |
| pdown | ff_hot | 50 | - |
| vpeak | tt, 0.95 V | 108 | <= 240 |
| cmp_offset | one sample, tt to ff_hot | 41 to 55 | - |
| detector | one sample, tt | about 890 (1065 in the calibration run, on a loaded machine) | <= 90 (over) |

One whole `signoff run signoff/osapa24.toml` (without the detector bench) took 27 min 45 s of wall
time on 8 cores (147 min of user CPU), through `.ci/run` on a clean clone, the planted faults included.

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
| `tests/` | checks of the project's own scripts; `tests/faults/` the planted faults |
