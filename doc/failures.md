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

## Driver and bias, second cut (pa_drv, pa_bias, pa_core; block runs in dev/drv.toml)

The runs below are `signoff sim dev/drv.toml BENCH --corner C` on copies of the project
while tuning (the dev configuration lists the same cells and decks as the sign-off one).

8. **The stage-1 footer starved stage 1.** What failed: 9.4 dBm at ss_hot. Cause: the
   pair draws its current in 2f0 pulses, and the 38 ohm footer lifted the tail to
   0.29 V mean. Fix: footers of 600 um (stage 1) and 1500 um (stage 2); ss_hot went to
   12.3 dBm.
9. **The gate bias was too slow once CC2 grew.** What failed: wake settled at 215 ns at
   tt. Cause: 2 kohm into about 41 pF (CC2 35 pF with the gate) is 82 ns, and the
   0.23 mA VGB branch needed about 270 ns to charge 62 pC. Fix: 500 ohm gate-bias
   resistors and a VGB branch four times larger at the same current density; wake
   84 ns (`signoff sim dev/drv.toml wake --corner tt`).
10. **The bias header starved the VBD mirror at ss_hot.** What failed: VBD fell to
    0.885 V and cost 0.3 dB at ss_hot. Cause: the 300 um hv pmos header dropped too
    much once the bias drew more current. Fix: 1200 um.
11. **A wider coupling cap alone did not raise the gate swing.** What failed: CC2 of
    20-30 pF moved the gate peak only from 1.28 to 1.30 V, and a wider stage 2
    (10 x 85 um) detuned L2 and lost power. Cause: the starved footers (8) limited the
    stage. Fix: footers first, then CC2 35 pF and stage 2 of 6 x 60 um a side.
12. **A wider switch was not always better.** What failed: at ss_hot 2.0 mm gave
    12.3 dBm, 2.4 mm 12.6-12.7, 3.0 mm 13.0-13.2 and 3.6 mm 12.7 dBm. Cause: past
    3 mm the switch's gate takes more of the driver's swing than its lower Ron gives
    back. Fix: 3.0 mm as 60 instances of 50 um (0.58 ohm of kit gate resistance in
    all), Cp1 and Cp2 reduced for the larger drain capacitance.
13. **A hand-designed parallel-circuit class-E network was worse.** What failed: 8 to
    11 dBm with hd2 near -7 dBc (ideal-gate network deck, tt). Cause: not pursued; the
    first-cut network searched again around a quarter-scale bank found nothing better.
    Fix: kept the first-cut network and bank.
14. **The switch duty sits above 55 %, and the gate dips under -0.2 V at ff_hot.**
    What failed: duty 56-58 % at tt and 54-58 % at ff_hot, lowest gate -0.224 V at
    ff_hot (`signoff sim dev/drv.toml vpeak --corner tt,ff_hot --at vdd_pa=0.95`).
    Cause: the gate's capacitance roughly doubles above threshold, so the swing is
    squashed above VGB and deep below it; its mean sits at VGB, so the gate spends more
    than half the cycle above it, whatever the drive. The driver's swing scales with
    VDD, and ss_hot (1.08 V) needs nearly all of it, so ff_hot (1.32 V) overshoots
    below ground. Not fixed: setting the gate DC about 0.15 V under the replica's level
    would centre the duty but lower the gate peak, and ss_hot would fall under 13 dBm.
    Both rows stand in signoff/pending.
15. **The code range was short of the plan.** What failed: code 7 over code 0 was 4.4 dB
    at tt and 3.7 dB at ff_hot (`signoff run signoff/osapa24.toml`, row code_range),
    against the plan's 6 to 8 dB. Cause: the bank (2, 4, 8 pF a side) was sized against
    the first-cut switch and network; the 3 mm switch and its larger drain capacitance
    flattened the over-capacitance curve. Fix: units of 3.1, 6.2 and 12.4 pF a side with
    switches half as wide (330, 660, 1320 um); 6.86, 7.28, 7.95 and 6.30 dB at tt,
    ss_cold, ss_hot, ff_hot, monotonic, smallest step 0.63 dB
    (`signoff sim dev/drv.toml vpeak --corner C --at vdd_pa=0.95`, doc/attempts/code_range-2.md).
    Only 0.05 dB of margin at ss_hot.
15a. **The code range depended strongly on the corner.** What failed: 8.03 dB at ss_hot
    with larger units alone (doc/attempts/code_range-1.md): each 2 pF cost about 0.55 dB
    at ff_hot but 1.1 dB at ss_hot. Cause, not confirmed: at ss the bank switch's gate
    (1.08 V) leaves its Ron no longer small against its unit's reactance, so a unit adds
    less effective capacitance. Fix: larger units with switches half as wide narrowed the
    spread (15).
15b. **A gate DC under the replica's level centred the duty but starved ss_hot.** What
    failed: a 0.11 V offset gave 50.5-52.75 % duty but 11.53 dBm at ss_hot; 0.05 V with
    more driver bias gave 12.56 dBm (doc/attempts/duty_high-1.md, -2.md). Cause: at
    ss_hot the switch runs current-limited (its drain averages 0.44 V while on), so the
    gate's peak sets the output. Not fixed.
15c. **A current tail on stage 2 starved ss_hot.** What failed: gating pa_drv's stage-2
    footer from VBD brought ff_hot's lowest gate to -0.084 V but ss_hot to 12.21 dBm and
    19.9 % (doc/attempts/gate_low-2.md). Cause: at ss_hot the tail, not VDD, then
    limits the gate's peak. Not fixed; next: a tail that limits at ff_hot only.
15d. **A higher-impedance balun did not lift the efficiency.** What failed: with the feed
    coils refitted, X = 45 ohm gave 13.13 dBm and 23.5 % at ss_hot, X = 52 ohm 12.81 dBm.
    Likely cause (an estimate, not a run): each drain carries about 4 to 5 pF at code 7
    (switch 1.2, Cp1 2.05, the off bank units 1.5 to 1.8 pF), far more than a class-E
    network allows at 2.4 GHz for this switch's current, so the stage runs with a drain
    peak of only 2.2 to 2.4 times VDDPA and about 40 % drain efficiency. Next: remove Cp1
    and Cp2 and cut the bank's off capacitance.

## Detector and bench

Runs: `signoff sim dev/det.toml BENCH --corner C` (dev/det.toml lists the same five cells;
its benches are the sign-off benches and an uncalibrated detector run).

16. **The comparator's decisions scattered by +-5 mV.** What failed: at 0.5 V common mode
    the trips scattered by about 5 mV, and the nominal detector (no mismatch) showed
    7.5 mV between the two polarities. Cause: ngspice's default reltol of 1e-3 is too
    loose for mV decisions. Fix: reltol 1e-4 in cmp_offset (1e-5 gives the same trips)
    and 3e-4 in the detector bench (about +-0.25 mV, 40 % more CPU).
17. **The old SR latch pulled each decision towards the opposite of the last one.** What
    failed: 0.5 mV of decision bias at 0.2 V common mode, alike in both polarities, so
    averaging kept it. Cause: the NOR latch's load on the StrongARM's outputs depended on
    its held state. Fix: inverters between the StrongARM and a NAND latch.
18. **The detector does not track the power at ss_cold and ss_hot (open).** What failed:
    err_db 6.6 dB (ss_cold) and 9.9 dB (ss_hot) nominal, every search following the same
    decision pattern; cmp_offset 11.3 mV (mean + 3 sigma) at ss_hot. Cause, most likely:
    pa_comp's nmos-only input and swap switches stop passing above about 0.35 V at
    VDD = 1.08 V (a probe at ss_cold showed VDET at 0.51 V against VREP at 0.35 V where a
    search ended). Tried: the follower's gate at VDD/2 (kdiv 1/2): no help at ss, and at
    tt the error spread over the codes grew from 0.24 to 0.70 dB; reverted. Transmission
    gates: about 8 mV of decision hysteresis at 0.75 V common mode (tt, nominal), alike in
    both polarities, cause not found; reverted. To come: pmos switch halves with their
    own gate timing, checked by cmp_offset at every corner. The rows stand in
    signoff/pending.
19. **The first search started before VDET had settled.** What failed: with 20 ns before
    the first search, code 0 tripped about 50 mV low and the next window saturated.
    Fix: 40 ns.
20. **The detector bench is four times over its CPU budget (R8).** What failed: 386 s a
    sample at tt against 90 s. Cause: the PA costs 0.55 to 0.78 s of CPU per simulated ns,
    held by truncation error, and a sample needs about 0.45 us. Not fixed
    (doc/attempts/det_cpu-1..3.md).
21. **A wider comparator-offset window was needed at ff_hot.** What failed: 2 of 20
    cmp_offset samples saturated at ff_hot (raw offset beyond +-16 mV; raw sigma 8.7 mV at
    0.2 V common mode). Fix: 9 bits (+-32 mV); then 0.52 mV, mean + 3 sigma
    (`signoff sim signoff/osapa24.toml cmp_offset --corner ff_hot --samples 20`).

