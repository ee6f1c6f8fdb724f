# Crossings

The specification's four corners pair slow devices with the lowest supplies and fast
devices with the highest, and the passives with the devices (res and cap wcs with ss,
bcs with ff). Its ranges allow other pairings. Each block's shortest bench ran once at
each of these crossings, nominal devices, schematic core, outside the sign-off
(configuration `dev/cross.toml`; `make crossings` runs them all):

| crossing | process | temp | VDD | VDDPA | res, cap |
|---|---|---|---|---|---|
| x_ss_cold_hi | ss | -40 C | 1.32 V | 0.95 V | wcs |
| x_ff_hot_lo | ff | 85 C | 1.08 V | 0.85 V | bcs |
| x_ff_hot_wcs | ff | 85 C | 1.32 V | 0.95 V | wcs |
| x_ss_hot_bcs | ss | 85 C | 1.08 V | 0.85 V | bcs |

Each figure below comes from `signoff sim dev/cross.toml BENCH --corner CROSSING`
(2026-12-22, the design as committed with this file unless a line says otherwise). The
limits are the specification's rows and the project's rows; pdc is a row at tt only.

## Output stage, driver and bias: pout (code 7, steady state) and wake

| crossing | pout dBm (>= 13) | PAE % (>= 22) | pdc mW | hd2 dBc (<= -30) | vd_on V | drain eff % | driver mW | wake ns (<= 200) |
|---|---|---|---|---|---|---|---|---|
| x_ss_cold_hi | 16.43 | 27.9 | 154.6 | **-29.28** | 1.31 | 42.4 | 49.4 | 63.3 |
| x_ff_hot_lo | 14.13 | 25.5 | 97.8 | -32.29 | 1.02 | 37.8 | 27.5 | 80.0 |
| x_ff_hot_wcs | 15.53 | 25.4 | 137.8 | -30.29 | 1.19 | 40.2 | 46.6 | 67.5 |
| x_ss_hot_bcs | 13.43 | 24.9 | 84.5 | -33.22 | 0.94 | 35.8 | 21.4 | 114.6 |

- hd2 misses -30 dBc at x_ss_cold_hi: the drain trap's MIM is high (cap wcs) and the
  drive strongest (VDD 1.32 V). Kept as the project row `hd2_ss_cold_hi` (pout at ss_cold
  with VDD 1.32 V, VDDPA 0.95 V), pending.
- pdc is 154.6 mW at x_ss_cold_hi; the specification holds pdc at typical only (121.7 mW
  at tt, met), so this is listed, not a row: the driver's class-AB current grows with VDD
  (49 mW here).
- The output row holds at every crossing; x_ss_hot_bcs (13.43 dBm) is no worse than
  ss_hot.

## Code walk, stress and duty: vpeak (VDDPA 0.95 V; the two crossings at 0.95 V)

| crossing | vds_peak V (<= 3.7) | hv_stress V (<= 3.7) | lv_stress V (<= 1.45) | duty % (45-55) | gate_min V, walk (>= -0.2) | gate_min V, enable edge (>= -0.2) | code_range dB (6-8) |
|---|---|---|---|---|---|---|---|
| x_ss_cold_hi | 2.09 | 2.99 | **1.553** | 52.1-54.2 | -0.142 | **-0.302** | **5.27** |
| x_ff_hot_wcs | 1.91 | 2.82 | 1.448 | 50.0-52.1 | -0.187 | **-0.364** | 6.99 |

- lv_stress: the worst lv device is the series pmos of the NOR that drives a bank
  switch's gate (`x1.xnb1.xmpb`, drain-source, at the enable edge): an out unit's gate
  dips to about -0.23 V, pulled by its drain's RF through the switch's gate-drain
  capacitance, while the pmos's inner node sits at VDD. Tried: the NOR's pull-downs from
  4 to 16 um: lv_stress 1.525 V, still over, and the drain peak on the code walk rose
  from 2.09 to 2.47 V (faster bank edges); reverted (doc/failures.md 65;
  `signoff sim dev/cross.toml vpeak --corner x_ss_cold_hi` on the trial). Kept as the
  project row `lv_stress_ss_cold_hi`, pending. At ff_hot (VDD 1.32 V, 85 C) the worst lv
  pair is 1.448 V, in pa_comp at start-up.
- code_range falls to 5.27 dB at x_ss_cold_hi (6.30 dB at ss_cold with its own supplies):
  with VDD and VDDPA high the stage is drive-rich, and a unit switched in costs less
  power than at ss_cold's 1.08 V; cause not confirmed. Kept as the project row
  `code_range_ss_cold_hi`, pending.
