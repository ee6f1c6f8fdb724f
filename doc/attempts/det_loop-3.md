# det_loop (two-phase detector bench against the tester's full search, max 0.1 dB), attempt 3

What changed: the full search's largest time step, 100 ps against 10 ps
(`benches/detector_loop.py --full-tmax-ps 100`), to cut the bench's cost; the cells of the
commit before the three-copy replica (cells/pa_det.sp as it stood then).

Figure (tt, nominal): the same trips at either step, to the 0.01 mV that the bench prints:
loop_diff_db 0.469 dB at code 0 (two-phase 664.86 mV, full search 677.00 mV: 12.1 mV
higher); codes 1-5 3.1 to 3.3 mV higher in the full search (0.11 to 0.15 dB), codes 6 and 7
1.1 to 1.2 mV lower; offset_full_mv 12.0; no search at a window edge. CPU: full search
1483 s at 10 ps and 1516 s at 100 ps, two-phase 192 and 194 s, the two runs side by side.
The step is held by the error control on the PA's switching, not by the largest step: the
largest step stays 10 ps.

Commands (worktree of the commit before the three-copy replica):
`signoff sim dev/det.toml detector_loop --corner tt --out build/lead/loop10` and the same
bench with `--full-tmax-ps 100` in a copy of dev/det.toml (`--out build/lead/loop100`).

Cause of the gap: VDET is still rising when the two-phase bench reads it, and keeps rising
during the full search's searches, which last 50 to 110 ns a code (doc/failures.md 68): on
the macro VDET settles after a code step with a time constant near 10 ns (tt sample 1:
code 4 rises 8.0, 5.3 and 3.7 mV in the 4 ns steps from 6 to 18 ns after the step), and
code 0, read 40 ns after the start, still rises about 0.4 mV/ns there.
