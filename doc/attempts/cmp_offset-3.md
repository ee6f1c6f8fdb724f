# cmp_offset, attempt 3

Row: cmp_offset (at most 1 mV, mean + 3 sigma of 20 samples, every corner).

What changed: cells/pa_comp.sp samples the input as charge and rebuilds it at one common
mode. While CLK is low the pair's gates A, B are held at VSS and the bottom plates PA, PB of
two 216 fF MIM caps follow the (swapped) inputs; when CLK rises A and B are released, the
sampling gates open, a 24 um shorting gate joins PA and PB, and the pair fires three gate
delays later with its gates at g * (Vx - V(SA)) around VSS whatever the input common mode, so
the trip no longer depends on the common mode at which each polarity trips (design review
F4). The level shift and its plate are gone; the SR latch reads OP and ON through three
inverters. benches/cmp_offset.py: input common modes 0.15 V, 0.5 V and VDD - 0.3 V (the ends
of pa_comp's range); 1/16 mV codes over -128..+128 mV; searches that start from a prediction
and bracket the trip; OUT read 4 ns after CLK at the pin; decision time t_dec_ns printed; the
transient stops when the tester is done.

Figures (offset_mv, mean + 3 sigma of 20 samples): 0.053 mV at tt, 0.325 mV at ss_cold,
0.314 mV at ss_hot, 0.124 mV at ff_hot: met at every corner. Largest single sample 0.34 mV
(ss_hot). Raw offset sigma 3.7 to 9.8 mV (the largest at ff_hot, VDD - 0.3 V), largest raw
offset 21.0 mV (ff_hot), inside the +-128 mV window (13 sigma); no search ended at an edge.
t_dec_ns, worst sample, at 3/16 to 5/16 mV of overdrive: 1.48 ns at tt, 2.69 ns at ss_cold,
2.39 ns at ss_hot, 1.06 ns at ff_hot (at 1/16 to 1/8 mV, the f runs: 1.52, 2.87, 2.53 over 19
samples, 1.08 ns). CPU a sample, on a machine shared by four workers: 24.0 to 49.3 s, mean
33.7 to 37.5 s by corner, for 29 to 53 strobes (the aim of 20 s is not met).

Commands: `signoff sim dev/cmp.toml cmp_offset --corner C --samples 20 -j 2
--out build/cmp/g_C_mc` for C = tt, ss_cold, ss_hot, ff_hot (the bench as committed). The
earlier runs `--out build/cmp/f_C_mc` had the decision-time strobes at one and two codes from
the trip, which 1 of the 20 ss_hot samples failed; their searches and offsets equal the g
runs' sample by sample.
