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
| TAP | 0.2757 | 0.2821 | 0.2817 | 0.2683 |
| G_F | 0.8143 | 0.8320 | 0.8154 | 0.7951 |
| D0 (mV) | 4.3 | 7.3 | 1.9 | 0.8 |
| KDIV | 0.37395 | 0.37403 | 0.37375 | 0.37391 |
| fit residual (mV, 0.9 to 2.0 V peak) | 0.69 | 0.54 | 0.77 | 0.84 |

`signoff sim dev/det.toml det_transfer --corner C --out /work/runs/det/t5_C`

Settling, ripple and VREP (dev/det_settle.sp, pa_comp's pins as 50 fF each):

| figure | tt | ss_cold | ss_hot | ff_hot | target |
|---|---|---|---|---|---|
| settle_ns, 1 dB up at 0.7 / 1.8 V peak | 9.7 / 12.8 | 10.4 / 13.7 | 11.7 / 15.6 | 8.8 / 11.9 | <= 7 (plan 10) |
| ripple_mv, sine 0.79 / 2.02 V peak | 0.23 / 0.57 | 0.16 / 0.40 | 0.16 / 0.37 | 0.35 / 0.84 | <= 0.7 (plan 1) |
| ripple_mv, 1.8 V peak + 10 % H3 + 3 % H2 | 0.52 | 0.36 | 0.34 | 0.76 | <= 0.7 |
| VREP 4 ns after a 64 mV VTH step, down / up (mV) | 0.007 / 0.011 | 0.002 / 0.002 | 0.004 / 0.005 | 0.010 / 0.008 | <= 0.5 |

`signoff sim dev/det.toml det_settle --corner C --out /work/runs/det/s5_C`

Level plan (dev/det_levels.sp, VTH at the predicted trip): ss_cold code 0 (0.6 V peak) VDET 200 mV,
VREP 195 mV, 16.4 mV per dB; ff_hot code 7 (2.24 V peak) VDET 750 mV, VREP 768 mV, the follower's
gate-drain at most 1.38 V. Supply current in test mode 43.6 uA (ss_cold), 49.0 uA (ff_hot); with
TM = 0, 0.2 nA (ss_cold) and 10.2 nA (ff_hot). Replica against follower: Vt sigma 0.98 mV
(3.9 mV um, the kit's sg13g2_lv_nmos_delvto_mm). `signoff sim dev/det.toml det_levels --corner C
--out /work/runs/det/levels7_C`
