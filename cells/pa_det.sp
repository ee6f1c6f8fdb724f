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
*   G = Vg0 + t * v(RFOUT),  Vg0 = kdiv * VDD,  kdiv = 3/8,  t = C1 / (C1 + C2 + Cpar) = 0.27
*   VDET = peak of G less the follower's VGS and its rectification deficit; VREP = VTH less VGS.
*   The trip VTH = Vg0 + g * t * Vpk(RFOUT), g about 0.90: the deficit grows nearly in
*   proportion to the amplitude because the replica runs at 4 times the current density of
*   the detector follower (sinks in a 1:4 ratio, equal followers). With that ratio the
*   deficit's weak-inversion part (about n*kT/q*ln(...)) and the replica's extra VGS,
*   n*kT/q*ln(4), are both PTAT and cancel near A = 0.25 V at the tap: hand sweep, W=20u
*   L=1u, 2.5/10 uA, tap amplitude 0.16 to 0.6 V, tt/ss/ff at -40/27/85 C: the gain g
*   stays within 0.896 to 0.93 (+-0.15 dB) over all of them, against 0.55 to 0.80 with
*   equal currents (2 dB from code 0 to 7 and 0.5 dB from -40 to 85 C).
*   Levels (t = 0.27, g = 0.9):
*     ss_cold, code 0 (5.5 dBm, 0.60 V peak): tap 0.16 V, VTH trip 0.54 V, VREP 0.20 V,
*                                             17 mV per dB (>= 15)
*     ss_cold, code 7 (13.5 dBm, 1.50 V):     tap 0.40 V, VTH 0.77 V, VREP 0.43 V
*     ff_hot,  code 7 (17 dBm, 2.24 V):       tap 0.60 V, VTH 1.04 V of 1.32, VREP 0.84 V
*   Every trip lies inside the VTH window (0 to VDD) and inside pa_comp's input range
*   (PMOS pair: 0 to VDD - 0.45 V).
*   Measured (benches/detector.py, nominal, 5 ns strobes): tt 22 mV/dB at code 0, error after
*   calibration 0.21 dB; ff_hot 26 mV/dB, 0.18 dB. OPEN: at ss_cold and ss_hot the searches
*   do not find the levels (the same fixed decision pattern whatever the power): pa_comp's
*   nmos input switches most likely stop passing above about 0.35 V at VDD = 1.08 V (probe
*   at ss_cold: VDET 0.51 V against VREP 0.35 V where the search ended; see pa_comp), and
*   the PA gave 3.2-12.1 dBm (ss_cold) and -1.3-7.7 dBm (ss_hot) over codes 0-7, below the
*   levels above.
* Stress (R4, lv <= 1.45 V): the follower's gate dips to Vg0 - 1.05 t Vpk (harmonics at
*   -30/-35 dBc add 5%): -0.14 V at ff_hot code 7 while its drain sits at VDD - 0.2 V
*   (RDD): Vgd 1.26 V. At TM = 0 the drains are pulled to VSS and G has no DC (divider
*   off), so G swings about 0 V with no junction on it (MIM plates, gate, poly resistor).
* Current at TM = 1 (tt): 2.5 (detector) + 10 (replica) + 5 (divider) = 17.5 uA (<= 50).
*
.subckt pa_det VDD VSS TM VBN RFOUT VTH VDET VREP

* --- TM inverter -------------------------------------------------------------------
* TMB drives gate loads of a few fF: minimum devices; nmos at l=0.13u for the least
* off leakage while TMB is high at TM = 0 (tables/sg13_lv_nmos_switch.csv, ff_hot,
* L=0.13: Ioff 2287 pA/um, so 1.1 nA here).
XMIP TMB TM VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMIN TMB TM VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* --- capacitive tap of RFOUT -------------------------------------------------------------
* C1 150 fF (10x10 um): its series load on RFOUT with C2 is about 110 fF (-j600 ohm at
* 2.4 GHz, 12x the 50 ohm load). MINUS (bottom plate) on RFOUT so the bottom-plate
* parasitic sits on the low-impedance node, not on G.
XC1 G RFOUT cap_cmim w=10u l=10u
* C2 330 fF (14.8x14.8 um): with the follower's gate and the bias resistor (about 70 fF,
* hand AC run) t = 150/(150+330+70) = 0.27: 0.27 x 0.6 V at ss code 0 gives 17 mV/dB.
* The parasitic is 13% of the node, so the MIM corners (+-10%) move t by +-1.2%.
XC2 G VSS cap_cmim w=14.8u l=14.8u

