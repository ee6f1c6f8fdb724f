* pa_comp: osapa24's test-mode comparator, a clocked StrongARM with input swap, differential charge sampling onto gates reset to VSS, and an SR latch
.subckt pa_comp VDD VSS TM CLK SWAP INP INN OUT

* CK1 = NOT CLK releases A, B first when CLK rises; CK2 drives the NOR, the NAND and the resets: x2 and x4 (tables/driver_delay.csv)
XC1P CK1 CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XC1N CK1 CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XC2P CK2 CK1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XC2N CK2 CK1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
* CK3..CK6: CLK delayed four gate delays, so the sampling gates close only after the short has opened (break before make): minimum inverters
XC3P CK3 CK2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XC3N CK3 CK2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC4P CK4 CK3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XC4N CK4 CK3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC5P CK5 CK4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XC5N CK5 CK4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC6P CK6 CK5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XC6N CK6 CK5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* CS = NOR(CK2, CK6) closes the sampling gates (two halves of 16 um at l=0.35u, about 45 fF each): x4, 84-89 ps into 100 fF at ss_cold (tables/driver_delay.csv)
XCSP1 CS1 CK2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XCSP2 CS CK6 CS1 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XCSN1 CS CK2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XCSN2 CS CK6 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
* CSB = NOT CS, the sampling gates' pmos halves: x4
XCBP CSB CS VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XCBN CSB CS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
* SHB = NAND(CK2, CSB): the short closes once the sampling pmos halves are off and opens as CK2 falls; x2 for the shorting gate (about 60 fF)
XSHP1 SHB CK2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XSHP2 SHB CSB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XSHN1 SHB CK2 SH1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSHN2 SH1 CSB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* SH = NOT SHB: x1
XSIP2 SH SHB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XSIN2 SH SHB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* TK = NOT SH three gate delays later: the pair fires once the short has settled; x4 drives the tail (16 um) and the four resets
XD1P D1 SH VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XD1N D1 SH VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XD2P D2 D1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XD2N D2 D1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XTKP TK D2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XTKN TK D2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
* SWB = NOT SWAP drives switch gates only: minimum devices
XSIP SWB SWAP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSIN SWB SWAP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* input swap, SA = INP and SB = INN at SWAP = 0, exchanged at SWAP = 1: transmission gates w=24u l=0.35u, 26 kohm*um at worst over the input range at VDD 1.08 V (l=0.13u: a 61-74 kohm*um hole at 0.5-0.6 V), 1.1 kohm; static for a search
XT1N INP SWB SA VSS sg13_lv_nmos w=24u l=0.35u ng=4
XT1P INP SWAP SA VDD sg13_lv_pmos w=24u l=0.35u ng=4
XT2N INN SWB SB VSS sg13_lv_nmos w=24u l=0.35u ng=4
XT2P INN SWAP SB VDD sg13_lv_pmos w=24u l=0.35u ng=4
XT3N INP SWAP SB VSS sg13_lv_nmos w=24u l=0.35u ng=4
XT3P INP SWB SB VDD sg13_lv_pmos w=24u l=0.35u ng=4
XT4N INN SWAP SA VSS sg13_lv_nmos w=24u l=0.35u ng=4
XT4P INN SWB SA VDD sg13_lv_pmos w=24u l=0.35u ng=4

* sampling gates, PA, PB follow SA, SB while CS is high: w=16u l=0.35u, 1.6 kohm at worst; with the swap gate 2.7 kohm into C, 0.6 ns, 8 time constants in the 5 ns that CLK is low
XSAN SA CS PA VSS sg13_lv_nmos w=16u l=0.35u ng=4
XSAP SA CSB PA VDD sg13_lv_pmos w=16u l=0.35u ng=4
XSBN SB CS PB VSS sg13_lv_nmos w=16u l=0.35u ng=4
XSBP SB CSB PB VDD sg13_lv_pmos w=16u l=0.35u ng=4

* short, joins PA and PB while SH is high: w=24u l=0.35u, about 50 ps against 60 fF a side at ss_cold, so the difference has crossed before the pair fires; ng=1 for equal junctions at both ends
XSSN PA SH PB VSS sg13_lv_nmos w=24u l=0.35u ng=1
XSSP PA SHB PB VDD sg13_lv_pmos w=24u l=0.35u ng=1

* sampling caps 216 fF (12x12 um): against the pair's gate (16 um x 4.3-4.9 fF/um, tables/sg13_lv_pmos.csv, ss_cold) and the reset junction the transfer g is about 0.7; kT/C 0.14 mV rms at 27 C
XCA A PA cap_cmim w=12u l=12u
XCB B PB cap_cmim w=12u l=12u
* A, B to VSS while CK1 is high: minimum nmos; their release injection is common to A and B and lands before the input is taken
XRA A CK1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XRB B CK1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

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
XM7N Q SWB XB VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM7P Q SWAP XB VDD sg13_lv_pmos w=2u l=0.13u ng=1
XM8N QB SWAP XB VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM8P QB SWB XB VDD sg13_lv_pmos w=2u l=0.13u ng=1

* OUT = NOR(XB, TMB): drives the CMPO wire (about 100 fF), nmos 2u each, pmos 8u each in the stack, about x2 (tables/driver_delay.csv)
XTIP TMB TM VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XTIN TMB TM VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XO1P O1 XB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XO2P OUT TMB O1 VDD sg13_lv_pmos w=8u l=0.13u ng=4
XO1N OUT XB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XO2N OUT TMB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
.ends pa_comp
