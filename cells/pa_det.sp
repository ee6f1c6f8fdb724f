* pa_det: test-mode envelope detector of osapa24 (architecture.md, blocks; design-review R7).
*
* An AC-coupled source-follower peak detector on a capacitive tap of RFOUT, and a matched
* replica follower whose gate is the tester's level VTH. The comparator (pa_comp) compares
* VDET with VREP; the trip VTH is the level that the tester converts to power.
*
* Ports
*   VDD   1.08-1.32 V supply          VSS   ground
*   TM    test mode, VDD logic; 1 = on. TM = 0: no static current, every node tied.
*   VBN   bias from pa_bias: gate of a diode sg13_lv_nmos w=2u l=1u at 10 uA (0 V at EN = 0)
*   RFOUT the macro's output into 50 ohm (the tap's input)
*   VTH   tester level, 0 to VDD (gate of the replica)
*   VDET  detector output (hold capacitor)          VREP  replica output
*
* Level plan (written at VDD = 1.08 V, -40 C; R7). With G the follower gate:
*   G = Vg0 + t * v(RFOUT),  Vg0 = kdiv * VDD,  kdiv = 3/8,  t = C1 / (C1 + C2 + Cpar) = 0.29
*   VDET = peak of G less the follower's VGS and its rectification deficit; VREP = VTH less VGS.
*   The trip VTH = Vg0 + g * t * Vpk(RFOUT) - D0, g about 0.90, D0 a few mV: the deficit grows
*   nearly in proportion to the amplitude because the replica runs at 4 times the current
*   density of the detector follower (the replica three quarters of the width at three
*   times the current).
*   With that ratio the deficit's weak-inversion part (about n*kT/q*ln(...)) and the
*   replica's extra VGS, n*kT/q*ln(4), are both PTAT and cancel near A = 0.25 V at the tap.
*   At 10/30 uA and 40u/30u (dev/det_transfer.sp, tt, sine at RFOUT 0.9 to 2.0 V): t 0.291
*   to 0.294 (the follower's gate capacitance is not linear), g 0.884 to 0.892, and the line
*   Vtrip - Vg0 = 0.90 * A - 4.0 mV holds within -2.0 to +0.3 mV (benches/detector.py's
*   transfer; the best line, 0.897 * A - 3.9 mV, within +-0.9 mV).
*   Levels by hand (t = 0.29, g = 0.9, D0 = 4 mV; VREP = trip less the replica's VGS):
*     ss_cold, code 0 (5.5 dBm, 0.60 V peak): tap 0.17 V, VTH trip 0.56 V, VREP 0.22 V,
*                                             18 mV per dB (>= 15)
*     ss_cold, code 7 (13.5 dBm, 1.50 V):     tap 0.44 V, VTH 0.79 V, VREP 0.45 V
*     ff_hot,  code 7 (17 dBm, 2.24 V):       tap 0.65 V, VTH 1.08 V of 1.32, VREP 0.88 V
*   Every trip lies inside the VTH window (0 to VDD) and inside pa_comp's input range
*   (0.15 V to VDD - 0.3 V).
*   The follower reads the positive peak of RFOUT, not its fundamental: the harmonics at
*   RFOUT (design review R2) move the reading by harm_db (benches/detector.py prints it
*   per code; its figures at each corner: README, results). Comparator: pa_comp; trips and
*   errors per code: benches/detector.py.
* Stress (R4, lv <= 1.45 V): the follower's gate dips to Vg0 - 1.05 t Vpk (harmonics at
*   -30/-35 dBc add 5%): -0.19 V at ff_hot code 7 (t = 0.29) while its drain sits at
*   VDD - 0.27 V (RDD and XSWF, hand figure): Vgd 1.24 V (detector bench probe, ff_hot:
*   G from -0.10 to 1.03 V over the run). At TM = 0 the drains are pulled to VSS and G has
*   no DC (divider off), so G swings about 0 V with no junction on it (MIM plates, gate,
*   poly resistor).
* Current at TM = 1 (tt): 10 (detector) + 30 (replica) + 5 (divider) = 45 uA (<= 50).
*
.subckt pa_det VDD VSS TM VBN RFOUT VTH VDET VREP

* --- TM inverter -------------------------------------------------------------------
* TMB drives gate loads of a few fF: minimum devices; nmos at l=0.13u for the least
* off leakage while TMB is high at TM = 0 (tables/sg13_lv_nmos_switch.csv, ff_hot,
* L=0.13: Ioff 2287 pA/um, so 1.1 nA here).
XMIP TMB TM VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMIN TMB TM VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* --- capacitive tap of RFOUT -------------------------------------------------------------
* C1 175 fF (10.8x10.8 um): its series load on RFOUT with C2 is about 120 fF (-j550 ohm at
* 2.4 GHz, 11x the 50 ohm load). MINUS (bottom plate) on RFOUT so the bottom-plate
* parasitic sits on the low-impedance node, not on G. 10.8 um sets t = 0.29 with the
* 40 um follower's gate on G.
XC1 G RFOUT cap_cmim w=10.8u l=10.8u
* C2 330 fF (14.8x14.8 um): with the follower's gate and the bias resistor (about 90 fF with
* the 40 um follower) t = 0.29 (dev/det_transfer.sp): 0.29 x 0.9 x 0.6 V at ss code 0 gives
* 18 mV/dB.
* The parasitic is 13% of the node, so the MIM corners (+-10%) move t by +-1.2%.
XC2 G VSS cap_cmim w=14.8u l=14.8u