* --- gate bias: Vg0 = kdiv * VDD, kdiv = 3/8 ------------------------------------------------
* kdiv = 1/2 was tried against the failure at ss_cold (detector bench, nominal): the searches
* ended the same steps above Vg0 as before (they do not track the power there: OPEN above), and
* at tt the error spread over the codes grew from 0.24 to 0.70 dB, so 3/8 stands.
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
* One switch for both drain resistors: w=2u l=0.5u, 3.7 kohm (tables/sg13_lv_pmos_switch.csv,
* ss_cold, L=0.5: 7432 ohm*um): 46 mV at 12.5 uA, common to both drains.
XSWF DS TMB VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1

* --- detector follower ---------------------------------------------------------------------
* Drain DD: DS through RDD 80 kohm, decoupled by CDD; RDD drops 0.2 V at 2.5 uA
* (stress margin above), CDD 0.5 pF feeds the follower's peak current (ripple 2 mV).
* Pulled to VSS at TM = 0 (XPDD) so the follower holds no voltage while G swings.
XRDD DS DD VSS rhigh w=0.5u l=24.6u
XCDD DD VSS cap_cmim w=18.3u l=18.3u
XPDD DD TMB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* MF: w=20u l=1u ng=2 at 2.5 uA: 0.125 uA/um, weak inversion (tables/sg13_lv_nmos.csv, tt,
* L=1: ID/W 0.12 uA/um at VGS 0.2 V, gm/ID 28) so the deficit follows kT/q; Vt sigma
* 3.9 mV*um/sqrt(20 um2) = 0.87 mV. Cgg about 3 fF/um at that bias: 60 fF on G, most of it
* bootstrapped while it conducts.
XMF DD G VDET VSS sg13_lv_nmos w=20u l=1u ng=2
* CH: 1 pF hold capacitor (25.8x25.8 um): droop 2.5 mV/ns (discharges an overshoot of 100 mV
* in 40 ns), ripple 2.5 uA x 417 ps / 1 pF = 1 mV.
XCH VDET VSS cap_cmim w=25.8u l=25.8u
* Detector sink: 4 copies of the pa_bias diode (w=2u l=1u) in series = 10 uA / 4 = 2.5 uA.
* Separate instances: each carries its own mismatch draw (3.3% a unit, 1.6% the stack).
XMS1 VDET NB S1 VSS sg13_lv_nmos w=2u l=1u ng=1
XMS2 S1 NB S2 VSS sg13_lv_nmos w=2u l=1u ng=1
XMS3 S2 NB S3 VSS sg13_lv_nmos w=2u l=1u ng=1
XMS4 S3 NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1

* --- replica follower ------------------------------------------------------------------------
* The same follower at 4 times the current; RDR = RDD / 4 so its drain sits at the same
* VDD - 0.2 V. No hold capacitor: VREP must follow VTH within a strobe (10 ns).
XRDR DS DR VSS rhigh w=0.5u l=6.08u
XCDR DR VSS cap_cmim w=18.3u l=18.3u
XPDR DR TMB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMR DR VTH VREP VSS sg13_lv_nmos w=20u l=1u ng=2
* CR: 100 fF on VREP: takes the comparator's kickback (against 1 pF on VDET) and still
* slews at 10 uA / 100 fF = 100 mV/ns when VTH steps down.
XCR VREP VSS cap_cmim w=8.2u l=8.2u
* Replica sink: 2 parallel branches of 2 series copies = 10 uA (1:4 against the detector).
XMR1 VREP NB R1 VSS sg13_lv_nmos w=2u l=1u ng=1
XMR2 R1 NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMR3 VREP NB R3 VSS sg13_lv_nmos w=2u l=1u ng=1
XMR4 R3 NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1
.ends pa_det
