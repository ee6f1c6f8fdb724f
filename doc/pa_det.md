# pa_det: test-mode detector

A source-follower peak hold on a capacitive tap of RFOUT, its hold H behind a two-pole RC
(VDET, pa_comp's INP), and a replica follower on VTH (VREP, pa_comp's INN); cells/pa_det.sp.

```
RFOUT --C1--+-- G --[XMF 400u/0.5u]-- H --4k--+-- N1 --17k--+-- VDET
            |                         |       |              |
  VB --1k---+                   CH 0.6p, 30uA  300f          15f (+ pa_comp's pin)
  (3/8 VDD, 10 pF)
VTH --[XMR 2 x 16u/0.5u]-- VREP (10 uA)        drains: DD, one switch to VDD, 1 pF
```

Transfer (dev/det_transfer.sp, tt): Vtrip - KDIV VDD = G_F TAP Vpk - D0 with TAP 0.2851,
G_F 0.7495, D0 1.5 mV, KDIV 0.3740; residual within 0.87 mV from 0.9 to 2.0 V peak.

| figure | tt | ss_cold | ss_hot | ff_hot | target |
|---|---|---|---|---|---|
| settle_ns, 1 dB up at 0.7 / 1.8 V peak | 9.3 / 12.2 | 10.4 / 13.6 | 11.3 / 15.0 | 8.2 / 10.9 | <= 7 (plan 10) |
| ripple_mv, sine 0.79 / 2.02 V peak | 0.27 / 0.67 | 0.20 / 0.50 | 0.19 / 0.47 | 0.38 / 0.94 | <= 0.7 (plan 1) |
| ripple_mv, 1.8 V peak + 10 % H3 + 3 % H2 | 0.61 | 0.45 | 0.42 | 0.85 | <= 0.7 |
| VREP 4 ns after a 64 mV VTH step, down / up (mV) | 0.010 / 0.011 | 0.002 / 0.001 | 0.002 / 0.004 | 0.011 / 0.009 | <= 0.5 |

`signoff sim dev/det.toml det_settle --corner C --out /work/runs/det/settle_final_C` (pa_comp's pins
as 50 fF each).

Level plan (dev/det_levels.sp, VTH at the predicted trip): ss_cold code 0 (0.6 V peak) VDET 211 mV,
VREP 198 mV, 16.3 mV per dB; ff_hot code 7 (2.24 V peak) VDET 721 mV, VREP 763 mV, the follower's
gate-drain at most 1.33 V. Supply current in test mode 43.8 uA (ss_cold), 48.7 uA (ff_hot), with
TM = 0 0.25 and 10.3 nA. Replica against follower: Vt sigma 1.01 mV (3.9 mV um, the kit's
sg13g2_lv_nmos_delvto_mm). `signoff sim dev/det.toml det_levels --corner C`.