## Planning notes

22. **The driver brief's stand-in load had gate and drain swapped.** What failed: the first
    driver bench loaded stage 2 through a stand-in whose gate and drain nodes were
    exchanged (found while pa_drv was first sized). Cause: an error in the brief written
    for the block bench. Fix: the driver is now tuned against the real pa_core.
23. **The R3 planted fault did not lower Pout.** What failed: with the bank's off-state
    bias removed, Pout at code 7 moved by 0.01 dB (13.234 against 13.247 dBm at ss_hot),
    not the loss that design-review.md expected. Cause: the floating nodes X clamp on the
    switch's drain junction, and at code 7 the 2-8 pF units in series with an off switch
    load the drain little either way. Fix of the test, not the design: the fault is held
    by the project row bank_off (the bank nodes' lowest voltage at code 7), which falls
    from +0.31 V to -0.45 V under the fault (`signoff sim signoff/osapa24.toml pout
    --corner ss_hot`, on the project and on a patched copy).
24. **An on bank unit's node swings to -0.5 V (open).** What failed: with the resized bank,
    the lowest settled bank-node voltage over codes 0-7 is -0.50 V at tt and 0.95 V, and
    -0.59 V over the whole walk (`signoff sim signoff/osapa24.toml vpeak --corner tt --at
    vdd_pa=0.95`, bank_node_min_settled_v, bank_node_min_v). Cause: the halved bank
    switches' Ron (about 2.5 to 4 ohm for 1320 um at VGS 1.2 V, tables/sg13_hv_nmos_switch.csv)
    is no longer small against the 12.4 pF unit's 5.3 ohm, so the RF current swings X on
    an on unit by about half a volt; the switch then conducts in reverse through its
    channel and its drain junction. The off units (R3, row bank_off) stay above +0.19 V.
    Not fixed: it costs efficiency at the low codes and is looked at with the drawn core.

## Detector, second cut (pa_det, benches/detector.py; dev/det.toml runs on copies)

25. **The low codes read about 1 dB low at tt after calibration.** What failed: errors of
    0.7 to 1.17 dB at codes 0-5 (`python3 benches/detector_cal.py`'s run, second-cut PA).
    Cause: a probe run showed VREP 52 mV above VDET where code 7's search ended (code 6:
    28 mV; codes 0-4 within 3 mV): pa_comp could not compare above about 0.6 V at
    VDD 1.2 V, which also made a 36 mV gap between the polarities' trips. Fix in pa_det:
    VDET and VREP about 60 mV lower, inside the comparator's range at tt; the comparator
    itself is entry 18.
26. **VDET was still rising through each code's window.** What failed: 0.2 to 0.3 mV/ns
    50 ns after a code step. Cause: the follower's drain, fed through 80 kohm with 0.5 pF
    (40 ns), dropped about 0.25 V while the hold capacitor charged, and the follower at
    2.5 uA settled in about 17 ns. Fix: one shared drain node for both followers at
    10 kohm and 1 pF (10 ns), so the replica moves with the detector, and 10 uA in the
    follower (about 7 ns).
27. **The first decisions after a code step were wrong.** What failed: codes 1, 3 and 4
    off by 20 to 36 mV. Cause: decisions while VDET settled. Fix: 26, and the first
    decision 20 ns after the step.
28. **A 200 MHz search saturated at code 5.** What failed: the level read 10 mV low 22 ns
    after a 1 dB step (tt, 541 s). Fix: the bench strobes at 100 MHz, the plan's CLK.
29. **The transfer assumed a tap ratio of 0.27 and a purely proportional loss.** Cause:
    the tap is 0.29 and the rectification loss has a fixed part. Fix: the transfer
    Vtrip = Vg0 + G_F t Vpk - D0 with t = 0.293, G_F = 0.90 and D0 = 4.0 mV from the block
    bench dev/det_transfer.sp (pa_det alone, four sine amplitudes), not fitted to the
    detector bench; the one calibration constant stays.
30. **Harmonics at RFOUT bias the peak detector (open, R2).** What failed: the peak over
    the fundamental at the follower's gate falls from about 1.0 at codes 0-5 to 0.95 at
    code 7 at tt (HD2 -21.6 dBc, HD3 -23.8 dBc) and to 0.90 at ff_hot (HD2 -20.2 dBc):
    0.33 and 0.74 dB, against 0.2 dB of the budget. Cause: the balun alone passes the
    class-E harmonics (R2). Not fixed: an RC pole at f0 in the tap narrowed the spread
    offline on recorded RFOUT but depends on the harmonics' phase; the fix belongs at the
    load (a trap, R2).
31. **The detector bench costs about 890 s of CPU a sample at 100 MHz.** What failed: R8's
    90 s. Cause: 89 % of the CPU is device-model evaluation at a time step near 2.8 ps;
    at about 1.15 s per simulated ns, 90 s covers about 80 ns, less than one code's two
    searches at 100 MHz. Looser trtol, more Newton iterations and fewer breakpoints gave
    nothing; trapezoidal integration saved 32 % but is not checked against the
    comparator's decisions. Not fixed.

## Comparator, second cut (pa_comp; cmp_offset bench in dev/det.toml, copies)

32. **The nmos switches and the pmos pair ran out of headroom at VDD 1.08 V.** What
    failed: cmp_offset 11.3 mV at ss_hot; the detector did not track at ss (entry 18).
    Cause: the nmos-only switches stop passing above about 0.45 V at ss_cold (17, 41 and
    181 kohm um at 0.55, 0.6 and 0.65 V); the pmos pair at VDD - 0.45 V had 0.45 V of gate
    drive, took 4.3 ns to decide at ss_hot and never decided at ss_cold; the bench read
    OUT 3 ns after CLK reached the comparator and so read the previous decision (the
    "hysteresis" of 8 to 16 mV, alike in both polarities, that the first transmission-
    gate trial showed). Fix: transmission-gate swap and sampling gates, and a level shift
    of about 0.42 V on the pair's gates after sampling; the comparator resolves 0.15 V to
    VDD - 0.3 V (2.8 ns for 1 mV at ss_cold, 0.78 V). cmp_offset 0.32 mV at ss_cold and
    0.53 mV at ss_hot (doc/attempts/cmp_offset-2.md).
33. **The first level shift was too large, then too small.** 0.58 V took the gates to
    -0.43 V; 0.27 V left VDD - 0.3 V undecided at ss_cold. Fix: 0.42 V.
34. **The shift's plate raced the sampling gates.** PL fell 25 ps before CSB rose at
    ss_cold. Fix: PL = NAND(CK4, CSB), an interlock.
35. **A logic loop failed the operating point.** CS = NOR(CLK, not TK) closed a loop
    through CSB, PL and TK; 2 of 20 ss_cold samples stopped with 'timestep too small'.
    Fix: CS from an inverter chain; 20 of 20 ran.
36. **What is left after averaging grows with the raw offset (open).** What failed:
    cmp_offset 1.03 mV at tt and 1.90 mV at ff_hot (doc/attempts/cmp_offset-2.md).
    Likely cause, not confirmed: the tester moves only INN, so at the two polarities'
    trips the pair's common mode differs by twice the offset, and the raw offset depends
    strongly on the common mode (8.4, 4.4, 2.8 mV sigma at 0.2 V, 0.5 V, VDD - 0.45 V,
    tt); the level shift gives the pair about 1 V of overdrive at 0.2 V, so the latch's
    mismatch counts for more. Tried: larger latch devices (no better), a current-limiting
    tail (worse). Next: a shift that does not grow with VDD and is smaller at low common
    mode.

## Comparator, charge-sampled (pa_comp; benches in dev/cmp.toml)

Runs: `signoff sim dev/cmp.toml BENCH --corner C [--samples 20]` while designing.

37. **What was left after averaging followed the common mode** (closes 36). Cause: the
    pair's gates tracked the input common mode, and its offset with them. Fix: charge
    sampling onto gates reset to VSS, joined by a short when CLK rises, so the pair sees
    only the difference, at the same common mode in both polarities: cmp_offset 0.053,
    0.325, 0.314 and 0.124 mV at tt, ss_cold, ss_hot, ff_hot (doc/attempts/cmp_offset-3.md).
38. **Unequal junctions on the short.** What failed: about 4 mV left between A and B by the
    sampling gates' opening kick, decisions at +-1 mV alike (hand run, tt, nominal).
    Cause: with ng=2 one plate carried both outer junctions. Fix: ng=1.
39. **The latch state leaked back through one inverter.** What failed: the decision
    check failed in 3 of 20 tt samples; a code read 1 after a 0 and 0 after a 1 with the
    sampled inputs equal within 0.3 uV. Cause: the NAND latch loads its inputs by its held
    state. Fix: three inverters between the StrongARM and the latch.
40. **The pair fired before the short had settled.** What failed: a 16 mV offset injected
    inside the swap read 23.8 and 26.6 mV in the two polarities at tt (1.38 mV left after
    averaging) and 19.4 mV left at ss_cold. Cause: an 8 um short with the tail one gate
    delay behind it. Fix: 24 um short, tail three gate delays after it: 16.7 mV in both
    polarities, 0 to 0.06 mV left (`signoff sim dev/cmp.toml cmp_swap --corner tt|ss_cold`).
41. **The injection bench loaded one side.** What failed: 25.3 mV read against 23.8 mV.
    Cause: the injection capacitor on A alone took the pair's common-mode kick unequally.
    Fix: a twin capacitor on B in benches/cmp_swap.py.
42. **A decision near the trip can follow the last one (open, small).** In one ss_hot
    sample of 20 the first strobe after the polarity change read a code about 0.1 mV from
    the trip the wrong way; the sampled inputs repeat within microvolts. Likely cause:
    the latch state still reaching the StrongARM's outputs. The cmp_offset bench's
    decision-time strobes sit 3 to 5 codes from the trip.
43. **The decision came late against the read point.** At ss_cold the comparator took
    2.79 to 2.87 ns at 1/16 to 1/8 mV of overdrive against a read 3 ns after CLK. Fix
    (benches): CMPO is read 4 ns after CLK (cmp_offset) and later in the detector bench;
    the latch holds the decision.
44. **A cmp_offset sample costs 34 to 38 s of CPU on average (open).** Against an aim of
    20 s: about 1 s of CPU per 100 MHz strobe at reltol 1e-4, 29 to 53 strobes a sample.
    reltol 1e-3 moved one trip by two codes; not used.

## Output stage re-tune and the 2f0 traps (pa_core, pa_drv, top; dev/drv.toml)

Runs: `signoff sim dev/drv.toml BENCH --corner C` while designing; "hand-run": the output
stage alone with an ideal sine or square gate drive (decks not kept).

45. **A trap after the balun cost output.** What failed: a series LT-CT trap from the
    balun's node to VSS (LT 1.5 to 3 nH, Q = 8 at 4.8 GHz) cost 0.4 to 0.8 dB and 3 to 8
    points of drain efficiency for -26 to -31 dBc (hand-run); on the macro with 3 nH,
    15.29 dBm at tt and 12.13 dBm at ss_hot, hd2 -25 and -22 dBc
    (`signoff sim dev/drv.toml drv_pout --corner tt|ss_hot`). Cause: seen from that node
    the second harmonic comes from a capacitive source of about -j25 ohm, so a Q = 8
    trap reaches only about -8 dB, and its capacitance at f0 detunes the balun. Fix: the
    second harmonic is common mode at the drains (D1, D2 in antiphase), so a
    common-mode trap on the drains (2 x 2.0 pF to DM, 0.25 nH from DM to VSS) shorts it
    before the balun, at about 0.3 dB (hand-run). This departs from the plan's "trap or
    low-pass after the balun": the load and the detector on RFOUT still see the
    filtered output, -30.5 to -33.1 dBc at the four corners (pout).
46. **A drain trap tuned to 4.8 GHz at typical left ss_cold at -29.0 dBc.** Cause: the MIM
    caps are 10 % high at cap wcs, so the trap tuned low. Fix: 0.25 nH, 5.0 GHz at
    typical, 4.8 GHz at wcs: -30.5 dBc at ss_cold.
47. **The duty above 55 % came from the gate's even harmonics** (new cause for 14). A
    waveform with odd harmonics only spends exactly half the cycle above its mean; the
    gate's nonlinear capacitance adds a common-mode 2f0. Fix: a common-mode 2f0 trap on
    the gates (2 x 1.0 pF to GM, 0.55 nH to VSS): duty 56.7 to 52.8 % at tt (drv_pout),
    50 to 54.2 % on vpeak at 0.95 V at every corner (rows duty_high and duty_low met),
    lowest gate over the code walk -0.143 V at ff_hot (row gate_low met). Supersedes the
    attempts of 15b and 15c.
48. **The drain trap cost 0.5 dB at ss_hot on the macro**, where the hand-run had
    predicted +0.15 dB: the gate peak at ss_hot fell from 1.32 to 1.24 V. Cause not
    confirmed. Fix: Cp1 and Cp2 each 1 pF lower (1.05 and 0.2 pF) and L2 0.75 nH:
    13.03 dBm, then 13.21 dBm with the bank of 50.
49. **Stage-2 coil and switch width.** L2 of 0.65 or 0.85 nH lost 0.3 and 0.2 dB at ss_hot
    against 0.75 nH; a 2.4 mm switch gave 12.27 dBm (10.66 dBm with 0.65 nH) at ss_hot.
    The switch stays 3 mm (hand-runs on copies of the run deck).
50. **The bank's code range moved with the trap.** The old bank gave 5.51 dB at ff_hot
    with the trap; 1.3 times the units and switches gave 9.93 dB at ss_hot; narrower
    switches trade ss_hot against ss_cold (1032 um: 5.52 dB at ss_cold; 1200 um: 8.12 dB
    at ss_hot). Fix: units of 4.03, 8.06, 16.1 pF with switches of 288, 576, 1152 um:
    6.59, 6.30, 7.89, 6.52 dB at tt, ss_cold, ss_hot, ff_hot (doc/attempts/code_range-3.md).
51. **Zero-voltage turn-on not reached (open).** What failed: vd_on 1.14 V and drain
    efficiency 41.2 % at tt against 0.3 V and 55 % (doc/attempts/vd_on-1.md,
    drain_eff-1.md); hand-runs of the stage alone reached at most 50 % (ideal sine gate,
    13.4 dBm) and turned on at 0.56 V at best. Cause: with a sine-like gate the switch
    conducts near the gate's peak only, the drain stays close to a sine about VDDPA
    (1.8 to 2.6 VDDPA peak), and the Q = 8 coils of the folded lattice lose about a
    third of the power, so a higher per-drain load did not pay. Not fixed.
52. **The driver takes 36.6 mW at tt (open).** Against 20 mW (doc/attempts/p_drv-1.md):
    the class-AB driver's current follows the swing that ss_hot needs at 1.08 V, which
    is larger at 1.2 V. DC power 121.7 mW at tt against the 100 mW target.
53. **The wake bench's time step is not set by its largest step** (doc/attempts/wake_cpu-1.md):
    126 s of CPU at tt; its step is held by truncation error (7.7 ps on average);
    trtol = 20 gave 77 s on one hand run and is not kept (untried at the other corners).
54. **The gate dipped under -0.2 V at the enable edge.** What failed: -0.314 V at ff_hot
    over the enable edge with RF present (vpeak at 0.95 V, row gate_low_en), -0.406 V when
    EN rises from power-down (a dev deck; vpeak holds EN low for only 20 ns, in which
    pa_bias's slow ENB leaves VGB at 0.62 V while pa_core's pull-downs bring the gates'
    mean to 0.49 V). Cause: the driver reaches full swing within 6 ns of EN, while the
    gates' DC node (about 42 pF) follows VGB only through pa_core's 500 ohm (21 ns), so the
    swing rides on a low mean. Charging VGB faster did not help (the 500 ohm is the
    bottleneck): an ideal 4 mA into VGB for 30 ns, a pmos kick on VGB with an RC timer
    (-0.248 / -0.302 V from power-down / after vpeak's edge) and an hv pmos kick on the gates
    (-0.241 / -0.314 V). Fix: a start-up kick in pa_drv, hv source followers from VDD on G1
    and G2 for about 32 ns after EN (NOR of ENB and an RC-delayed EN), which catch the
    gate's troughs: -0.159 V at ff_hot (now set by the EN-falling edge), -0.133 V from
    power-down; wake 35 / 63 / 108 / 24 ns at tt / ss_cold / ss_hot / ff_hot; pout at
    ss_hot 0.016 dB lower (the followers' junctions), the drain peak at ff_hot 0.1 V higher
    (`signoff sim` of vpeak, wake and pout on copies of the cells, build/helper_gate/).

Sizes before this re-tune, for the record: Cp1/Cp2 2.45/1.6, then 2.05/1.2, now
1.05/0.2 pF; bank 2/4/8 pF (switches 660/1320/2640 um), then 3.1/6.2/12.4 (330/660/1320),
now 4.03/8.06/16.1 (288/576/1152); L2 0.95, now 0.75 nH; VBD mirror 24, now 32 copies.

## Detector bench in two phases (benches/detector.py, detector_loop.py; dev/det.toml)

Runs: `signoff sim dev/det.toml BENCH --corner C [--samples N]` while designing.

55. **d_cosim cannot run a second analysis in one ngspice run.** What failed: "mismatched
    XSPICE/co-simulator input counts: 1/0", and the run stopped. Fix: one transient,
    paused between the phases with `stop`, `alter` and `resume` (tried first on a small
    deck).
56. **`echo $&time[length(time)-1]` is an ngspice error.** Fix: `let` the value first.
57. **A 10 ps largest step doubled phase 2's time points** (130k against 70k). Fix: 50 ps;
    phase 1's median step stays 3.6 ps (held by the RF).
58. **Runs compared across time saw different macros**, because the top and pa_comp were
    being changed during the runs. Fix: the bench copies the macro's top files into its
    run folder, so all decks of one run use one macro.
59. **The bench counted CMPO's edge from a POL swap as a late decision** (5.98 and 6.67 ns),
    and took the read 4.9 ns after CLK, where d_cosim's 1 ns output delay makes it 3.77 ns
    after CLK reaches pa_comp. Fix: edges with a POL edge since the last CLK rise are left
    out, and the read is measured from the tester's commands; worst decision 2.61 ns at
    ss_cold against the 3.77 ns read.
60. **Searches ended at their window edges** at code 7 (tt nominal) and codes 0 and 4
    (ss_cold). Cause: the averaged trip jumps 16 to 32 mV between two adjacent codes, and
    the polarity difference moved from +30 to -3 mV. Fix: +-64 mV windows. The jump itself
    is open (doc/attempts/det_err-1.md).
61. **Phase 2 with EN = 0 would starve the replica.** EN = 0 pulls VBN to 0 in pa_bias. So
    phase 2 keeps EN = 1 with the RF source at 0 (no 2.4 GHz in the transient), and holds
    the followers' shared drain DD as well as VDET: otherwise the idle follower's 10 uA
    leaves DD and lifts the replica's drain by about 0.14 V.
62. **"doAnalyses: Too many iterations without convergence"** is printed at the first pause;
    the run continues and its figures agree with the full search at codes 1-7 within 0.1 dB
    (det_loop, tt): noted, not a failure.
63. **The detector bench misses det_err and its CPU budget (open).** doc/attempts/det_err-1.md,
    det_cpu-4.md, det_loop-1.md.
64. **From pa_det's former comments:** kdiv = 1/2 was tried at ss_cold and widened the tt
    spread over the codes from 0.24 to 0.70 dB (3/8 kept); C1 was 10 um (the tap fell to
    0.26 with the wider follower); the follower ran at 2.5 uA (17 ns settling); its drain
    was separate at 80 kohm and 0.5 pF (VDET rose 18 mV).

67. **The averaged trip jumped 16 to 32 mV between two adjacent codes.**
    What failed: det_err at ss_cold and ss_hot (doc/attempts/det_err-1.md); reproduced as a
    jump of +26 mV in the averaged trip at VDET near 570 mV (tt, nominal), on a bench that
    steps the held VDET by hand. Cause: pa_comp's sampling charge kicks VREP. The replica
    follower gave charge fast but took it back only through its 10 uA bias, so VREP sat
    above its static level by an amount that changed with the level (12.4 mV at one level,
    1.9 mV at the next), and the trip followed. Fix: the replica as three followers at
    30 uA on six sink branches, with 100 fF on VREP (cells/pa_det.sp; 20 uA more in test
    mode). Samples 1 and 2 at ss_cold: err_db 0.66 and 0.64 dB against 0.86 and 0.85 dB
    before, fewer strobes (doc/attempts/det_err-2.md).
68. **VDET creeps for 20 ns and more after a code step on the macro (open).** What failed:
    det_loop (doc/attempts/det_loop-2.md, -3.md): the full search reads codes 1-5 about 3 mV
    and code 0 12 mV above the two-phase bench at tt. Cause: VDET settles with a time
    constant near 10 ns on the macro (tt sample 1, phase 1 with V(xdut.xdet.g), DD, VB and
    VBN saved: code 4 rises 8.0, 5.3 and 3.7 mV in 4 ns steps from 6 to 18 ns after the step,
    while the fundamental at RFOUT is within 0.003 dB from 10 ns on; DD dips 15 to 25 mV and
    recovers with about 5 ns, G by 4 mV, VB and VBN by under 0.5 mV). pa_det alone on a sine
    stepped from 1.6 to 1.8 V settles with about 6.7 ns (a peak detector's C n kT/q / I
    grows as the conduction window narrows at large swings and on RFOUT's peaked wave).
    Tried on copies, pa_det alone, the same step (time constant): CH 0.5 pF 3.7 ns (twice
    the ripple and the comparator's kick on VDET), the detector's sink at 20 uA with the
    replica at 25 uA (4.7 ns; 50 uA in all, VDET 48 mV lower at the same swing: the level plan
    and the transfer would move), the follower at 80 um 5.8 ns, CDD doubled no change. Not taken. After
    40 ns VDET also drifts down by about 1.7 mV in 60 ns (G's DC through RB and the
    divider, about 58 ns). Commands: build/lead/expD (a copy of the tt sample-1 deck of
    `signoff sim dev/det.toml detector --corner tt --samples 2`, phase 1, those nodes
    written) and build/lead/rbexp (pa_det alone, tt nominal). Measured later at ss_cold
    (doc/attempts/det_loop-5.md): the sink's gate NB starts 26 mV high and decays with about
    13 ns, which holds part of the rise; and the comparator's strobes kick VDET by about
    +10 and -12 mV at each CLK edge under the RF, lifting it 2 to 5 mV before a decision,
    which phase 2 (VDET held through 1 ohm) leaves out. Phase 1 on the full search's
    schedule (912 ns) and a doubled sink were tried on copies: 0.16 to 0.27 dB left, and no
    change; not taken.

69. **Detector samples stop at "timestep too small" in a phase-2 decision (open).** What
    failed: det_err gave no value for 2 of 80 samples in each of two whole runs: tt sample 5
    and ff_hot sample 18 (run of 2026-12-23 07:13 UTC), then ss_cold sample 20 and ff_hot
    sample 8 (run of 08:52 UTC, with rshunt = 1e12). Each stopped ("Timestep too small ...
    timestep = 1.25e-22: cause unrecorded") 1.8 to 3.2 ns after CLK rose on a POL = 1 strobe,
    an ordinary decision of 9 mV or more, while pa_comp's latch regenerated (ff_hot sample 8
    with every pa_comp node written: OP and ON 0.53 and 0.69 V and parting, SH at 1.34 V,
    above VDD; build/lead/dbg8); the three-copy replica came in with these runs
    (doc/attempts/det_err-2.md), and none stopped in the whole runs before it. A rerun of a
    deck stops at the same time. Tried at the pause, on ss_cold sample 20: itl4 = 100,
    gmin = 1e-11, abstol 1e-11 with chgtol 1e-15, maxord = 1: each stopped at the same time.
    rshunt = 1e12 (1 Tohm from every node to ground, from the start) ran tt sample 5 and
    ff_hot sample 18 through, with the same sixteen trips on tt sample 1 and phase-1 levels
    within 0.003 mV, so the decks kept it; the second run then stopped on two other samples.
    rshunt = 1e9 ran all four stopped samples through on reruns of their decks
    (build/lead/g9, ss20/R2), and all 80 samples in the whole run of 491aefc (2026-12-23
    10:05 UTC): taken. Cause not found, so a stop may still come on another sample.

## Crossings (doc/crossings.md; dev/cross.toml)

65. **The bank NOR's series pmos sees 1.55 V at slow and cold with VDD 1.32 V (open).**
    What failed: lv_stress 1.553 V at ss, -40 C, VDD 1.32 V, VDDPA 0.95 V, against 1.45 V
    (`signoff sim dev/cross.toml vpeak --corner x_ss_cold_hi`). Cause: an out unit's
    bank-switch gate (Bk, held by the NOR's 4 um nmos) dips to about -0.23 V, pulled by
    the drain's RF through the switch's gate-drain capacitance, while the pmos's inner
    node sits at VDD. Tried: 16 um pull-downs: 1.525 V, and the drain peak on the code
    walk rose from 2.09 to 2.47 V with the faster bank edges (x_ss_cold_hi; 2.14 against
    1.99 V at ff_hot); reverted. Next: drive Bk with hv devices, or a slower but stronger
    pull-down. Row lv_stress_ss_cold_hi, pending.

## Detector bench cost (benches/detector.py; dev/det.toml)

66. **Phase 2 of the detector bench cost as much as it did with the RF off.** What failed:
    about 670 time points a strobe with nothing moving but pa_det and pa_comp (tt, mismatch
    sample 1: 65.8k points in phase 2, median step 10 ps). Cause: the RF source was set to
    amplitude 0 but kept its 416.667 ps period, and each of the pulse's four corners a cycle
    is a breakpoint, after which ngspice cuts its step. Fix: the period goes to 1 s with the
    amplitude (37.8k points, 309 to 264 s of CPU for the sample, the same trips at codes 0-6
    and 4 mV apart at code 7, where the trip sits near the comparator's jump). Then the
    searches: a fixed 6-bit SAR each (96 strobes) became a search that expands from its
    centre and halves (44 to 56 strobes a sample), the held levels follow the code pins
    (no pause a code), and the run stops at the tester's DONE. Phase 1 (154 s of the 264)
    runs at reltol 2e-3 (116 s; true power -0.007 to -0.015 dB, levels within 0.2 mV of
    those at 1e-3). chgtol 1e-13 (113 s) moved the levels by up to 0.8 mV and was not taken;
    trtol 20, vntol 1e-5 and abstol 1e-10 changed nothing; a largest step of 100 to 500 ps
    in place of 50 ps saved 3 to 5 % (doc/attempts/det_cpu-5.md).

## Output stage and driver rework (cells/pa_core.sp, pa_drv.sp, pa_bias.sp, top/osapa24.sp; dev/stage_pout.sp)

Runs: `signoff sim dev/drv.toml stage_pout --corner C --at g_NAME=VALUE ... -j 1`: the
pout analysis on dev/stage_top.sp (the top with its network values as parameters), with
each coil's loss; figures at code 7. The four cell files now hold a one-line title and
each size's reason beside its device; what their headers recorded as history is in 70
to 73.

70. **pa_core's history.** A 2.4 mm switch lost 0.6 dB at ss_hot on the macro with the
    landed driver (49), so the switch stays 3 mm. The bank's unit-2 switches of 1032,
    1200 and 1716 um gave 5.5 dB at ss_cold and 8.1 and 9.9 dB at ss_hot on the code walk
    of vpeak (50, doc/attempts/code_range-3.md): the width trades ss_hot against ss_cold.
    Each switch is 60 instances of 50 um (first 20 of 100 um, 3), splitting the kit's
    rgo = 35 ohm an instance to 0.58 ohm.
71. **pa_drv's history.** Stage 2 at 10 x 85 um a side detuned L2 and lost swing, and
    narrower than 6 x 60 um lost output at ss_hot (second cut, tuned on the macro with
    dev/drv_pout.sp at the four corners). Kick followers of 50 um left the gate at -0.18 V
    7 ns after EN at ff_hot, and the 100 um followers cost 0.016 dB at ss_hot (54).
72. **pa_bias's history.** 15 VGB copies (0.23 mA) took about 270 ns to charge the gates'
    DC nodes and failed the wake row; 60 copies take about 70 ns. A 300 um header dropped
    enough at ss_hot to starve the VBD mirror (VBD 0.885 V against 0.91 V, 0.4 dB less
    output); 1200 um holds it. VBD from 24 copies gave 12.97 dBm at ss_hot against 13.03
    with 32. The block takes 1.66 mW at tt against its 1 mW budget, for the VGB branch
    that the wake needs, and VGB settles within 10 % 70 ns after EN against the block
    table's 40 ns (whole run of the README).
73. **The top's history.** Lattice reactances of 45 to 85 ohm with narrower switches gave
    no more drain efficiency on hand-runs of the stage alone (41 to 50 % at 12 to 15 dBm).
    The drain trap at 0.275 nH left ss_cold at -29.0 dBc (46); a series LT-CT trap at the
    balun's node cost 0.4 to 0.8 dB (45); without the gate trap the duty was 56.7 % at tt
    (47); L2 of 0.65 and 0.85 nH lost 0.3 and 0.2 dB at ss_hot (49).
74. **The driver's power follows the corner, not the switch (open).** What failed: the
    driver at 36.5 mW at tt against 20 mW (doc/attempts/stage_targets-1.md). Measured
    (stage_pout, landed design): stage 2 draws 25.3 mA at tt and 16.0 mA at ss_hot, stage 1
    5.1 and 3.9 mA; stage 2 delivers 9.5 mW into the L2 coils and 6.3 mW into the gate
    nodes at tt (4.5 and 2.9 mW at ss_hot), a class-B stage at about half efficiency. At
    ss_hot stage 1 is saturated (S1 0.11 to 2.0 V, X2 0.12 to 1.77 V) and S2 still swings
    only 0.42 to 1.71 V: the tank at S2 (about 56 ohm, L2's Q = 8 in parallel with the
    gate) holds the swing, and wider stage-2 devices (8 and 10 x 60 um, L2 retuned) or a
    stronger stage 1 did not move S2's trough. The L2 loss for a gate swing Vg is about
    Vg^2 omega Cg / (2 Q k) (k the CC2 divider), so it falls only with the gate's
    capacitance; a 2 to 2.4 mm switch saved 2 to 8 mW at tt but ss_hot fell to 12.1 to
    12.9 dBm, where the switch is current-limited by its 1.35 V gate peak. Stage tails as
    current sources mirrored from VBD (800 to 1400 um with a hold cap) scale with the
    reference, 9.6 mA at ss_hot against 15.6 at tt at 1100 um, and cut ss_hot to 10 to
    12 dBm. Cross-coupled caps from each drain to the other gate (second reference, section
    III; 0.5 to 1.5 pF) gave ss_hot 0.03 to 0.13 dB and cost 0.7 to 2 points of drain
    efficiency at tt. Not fixed.
75. **The output coils' loss sits near the lattice's floor at this load (open).** What
    failed: 2.20 dB at tt against 1.8 dB (LF1 6.7, LF2 7.4, LB 7.8, LD 0.6 mW for 34.1 mW
    out; stage_pout, tt). Cause, from the coil currents of that run: the lattice's series
    arm carries I_out sqrt(1/4 + (R_L/X)^2); at X = 38 ohm LB's fundamental is 57.1 mA
    peak for 36.9 mA into the load, so LB alone takes (X/(4 R_L) + R_L/X)/8 of the output,
    0.19 in theory and 0.23 measured, least (0.125) at X = 2 R_L, where each drain would
    see 100 ohm (X^2 / (2 R_L)) and the stage would give about 8 dB less. LF2 (9.2 ohm) carries 92 mA of
    fundamental across the drain's 0.85 V, the tank's reactive current through the drain's
    4 to 5 pF: its AC loss (4.9 mW) is twice its DC loss (2.5 mW). Higher X (44, 50 ohm)
    with a 2 to 3 mm switch gave 2.28 to 2.42 dB at tt and less output at every corner;
    LF1 1.1 nH, LF2 0.75 nH with Cp2 at 37 fF gave the least, 2.14 dB at 15.21 dBm.
    Not fixed; the drain capacitance sets the feed coils' current (J1).
76. **Zero-voltage turn-on with the trap after the balun reached one drain only (open).**
    What failed: with the drains' trap removed and a series LT-CT trap (LT 2 nH, Q = 8 at
    4.8 GHz, CT 0.55 pF) from RFOUT to VSS, and the shunt capacitance cut, D1 turned on at
    0.14 V while D2 turned on at 1.15 V (13.97 dBm, 31.4 % drain efficiency, coils 3.40 dB
    at tt; doc/attempts/vd_on-2.md). Cause: the lattice loads the drains unlike at the
    harmonics (D1 sees LB's high reactance, D2 reaches NBO through CB's low one), so one
    network value cannot tune both for the class-E ring-down, and the second harmonic that
    the drains now carry flows through the feed coils and LB (their loss rose by about
    6 mW). Tuning each drain by its own feed coil (doc/attempts/vd_on-3.md) moved the two
    turn-ons in opposite directions; they met at 0.38 V (LF1 1.9 nH, LF2 0.7 nH) with
    32.0 % drain efficiency and hd2 -24.8 dBc. Not fixed.
77. **The switch gate's peak at ss_hot stays near 1.35 V whatever drives it (open).** What
    failed: ss_hot's output at 13.2 to 13.4 dBm against the 13.8 dBm target over every
    driver and switch size tried (doc/attempts/stage_targets-2.md). Measured (stage_pout,
    ss_hot): the gate peaks at 1.26 to 1.39 V and stage 2's drain troughs at 0.38 to
    0.41 V with stage 2 at 6 to 12 x 60 um, stage 1 at 150 to 300 um and VBD from 32 to
    48 copies, while stage 1 is saturated (X2 up to 1.8 V). Cause: the 3 mm gate's
    capacitance doubles as it turns on (tables/README.md: 1.06 fF/um near threshold, 1.95
    fF/um at 1.2 V), so the gate's peak costs charge that grows with it, and a wider switch
    lowers the peak (1.26 V at 3.6 mm) as much as it adds width. Not fixed; the input's
    drive at 1.9 times the specification's amplitude gave 13.40 dBm, so the limit is the gate,
    not the driver's input.

## Power measurement (benches/power.py, benches/pout.sp)

90. **The saved transient did not start at its start time.** What failed: a window of the
    last whole cycles that ends at tstop and starts at tstart held one cycle fewer than
    planned: in a probe deck of the coil model (`tran 2p 10n 5n`, ngspice-45) the first
    saved point was at 5.00056 ns, so the 5 ns after tstart spanned 11.999 cycles of
    2.4 GHz, and the script counts 11. Cause: ngspice saves the first time point at or after
    tstart, not tstart itself (the old deck's `linearize` started at tstart and hid it). Fix:
    the pout deck saves from 35.8 ns, 33 ps before its last 10 whole cycles (35.833 to
    40 ns); power.py takes the last whole cycles that the saved points span and prints
    how many (`power.py: 10 whole cycles ...` in each run's post.log).

## Detector settling, kick and ripple (design review H3, J3; benches/detector.py, dev/det_settle.sp)

80. **pa_comp's sampling draws 5 to 32 fC from each input at each CLK edge.** What failed: no
    node behind a passive isolation could both settle within 10 ns and move by at most 1 mV a
    strobe. Cause: the sampling transmission gates' channel charge (16u x 0.35u each) leaves the
    input at CLK rise and is drawn back at CLK fall; measured on pa_comp alone with ideal inputs
    (a hand run, tt, charge from the input source across each edge): -32.3 and +27.5 fC at a
    0.2 V common mode, -11.1 and +9.1 fC at 0.5 V, +5.0 and +3.2 fC at 0.8 V; the net over a
    strobe is under 0.15 fC. While CLK is high the sampling capacitor is off the input, so a
    node of 0.1 pF moves by about 0.3 V, and 1 mV a strobe needs some 30 pF on it. Open: the
    charge must be cut in pa_comp (or its input buffered) before an isolation can meet the
    kick row.
81. **The peak hold settles with 4 to 7 ns at 20 to 30 uA, not the 1 to 2 ns of C n kT/q / I.**
    What failed: settle_ns. Cause: the follower conducts only near the RF peak, in moderate to
    strong inversion, so its average current moves with about I / 0.1 V, not I / (n kT/q); the
    follower's Cgs also puts G's swing on the hold (50 to 100 mV peak to peak at 0.3 to 0.5 pF)
    and lowers the trip's gain. Measured on pa_det and pa_comp alone (1 dB sine steps at RFOUT,
    hand runs, the cycle average of the hold after the step): 10 uA and 1 pF (as committed)
    tau about 8 to 10 ns; 20 uA and 0.3 pF with a 10 kohm, 0.2 pF isolation 8 ns; 30 uA on a
    60 um follower and 0.3 to 0.5 pF 4 to 7 ns, and 25 to 28 ns to 1 mV of final at ss_cold
    behind a two-pole isolation; the followers' drain DD (5 kohm, 2 pF: 10 to 22 ns) and the
    sinks' gate NB add slow tails, cut by a 1.5 kohm RDD and 0.5 pF on NB, which left the
    hold's own 5 to 7 ns. Not taken: see 82.
82. **An RC isolation behind a faster hold broke the comparator's searches on the macro.**
    What failed: a pa_det with the detector follower at 30 uA (60 um), the replica at 10 uA
    (2 x 2.5 um), CH 0.5 pF, Vg0 = 7/16 VDD, t = 0.30, and a two-pole 3.3 kohm / 0.2 pF /
    3.3 kohm / 50 fF isolation on each side, VDET and VREP the isolated nodes: 10 and 14 of 16
    searches saturated at tt and ss_cold (uncalibrated err_db 2.5 and 3.0 dB), 0 at ff_hot
    (0.93 dB). Cause: 80: with the sampling capacitor off, the isolated nodes (about 0.1 pF)
    jumped by 0.34 to 0.53 V at each strobe, and they recover through 6.6 kohm from a hold
    (or a replica) whose response differs, so the two inputs did not return alike before the
    next sampling instant; the phase-1 servo's prediction then lay outside the +-64 mV search.
    Also: the isolation delays VREP's answer to a VTH step by about 3 ns, so a 10 ns strobe
    samples it 25 % short. Reverted to the committed pa_det (doc/attempts/det_settle-1.md,
    det_kick-1.md, det_ripple-1.md).
83. **A sample stopped in a phase-2 decision on another seed (seed 11, ff_hot sample 12).** What
    failed: "Too many iterations without convergence", then "Timestep too small; time =
    4.30524e-07, timestep = 1.25e-22: trouble with node rfip", 1.8 ns after the tester's CLK
    command of a POL = 1 strobe at code 2 (about 0.8 ns after CLK reached pa_comp), with
    rshunt 1 Gohm (doc/failures.md 69). The node named is the RF drive's input, idle in phase 2,
    not a pa_comp node. Cause not found. Fix, as a bench measure and not a cure: the detector
    bench now reruns a sample whole with rshunt 10 Gohm, then 0.1 Gohm, after a numerical stop
    (retried printed; both runs' CPU in cpu_s): that sample then ran, err_db 0.640 dB, cpu_s
    506 s. `signoff sim signoff/osapa24.toml detector --corner ff_hot --samples 20 --seed 11 -j 2
    --out /work/runs/det/seed11_ff_hot` (detector_stop1.log kept in the sample's folder). The
    same on seed 12, ff_hot sample 2: "Timestep too small; time = 3.40503e-07 ... cause
    unrecorded", 1.75 ns after a POL = 0 strobe's CLK command at code 2; rerun through, err_db
    0.632 dB, cpu_s 538 s (`... --seed 12 -j 1 --out /work/runs/det/seed12_ff_hot`). In all,
    4 stops in the 27 ff_hot samples that ran on seeds 11 to 13 (at 340.5, 430.5, 610.5 and
    780.5 ns, each about 0.75 ns after CLK reached pa_comp), none in their 30 ss_cold samples
    nor in the sign-off seed's 20 at each corner; every rerun ran through. Open: the stop itself.

## Detector hold and isolation (pa_det; dev/det.toml)

pa_det alone on dev/det_settle.sp's stimulus (1 dB upward steps at 0.7 and 1.8 V peak, pa_comp's pins as
50 fF), hand runs at the corners named, unless a command is given.

91. **G's DC crept for 25 to 50 ns after a step.** What failed: after a 1 dB step at 1.8 V peak the
    one-cycle average of the follower's gate G rose 2 to 5 mV and fell back with RB x tap (50 kohm,
    0.5 pF) and the divider (55 kohm), holding the hold 1 to 2.4 mV above its level 40 ns after the
    step from 15 to 20 ns (tt). Cause: G's load, the follower's gate, is a nonlinear capacitance:
    when the swing or the hold moves, the charge at G for the same average voltage changes, and the
    difference flows through RB into VB and the divider. It is not DC gate current (under 1 nA from
    G = -0.2 to 1.1 V, and 2 to 10 nA averaged with G driven by an ideal sine), nor numerical (the
    same at reltol 1e-4 and a 1 ps step); it goes away with the follower's gate tied off, and grows
    with the follower's size. Fix: RB 1 kohm and 10 pF on VB: G follows VB within 1 ns and the
    charge lands on CVB (0.1 to 0.15 mV at a 1 dB step, relaxing with 0.9 us).
92. **The hold was three times slower than C x V0 / I.** What failed: with CH 0.3 pF and 22.5 uA on
    a 100 um, l=1u follower the hold settled with 2.5 ns, and 0.1 pF was hardly faster. Cause: a
    1 uA step of the sink gave V0 = 61 mV and an effective 0.9 pF against 0.58 pF drawn: the
    follower's own Cgs (it conducts near the RF peak in moderate inversion) and the RC's capacitors
    are part of the hold. Fix: the followers at l=0.5u and a lower density (weak inversion at the
    peak). Tried: l=2u and 4u (strong inversion at the peak, 14 to 21 ns, VDET 0.13 V at 0.7 V peak).
93. **The sinks' gate NB held VDET low for 10 ns at ss_cold.** What failed: NB rose 1.4 mV at a step
    and fell with about 10 ns; settle 19.5 ns at ss_cold. Cause: the hold's ripple (0.2 to 0.3 V)
    reaches NB through the sinks' Cgd and is rectified at pa_bias's diode behind a 0.5 um pass.
    Fix: a w=2u pass and 2 pF on NB: NB within 0.2 mV, settle 14.6 ns at ss_cold on that cell, and
    VREP's error 4 ns after a 64 mV VTH step from 0.61 mV to under 0.03 mV.
94. **The followers' drain DD put a 5 ns tail on the hold.** What failed: DD dipped 15 to 18 mV at a
    step behind 1 kohm and the switch and recovered with about 5 ns (the follower's current stays
    high while the hold catches up); at l=0.5u the follower's DIBL carries it to the hold. Fix: no
    RDD, a 24 um switch: ss_hot 14.0 to 12.8 ns on that cell; the follower's gate-drain is at most
    1.38 V at ff_hot code 7 (`signoff sim dev/det.toml det_levels --corner ff_hot`).
95. **A single wide sink ran 12% above its ratio.** What failed: pa_det took 59.3 uA in test mode
    at ff_hot (det_levels' idd_ua) against 50. Cause: w=6.6u and 2.11u sinks against pa_bias's
    w=2u diode (narrow-width effect). Fix: unit copies of the diode and the divider at 3.2 uA:
    46.5 uA at ff_hot, 41.5 uA at ss_cold with the final sinks (note 100).
96. **Too few mV per dB at ss_cold code 0.** What failed: 13.7 mV/dB (det_levels, ss_cold) with the
    tap at 0.28 and a 100 um follower at 27 uA. Cause: the hold's ripple under the follower's Cgs
    lowered G_F from 0.90 to 0.68. Fix: less ripple at the hold (CH 0.5 pF on a 160 um follower):
    G_F 0.82 at tt, 16.5 mV/dB.
97. **The tap ratio followed the corners with a 400 um follower.** What failed: a 400 um, l=0.5u
    follower at 30 uA (the replica 32 um at 10 uA, four times the density, within the 50 uA) with
    its gate (about 0.48 pF) as the tap's lower arm gave t = 0.306, 0.285, 0.264 and G_F x t
    +10% and -10% at ss_cold and ff_hot against tt (dev/det_transfer.sp), where the committed cell
    moved by 1.6%: about 0.8 dB of detector error at the corners after a calibration at tt. Cause: the gate's
    capacitance moves with the process; the follower's area came from the 1 mV mismatch with a
    small, dense replica. Fix: a 160 um follower at 20 uA, the replica 40 um at 20 uA, C2 450 fF MIM
    beside C1 250 fF: t 0.282, 0.276, 0.268 and G_F x t +4.5%, +2.3% (ss_hot), -4.9% (open: three
    times the committed cell's spread; a larger C2 loads RFOUT more, 180 fF now against 120).
98. **Settling within 7 ns and 0.7 mV of ripple at once: not met (open).** What fails: settle_ns
    13.3 (tt), 14.2 (ss_cold), 16.1 (ss_hot), 12.4 ns (ff_hot) against 7; ripple_mv 0.56, 0.39,
    0.37, 0.83 mV against 0.7 (`signoff sim dev/det.toml det_settle --corner C --out
    /work/runs/det/s6_C`). Cause: the follower's Cgs puts G's swing on the hold (0.12 V peak to peak
    at 1.8 V peak, tt), so the RC must take about 1/200 at 2.4 GHz, and two real poles that do so
    need about 5 ns to bring a 45 mV step within 1 mV, after the hold's own 2 to 3 ns (20 uA into
    about 1 pF); the RC's corner spread (rppd and MIM, 1.5 times from ss to ff) puts the settling at
    ss_hot and the ripple at ff_hot. Sweeps of CH, the two R and the first C (worst settle over
    ss_cold, ss_hot, ff_hot against worst ripple): 400 um follower 11.2 ns / 2.2 mV, 12.8 / 1.05,
    13.0 / 0.98; 160 um 13.5 / 1.41, 14.3 / 1.09, 15.4 / 0.94, 18.0 / 0.48; never both. Tried: rsil
    resistors (+3100 ppm/K) balanced ss_cold against ff_hot but left ss_hot at 15 ns for 1 mV; a
    third RC section gave 9.1 ns at 1.0 mV against 10.2 ns with two (400 um follower). Open: it
    needs less Cgs per microampere of hold current (the follower's area is set with the replica's by
    the 1 mV mismatch, the replica's current by the 4x density, the tap by the gate's share) or more
    than 50 uA.
99. **Today's pa_comp on VDET undoes the RC (open).** What fails: with pa_comp unclocked (CLK low)
    on VDET and VREP in place of 50 fF, settle_ns 37.6 (tt) and 38.2 ns (ss_hot), VREP 1.8 to
    5.9 mV from its level 4 ns after a 64 mV VTH step (`signoff sim dev/det.toml det_settle_comp
    --corner C --out /work/runs/det/settlecomp_C`). Cause: while CLK is low each input carries its
    swap and sampling gates and a 216 fF sampling capacitor, about 0.3 pF behind the 13 kohm of the
    second pole. Fix: pa_comp's input stage (pins of about 50 fF, no strobe charge), which
    dev/det_settle.sp assumes.
100. **The sinks' mismatch doubled the follower-replica sigma.** What failed: with each sink two
    single copies of pa_bias's w=2u l=1u diode (10 uA each, sigma Vt 2.8 mV at gm/ID 10: 2.8% a
    copy, 2.0% a sink), the followers' VGS difference had 0.67 and 0.8 mV from the two sinks beside
    0.98 mV from the followers' Vt: 1.45 mV in all. Cause: the current ratio between the detector
    and the replica is set by the sinks, outside pa_comp's swap, and a follower's VGS moves by n kT/q
    (WI) or 1/(gm/ID) per unit of relative current. Fix: four branches of two series copies in each
    sink (5 uA a branch, 1.0% a sink): 0.35 and 0.4 mV, 1.1 mV in all; 0.5 ns more settling.

## Comparator input stage (pa_comp; dev/cmp.toml)

Runs: `signoff sim dev/cmp.toml BENCH --corner C [--samples 0] --out /work/runs/cmp/...`;
cmp_kick (dev/cmp_kick.sp) is the kick bench: each input from a DC source through 5 kohm
with 0.2 pF on the pin, CLK at 100 MHz, SWAP 0 and 1, CM 0.15 V, 0.5 V and VDD - 0.3 V.

101. **The charge-sampled comparator kicked its pins by 72 to 120 mV a strobe** (the baseline
    for 80 on the kick bench). What failed: kick_peak_mv 97.9, 71.6, 73.8 and 120.2 and
    kick_net_mv 13.5, 10.9, 11.8 and 16.5 at tt, ss_cold, ss_hot and ff_hot, against 2 and
    0.1 mV, with the committed cell of bdc6d25. Cause: 80 (the sampling gates' channel and
    the sampling caps on the pins). Fix: an input stage inside the swap (an nmos and a pmos
    pair, cascoded, each into 5 kohm loads and its own sampling caps), so the pins see only
    the pairs' gates; the sampling, its gates and the StrongARM's kick land on the stage's
    outputs: kick_peak_mv 0.17, 0.12, 0.13 and 0.27, kick_net_mv 0.017, 0.044, 0.010 and
    0.046 at tt, ss_cold, ss_hot and ff_hot (after 92 to 95).
102. **Without cascodes the pairs' Cgd carried the output steps to the pins.** What failed: the
    first stage (pairs straight into their loads) gave kick_peak_mv 10.8 at tt (CM 0.15 V),
    kick_net_mv 0.08. Cause: at CLK's fall the stage's outputs dipped by 110 to 160 mV when the
    sampling gates reconnected them to caps whose top plates (A, B) were still being reset,
    and the pairs' gate-drain overlap (32 um and 48 um) put that on the pins. Fix: cascodes
    with their gates on the rails (nmos at VDD, pmos at VSS): 0.59 mV at tt, 1.85 mV at
    ff_hot.
103. **The latch's flip reached the pins through the output mux's gate nets.** What failed:
    -2.9 mV on the pin in the first strobe after the decision changed (tt, CM 0.15 V), 0.5 mV
    in the others. Cause: the mux after the latch was gated by SWAP and SWB, the nets of the
    24 um swap gates; Q's swing came through the mux's overlap onto SWB, whose minimum
    inverter could not hold it, and through the swap gates onto SA, SB. Fix: the mux has its
    own inverters (SWMB, SWM).
104. **The sampling gates closed while A was still being reset.** What failed: 1.6 to 1.85 mV
    at ff_hot, CM 1.02 V. Cause: TK resets the StrongARM as CLK falls and its kick took A to
    -0.23 V; CS closed 0.3 ns after CLK fell, at that moment, and the floating PA, PB passed
    the step to the stage's outputs. Fix: CS from CK10, four l=0.5u inverters after CK6
    (0.8 ns at ff_hot, 1.2 ns at ss_cold): 0.27 mV at ff_hot.
105. **The sampling caps settled with a 1.5 ns time constant.** What failed: cmp_swap read the
    16 mV injection as 18.6 mV at ss_cold (the check allows 10 %): the sampled difference
    fell short of the stage's DC output difference. Cause: 10.4 um caps are 162 fF, not the
    108 fF meant (cap_cmim is 1.5 fF/um2), and A, B were held at VSS through minimum
    switches (about 2 kohm at ss_cold) in series with the caps. Fix: 8.5 um caps (108 fF)
    and 2 um resets: a 1.1 ns time constant, 16.06 to 16.38 mV read at the four corners.
106. **The swap bench's fixed injection on A would shrink by the stage's gain.** What failed:
    benches/cmp_swap.py stepped a fixed charge onto A (CK VK, 16 mV of input through one
    216 fF cap at gain 1); with the stage ahead of A and 108 fF caps the same charge stands
    for 16 mV x 2 / gain_16mv, 4.3 to 6.8 mV (gain_16mv, the stage's transfer at CM 0.5 V,
    is 4.7 to 7.4 over the corners), and the 10 % check would fail (computed, not run). Fix: the bench finds the stage's output differences at 16 mV of input by an
    operating point of the same part and sets VK from them and the caps' areas and
    perimeters; the injection still lands on A, inside the swap, and still reads 16 mV.
107. **A cmp_offset sample now costs 38 to 88 s of CPU (open; adds to 44).** What failed: the
    bench's cost, against 33 to 41 s on average with the committed cell. Cause: the input
    stage's 20-odd devices and its continuous currents in every time step. Not fixed.

## Detector and comparator on the macro (benches/detector.py; dev/det.toml)

108. **VDET lagged the hold by 20 mV and settled with about 6 ns on the macro.** What failed: the
    two cells above together in the detector bench (nominal, 14 ns dwells): kick_mv 4.6 to 5.7 mV
    and ripple_mv 3.0 to 3.8 mV at the four corners, settle_ns against a reference that had not
    settled; VDET 20 mV below H 2 to 3 ns after code 7's step, 9 mV at 14 ns, 4 mV at 20 ns (ss_hot,
    a hand run of the bench's deck). Cause: pa_comp's input stage puts 0.40 to 0.45 pF on each
    pin with CLK low (its pairs' and swap gates' capacitance, an AC run at 0.2, 0.5 and 0.8 V, tt),
    not the 50 fF that the block benches assumed, so the 13 kohm second pole ran at about 6 ns;
    the "kick" and "ripple" were VDET still rising through the probe and the read windows. Fix:
    the second pole 3.3 kohm into the pin alone (no capacitor of its own); the block benches'
    stand-ins 430 fF. On the macro with 20 ns dwells (nominal, ss_hot and ff_hot): settle_ns
    17.5 and 16.1, ripple_mv 0.70 and 0.77, kick_mv 0.61 and 0.19. Tried: 2 kohm / 200 fF and
    2 kohm into the pin, settle_ns 14.9 and 12.6 but ripple_mv 1.2 and 2.2; the committed pa_det
    of bdc6d25 with the new pa_comp, settle_ns 19.2 and 18.7, ripple_mv 21 and 29, kick_mv 2.8
    and 1.3. Each `signoff sim dev/det.toml detector --corner C --samples 0 -j 1` on a copy of
    the tree with that cell. The dwells stay at 20 ns, since VDET settles in 16 to 18 ns.
109. **The detector bench's phase 1 cost about 0.9 s of CPU a simulated nanosecond.** What
    failed: bench_cpu's 150 s a sample (255 s at tt, nominal, the machine otherwise idle: phase
    1's 224 ns about 200 s in 195,000 iterations, phase 2's 35 strobes about 55 s). Cause: device
    evaluation (88 % of the time is matrix load) at steps that the 2.4 GHz waveforms set; a
    B-source drive without the pulses' breakpoints (-2.5 % iterations) and a 10 ps largest step
    (-0.7 %) gave nothing. Fix: phase 1 by trapezoidal integration (-28 % iterations at the
    same reltol) and a kick probe of one strobe (14 ns in place of 27). Against gear at reltol
    3e-4 (the reference) trapezoidal integration at 2e-3 reads VDET and the predictions 0.32 to
    0.54 mV high at every code, a spread of 0.14 mV across the codes (gear at 2e-3: -0.27 to
    +0.36 mV), and the true power 0.006 to 0.017 dB above gear's at 2e-3; the common part goes
    into the calibration constant. Phase 2 stays on gear: its 16 searches ended alike under both
    methods at tt, but its decisions were not compared finer than the 2 mV step. Hand runs of the
    bench's deck at tt on the committed cells of bdc6d25 (phase 1 alone, `rusage everything`).
    Open: the dwells stay at 20 ns (108), and pa_comp's input stage costs time in every step.
110. **cmp_offset cost 48 to 80 s of CPU a sample with the input stage (107).** What failed: the
    bench's cost, three ss_cold samples at reltol 1e-4: 54, 80 and 69 s (35 to 45 strobes),
    with other runs on the machine. Cause: 107. Fix: reltol 3e-4: 49, 48 and 49 s; of the
    eighteen trips (three common modes, two polarities, three samples) three read one code
    (1/16 mV) away from 1e-4's and the rest alike, offset_mv 0.000, 0.125 and 0.094 mV against
    0.000, 0.094 and 0.063 mV. `signoff sim dev/cmp.toml cmp_offset --corner ss_cold
    --samples 3 -j 2` on two copies of the tree, one at each reltol.
111. **On pa_comp's real pin, VREP and the hold settle slower than on the 50 fF stand-in (open).**
    What fails: dev/det_settle.sp with 430 fF on each pin: VREP 0.88 mV (ss_cold) and 1.89 mV
    (ff_hot) from its level 4 ns after a 64 mV VTH step, against 0.5 mV (0.02 mV on 50 fF);
    settle_ns against the level 40 ns after a 1 dB step 18.1 and 24.4 ns (ss_cold, 0.7 and 1.8 V
    peak) and 15.8 and 21.9 ns (ff_hot), ripple_mv 0.28 and 0.52 (`signoff sim dev/det.toml
    det_settle --corner C --out /work/runs/ds2_C`). Cause: 108; the replica's 20 uA slews the
    0.43 pF pin at about 46 mV/ns and its gm charges it with about 0.7 ns. A search moves VTH by
    64 mV only while it brackets, and by 2 to 4 mV near its trip, where the error scales down;
    the whole run's det_loop (0.0994 dB at ss_cold) holds it. Not fixed: a smaller pin capacitance
    in pa_comp's input stage, or more replica current within pa_det's 50 uA.

## The enabled macro without RF drive (top/osapa24.sp; benches/rf_idle.sp, dev/idle.toml)

112. **With EN = 1 and no RF drive the output stage oscillated near 2.16 GHz.** What failed:
    the rows rf_idle and rf_idle_ff_cold_hi (benches/rf_idle.sp: EN at 5 ns, a 1 ns burst of
    the drive at 100 ns, then none; the strongest line at RFOUT 200 to 240 ns after it) on
    commit 9ac5617: -9.24 / -26.32 dBm at tt (coil_rfrac 0 / 1), -11.09 / -132.5 at ss_cold,
    -33.34 / -129.5 at ss_hot, -6.72 / -17.09 at ff_hot, and -2.73 dBm at 2.14 GHz at ff,
    -40 C, VDD 1.32 V, VDDPA 0.95 V, against -60 dBm; VDDPA drew up to 64 mA at the crossing
    against 37 mA idle there (`signoff sim signoff/osapa24.toml rf_idle -j 4` in a work tree
    of 9ac5617 with the bench and rows added, its line scan then starting at 0.5 GHz). No
    other bench read RFOUT with EN = 1 and no drive (the detector bench's phase 2 has the
    drive off at EN = 1 but holds its hold node and reads nothing at RFOUT), so none saw it. Cause: the idle switches sit at VGB (0.72 to 0.76 V)
    with 20 to 42 mA and their gain; in common mode the drains see the feed coils and the
    drain trap, the gates see the stage-2 coils through CC2 and the gate trap, and the
    switches' gate-drain capacitance closes a tuned-gate, tuned-drain loop. On the idle
    operating point's small-signal admittance (dev/idle_ac.sp) the common mode of the gates
    and drains had a negative conductance, down to -48 mS, at 57 of 72 crossings of tt, ss
    and ff devices with -40, 27 and 85 C, VDD 1.08 and 1.32 V, VDDPA 0.85 and 0.95 V and
    coil_rfrac 0 and 1. Tried at ff_hot (coil_rfrac 0, -26.8 mS at the drains before) with
    trial elements on that bench, not kept: a resistor from the gate trap's or the drain
    trap's midpoint to VSS, down to 3 ohm, left the drains at -23 mS or less (the traps' 1
    and 2 pF couple it weakly); VGB about 85 mV lower (0.85 mA drawn from its replica) reached -0.6 mS, at a cost to
    the duty and the output at ss_hot. Fix: the stage-2 coils became one centre-tapped pair
    whose tap CT2 carries only their common-mode current, fed from VDD through LCT 0.35 nH
    with RCT 3 ohm (rsil) across it; the fundamental is differential and does not see it.
    Hand runs on a scratch copy of the top with an ideal tap resistor (not kept; the 72
    crossings, or ff, -40 C, VDD 1.32 V, VDDPA 0.95 V, coil_rfrac 0 for the AC, and pout at
    ss_hot, 13.140 dBm without the tap): a 1 ohm resistor alone (the DC through it) gave
    +18 mS at the worst crossing and 13.093 dBm; with LCT across it, 0.25 nH || 3 ohm
    +36 mS (the gates, at ff, -40 C) and 13.120 dBm, 0.35 nH || 3 ohm +57 mS and 13.114
    dBm, 0.5 nH || 3 ohm +79 mS and 13.107 dBm, 0.5 nH || 5 ohm 13.100 dBm. With the
    committed rsil (2.1 to 4.0 ohm over corners and temperature), LCT || RCT gives +50.5 mS or more in common mode
    at all 72 crossings (least at ss, -40 C, VDD 1.32 V, VDDPA 0.95 V) and +2.9 mS or more
    in differential mode (ff, -40 C, VDD 1.32 V, VDDPA 0.95 V, coil_rfrac 0; `signoff sim
    dev/idle.toml idle_ac` with the sweep in its header, `make idle`). Whole run of e206b04
    (README): rf_idle -116.1 to -170.2 dBm at the eight settings and -155.8 dBm at the
    crossing; pout 15.28, 14.75, 13.11, 15.65 dBm (13.14 at ss_hot before), PAE 24.2 % at
    ss_hot, wake 108.8 ns at ss_hot (107.1 before), hd2 -30.46 dBc at ss_cold (-30.6
    before), every other row where it stood; the detector's calibration moved from -0.1613
    to -0.1659 dB (`make cal`).
