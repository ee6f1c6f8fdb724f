# det_kick (a strobe moves the node pa_comp samples by at most 1 mV), attempt 1

What changed, tried and reverted (doc/failures.md 80, 82): the same pa_det as det_settle-1, with
VDET and VREP behind a two-pole RC isolation (3.3 kohm, 0.2 pF, 3.3 kohm, 50 fF each side) and the
hold node held in phase 2.

Figure: the isolated nodes jumped by 344 to 527 mV peak to peak within a strobe (ss_cold, tt,
ff_hot nominal), and 37.8 to 68.2 mV from one sampling instant to the next (that figure also held
the settling of the held level's code step before a search's first strobe). Cause: pa_comp draws
-32 and +28 fC from each input at the CLK edges at a 0.2 V common mode (-11 and +9 fC at 0.5 V,
+5 and +3 fC at 0.8 V; pa_comp alone, ideal inputs), and while CLK is high its sampling capacitor
is off the node: 1 mV a strobe needs some 30 pF on the node, which no 10 ns settling allows.

The committed pa_det and pa_comp (VDET the hold and the sampled node), the bench's phase-1 probe
(two strobes at code 7 under the RF): kick_mv 3.58 to 3.91 mV at ff_hot and 3.56 to 4.16 mV at
ss_cold (20 samples), 3.81 (tt) and 4.41 mV (ss_hot) nominal; kick_peak_mv 10.95 to 11.55 and
7.15 to 7.90 mV (20 samples), 9.92 and 8.27 mV nominal.

Next: the charge has to be cut inside pa_comp (an input stage that isolates the sampling
capacitors, or sampling from a low-impedance copy of each input) before any isolation can meet
this row.

Commands: as doc/attempts/det_settle-1.md (runs /work/runs/det/m_C, n_C and main_C); the
charge per edge by hand: pa_comp with INP, INN from ideal sources at 0.2, 0.5 and 0.8 V, CLK at
100 MHz, the integral of each source's current across each edge (tt).