* --- gate bias: Vg0 = kdiv * VDD, kdiv = 3/8 ------------------------------------------------
* 3/8 puts code 0's follower output near 0.2 V at ss_cold (level plan above): the lowest
* level the comparator takes, so the codes use the most of the window.
* rppd divider, 5 : 3 in length at one width (w=1u, 260 ohm/sq): XRDT l=575u (148 kohm) over
* XRDB l=345u (89 kohm), 237 kohm in all, 5 uA at 1.2 V. Drawn as 8 equal units of l=115u in a
* common-centroid row; simulated as two (each r3_cmc instance costs simulation time).
* Mismatch (rppd 1.5%/sqrt(um2)): 0.06% and 0.08%, 0.1% on the ratio, 0.3 mV on Vg0.
* XSWD: divider switch, w=8u l=0.5u: Ron 0.93 kohm (tables/sg13_lv_pmos_switch.csv,
* ss_cold, L=0.5: Ron*W 7432 ohm*um at 1.08 V; tt 920 ohm), 0.4% of the divider, so Vg0
* sits 0.25% (1.1 mV) below 3/8 VDD, steady over corners to 0.2 mV; it leaks 2.3 nA at
* TM = 0, ff_hot (281 pA/um), where L = 0.13u would leak 29 nA.
XSWD DT TMB VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2
XRDT DT VB VSS rppd w=1u l=575u
XRDB VB VSS VSS rppd w=1u l=345u
* RB: 50 kohm rhigh (w=0.5u l=15.3u: 3.24 kohm/um + 0.3 kohm, hand op at typical) from VB to G: 400x the tap's
* 120 ohm reactance at 2.4 GHz, so it loads the tap by 0.3%; 27 ns with the 550 fF of G.
XRB VB G VSS rhigh w=0.5u l=15.3u

