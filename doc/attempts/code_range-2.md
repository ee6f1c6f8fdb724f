# code_range, attempt 2

Row: code_range (project row: vpeak.code_range_db, code 7 over code 0, 6 to 8 dB; also
monotonic with every step >= 0.3 dB).

What changed (cells/pa_core.sp): from attempt 1, the caps 1.55 times the first cut in
place of 1.6: units of 3.1, 6.2 and 12.4 pF a side (cap_cmim 45.5, 64.3 and 90.9 um
square), switches 330, 660 and 1320 um (half the first cut's), bias resistors for 16 ns
(19.8, 9.9 and 4.96 um of rppd at 1 um width). Kept in the project.

Figure (vpeak, 0.95 V): code range 6.86 dB tt, 7.28 dB ss_cold, 7.95 dB ss_hot,
6.30 dB ff_hot; smallest step 0.87, 0.63, 0.88 and 0.81 dB, every step positive (monotonic).
Met at the four corners, with 0.05 dB of margin at ss_hot and 0.30 dB at ff_hot.
Code 7 on pout: 16.04 / 15.74 / 13.41 / 16.29 dBm and PAE 29.4 / 31.2 / 22.97 / 27.6 %
at tt / ss_cold / ss_hot / ff_hot (0.16 dB and 0.4 % more at ss_hot than the first cut).

Command: `signoff sim dev/drv.toml vpeak --corner C --at vdd_pa=0.95` and
`signoff sim dev/drv.toml pout --corner C`, C each of tt, ss_cold, ss_hot, ff_hot, on
copies of the project holding this pa_core.sp.
