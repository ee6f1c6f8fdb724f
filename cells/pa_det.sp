* pa_det: osapa24's test-mode detector, an AC-coupled source-follower peak hold on a tap of RFOUT and a matched replica follower on VTH
.subckt pa_det VDD VSS TM VBN RFOUT VTH VDET VREP

* TMB drives gates only: minimum devices; nmos at l=0.13u for the least off leakage at TM = 0 (tables/sg13_lv_nmos_switch.csv, ff_hot: 2287 pA/um, 1.1 nA)
XMIP TMB TM VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMIN TMB TM VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* C1 175 fF: series load on RFOUT about 120 fF with C2, 11x the 50 ohm load at 2.4 GHz; bottom plate on RFOUT, so its parasitic is not on G
XC1 G RFOUT cap_cmim w=10.8u l=10.8u
* C2 330 fF: with the 40 um follower's gate and RB the tap ratio t is 0.29 (dev/det_transfer.sp): 18 mV per dB at ss_cold code 0; MIM corners move t by 1.2%
XC2 G VSS cap_cmim w=14.8u l=14.8u

* divider switch w=8u l=0.5u: 0.93 kohm at ss_cold (tables/sg13_lv_pmos_switch.csv, L=0.5: 7432 ohm*um), 0.4% of the divider; 2.3 nA off at ff_hot (29 nA at l=0.13u)
XSWD DT TMB VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2
* Vg0 = 3/8 VDD: rppd w=1u in 8 units of l=115u, 5 above and 3 below (simulated as two), 237 kohm, 5 uA at 1.2 V; ratio mismatch 0.1% (0.3 mV); 3/8 puts code 0 at ss_cold near pa_comp's lowest input
XRDT DT VB VSS rppd w=1u l=575u
XRDB VB VSS VSS rppd w=1u l=345u
* RB 50 kohm (rhigh, 3.24 kohm/um + 0.3 kohm): 400x the tap's reactance at 2.4 GHz, 0.3% load on the tap
XRB VB G VSS rhigh w=0.5u l=15.3u

* sink gate NB = VBN at TM = 1, VSS at TM = 0; NB carries no DC: minimum devices
XPNB VBN TM NB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPDNB NB TMB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* followers' drain: switch w=4u l=0.5u, 1.9 kohm at ss_cold (tables/sg13_lv_pmos_switch.csv), 74 mV at 40 uA
XSWF DS TMB VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1
* RDD 5 kohm: DD sits 0.27 V below VDD at 40 uA, so the follower's gate-drain stays under 1.45 V at ff_hot code 7 (G down to -0.10 V in the detector bench)
XRDD DS DD VSS rhigh w=0.5u l=1.45u
* CDD 1 pF (two 0.5 pF units): feeds the follower's peak current; one node for both followers, so DD's droop moves both alike
XCDD DD VSS cap_cmim w=18.3u l=18.3u
XCDR DD VSS cap_cmim w=18.3u l=18.3u
* DD to VSS at TM = 0: no voltage across the followers while G swings
XPDD DD TMB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* detector follower w=40u l=1u at 10 uA: 0.25 uA/um, weak inversion, gm/ID 28 (tables/sg13_lv_nmos.csv, tt, L=1), so the deficit follows kT/q; Vt sigma 3.9/sqrt(40) = 0.62 mV
XMF DD G VDET VSS sg13_lv_nmos w=40u l=1u ng=4
* CH 1 pF: the hold, ten times pa_comp's sampling capacitor; droop 10 mV/ns at 10 uA
XCH VDET VSS cap_cmim w=25.8u l=25.8u
* detector sink 10 uA: 4 copies of pa_bias's diode (w=2u l=1u), 2 branches of 2 in series, each its own mismatch draw
XMS1 VDET NB S1 VSS sg13_lv_nmos w=2u l=1u ng=1
XMS2 S1 NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMS3 VDET NB S3 VSS sg13_lv_nmos w=2u l=1u ng=1
XMS4 S3 NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1

* replica follower: three 10u copies at 30 uA, four times the detector's density, so the deficits' PTAT parts cancel; 30 uA so VREP recovers pa_comp's kick between strobes; Vt sigma 0.71 mV
XMR DD VTH VREP VSS sg13_lv_nmos w=10u l=1u ng=1
XMRB DD VTH VREP VSS sg13_lv_nmos w=10u l=1u ng=1
XMRC DD VTH VREP VSS sg13_lv_nmos w=10u l=1u ng=1
* CR 100 fF: takes pa_comp's kick on VREP and still slews 300 mV/ns when VTH steps down
XCR VREP VSS cap_cmim w=8.2u l=8.2u
* replica sink 30 uA: 6 branches of 2 series diode copies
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
