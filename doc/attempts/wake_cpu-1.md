# wake_cpu, attempt 1

Target (architecture.md, CI budget): benches/wake.sp at most 60 s of CPU at tt (its
transient stays 300 ns after enable).

What changed: (a) the largest step from T/48 (8.7 ps) to T/24 (17.4 ps); (b) that and
`.option trtol=20` (default 7) on a hand-run copy of the tt run deck (first-cut
network).

Figure: (a) 114.6 s, t_settle 85.42 ns (against 115 s, 85.0 ns): the step was not held
by its largest value but by the truncation error, 39479 time points for 302 ns, 7.7 ps
on average. (b) 77.1 s, 27649 points, t_settle 85.83 ns, final output 15.99 against
16.06 dBm. Not kept: (a) bought nothing; (b) is untested at the other corners and still
over 60 s. With the kept design the bench took 149.5 s at tt on the loaded machine.

Command: (a) `signoff sim dev/drv.toml wake --corner tt -j 1 --out
build/stage/wake24_tt` with npc = 24 in a copy of the bench; (b) ngspice -b on
build/stage/wk2/run.sp (hand-run); kept design: `signoff sim dev/drv.toml wake --corner tt
-j 1 --out build/stage/f_wake_tt`.
