# Design failures

Each entry: what failed, its cause, its fix, and the run that showed it. "Hand-run"
means a scratch ngspice run outside sign-off (a tuning sweep of the output network with
an ideal sinusoidal or square gate drive, tt, 27 C, VDDPA 0.90 V); its decks are not
kept, so its figures stand as notes, not as results. Results come from
`signoff sim signoff/osapa24.toml BENCH --corner C` and are named so.

## Output stage and network (pa_core, top)

1. **The lattice balun's shunt capacitor swamped the class-E tank.** What failed: the
   first output networks (feed coils, Cp1, Cp2, a four-element lattice balun) gave at
   most 10.8 dBm at 35% drain efficiency over 240 random networks, and 13.1 dBm even
   with lossless coils and a square 0-1.5 V gate drive (hand-run). Cause: the lattice's
   shunt C at D1 has the balun's reactance X; for X = 40-70 ohm that is 0.9-1.7 pF, as
   much as or more than the whole shunt capacitance that the class-E tank wants at that
   load, so D1 could not ring up and was hard-switched. Fix: the lattice's two shunt
   elements are folded into the DC-feed coils and Cp1, Cp2 (the C at D1 lowers LF1's
   needed susceptance, the L at D2 raises LF2's), so the drains see only the switch,
   Cp and bank capacitance at the harmonics; the DC path is still only through M1, M2
   (R1). The balun keeps its series L and series C arms.
2. **A 1.2 mm switch clipped the class-E current.** What failed: the drains sat at
   0.2-0.6 V while the switch was on (hand-run, 1.2 mm, gate 1.4 V peak). Cause: the
   hv switch's current at VGS 1.4 V is about 80 uA/um (95 mA for 1.2 mm, hand DC
   sweep; tables/sg13_hv_nmos.csv gives 87 uA/um at VDS 0.9 V), under the class-E peak
   current. Fix: 2 mm a side.
3. **The kit's per-instance gate resistance made the switch gate lossy.** What failed:
   an ideal 1 V sine into one 2.8 mm switch instance delivered 11.7 mW a side into the
   gate, and the drain efficiency stayed near 40% even with lossless coils (hand-run).
   Cause: the kit's PSP card gives each instance rgo = 35 ohm of gate resistance
   (sg13g2_moshv_parm.lib), not scaled by the finger count, so a single wide instance
   has a gate Q near 1 at 2.4 GHz. Fix: each switch is 20 instances of 100 um (1.75
   ohm); with the first-cut driver the macro went from 14.0 dBm (8 instances) to
   14.6 dBm (20 instances), hand-run on a copy of the pout deck.
4. **The driver's coupling caps divided the gate swing down.** What failed: the first
   macro run gave 12.6 dBm and 19.9% PAE at tt
   (`signoff sim signoff/osapa24.toml pout --corner tt`), with the switch gate swinging
   only 0.50-1.22 V. Cause: pa_drv's 2.2 pF coupling caps were sized for a 1.5 pF gate
   (one 1.2 mm instance); the 2 mm, 20-instance switch presents about 4 pF. Fix, first
   step: 8 pF coupling caps and 1.5 nH stage-2 coils (14.0-14.6 dBm hand-run); the
   driver is re-tuned for the real gate in its own block bench.
5. **The bank's off-state bias was too slow for a code step.** What failed: in the
   vpeak code walk (12 ns a code) the bank nodes X dipped to -0.45 V
   (`signoff sim signoff/osapa24.toml vpeak --corner tt --at vdd_pa=0.95`). Cause:
   200 kohm into 8 pF is a 1.6 us time constant, so a unit that switched out kept X
   near 0 V DC for the whole step and its swing forward-biased the switch's drain
   junction (R3). Fix: each unit's bias resistor sets tau = 16 ns (8, 4, 2 kohm of
   rppd); the code walk's steps grew to 20 ns.

## Tables (scripts/tables.py)

6. **A hand probe gave a negative drain capacitance.** What failed: -0.30 fF/um for
   Cdd. Cause: not confirmed; most likely the gate's AC source stayed on after
   `alter`. Fix: each length gets two separate device copies, one probed at the gate,
   one at the drain, each with its own sources.
7. **The drain capacitance per um depends on the finger count.** What failed: the
   table's Cdd (4 fingers) was 7% above a 20-finger hand figure. Cause: shared drain
   diffusions: 0.73 fF/um at 1 finger, 0.48 at 4, 0.46 at 20. Fix: stated in
   tables/README.md; wide switches sit about 4% below the table.
