* pa_comp: clocked StrongARM comparator with input swap and differential charge sampling onto
* gates reset to VSS, and an SR latch (architecture.md, blocks; design-review R7, F4).
*
* Ports
*   VDD, VSS  1.08-1.32 V supply, ground
*   TM    test mode, VDD logic. TM = 0 holds OUT at 0 (the latch keeps its last decision).
*   CLK   strobe, VDD logic (CLK AND TM, made in the top). Low: reset and sampling;
*         a rising edge decides; the decision is held in the SR latch until the next one.
*   SWAP  input swap (the macro's POL), held for a whole level search.
*   INP, INN  inputs, 0.15 V to VDD - 0.3 V (pa_det's VDET and VREP sit at 0.16 to VDD - 0.48 V).
*   OUT   1 when V(INP) > V(INN), in both SWAP states (the swap is undone after the latch).
*
* Signal path: INP, INN -> swap transmission gates (static for a search) -> SA, SB ->
* sampling transmission gates (closed while CLK is low) -> PA, PB, the bottom plates of the
* sampling caps C, whose top plates are the pmos pair's gates A, B. While CLK is low A and B
* are held at VSS and PA, PB follow SA, SB, so C holds C * V(SA) and C * V(SB). When CLK rises,
* A and B are released first, then the sampling gates open, then a shorting gate joins PA and
* PB: they meet at about the input common mode Vx, and A and B, whose charge is fixed, move to
* g * (Vx - V(SA)) and g * (Vx - V(SB)), with g = C / (all capacitance on A), about 0.7. The
* pair then fires with its gates at VSS + g * (Vx - V(SA)) whatever the input common mode is:
* the pair and the latch see only the difference, at one common mode, so an offset that
* depends on the common mode reaches neither polarity's trip (F4). What the sampling gates
* inject onto PA and PB is lost in the short; the gates of A, B release at VSS, a fixed level.
* The pair's gates sit near 0 V (VSG near VDD): it decides fast at VDD = 1.08 V and -40 C.
*
* Everything after the swap gates (sampling and shorting gates, caps, pair, latch) is inside the
* swap: its offsets change sign with SWAP and cancel in the tester's average of the two
* polarities' trips. The swap gates carry no current and are not switched within a search.
*
* Figures (`signoff sim dev/cmp.toml cmp_offset --corner C --samples 20 -j 2`, row cmp_offset,
* mean + 3 sigma of 20 samples of the offset left after averaging): tt 0.053 mV, ss_cold
* 0.325 mV, ss_hot 0.314 mV, ff_hot 0.124 mV. Raw offset sigma 3.7 to 9.8 mV (ff_hot,
* VDD - 0.3 V). Decision time, CLK at the pin to OUT into 100 fF at 3/16 to 5/16 mV (t_dec_ns,
* worst sample): tt 1.48 ns, ss_cold 2.69 ns, ss_hot 2.39 ns, ff_hot 1.06 ns. Read OUT 4 ns or
* more after CLK rises. A 16 mV offset injected inside the swap (`signoff sim dev/cmp.toml
* cmp_swap --corner C`, row swap_resid) leaves 0 to 0.06 mV after averaging at every corner.
* Within about 0.1 mV of its trip a decision can follow the last one: one ss_hot sample in 20
* read such a code the wrong way on the first strobe after the polarity changed.
* Input current: each strobe the sampling gates bring PA back from Vx to V(SA): a charge of
* the order of 100 fF times (V(INP) - V(INN)) / 2 (estimate), and no common-mode round trip.
* Noise is not simulated (transient only): the sampled kT/C on C (216 fF) is 0.14 mV rms a side
* at 27 C.
* Current: none static. With CLK low the tail is off; with CLK high the latch has resolved
* to the rails and no branch conducts.
*
.subckt pa_comp VDD VSS TM CLK SWAP INP INN OUT

* --- control chain --------------------------------------------------------------------------
* CK1 = NOT CLK holds A, B at VSS (XRA, XRB): it falls first when CLK rises. CK2..CK6: CLK
* delayed. CS = NOR(CK2, CK6) closes the sampling gates: it falls after CK1 (A, B released
* before PA, PB are let go) and rises 4 gate delays after CK2 falls, once the shorting gate is
* open (break before make: INP and INN are never joined). SHB = NAND(CK2, CSB), SH = NOT SHB:
* the short closes only once the sampling gates' pmos halves are off (CSB high), and opens as
* soon as CK2 falls. TK = NOT SH three gate delays later: the tail turns on once the short has
* settled, and off (reset) after it opens. CK1, CK2 x2 and x4: they drive the NOR, the NAND and
* the resets.
XC1P CK1 CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XC1N CK1 CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XC2P CK2 CK1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XC2N CK2 CK1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XC3P CK3 CK2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XC3N CK3 CK2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC4P CK4 CK3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XC4N CK4 CK3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC5P CK5 CK4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XC5N CK5 CK4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC6P CK6 CK5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XC6N CK6 CK5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* CS, CSB each drive two halves of the sampling gates (16 um at l=0.35u, about 45 fF each): x4
* (tables/driver_delay.csv, x4 into 100 fF: 84-89 ps at ss_cold).
XCSP1 CS1 CK2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XCSP2 CS CK6 CS1 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XCSN1 CS CK2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XCSN2 CS CK6 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XCBP CSB CS VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XCBN CSB CS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
* SHB, SH drive the shorting gate (24 um at l=0.35u, about 60 fF each) and TK's chain: x2.
XSHP1 SHB CK2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XSHP2 SHB CSB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XSHN1 SHB CK2 SH1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSHN2 SH1 CSB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSIP2 SH SHB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XSIN2 SH SHB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* TK = NOT(SH) three inversions later: the short settles before the pair fires. TK drives
* the tail (16 um) and the 4 reset gates: x4.
XD1P D1 SH VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XD1N D1 SH VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XD2P D2 D1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XD2N D2 D1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XTKP TK D2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XTKN TK D2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
* SWB = NOT SWAP drives only switch gates: minimum devices.
XSIP SWB SWAP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSIN SWB SWAP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* --- input swap: transmission gates, SA = INP, SB = INN at SWAP = 0, exchanged at SWAP = 1 ----
* A gate passes the whole range at VDD = 1.08 V: hand sweep, nmos body at VSS and pmos body
* at VDD, equal widths, l=0.35u: worst 26 kohm*um at 0.6 V (ss_cold), against 33 at
* l=0.25u and 27 at l=0.5u, and 61-74 at l=0.13u (a hole at 0.5-0.6 V). w=24u: 1.1 kohm at
* worst, for the sampling time constant below. Static for a search, so their injection and
* area cost nothing in the offset.
XT1N INP SWB SA VSS sg13_lv_nmos w=24u l=0.35u ng=4
XT1P INP SWAP SA VDD sg13_lv_pmos w=24u l=0.35u ng=4
XT2N INN SWB SB VSS sg13_lv_nmos w=24u l=0.35u ng=4
XT2P INN SWAP SB VDD sg13_lv_pmos w=24u l=0.35u ng=4
XT3N INP SWAP SB VSS sg13_lv_nmos w=24u l=0.35u ng=4
XT3P INP SWB SB VDD sg13_lv_pmos w=24u l=0.35u ng=4
XT4N INN SWAP SA VSS sg13_lv_nmos w=24u l=0.35u ng=4
XT4P INN SWB SA VDD sg13_lv_pmos w=24u l=0.35u ng=4

* --- sampling: PA, PB follow SA, SB while CS is high ------------------------------------------
* Transmission gates w=16u l=0.35u: 1.6 kohm at worst (hand sweep above); with the swap gate,
* 2.7 kohm into C (A held at VSS): 0.6 ns, 8 time constants in the 5 ns low half of a 100 MHz
* strobe. Each decision kicks PA and PB by up to 0.4 V (tens of mV apart): 8 time constants
* leave under 0.2 mV of it in common and about 10 uV between them (hand rerun of a tt sample:
* PA - PB at the end of sampling equal to the input within 3 uV, whatever the last decision).
* What the gates inject when they open is lost in the short.
XSAN SA CS PA VSS sg13_lv_nmos w=16u l=0.35u ng=4
XSAP SA CSB PA VDD sg13_lv_pmos w=16u l=0.35u ng=4
XSBN SB CS PB VSS sg13_lv_nmos w=16u l=0.35u ng=4
XSBP SB CSB PB VDD sg13_lv_pmos w=16u l=0.35u ng=4

* --- short: joins PA and PB while SH is high -----------------------------------------------
* w=24u l=0.35u (the sampling gates' range): against the sampling cap in series with A's
* capacitance, and PA's junctions, about 60 fF a side, a time constant near 50 ps at ss_cold
* (estimate), so the difference has crossed when the pair fires three gate delays after SH.
* It must have: a transmission gate at mid-range conducts very differently 10 mV up or down,
* so a partial transfer depends on the input common mode, which differs between the two
* polarities' trips by the offset. cmp_swap (16.0 mV injected on A by area, 16.7 mV with
* the MIM perimeter term) reads 16.7 mV in both polarities at tt and ss_cold. ng=1: one
* finger, so its two ends carry equal junctions (PA and PB alike).
XSSN PA SH PB VSS sg13_lv_nmos w=24u l=0.35u ng=1
XSSP PA SHB PB VDD sg13_lv_pmos w=24u l=0.35u ng=1

* --- sampling caps: top plate (PLUS) on the pair's gate, bottom plate on the driven PA, PB ------
* 12x12 um, 216 fF (1.5 fF/um2): against the pair's gate (16 um x 4.3-4.9 fF/um, L = 0.5,
* tables/sg13_lv_pmos.csv, ss_cold, VSG 0.6-1.0 V) and the reset junction, g is about 0.7;
* kT/C 0.14 mV rms a side at 27 C.
XCA A PA cap_cmim w=12u l=12u
XCB B PB cap_cmim w=12u l=12u
* A, B to VSS while CK1 is high: minimum nmos; their injection at release is common to A and B
* and lands before the input is taken (charge fixed from then on).
XRA A CK1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XRB B CK1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* --- StrongARM, PMOS input -------------------------------------------------------------------
* Tail: w=16u l=0.13u ng=4, Ron about 160 ohm at ss_cold (tables/sg13_lv_pmos_switch.csv, ss_cold,
* L=0.13: Ron*W 2605 ohm*um at 1.08 V). Narrower tails limit the current and were slower (hand
* run, ss_cold, 0.5 V, 1/16 mV: 1u 3.2 ns, 2u 2.8 ns, 4u 2.6 ns, 16u 2.5 ns, before the
* chain and the output stage were sized as they are now).
XMT T TK VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4
* Input pair: w=16u l=0.5u ng=4 each: 8 um2 for a Vt sigma of 0.78 mV a device (2.2 mV*um,
* kit mismatch file); with g and the latch, the raw offset is a few mV (cmp_offset's
* offset_raw_mv), far inside the tester's window. Separate instances (one mismatch draw each).
XM1 P1 A T VDD sg13_lv_pmos w=16u l=0.5u ng=4
XM2 P2 B T VDD sg13_lv_pmos w=16u l=0.5u ng=4
* Cross-coupled pmos (sources on P1, P2) and nmos pairs: w=4u and 2u at l=0.13u, fast
* regeneration; 8u and 4u were no faster (hand run, ss_cold: the load grows with them).
XM3 OP ON P1 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XM4 ON OP P2 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XM5 OP ON VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XM6 ON OP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
* Reset to VSS while TK is high: P1, P2, OP, ON. Minimum nmos, equal on both sides.
XR1 P1 TK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XR2 P2 TK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XR3 OP TK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XR4 ON TK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* OP rises when V(A) < V(B) (M1 carries more), i.e. when V(SA) > V(SB); ON when V(SA) < V(SB).

* --- SR latch: OP and ON each drive three inverters, the third a NAND latch ----------------
* OPB = NOT OP, ONB = NOT ON (three inversions each); Q = NAND(ONB, QB), QB = NAND(OPB, Q);
* during reset OP = ON = 0, so OPB = ONB = 1 and the latch holds. Q = 1 when V(A) > V(B), i.e.
* V(SA) < V(SB). The inverters isolate the StrongARM from the latch's state, whose NAND inputs
* load OPB and ONB differently after each decision (a NAND nmos with or without its channel).
* Through one inverter that load still pulled each decision towards the opposite of the last
* one by one to two 1/16 mV codes (cmp_offset, tt, sample 12 of 20: code 2131 read 1 after a 0
* and 0 after a 1, with V(A) - V(B) at the firing equal to 0.3 uV in both); through three,
* the same strobes read alike. First two minimum, the third x2 (it drives a NAND x2).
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
XL1P1 Q ONB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL1P2 Q QB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL1N1 Q ONB L1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XL1N2 L1 QB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XL2P1 QB OPB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL2P2 QB Q VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL2N1 QB OPB L2 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XL2N2 L2 Q VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* --- undo the swap: XB = Q at SWAP = 0, QB at SWAP = 1 (a mux of the latch's two outputs) -----
* XB = NOT(decision V(INP) > V(INN)): at SWAP = 0, SA = INP and Q = 1 when V(INP) < V(INN).
* Transmission gates 2u: they drive the output NOR's gates (about 20 fF).
XM7N Q SWB XB VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM7P Q SWAP XB VDD sg13_lv_pmos w=2u l=0.13u ng=1
XM8N QB SWAP XB VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM8P QB SWB XB VDD sg13_lv_pmos w=2u l=0.13u ng=1

* --- OUT = NOT(XB) AND TM = NOR(XB, TMB) -------------------------------------------------------
* Drives the macro's CMPO wire (about 100 fF): nmos 2u each, pmos 8u each (2 in the stack),
* about x2 of tables/driver_delay.csv (x1 into 100 fF 262-278 ps, x4 84-89 ps at ss_cold).
XTIP TMB TM VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XTIN TMB TM VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XO1P O1 XB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XO2P OUT TMB O1 VDD sg13_lv_pmos w=8u l=0.13u ng=4
XO1N OUT XB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XO2N OUT TMB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
.ends pa_comp
