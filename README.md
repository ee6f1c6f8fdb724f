# osapa24

osapa24 is a 2.4 GHz differential class-E power amplifier hard macro on IHP SG13G2 for a
duty-cycled radio SoC: at least 13 dBm into 50 ohm at every corner, output settled within
200 ns of enable, and a production test mode in which an on-chip detector and comparator
(and, in a later issue, a sequencer) let a tester check output power without an RF
instrument. The circuit is hand-written SPICE for ngspice, sized from gm/ID and delay
tables that the project generates from the kit (`tables/`).

This is the first cut (issue 2): every analog block in transistors, wired into the macro
with the logic it needs, a bench for every transistor row, and the sign-off running in CI.
The sequencer, the Python model, the drawn core and the self-test come in later issues;
everything not built or not met stands in `signoff/pending`.

## Block diagram

```
 VDD 1.08-1.32 V                                   VDDPA 0.85-0.95 V
   |                                                 |           |
   |                                              LF1 0.90 nH  LF2 0.61 nH   (Q = 8, top/coil.sp)
 EN --> pa_bias --VGB (hv replica), VBD, VBN         |           |
                     |                               D1          D2
 RFIP,RFIN -> match -> pa_drv: stage 1 -> stage 2 --CC2--> G1, G2 of pa_core
                      (hv, EN footers, coil loads)        M1, M2 sg13_hv switches
                                                           Cp1 at D1, Cp2 at D2
 CODE[2:0], EN -> gating (B_k = EN and not CODE_k) -----> Cx bank: grounded halves
                                                      D1 -- LB -- CBLK --+
                                                      D2 ------ CB ------+-- RFOUT (50 ohm)
                                                                         | tap
 TM, CLK, POL, VTH --> pa_comp (StrongARM, swap) <-- pa_det (follower + replica) <--+
                         |
                        CMPO
```

Ports: `top/osapa24.sp` (`RFIP RFIN RFOUT EN CODE2 CODE1 CODE0 TM CLK POL VTH CMPO VDD
VDDPA VSS`). POL holds one comparator swap polarity for a whole level search; a tester
finds the VTH trip level in both polarities and averages them (doc/design_review.rst).

## Results

RESULTS

## Set up and run

    make tt      # every bench at the typical corner, printing its figures
    make test    # the project's unit tests, then `signoff run signoff/osapa24.toml`,
                 # then the pending list; fails on SIGNOFF FAIL or ERROR

Also: `make tables` (regenerates `tables/*.csv`), `make corners` (every bench at every
corner, nominal devices), `make mc` (the detector row's 20 fixed-seed mismatch samples at
every corner). `make core`, `make model`, `make burst` and `make selftest` stop with a
message: they come in later issues.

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

CPUTIME

## Files

| path | what |
|---|---|
| `cells/*.sp` | the five leaf cells, one a file, each size's reason beside its device |
| `top/osapa24.sp`, `top/coil.sp` | the macro (coils, balun, match, logic, wire loads) and the Q = 8 coil |
| `benches/` | the benches: plain decks, and command benches where a script is needed |
| `signoff/osapa24.toml` | the sign-off configuration; it includes the locked `signoff/osapa24.limits.toml` |
| `signoff/pending` | what is not met or not built yet, a row each, with its reason and best figure |
| `tables/`, `scripts/tables.py` | the generated sizing tables and their generator |
| `dev/` | block benches used while designing (not sign-off) |
| `docs/failures.md` | each design failure met: what, cause, fix |
| `docs/attempts/` | each recorded attempt at a missed limit |
| `docs/review.md`, `doc/design_review.rst` | the review table and the later review cases |
| `tests/` | checks of the project's own scripts; `tests/faults/` the planted faults |