* --- sink bias: NB = VBN at TM = 1, VSS at TM = 0 ------------------------------------------
* nmos pass (VBN is 0.36 to 0.48 V, well below VDD - Vt) and a pull-down; NB carries no DC,
* so both are minimum devices.
XPNB VBN TM NB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPDNB NB TMB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* --- drain supply of both followers ----------------------------------------------------------
* One switch and one drain node DD for both followers: w=4u l=0.5u, 1.9 kohm
* (tables/sg13_lv_pmos_switch.csv, ss_cold, L=0.5: 7432 ohm*um): 74 mV at the 40 uA of both.
XSWF DS TMB VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1
* RDD 5 kohm (rhigh w=0.5u l=1.45u: 3.24 kohm/um + 0.3 kohm) drops 0.2 V at the 40 uA of both
* followers (stress margin, above); CDD 1 pF (two 0.5 pF units) feeds the follower's peak current.
* The drains are one node on purpose: a follower in weak inversion moves its source by about
* 0.1 of any drain step (block run, tt), and the replica on the same node moves alike, so the
* trip does not see DD's droop while CH charges; DD's time constant is 5 ns.
* So DD sits at VDD - 0.27 V (ss_cold).
* Pulled to VSS at TM = 0 (XPDD) so the followers hold no voltage while G swings.
XRDD DS DD VSS rhigh w=0.5u l=1.45u
XCDD DD VSS cap_cmim w=18.3u l=18.3u
XCDR DD VSS cap_cmim w=18.3u l=18.3u
XPDD DD TMB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* --- detector follower ---------------------------------------------------------------------
* MF: w=40u l=1u ng=4 at 10 uA: 0.25 uA/um, weak inversion (tables/sg13_lv_nmos.csv, tt,
* L=1: ID/W 0.12 uA/um at VGS 0.2 V, gm/ID 28) so the deficit follows kT/q; Vt sigma
* 3.9 mV*um/sqrt(40 um2) = 0.62 mV. 10 uA for settling: after a code step VDET settles with
* about CH * n*kT/q / I, 7 ns at 10 uA (block run, tt: 0.8 mV of a 17.5 mV step left 20 ns
* after it), inside the 20 ns that a tester waits after a code step at 100 MHz.
XMF DD G VDET VSS sg13_lv_nmos w=40u l=1u ng=4
* CH: 1 pF hold capacitor (25.8x25.8 um), ten times the comparator's sampling capacitor.
* Droop 10 mV/ns; ripple on VDET 19.5 mV peak to peak at tt, code 0 (block run): 4 mV of
* discharge and the rest the gate's swing through the follower's Cgs. The tester strobes
* at whole RF cycles, so the comparator samples it at one phase: an offset that the
* transfer's D0 and the calibration hold.
XCH VDET VSS cap_cmim w=25.8u l=25.8u
* Detector sink: 4 copies of the pa_bias diode (w=2u l=1u), 2 parallel branches of 2 in
* series = 10 uA. Separate instances: each carries its own mismatch draw (3.3% a unit,
* 1.6% the four).
XMS1 VDET NB S1 VSS sg13_lv_nmos w=2u l=1u ng=1
XMS2 S1 NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMS3 VDET NB S3 VSS sg13_lv_nmos w=2u l=1u ng=1
XMS4 S3 NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1

* --- replica follower ------------------------------------------------------------------------
* Three copies of a quarter of the detector's follower (10u each, 30u in all) at 30 uA: the
* detector's density times 4 (1 uA/um), on the detector's drain node DD. Vt sigma
* 3.9/sqrt(30) = 0.71 mV. Each strobe pa_comp's sampling gate takes a charge from VREP and
* gives it back: the follower sources charge fast but sinks it only at its bias current, so
* with 10 uA VREP stood 2 to 12 mV above its static level by an amount that changed with
* the level, and the averaged trip jumped by up to 26 mV between two adjacent levels
* (doc/failures.md 67); at 30 uA the sink recovers three times as fast.
* No hold capacitor: VREP must follow VTH within a strobe (10 ns). Separate instances (one
* mismatch draw each).
XMR DD VTH VREP VSS sg13_lv_nmos w=10u l=1u ng=1
XMRB DD VTH VREP VSS sg13_lv_nmos w=10u l=1u ng=1
XMRC DD VTH VREP VSS sg13_lv_nmos w=10u l=1u ng=1
* CR: 100 fF on VREP: takes the comparator's kickback (against 1 pF on VDET) and still
* slews at 30 uA / 100 fF = 300 mV/ns when VTH steps down.
XCR VREP VSS cap_cmim w=8.2u l=8.2u
* Replica sink: 6 parallel branches of 2 series copies of the pa_bias diode = 30 uA.
XMR1 VREP NB R1 VSS sg13_lv_nmos w=2u l=1u ng=1
XMR2 R1 NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMR3 VREP NB R3 VSS sg13_lv_nmos w=2u l=1u ng=1
XMR4 R3 NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMR5 VREP NB R5 VSS sg13_lv_nmos w=2u l=1u ng=1
XMR6 R5 NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMR7 VREP NB R7 VSS sg13_lv_nmos w=2u l=1u ng=1
XMR8 R7 NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMR9 VREP NB R9 VSS sg13_lv_nmos w=2u l=1u ng=1
XMR10 R9 NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMR11 VREP NB R11 VSS sg13_lv_nmos w=2u l=1u ng=1
XMR12 R11 NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1
.ends pa_det
