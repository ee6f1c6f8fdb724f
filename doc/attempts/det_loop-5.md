# det_loop (two-phase detector bench against the tester's full search, max 0.1 dB), attempt 5

Measured first (ss_cold, nominal, copies of the whole run's decks with more nodes written,
run by hand in build/helper_loop: `ngspice -b deck.sp > log` in each folder):
- Phase 1 reads before VDET and DD settle: with CLK held low under the RF (ssf_B), VDET at
  code 0 rises from 282.2 mV at 40 ns to 295.3 mV at 85 ns (5-cycle means); the sink's gate
  NB starts 26 mV high and decays with about 13 ns, and with NB forced (ssf_C) that rise is
  7.6 mV in place of 13.0; 20 ns after the step to code 1 VDET is still 9 mV short.
- The comparator's strobes lift VDET under the RF, which phase 2 (VDET held through 1 ohm)
  leaves out: each CLK fall pushes VDET up by about 10 mV and each rise pulls it down by
  about 12 mV; VREP takes the same kick and has recovered 2.5 ns later. Strobed less
  unstrobed VDET before the last POL = 0 strobes: +4.75, +4.5, +3.2 and +1.9 mV at codes 0,
  1, 3 and 4 (ssf_A against ssf_B).
- The full search itself repeats: code 3 searched straight after the start reads 734.5 mV
  as in the sequence; waits of 55 ns after a code step and 30 ns after a polarity change
  (ssf_A01w, ssf_A34w) move the trips of codes 0, 1, 3 and 4 by under 1 mV.

What changed, on copies (not taken):
1. The bench: phase 1 on the full search's schedule (code 0 to 140 ns, then 115 ns a code,
   each read 80 ns after its step; ss2p_E, tt2p_E). Figure: ss_cold codes 0-3 4.5 to
   8.7 mV (0.16 to 0.23 dB) in place of 14 mV, codes 4-7 -6.3 to -1.5 mV (up to 0.14 dB);
   tt code 0 7.3 mV (0.27 dB), codes 1-7 within 0.09 dB. Still over 0.1 dB, and phase 1
   simulates 912 ns in place of 197 ns: four to five times the CPU of a detector sample.
2. The detector's sink doubled, 10 to 20 uA (r3_ss_cold; two-phase and full search of codes
   0-3): the gap stays 14.0 to 14.1 mV at codes 0-3, with the same decisions; VDET 30 mV
   lower, 55 uA against pa_det's 50 uA budget.

Cause (measured in part): phase 1's early read makes the two-phase bench 5 to 10 mV low at
every code, and the strobe kick makes the full search 2 to 5 mV high, less at high levels;
together about 15 of the 14.8 mV at ss_cold code 0 and 9 to 12 of the 14 mV at codes 1-3.
Not found: why codes 4-7 agree (after the longer phase 1 the full search's POL = 0 reads 9
to 12 mV low there), and why the first code searched after the start reads 7 to 9 mV high
at tt. Not run: the sink change at tt and at codes 4-7, any change to pa_comp's kick, a
phase 2 that holds VDET through the detector's own output resistance.
