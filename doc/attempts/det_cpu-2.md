# det_err bench CPU (design review R8: at most 90 s a sample), attempt 2

What changed: the tester's strobe from 10 ns to 5 ns, the settle after a code step from
25 ns to 10 ns, codes 1-7 searched in 3 bits (was 4) with POL = 1 in 5 bits about the
POL = 0 trip; 67 strobes, about 0.45 us of transient (benches/detector.py as it stood then; the committed bench strobes at 100 MHz, 62 strobes, 0.757 us, about 890 s a sample: doc/failures.md 28, 31).
The first search starts 40 ns after the start (20 ns tripped code 0 about 50 mV low).

Figure: 386 s mean, 402 s worst, per sample (tt, samples 1-12 of a 20-sample run); 293 to
382 s nominal at the other corners. Missed by about 4.3 times.

Command: `signoff sim dev/det.toml detector --corner tt --samples 20 -j 3`.