- gate_min over the enable edge misses at both crossings, as at ff_hot (row gate_low_en,
  pending).

## Comparator: cmp_swap (16 mV injected) and cmp_offset (nominal)

| crossing | swap_resid mV (<= 0.25) | half difference mV | cmp_offset mV, nominal | decision time ns |
|---|---|---|---|---|
| x_ss_cold_hi | 0 | 16.59 | 0.031 | 1.40 |
| x_ff_hot_lo | 0.031 | 17.00 | 0.031 | 1.48 |
| x_ff_hot_wcs | 0.031 | 16.81 | 0.031 | 1.05 |
| x_ss_hot_bcs | 0.031 | 16.88 | 0.031 | 2.37 |

The comparator works at every crossing; its mismatch rows are not rerun here.

## Detector: the two-phase detector bench (nominal, committed calibration)

`signoff sim dev/cross.toml detector_uncal --corner CROSSING` (C_cal = 0); the error below
applies the committed calibration (c_cal_db = -0.0646, benches/detector_cal.txt) to each
code's printed powers: error = p_det + C_cal - p_true.

| crossing | err dB, worst code (<= 1.5, nominal) | error per code 0..7 (dB) | harm_db span | mV/dB at code 0 (>= 15) | decision ns | CPU s |
|---|---|---|---|---|---|---|
| x_ss_cold_hi | 0.73 | -0.42 -0.32 -0.23 -0.10 +0.08 +0.48 +0.62 +0.73 | -0.22 to +0.79 | 38.0 | 1.28 | 370 |
| x_ff_hot_lo | 1.02 | -0.79 -0.88 -0.91 -0.96 -1.02 -0.97 -0.99 -0.58 | +0.06 to +0.14 | 18.6 | 1.38 | 320 |
| x_ff_hot_wcs | 0.69 | -0.64 -0.69 -0.68 -0.60 -0.55 -0.43 -0.27 -0.09 | -0.27 to +0.75 | 23.8 | 0.96 | 320 |
| x_ss_hot_bcs | 0.96 | -0.67 -0.83 -0.90 -0.96 -0.94 -0.96 -0.91 -0.91 | +0.15 to +0.20 | 15.8 | 2.37 | 298 |

The detector tracks at every crossing with no search at a window edge; nominal, its error
stays under 1.5 dB but leaves little for mismatch at the low-supply crossings (about
1 dB of a common offset: at VDD 1.08 V the level reads low at every code), and at
x_ss_hot_bcs the slope at code 0 is 15.8 mV/dB, just over the plan's 15. Mismatch was not
run at the crossings.

## The enabled macro with no RF drive: idle_ac (small signal) and rf_idle

`make idle` (`signoff sim dev/idle.toml idle_ac` at tt, ss and ff devices (tt, ss_hot and
ff_hot's passives) with -40, 27 and 85 C, VDD 1.08 and 1.32 V, VDDPA 0.85 and 0.95 V and
coil_rfrac 0 and 1: 72 crossings, x_ss_cold_hi and x_ff_hot_lo among them), 2026-12-24, on the
design as committed with this section: at the idle operating point (EN = 1, code 7, no
drive) the least real part of the admittance where its imaginary part crosses zero upward,
for the gates' and the drains' common and differential modes (dev/idle_ac.sp; negative
marks a port that can oscillate; the rows rf_idle judge the transient).

| port | least Re(Y), mS | where |
|---|---|---|
| drains, common mode | +56.4 | ff, -40 C, VDD 1.32 V, VDDPA 0.95 V, coil_rfrac 0 |
| gates, common mode | +50.5 | ss, -40 C, VDD 1.32 V, VDDPA 0.95 V, coil_rfrac 0 |
| drains, differential | +7.7 | ff, -40 C, VDD 1.32 V, VDDPA 0.95 V, coil_rfrac 0 |
| gates, differential | +2.9 | ff, -40 C, VDD 1.32 V, VDDPA 0.95 V, coil_rfrac 0 |

Over the 72 crossings the idle stage draws 20.5 to 42.2 mA from VDDPA. Before the stage-2 coils' damped
centre tap, 57 of the 72 crossings had a negative common-mode conductance, down to -48 mS
(doc/failures.md 112). Fast devices, cold, at the highest supplies with lossless coils is
the worst crossing for both differential ports; the transient there is the project row
rf_idle_ff_cold_hi (benches/rf_idle.sp at ff_hot's passives and supplies, -40 C).
