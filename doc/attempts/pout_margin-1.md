# pout_margin, attempt 1

Target (architecture.md, Budgets, and the parasitics margin of the drawn core): pout at
least 13.8 dBm and PAE at least 25 % at every corner on the schematic.

What changed: the 2f0 traps (drains, gates), Cp1 1.05 pF, Cp2 0.2 pF, L2 0.75 nH, VBD
from 32 mirror copies, the bank's units scaled by 1.3 with narrower switches (code_range-3.md).

Figure (pout, code 7): 15.36 / 14.86 / 13.21 / 15.71 dBm and 27.53 / 29.67 / 24.62 /
25.46 % PAE at tt / ss_cold / ss_hot / ff_hot (first cut 16.04 / 15.74 / 13.41 / 16.29
dBm, 29.4 / 31.2 / 22.9 / 27.6 %). Missed at ss_hot (0.59 dB and 0.38 points short).

Cause: at ss_hot the gate peaks at about 1.34 V and the 3 mm switch runs
current-limited (drain about 0.4 V while on); the gates' duty, now near 50 %, gives it
less on-time than the first cut's 56 %. The traps and the larger bank cost about 0.3 dB
there; the gate trap raised PAE by cutting the stage's DC current.

Command: `signoff sim dev/drv.toml pout --corner C -j 1 --out build/stage/k_pout_C`.
