# p_drv, attempt 1

Target (architecture.md, Budgets): the driver at most 20 mW and the DC power at most
100 mW at tt (pout.p_drv_mw, pout.pdc_mw).

What changed: the gate's 2f0 common-mode trap (1 pF a gate) and L2 0.75 nH for the most
gate swing at ss_hot; the driver's bias VBD from 32 mirror copies in place of 24. A
narrower switch (2.4 mm, 80 % of the gate) was tried on the macro: ss_hot fell 0.6 to
1.9 dB (12.27 and 10.66 dBm with L2 0.75 and 0.65 nH), so the 3 mm switch stayed.

Figure: p_drv_mw 36.6 at tt (first cut 33.2), 26.4 ss_cold, 21.5 ss_hot, 46.9 ff_hot;
pdc_mw 121.7 at tt (first cut 133.7). Missed.

Cause: the driver is class AB from VDD, so its current follows the swing, and the swing
that ss_hot needs at VDD 1.08 V comes with about 20 % more swing, and more current, at
1.2 V. The switch stays 3 mm because the gate at ss_hot peaks at only 1.34 V.

Command: `signoff sim dev/drv.toml pout --corner C -j 1 --out build/stage/k_pout_C`;
the 2.4 mm trials on copies of the ss_hot run deck (hand-run, not kept).
