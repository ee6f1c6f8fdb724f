# cmp_offset, attempt 1

Row: cmp_offset (project row: comparator offset left after averaging the two POL
polarities' trips, worst of three input common modes, mean + 3 sigma of 20 samples,
at most 1 mV at every corner).

What changed: the first cut's PMOS-input StrongARM with nmos-only swap and sampling
switches, its NOR latch replaced by inverters into a NAND latch (doc/failures.md 17), and
the bench's window widened to 9 bits (+-32 mV).

Figure: 0.32 mV at tt, 0.15 mV at ss_cold, 0.52 mV at ff_hot, but 11.3 mV at ss_hot; the
nmos switches stop passing above about 0.45 V at VDD 1.08 V, and the detector did not
track at ss_cold and ss_hot (doc/failures.md 18).

Command: `signoff sim dev/det.toml cmp_offset --corner C --samples 20` (ss_hot with the
8-bit window) and `signoff sim signoff/osapa24.toml cmp_offset --corner ff_hot --samples 20 -j 4`.
