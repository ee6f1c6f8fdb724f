* pa_comp: osapa24's test-mode comparator, input swap, a complementary continuous-time input stage, differential charge sampling onto gates reset to VSS, a clocked StrongARM and an SR latch
.subckt pa_comp VDD VSS TM CLK SWAP INP INN OUT

* CK1 = NOT CLK releases A, B first when CLK rises; CK2 drives the NOR, the NAND and the resets: x2 and x4 (tables/driver_delay.csv)
XC1P CK1 CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XC1N CK1 CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XC2P CK2 CK1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XC2N CK2 CK1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
* CK3..CK6: CLK delayed four gate delays, so the sampling gates close only after the shorts have opened (break before make): minimum inverters
XC3P CK3 CK2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XC3N CK3 CK2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC4P CK4 CK3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XC4N CK4 CK3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC5P CK5 CK4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XC5N CK5 CK4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC6P CK6 CK5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XC6N CK6 CK5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* CK7..CK10: four more delays at l=0.5u (about 1.2 ns from CLK's fall to CS at ss_cold, 0.8 ns at ff_hot), so the sampling gates close after A and B have settled from TK's reset kick; 3.8 ns of sampling at ss_cold
XC7P CK7 CK6 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XC7N CK7 CK6 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XC8P CK8 CK7 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XC8N CK8 CK7 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XC9P CK9 CK8 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XC9N CK9 CK8 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XC10P CK10 CK9 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XC10N CK10 CK9 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
* CS = NOR(CK2, CK10) drives the sampling gates and the nmos short (about 40 fF): x4, 84-89 ps into 100 fF at ss_cold (tables/driver_delay.csv)
XCSP1 CS1 CK2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XCSP2 CS CK10 CS1 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XCSN1 CS CK2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XCSN2 CS CK10 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
* CSB = NOT CS, the pmos sampling gates: x4
XCBP CSB CS VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XCBN CSB CS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
* SHB = NAND(CK2, CSB): the shorts close once the pmos sampling gates are off and open as CK2 falls; x2 for the pmos short's gate (about 30 fF)
XSHP1 SHB CK2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XSHP2 SHB CSB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XSHN1 SHB CK2 SH1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSHN2 SH1 CSB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* SH = NOT SHB: x1
XSIP2 SH SHB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XSIN2 SH SHB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* TK = NOT SH three gate delays later: the pair fires once the shorts have settled; x4 drives the tail (16 um) and the four resets
XD1P D1 SH VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XD1N D1 SH VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XD2P D2 D1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XD2N D2 D1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XTKP TK D2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XTKN TK D2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
* SWB = NOT SWAP drives the swap gates only: minimum devices
XSIP SWB SWAP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSIN SWB SWAP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* SWMB = NOT SWAP, SWM = NOT SWMB drive the output mux alone, so the latch's flips kick these nets and not the swap gates (through SWB: 2.9 mV on the pins): minimum devices
XSMP SWMB SWAP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSMN SWMB SWAP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSM2P SWM SWMB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSM2N SWM SWMB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* input swap, SA = INP and SB = INN at SWAP = 0, exchanged at SWAP = 1: transmission gates w=24u l=0.35u, 26 kohm*um at worst over the input range at VDD 1.08 V (l=0.13u: a 61-74 kohm*um hole at 0.5-0.6 V), 1.1 kohm into the pairs' gates (about 0.3 pF), 0.35 ns; static for a search
XT1N INP SWB SA VSS sg13_lv_nmos w=24u l=0.35u ng=4
XT1P INP SWAP SA VDD sg13_lv_pmos w=24u l=0.35u ng=4
XT2N INN SWB SB VSS sg13_lv_nmos w=24u l=0.35u ng=4
XT2P INN SWAP SB VDD sg13_lv_pmos w=24u l=0.35u ng=4
XT3N INP SWAP SB VSS sg13_lv_nmos w=24u l=0.35u ng=4
XT3P INP SWB SB VDD sg13_lv_pmos w=24u l=0.35u ng=4
XT4N INN SWAP SA VSS sg13_lv_nmos w=24u l=0.35u ng=4
XT4P INN SWB SA VDD sg13_lv_pmos w=24u l=0.35u ng=4

* bias, on at TM = 1 only (TM = 0: switches open, NB at VSS, PB at VDD, leakage only)
* NB: about 10 uA at tt into an nmos diode w=2u l=1u (5 uA/um, VGS near 0.42 V: tables/sg13_lv_nmos.csv, tt, L=1, 4.503 uA/um at 0.40 V), through rhigh 54 sq (73 kohm at 1360 ohm/sq) from VDD; a minimum pmos switch
XBNS BN1 TMB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XRBN BN1 NB VSS rhigh w=1u l=54u
XMNB NB NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XNBO NB TMB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* PB: about 9 uA at tt out of a pmos diode w=4u l=1u (2.5 uA/um, VSG near 0.6 V: tables/sg13_lv_pmos.csv, tt, L=1, 2.727 uA/um at 0.60 V), through rhigh 48 sq (65 kohm) to VSS; a minimum nmos switch
XBPS BP1 TM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XRBP PB BP1 VSS rhigh w=1u l=48u
XMPB PB PB VDD VDD sg13_lv_pmos w=4u l=1u ng=1
XPBO PB TM VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* input stage, inside the swap: an nmos pair for the upper and a pmos pair for the lower common modes, each cascoded into its own 5 kohm loads; each
* drives its own sampling caps, and the charge on A, B sums the two; gain (dn + dp) 1.9 to 7.5 over 0.15 V to VDD - 0.3 V and the corners (DC sweeps by hand)
* nmos tail 8 x NB (about 85 uA at tt), w=16u l=1u
XMNT TN NB VSS VSS sg13_lv_nmos w=16u l=1u ng=4
* nmos pair w=32u l=0.5u: weak inversion at 40 uA a side (1.25 uA/um: gm/ID 17 at tt, 23 at ss_cold, tables/sg13_lv_nmos.csv, L=0.5, 1.41 uA/um at 0.40 V, ss_cold), so its source stays 0.1 V over VSS down to a 0.5 V input at ss_cold; 16 um2 a device
XMN1 CNB SA TN VSS sg13_lv_nmos w=32u l=0.5u ng=8
XMN2 CNA SB TN VSS sg13_lv_nmos w=32u l=0.5u ng=8
* nmos cascodes w=8u l=0.13u, gates at VDD: 5 uA/um holds the pair's drains at VDD - 0.5 to 0.6 V, and output steps no longer reach the pins through the pair's Cgd (11 mV without)
XMN3 DNB VDD CNB VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMN4 DNA VDD CNA VSS sg13_lv_nmos w=8u l=0.13u ng=2
* loads rppd 19.2 sq, about 5 kohm (260 ohm/sq): gain gm R near 3.5 at tt, RC about 1.1 ns with the caps; 0.1 to 0.4 V of drop
XRNA VDD DNA VSS rppd w=1u l=19.2u
XRNB VDD DNB VSS rppd w=1u l=19.2u
* pmos tail 8 x PB (about 75 uA at tt), w=32u l=1u
XMPT TP PB VDD VDD sg13_lv_pmos w=32u l=1u ng=8
* pmos pair w=48u l=0.5u: 0.8 uA/um (VSG 0.51 V at ss_cold, gm/ID about 19: tables/sg13_lv_pmos.csv, ss_cold, L=0.5, 0.6441 uA/um at 0.50 V), so it runs up to a 0.48 V input at ss_cold, where the nmos pair has taken over; 24 um2 a device
XMP1 CPB SA TP VDD sg13_lv_pmos w=48u l=0.5u ng=8
XMP2 CPA SB TP VDD sg13_lv_pmos w=48u l=0.5u ng=8
* pmos cascodes w=16u l=0.13u, gates at VSS: 2.5 uA/um holds the pair's drains at about 0.55 V
XMP3 DPB VSS CPB VDD sg13_lv_pmos w=16u l=0.13u ng=4
XMP4 DPA VSS CPA VDD sg13_lv_pmos w=16u l=0.13u ng=4
* loads rppd 19.2 sq, about 5 kohm, as the nmos stage's
XRPA DPA VSS VSS rppd w=1u l=19.2u
XRPB DPB VSS VSS rppd w=1u l=19.2u

* sampling gates, PAN, PBN follow DNA, DNB (within 0.4 V of VDD) and PAP, PBP follow DPA, DPB (within 0.3 V of VSS) while CS is high: single devices w=2u l=0.13u,
* 0.4 kohm nmos and 1.3 kohm pmos at ss_cold (tables/sg13_lv_*_switch.csv, L=0.13, 827 and 2605 ohm*um), small against the 5 kohm loads; their opening charge lands on the stage
XSAN DNA CSB PAN VDD sg13_lv_pmos w=2u l=0.13u ng=1
XSBN DNB CSB PBN VDD sg13_lv_pmos w=2u l=0.13u ng=1
XSAP DPA CS PAP VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSBP DPB CS PBP VSS sg13_lv_nmos w=2u l=0.13u ng=1

* shorts, join PAN and PBN, PAP and PBP while SH is high: w=12u l=0.13u, 70 ohm nmos and 220 ohm pmos at ss_cold against 54 fF, about 12 ps; ng=1 for equal junctions at both ends
XSSN PAN SHB PBN VDD sg13_lv_pmos w=12u l=0.13u ng=1
XSSP PAP SH PBP VSS sg13_lv_nmos w=12u l=0.13u ng=1

* sampling caps 108 fF (8.5 x 8.5 um, 1.5 fF/um2), two on each of A and B: against the pair's gate the share of each is about 0.35, so A sees 0.35 (dn + dp) of the input
* difference, 0.7 to 2.6 over the range and the corners; 216 fF on each output doubled its RC; kT/C 0.2 mV rms a cap, under 0.1 mV at the input
XCAN A PAN cap_cmim w=8.5u l=8.5u
XCAP A PAP cap_cmim w=8.5u l=8.5u
XCBN B PBN cap_cmim w=8.5u l=8.5u
XCBP B PBP cap_cmim w=8.5u l=8.5u
* A, B to VSS while CK1 is high: w=2u, about 0.4 kohm at ss_cold, so A and B stay at VSS while the stages charge the caps (0.5u left a 1.5 ns settling); their release injection is common to A and B and lands before the input is taken
XRA A CK1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XRB B CK1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* tail w=16u l=0.13u: about 160 ohm at ss_cold (tables/sg13_lv_pmos_switch.csv, L=0.13: 2605 ohm*um); narrower tails decided slower
XMT T TK VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4
* input pair w=16u l=0.5u: 8 um2, Vt sigma 0.78 mV a device (2.2 mV*um); the pair's gates sit near VSS, so it decides fast at 1.08 V and -40 C; separate instances
XM1 P1 A T VDD sg13_lv_pmos w=16u l=0.5u ng=4
XM2 P2 B T VDD sg13_lv_pmos w=16u l=0.5u ng=4
* cross-coupled pmos and nmos w=4u and 2u at l=0.13u: fast regeneration (8u and 4u were no faster at ss_cold)
XM3 OP ON P1 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XM4 ON OP P2 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XM5 OP ON VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XM6 ON OP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
* resets of P1, P2, OP, ON to VSS while TK is high: minimum nmos, alike on both sides
XR1 P1 TK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XR2 P2 TK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XR3 OP TK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XR4 ON TK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* OP and ON each through three inverters into the NAND latch: the latch's state does not load the StrongARM (through one, it pulled decisions towards the opposite of the last by 1/16 to 1/8 mV); minimum, the third x2
XIOPP OP1 OP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIOPN OP1 OP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIONP ON1 ON VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIONN ON1 ON VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIOP2P OP2 OP1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIOP2N OP2 OP1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XION2P ON2 ON1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XION2N ON2 ON1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIOP3P OPB OP2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XIOP3N OPB OP2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XION3P ONB ON2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XION3N ONB ON2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* SR latch, Q = NAND(ONB, QB), QB = NAND(OPB, Q): x2 NANDs; holds while OP = ON = 0 in reset
XL1P1 Q ONB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL1P2 Q QB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL1N1 Q ONB L1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XL1N2 L1 QB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XL2P1 QB OPB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL2P2 QB Q VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL2N1 QB OPB L2 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XL2N2 L2 Q VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* undo the swap, XB = Q at SWAP = 0 and QB at SWAP = 1: transmission gates 2u into the output NOR (about 20 fF)
XM7N Q SWMB XB VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM7P Q SWM XB VDD sg13_lv_pmos w=2u l=0.13u ng=1
XM8N QB SWM XB VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM8P QB SWMB XB VDD sg13_lv_pmos w=2u l=0.13u ng=1

* OUT = NOR(XB, TMB): drives the CMPO wire (about 100 fF), nmos 2u each, pmos 8u each in the stack, about x2 (tables/driver_delay.csv)
XTIP TMB TM VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XTIN TMB TM VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XO1P O1 XB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XO2P OUT TMB O1 VDD sg13_lv_pmos w=8u l=0.13u ng=4
XO1N OUT XB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XO2N OUT TMB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
.ends pa_comp
