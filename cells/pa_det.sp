* pa_det: osapa24's test-mode detector, an AC-coupled source-follower peak hold on a tap of RFOUT behind a two-pole RC (VDET), and a matched replica follower on VTH (VREP)
.subckt pa_det VDD VSS TM VBN RFOUT VTH VDET VREP

* TMB drives gates only: minimum devices; nmos at l=0.13u for the least off leakage at TM = 0 (tables/sg13_lv_nmos_switch.csv, ff_hot: 2287 pA/um, 1.1 nA)
XMIP TMB TM VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMIN TMB TM VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* C1 250 fF: series load on RFOUT about 180 fF with C2 and the follower's gate, 7x the 50 ohm load at 2.4 GHz; bottom plate on RFOUT, so its parasitic is not on G
XC1 G RFOUT cap_cmim w=12.9u l=12.9u
* C2 450 fF: with the 160 um follower's gate (about 0.19 pF, a fifth of the lower arm, so its corners move t by 2.5%) the tap ratio t is 0.276 (dev/det_transfer.sp): 16.5 mV per dB at ss_cold code 0 (dev/det_levels.sp)
XC2 G VSS cap_cmim w=17.3u l=17.3u

* divider switch w=8u l=0.5u: 0.93 kohm at ss_cold (tables/sg13_lv_pmos_switch.csv, L=0.5: 7432 ohm*um), 0.3% of the divider; 2.3 nA off at ff_hot (29 nA at l=0.13u)
XSWD DT TMB VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2
* Vg0 = 3/8 VDD: rppd w=1u, 899u above 539u (3/8), 374 kohm, 3.2 uA at 1.2 V (3.9 uA at ff_hot, where pa_det's 50 uA is tightest); Thevenin 88 kohm at VB
XRDT DT VB VSS rppd w=1u l=899u
XRDB VB VSS VSS rppd w=1u l=539u
* CVB 10 pF: G's RF current and the charge that G's nonlinear load (the follower's gate) moves at an RF or code change land here, not on the divider: VB moves 0.15 mV at a 1 dB step at 1.8 V peak and relaxes with 88 kohm x 10 pF (0.9 us): after TM rises VB needs about 5 us to come within 1 mV
XCVB VB VSS cap_cmim w=81.6u l=81.6u
* RB 1 kohm (rppd w=0.5u, 514 ohm/um): G's DC follows VB with 1 kohm x 0.6 pF = 0.6 ns after a step; 9x the tap's reactance at 2.4 GHz (t falls 0.6%, calibrated)
XRB VB G VSS rppd w=0.5u l=1.95u

* sink gate NB = VBN at TM = 1, VSS at TM = 0; w=2u pass and CNB 2 pF hold NB against the hold's ripple through the sinks' Cgd (NB stays within 0.2 mV at a step, ss_cold)
XPNB VBN TM NB VSS sg13_lv_nmos w=2u l=0.13u ng=1
XPDNB NB TMB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XCNB NB VSS cap_cmim w=36.5u l=36.5u

* followers' drain: switch w=24u l=0.5u, 0.31 kohm at ss_cold (tables/sg13_lv_pmos_switch.csv, L=0.5: 7432 ohm*um), 12 mV at 40 uA: DD recovers from a step within 0.5 ns, so the follower's DIBL puts no tail on the hold; the follower's gate-drain stays at most 1.38 V at ff_hot code 7 (dev/det_levels.sp)
XSWF DD TMB VDD VDD sg13_lv_pmos w=24u l=0.5u ng=8
* CDD 1 pF: feeds the follower's peak current (8 fC a cycle); one node for both followers, so DD's droop moves both alike
XCDD DD VSS cap_cmim w=25.8u l=25.8u
* DD to VSS at TM = 0: no voltage across the followers while G swings
XPDD DD TMB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* detector follower w=160u l=0.5u at 20 uA: 0.125 uA/um, weak inversion (tables/sg13_lv_nmos.csv, tt, L=0.5, VGS 0.2: 0.1022 uA/um, gm/ID 29.55), so the hold's last millivolts follow I / (n kT/q) more than a strong-inversion peak's I / 0.1 V; Vt sigma 3.9/sqrt(160 x 0.5) = 0.44 mV
XMF DD G H VSS sg13_lv_nmos w=160u l=0.5u ng=16
* CH 0.5 pF: the hold; the follower's Cgs puts G's swing on it, 0.12 V peak to peak at 1.8 V peak, for the RC to take; less CH moves G_F more over the corners
XCH H VSS cap_cmim w=18.26u l=18.26u
* detector sink 20 uA: four branches of two series copies of pa_bias's diode (w=2u l=1u at 10 uA), 5 uA each; copies, as a wider single device runs 12% above its ratio; its current's sigma 1.0% (a branch: 2.0%, sigma Vt 1.95 mV at gm/ID 10), 0.35 mV of the follower's VGS, half that of two single copies
XMS1 H NB S1 VSS sg13_lv_nmos w=2u l=1u ng=1
XMS2 S1 NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMS3 H NB S3 VSS sg13_lv_nmos w=2u l=1u ng=1
XMS4 S3 NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMS5 H NB S5 VSS sg13_lv_nmos w=2u l=1u ng=1
XMS6 S5 NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMS7 H NB S7 VSS sg13_lv_nmos w=2u l=1u ng=1
XMS8 S7 NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1

* isolation, pole 1: 3.5 kohm (rppd w=1u, 260 ohm/um; its corner spread is the least of the kit's resistors) into 300 fF, 1.1 ns
XRI1 H N1 VSS rppd w=1u l=13.46u
XCI1 N1 VSS cap_cmim w=14.14u l=14.14u
* isolation, pole 2: 3.3 kohm into pa_comp's pin (its input stage's gates and swap gates, 0.40 to 0.45 pF at 0.2 to 0.8 V, tt, CLK low), 1.4 ns; with pole 1 the slower pole is about 3.5 ns and the pair takes about 1/300 of the hold's ripple at 2.4 GHz (0.70 to 0.77 mV on the macro at ss_hot and ff_hot)
XRI2 N1 VDET VSS rppd w=1u l=12.7u

* replica follower: two 20u copies (40 um) at l=0.5u, 20 uA, 0.5 uA/um, four times the detector's density, so the deficits' PTAT parts cancel; Vt sigma 3.9/sqrt(40 x 0.5) = 0.87 mV, 0.98 mV against the follower
XMR DD VTH VREP VSS sg13_lv_nmos w=20u l=0.5u ng=2
XMRB DD VTH VREP VSS sg13_lv_nmos w=20u l=0.5u ng=2
* replica sink 20 uA: four branches of two series diode copies, as the detector's; VREP (unfiltered) drives pa_comp's 0.43 pF pin: 4 ns after a 64 mV VTH step it is 0.88 mV (ss_cold) and 1.89 mV (ff_hot) from its level (dev/det_settle.sp; doc/failures.md 111)
XMRS1 VREP NB R1 VSS sg13_lv_nmos w=2u l=1u ng=1
XMRS2 R1 NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMRS3 VREP NB R3 VSS sg13_lv_nmos w=2u l=1u ng=1
XMRS4 R3 NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMRS5 VREP NB R5 VSS sg13_lv_nmos w=2u l=1u ng=1
XMRS6 R5 NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMRS7 VREP NB R7 VSS sg13_lv_nmos w=2u l=1u ng=1
XMRS8 R7 NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1
.ends pa_det
