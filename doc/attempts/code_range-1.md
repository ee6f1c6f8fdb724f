# code_range, attempt 1

Row: code_range (project row: vpeak.code_range_db, code 7 over code 0, 6 to 8 dB; also
monotonic with every step >= 0.3 dB).

Before: bank units of 2, 4 and 8 pF a side with switches of 660, 1320 and 2640 um:
4.40 dB tt, 5.62 ss_cold, 7.06 ss_hot, 3.74 ff_hot (each 2 pF cost about 0.55 dB at
ff_hot and 1.1 dB at ss_hot).

What changed (cells/pa_core.sp, on a copy of the project): units of 3.2, 6.4 and 12.8 pF
(cap_cmim 46.2, 65.3 and 92.4 um square; 1.6 times the first cut), switches half as wide
(330, 660, 1320 um), bias resistors for the same 16 ns (19.2, 9.6, 4.8 um of rppd).

Figure (vpeak, 0.95 V): 6.46 dB at ff_hot (smallest step 0.82 dB, code 7 16.94 dBm) and
8.03 dB at ss_hot (smallest step 0.89 dB, code 7 14.48 dBm). Missed: ss_hot over 8 dB.

Command: `signoff sim dev/drv.toml vpeak --corner ff_hot --at vdd_pa=0.95` and
`signoff sim dev/drv.toml vpeak --corner ss_hot --at vdd_pa=0.95`, on the copy.
