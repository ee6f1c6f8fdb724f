* pa_drv: two-stage inductively loaded differential driver for the class-E switch gates.
*
* Ports
*   VDD, VSS   driver supply (1.08-1.32 V) and ground
*   EN         VDD logic, 1 = transmit; 0 opens every branch (R6)
*   VBD        stage gate bias from pa_bias (an sg13_hv_nmos replica, 0 V at EN = 0)
*   INP, INN   stage-1 gates, after the input match in the top (DC-blocked there)
*   S1P, S1N   stage-1 drains: coil loads to VDD in the top (dev/drv_top.md)
*   S2P, S2N   stage-2 drains: coil loads to VDD in the top; they resonate the switch
*              gates through CC2P/CC2N
*   G1, G2     switch gates of pa_core (DC from VGB through pa_core's 500 ohm; lifted by
*              this cell's start-up kick for about 32 ns after EN); G1 in phase with
*              RFIP: INP -> S1P (inverted) -> X2P -> S2P (inverted back) -> G1
*
* Topology: two pseudo-differential common-source stages of sg13_hv_nmos (every drain
* swings above VDD, to about 2 V, so no lv device sits on a drain: R4/R5 stress rule),
* each pair on a shared tail that an EN-gated hv footer opens at EN = 0 (R6). The tail is
* a virtual ground for the differential drive. Stage gates are biased from VBD through
* rppd resistors; stage 2 is AC-coupled from stage 1 by cap_cmim.
*
* Sizes (second cut, tuned on the whole macro against the real pa_core with
* dev/drv_pout.sp at tt, ss_cold, ss_hot and ff_hot; device figures from
* tables/sg13_hv_nmos.csv and tables/sg13_hv_nmos_switch.csv, L = 0.45 um):
*   VBD (pa_bias, mbd = 32), about 0.9 to 0.95 V: both
*   stages idle near 15 to 20 uA/um (tables/sg13_hv_nmos.csv, tt, L=0.45, VGS=0.9: ID/W
*   15.04 uA/um, gm/ID 6.2): class AB, so each drain's DC current rises with drive and
*   the swing, not the idle current, sets the output.
*   The load is pa_core's switch gate: 3000 um of sg13_hv_nmos (60 instances of 50 um),
*   about 2 fF/um when on (tables: Cgg 1.95 fF/um at VGS 1.2 V), so 3 to 6 pF that
*   swings unevenly (Cgg doubles above threshold), plus the top's gate trap (1 pF a
*   side at 2.4 GHz), which shorts the gates' 2f0 common mode so the gate swings evenly
*   about VGB (duty near 50 %). The figure that sets the switch's Ron is the gate's
*   peak: about 1.34 V at ss_hot and 1.47 V at tt (dev/drv_pout.sp). The gate's lowest
*   excursion (R4: >= -0.2 V) is lowest at ff_hot, where VDD = 1.32 V gives the most
*   swing (the swing scales with VDD).
*   The driver takes about 37 mW at tt and 22 mW at ss_hot (benches/pout.sp, p_drv_mw):
*   class AB, its current follows the swing, and the swing that ss_hot needs at 1.08 V
*   is about 20 % more at 1.2 V.
*   Stage 2: W2 = 6 x 60 um a side: with X2 peaking near 1.7 V it carries about 100 uA/um
*   (tables, tt, VGS 1.6: 123.9 uA/um at VDS 0.9 V) into the L2 tank; wider (10 x 85 um)
*   detuned L2 and lost swing; narrower lost ss_hot.
*   Stage 1: W1 = 150 um, into the 6 nH L1 tank and CC1 = 3.4 pF, which drives stage 2's
*   0.75 pF gate (360 um x ~2 fF/um) with a divider of 0.8.
*   Footers (R6): the pseudo-differential pairs draw their current in 2f pulses, so a
*   tail that is not a low impedance rises and starves its stage (doc/failures.md):
*   600 um (about 7.6 ohm, tables/sg13_hv_nmos_switch.csv, tt,
*   L=0.45, Ron*W 4566 ohm*um at 1.2 V; T1 about 0.04 V mean) and 1500 um on stage 2
*   (3 ohm, T2 about 0.07 V mean at tt). Off at 85 C and ff they leak 9.2 pA/um
*   (switch table, ff_hot, Ioff 9.153 pA/um): 19 nA for 2.1 mm.
.subckt pa_drv VDD VSS EN VBD INP INN S1P S1N S2P S2N G1 G2
* EN buffer, hv devices (leakage at 85 C is about 1/500 of an lv device's):
* ENF drives the footer gates, 2.1 mm, about 3.6 pF (tables Cgg ~1.7 fF/um at 1.2 V):
* XIb_p, 30 um, about 0.6 kohm (tables/sg13_hv_pmos_switch.csv, ff_hot, L=0.45, Ron*W
* 1.836e+04 ohm*um at 1.08 V; more at ss) charges it in about 2 ns.
XIa_n ENB EN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XIa_p ENB EN VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XIb_n ENF ENB VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
XIb_p ENF ENB VDD VDD sg13_hv_pmos w=30u l=0.45u ng=6
* stage-1 gate bias: 5 kohm rppd from VBD; with the match's 1 pF and the gate, RC ~ 6 ns
XRB1P VBD INP VSS rppd w=0.5u l=9.3u
XRB1N VBD INN VSS rppd w=0.5u l=9.3u
* stage 1: hv, W = 150 um (30 fingers of 5 um)
XM1P S1P INP T1 VSS sg13_hv_nmos w=150u l=0.45u ng=30
XM1N S1N INN T1 VSS sg13_hv_nmos w=150u l=0.45u ng=30
* stage-1 footer: hv 5 x 120 um, Ron ~ 7.6 ohm (tables: Ron*W 4566 ohm*um at 1.2 V)
XF1 T1 ENF VSS VSS sg13_hv_nmos w=120u l=0.45u ng=12 m=5
* stage 1 -> stage 2: CC1 = 3.4 pF cap_cmim (47.6 um square) against stage 2's ~0.75 pF gate
XCC1P S1P X2P cap_cmim w=47.6u l=47.6u
XCC1N S1N X2N cap_cmim w=47.6u l=47.6u
* stage-2 gate bias: 4 kohm rppd from VBD; RC with CC1 and the gate ~ 16 ns
XRB2P VBD X2P VSS rppd w=0.5u l=7.4u
XRB2N VBD X2N VSS rppd w=0.5u l=7.4u
* stage 2: hv, 6 x 60 um a side (12 fingers of 5 um each; six instances divide the
* kit's per-instance gate resistance)
XM2P S2P X2P T2 VSS sg13_hv_nmos w=60u l=0.45u ng=12 m=6
XM2N S2N X2N T2 VSS sg13_hv_nmos w=60u l=0.45u ng=12 m=6
* stage-2 footer: hv 10 x 150 um, Ron ~ 3 ohm, about 25 mA tail at tt: T2 about 0.07 V
XF2 T2 ENF VSS VSS sg13_hv_nmos w=150u l=0.45u ng=15 m=10
* coupling to the switch gates: CC2 = 35 pF cap_cmim (152.8 um square). The gate takes
* 4 to 7 pF (3000 um and the gate trap's 1 pF), so CC2 passes about 0.85 of the S2
* swing; with L2 in the top (0.75 nH) the stage-2 tank resonates CC2 in series with the
* gate. RC with pa_core's gate bias resistor: see pa_core.
XCC2P S2P G1 cap_cmim w=152.8u l=152.8u
XCC2N S2N G2 cap_cmim w=152.8u l=152.8u
* gate start-up kick (R4, G4). The gate's DC node (about 42 pF) follows VGB only through
* pa_core's 500 ohm (21 ns), and VGB starts from 0 V, while this stage swings the gate
* within 10 ns of EN: without the kick the gate dips to -0.41 V from power-down and
* to -0.31 V after vpeak's 20 ns of EN = 0 (ff_hot; doc/failures.md 54). KICK = EN and
* not KD is high for about 32 ns after EN rises (ff_hot); meanwhile XKG1, XKG2, hv
* source followers from VDD, lift each gate toward KICK - Vth and catch its troughs
* (-0.11 V at worst, 7 ns after EN, vpeak at ff_hot), and the gate then settles to VGB
* through the 500 ohm.
* At EN = 0, KICK = 0 and no branch of the kick conducts (R6).
* XPk (hv 2 um, about 2.3 kohm: Ron*W 4566 ohm*um) empties XCK within a few ns of EN
* falling, so vpeak's 20 ns of EN = 0 re-arms it.
XPk KD ENB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
* KD: 40 kohm of rppd (0.5 x 75 um) into 1 pF of cap_cmim (25.8 um square), RC about 40 ns
XRK ENF KD VSS rppd w=0.5u l=75u
XCK KD VSS cap_cmim w=25.8u l=25.8u
* KICK = NOR(ENB, KD), hv; it drives the followers' 200 um of gate (about 0.4 pF):
* KICK reached 1.28 V 2 ns after EN (ff_hot)
XKn1 KICK ENB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XKn2 KICK KD VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XKp1 KM ENB VDD VDD sg13_hv_pmos w=16u l=0.45u ng=2
XKp2 KICK KD KM VDD sg13_hv_pmos w=16u l=0.45u ng=2
* followers: hv (the gate peaks at 1.70 V during the kick, vpeak at ff_hot), 100 um
* each: about 7 mA at VGS 1.3 V (tables, ff_hot, 73.5 uA/um), enough to hold the trough
* over -0.2 V 7 ns after EN at ff_hot (50 um leave -0.18 V there).
* Off, they load each gate with their junction and overlap: 0.016 dB less at ss_hot
XKG1 VDD KICK G1 VSS sg13_hv_nmos w=100u l=0.45u ng=10
XKG2 VDD KICK G2 VSS sg13_hv_nmos w=100u l=0.45u ng=10
.ends pa_drv
