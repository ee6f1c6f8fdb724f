# ci_budget (architecture.md, CI budget: the whole run of `.ci/run`, faults included, at most 45 minutes on 8 cores before the core is drawn), attempt 2

What changed (doc/failures.md 108 to 110): the detector bench's phase 1 by trapezoidal
integration (28 % fewer iterations than gear at the same reltol, tt, nominal) and a kick probe
of one strobe (14 ns in place of 27); cmp_offset at reltol 3e-4 (25 to 40 % less CPU a sample).
Tried and not kept: 14 ns dwells (30 ns lead-in; phase 1 of 145 ns in place of 224), since
VDET settles in 16 to 18 ns on the new pa_det (det_settle); a B-source RF drive without the
pulses' breakpoints and a 10 ps largest step, which gave nothing.

Figure: the whole run of b658552 (`.ci/run` on a clean clone, CI=true, empty HOME, nothing
else running) took 1 h 28 min 30 s, against 1 h 0 min 39 s for c093218. The detector's 80
samples took about 425 CPU-minutes (287 to 380 s a sample on average over the corners, against
198 to 292 s), the comparator's 80 about 66 (39 to 60 s, against 33 to 41 s), det_loop's three
parts 1436 to 1746 s (820 to 1017 s). Cause: the isolated, buffered detector (pa_comp's input
stage, pa_det's RC and larger followers) adds devices and nodes to every time step, more than
the integration method and the probe saved; with all eight cores busy each run costs about a
third more than on an idle machine.

Next: the dwells can shorten only with a hold that settles within 10 ns (det_settle); phase 2
might run at larger steps where no decision falls.

Command: `.ci/run` in a clean clone of b658552 (`git clone /work/main /work/ci`; `env -i
PATH=$PATH PDK_ROOT=/opt/pdk CI=true HOME= .ci/run`); per-sample CPU from the samples' cpu_s in
build/signoff/osapa24/spec/.
