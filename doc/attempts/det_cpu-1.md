# det_err bench CPU (design review R8: at most 90 s a sample), attempt 1

What changed: the detector bench's largest time step from 10 ps to 25 ps
(`benches/detector.py --tmax-ps 25`), on the transistor macro.

Figure: no faster than with 10 ps. The step is held by ngspice's truncation-error control
on the PA's switching edges, not by the largest step: about 0.55 s of CPU per simulated ns
at the default reltol.

Command: `signoff sim dev/det.toml detector_uncal --corner tt --samples 0`, with the bench's
command given `--tmax-ps 25` in a copy of dev/det.toml (run while the bench was first put
on the macro; the run's log was not kept).
