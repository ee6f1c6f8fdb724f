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
*   G1, G2     switch gates of pa_core (DC from VGB through pa_core's 2 kohm); G1 in
*              phase with RFIP: INP -> S1P (inverted) -> X2P -> S2P (inverted back) -> G1
*
* Topology: two pseudo-differential common-source stages of sg13_hv_nmos (every drain
* swings above VDD, to about 2 V, so no lv device sits on a drain: R4/R5 stress rule),
* each pair on a shared tail that an EN-gated hv footer opens at EN = 0 (R6). The tail is
* a virtual ground for the differential drive. Stage gates are biased from VBD through
* rppd resistors; stage 2 is AC-coupled from stage 1 by cap_cmim.
*
* Sizes (first cut; swept by hand at tt with the brief's rough Miller load, see
* benches/dev/drv_chain.sp; device figures from tables/sg13_hv_nmos.csv, tt, L = 0.45 um):
*   VBD = 0.86 V at tt puts both stages at about 12 uA/um (gm/ID = 7): class AB, so the
*   drains' DC current rises with drive; the swing, not the idle current, sets the output.
*   Stage 2 must lift the switch gate (1200 um, kit gate resistance RGO = 35 ohm per
*   instance in series with about 1.5 pF, so Q ~ 1 at 2.4 GHz: about 13 mS of real gate
*   conductance at 0.6 V swing) from about 0.18 to 1.38 V: about 3 mW of gate loss a side.
*   W2 = 340 um gives the 20 mA peak drain current at the 1.45 V gate peak that stage 1
*   can reach (tables: about 100 uA/um at VGS 1.45 V, VDS 0.9 V); four instances a side
*   quarter the per-instance RGO. W1 = 100 um drives stage 2's 0.7 pF gate through CC1.
.subckt pa_drv VDD VSS EN VBD INP INN S1P S1N S2P S2N G1 G2
* EN buffer, hv devices (leakage at 85 C is about 1/500 of an lv device's):
* ENF drives the footer gates, about 1.2 pF (tables Cgg ~1.7 fF/um at 1.2 V) in 1 ns.
XIa_n ENB EN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XIa_p ENB EN VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XIb_n ENF ENB VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
XIb_p ENF ENB VDD VDD sg13_hv_pmos w=30u l=0.45u ng=6
* stage-1 gate bias: 5 kohm rppd from VBD; with the match's 1 pF and the gate, RC ~ 6 ns
XRB1P VBD INP VSS rppd w=0.5u l=9.3u
XRB1N VBD INN VSS rppd w=0.5u l=9.3u
* stage 1: hv, W = 100 um (20 fingers of 5 um)
XM1P S1P INP T1 VSS sg13_hv_nmos w=100u l=0.45u ng=20
XM1N S1N INN T1 VSS sg13_hv_nmos w=100u l=0.45u ng=20
* stage-1 footer: hv 120 um, Ron ~ 38 ohm (tables: Ron*W 4.6 kohm*um at 1.2 V), 2.6 mA tail
XF1 T1 ENF VSS VSS sg13_hv_nmos w=120u l=0.45u ng=12
* stage 1 -> stage 2: CC1 = 2 pF cap_cmim (36.5 um square) against stage 2's ~0.7 pF gate
XCC1P S1P X2P cap_cmim w=36.5u l=36.5u
XCC1N S1N X2N cap_cmim w=36.5u l=36.5u
* stage-2 gate bias: 4 kohm rppd from VBD; RC with CC1 and the gate ~ 11 ns
XRB2P VBD X2P VSS rppd w=0.5u l=7.4u
XRB2N VBD X2N VSS rppd w=0.5u l=7.4u
* stage 2: hv, 4 x 85 um a side (17 fingers of 5 um each)
XM2P S2P X2P T2 VSS sg13_hv_nmos w=85u l=0.45u ng=17 m=4
XM2N S2N X2N T2 VSS sg13_hv_nmos w=85u l=0.45u ng=17 m=4
* stage-2 footer: hv 600 um, Ron ~ 7.6 ohm, 13 mA tail: about 0.1 V
XF2 T2 ENF VSS VSS sg13_hv_nmos w=150u l=0.45u ng=15 m=4
* coupling to the switch gates: CC2 = 8 pF cap_cmim (73 um square). pa_core's switch is
* 20 instances of 100 um whose gate takes about 4 pF at 2.4 GHz (an ideal 1 V sine drew
* 62 mA peak, hand-run); the first 2.2 pF divided the stage-2 swing down to +-0.36 V at
* the gate (12.6 dBm, docs/failures.md), 8 pF passes about 0.7 of it. RC with pa_core's
* 2 kohm: 16 ns plus the gate's 8 ns (<= 20 ns each).
XCC2P S2P G1 cap_cmim w=73u l=73u
XCC2N S2N G2 cap_cmim w=73u l=73u
.ends pa_drv
