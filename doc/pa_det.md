# pa_det: test-mode detector

A source-follower peak hold on a capacitive tap of RFOUT, its hold H behind a two-pole RC
(VDET, pa_comp's INP), and a replica follower on VTH (VREP, pa_comp's INN); cells/pa_det.sp.

```
RFOUT --C1 250f--+-- G --[XMF 160u/0.5u]-- H --3.5k--+-- N1 --13k--+-- VDET
                 |                         |         |             |
        C2 450f -+- 1k -- VB         CH 0.5p, 20 uA  300f          15f (+ pa_comp's pin)
                          (3/8 VDD, 10 pF)
VTH --[XMR 2 x 20u/0.5u]-- VREP (20 uA)       drains: DD, one 24 um switch to VDD, 1 pF
```

Transfer (dev/det_transfer.sp): Vtrip - KDIV VDD = G_F TAP Vpk - D0.

| constant | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| TAP | 0.2758 | 0.2821 | 0.2817 | 0.2684 |
| G_F | 0.8211 | 0.8385 | 0.8224 | 0.8021 |
| D0 (mV) | 4.9 | 7.8 | 2.5 | 1.4 |
| KDIV | 0.37395 | 0.37403 | 0.37375 | 0.37391 |
| fit residual (mV, 0.9 to 2.0 V peak) | 0.71 | 0.55 | 0.79 | 0.86 |

`signoff sim dev/det.toml det_transfer --corner C --out /work/runs/det/t6_C`

Settling, ripple and VREP (dev/det_settle.sp, pa_comp's pins as 50 fF each):

| figure | tt | ss_cold | ss_hot | ff_hot | target |
|---|---|---|---|---|---|
| settle_ns, 1 dB up at 0.7 / 1.8 V peak | 9.9 / 13.3 | 10.5 / 14.2 | 11.9 / 16.1 | 9.1 / 12.4 | <= 7 (plan 10) |
| ripple_mv, sine 0.79 / 2.02 V peak | 0.23 / 0.56 | 0.16 / 0.39 | 0.16 / 0.37 | 0.35 / 0.83 | <= 0.7 (plan 1) |
| ripple_mv, 1.8 V peak + 10 % H3 + 3 % H2 | 0.51 | 0.36 | 0.34 | 0.75 | <= 0.7 |
| VREP 4 ns after a 64 mV VTH step, down / up (mV) | 0.002 / 0.026 | 0.002 / 0.005 | 0.016 / 0.010 | 0.013 / 0.019 | <= 0.5 |

`signoff sim dev/det.toml det_settle --corner C --out /work/runs/det/s6_C`

Level plan (dev/det_levels.sp, VTH at the predicted trip): ss_cold code 0 (0.6 V peak) VDET 200 mV,
VREP 195 mV, 16.5 mV per dB; ff_hot code 7 (2.24 V peak) VDET 754 mV, VREP 774 mV, the follower's
gate-drain at most 1.38 V. Supply current in test mode 41.5 uA (ss_cold), 46.5 uA (ff_hot); with
TM = 0, 0.2 nA (ss_cold) and 10.2 nA (ff_hot). Replica against follower: Vt sigma 0.98 mV
(3.9 mV um, the kit's sg13g2_lv_nmos_delvto_mm); with the sinks' current mismatch 1.1 mV.
`signoff sim dev/det.toml det_levels --corner C --out /work/runs/det/levels9_C`

Start-up: VB (10 pF behind 88 kohm) needs about 5 us after TM rises to come within 1 mV of 3/8 VDD;
the benches start from the operating point and do not show it.
