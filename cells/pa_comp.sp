* pa_comp: clocked StrongARM comparator with input swap, level-shifting sample-and-hold and SR
* latch (architecture.md, blocks; design-review R7; second review, issue 4, case 1).
*
* Ports
*   VDD, VSS  1.08-1.32 V supply, ground
*   TM    test mode, VDD logic. TM = 0 holds OUT at 0 (the latch keeps its last decision).
*   CLK   strobe, VDD logic (CLK AND TM, made in the top). Low: reset and sampling;
*         a rising edge decides; the decision is held in the SR latch until the next one.
*   SWAP  input swap (the macro's POL), held for a whole level search.
*   INP, INN  inputs, 0.15 V to VDD - 0.3 V (pa_det's VDET and VREP sit at 0.2 to 0.85 V).
*   OUT   1 when V(INP) > V(INN), in both SWAP states (the swap is undone after the latch).
*
* Signal path: INP, INN -> swap transmission gates (static for a search) -> SA, SB ->
* sampling transmission gates (closed while CLK is low) -> A, B, the pmos pair's gates.
* A and B each hang on a shift cap to the plate PL and a cap to VSS. PL sits at VDD while
* A and B are sampled; after the sampling gates have opened PL falls to VSS, and A and B
* drop together by about 0.4 V (divider of the shift cap against the rest of the node), so
* the pmos pair sees its gates at -0.27 V to VDD - 0.7 V for inputs 0.15 V to VDD - 0.3 V and
* conducts over the whole input range. PL returns to VDD before the sampling gates close, so
* the shift is a round trip on an isolated node (average input current: below). The
* pair's kickback lands on A and B while they are isolated, and is undone when P1, P2
* are reset before the sampling gates close again (two gate delays after the reset begins).
* Why: the first cut sampled through nmos switches (gate at VDD) straight onto the pair;
* at VDD = 1.08 V they stopped passing above about 0.45 V (ss_cold, hand sweep, l=0.5u, body at
* VSS: 17 kohm*um at 0.55 V, 41 at 0.6 V, 181 at 0.65 V), and a pmos pair with its gates at
* VDD - 0.45 V (VSG 0.45 V) took 4.3 ns to decide at ss_hot and did not decide within the
* strobe at ss_cold (hand delay bench, 1 mV). A read 3 ns after CLK then saw the previous
* decision: cmp_offset showed a 16 mV "hysteresis", alike in both polarities, at
* VDD - 0.45 V, at ss_hot with the nmos switches and at tt with transmission gates.
*
* Everything after the swap gates (sampling gates, shift caps, pair, latch) is inside the
* swap: its offsets change sign with SWAP and cancel in the tester's average of the two
* polarities' trips. The swap gates carry no current and are not switched within a search.
*
* CLK to OUT (hand runs, nominal, OUT into 100 fF): ss_cold, VDD - 0.3 V (0.78 V): 2.8 ns for
* 1 mV, 2.3 ns for 16 mV; ss_hot, VDD - 0.45 V: 1.9 ns for 16 mV. Read OUT 3 ns or more after
* CLK rises at pa_comp's pin.
* Offset (cmp_offset, 20 samples, mean + 3 sigma of what is left after averaging the two
* polarities): ss_cold 0.32 mV, ss_hot 0.53 mV; OPEN: tt 1.03 mV (limit 1) and ff_hot 1.90 mV,
* where one sample's two searches ended at the +-32 mV window (raw offset beyond it).
* What is left grows about as the square of the raw offset (tt: 1.19 mV left at 26.3 mV raw).
* Most likely cause: the tester moves INN only, so at the two polarities' trips the pair's
* common mode differs by the offset, and the raw offset changes with common mode (raw sigma
* at tt: 8.4 mV at 0.2 V, 4.4 mV at 0.5 V, 2.8 mV at VDD - 0.45 V). The raw offset at 0.2 V
* is large because of the shift: the pair's gates sit near -0.25 V with about 1 V of
* overdrive, so the latch weighs more (10 mV on one latch pmos reads as 15 mV at the input,
* tt, 0.2 V, hand run before the CS chain below was changed), and most likely the pair's
* current-factor mismatch too. Larger latch devices (6u/0.2u, 3u/0.2u) did not lower it
* (tt, 18 of 20 samples run, before the CS chain change).
* Next: a shift that does not grow with VDD and is smaller at low common mode (it is needed
* only near the top of the range at VDD = 1.08 V).
* Average input current (hand run, steady strobing at 100 MHz, tt, 0.5 V): +1.9 nA, equal on
* INP and INN within 0.01 nA (first cut: 1.9 nA).
* Noise is not simulated (transient only): the sampled kT/C on A and B (about 0.15 pF each,
* estimate) is about 0.17 mV rms a side at 27 C.
* Current: none static. With CLK low the tail is off; with CLK high the latch has resolved
* to the rails and no branch conducts.
*
.subckt pa_comp VDD VSS TM CLK SWAP INP INN OUT

* --- control chain ------------------------------------------------------------------------
* CK1..CK12: CLK delayed, minimum inverters. PL = NAND(CK4, CSB): it falls only once CK4 is
* high AND the sampling gates' pmos halves are off (CSB high), so the shift never starts
* through a half-open gate (with PL from the inverter chain alone it fell 25 ps before CSB
* rose, ss_cold); it rises as soon as CK4 falls at CLK low. x2 devices: PL drives the two
* shift caps (about 60 fF).
XC1P CK1 CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XC1N CK1 CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC2P CK2 CK1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XC2N CK2 CK1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC3P CK3 CK2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XC3N CK3 CK2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC4P CK4 CK3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XC4N CK4 CK3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC5P CK5 CK4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XC5N CK5 CK4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC6P CK6 CK5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XC6N CK6 CK5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC7P CK7 CK6 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XC7N CK7 CK6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC8P CK8 CK7 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XC8N CK8 CK7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC9P CK9 CK8 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XC9N CK9 CK8 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC10P CK10 CK9 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XC10N CK10 CK9 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC11P CK11 CK10 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XC11N CK11 CK10 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC12P CK12 CK11 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XC12N CK12 CK11 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPLP1 PL CK4 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XPLP2 PL CSB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XPLN1 PL CK4 PL1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XPLN2 PL1 CSB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* PLB = NOT PL; TK = NOT PLB drives the tail and the 4 reset gates (about 20 fF): x2.
* So the tail turns on only after the shift has happened (TK falls after PL), and turns off
* (reset begins) after PL is back at VDD.
XPBP PLB PL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPBN PLB PL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XTKP TK PLB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XTKN TK PLB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
* CS = NOR(CLK, CK12): the sampling gates open at once when CLK rises and close after the
* reset has begun (TK high): hand runs, nominal, CS rises 123 ps after TK at ss_cold, 110 ps
* at ff_hot, 93 ps at tt; PL falls 197, 80 and 119 ps after CSB rises. CS is timed from the
* chain, not from TK: a first cut took CS = NOR(CLK, NOT TK), which closed a loop through
* CSB, PL and TK, and 2 of 20 cmp_offset samples at ss_cold failed their operating point
* (timestep too small). CSB = NOT CS for their pmos halves.
XCSP1 CS1 CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XCSP2 CS CK12 CS1 VDD sg13_lv_pmos w=2u l=0.13u ng=1
XCSN1 CS CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCSN2 CS CK12 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCBP CSB CS VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XCBN CSB CS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* SWB = NOT SWAP drives only switch gates: minimum devices.
XSIP SWB SWAP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSIN SWB SWAP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* --- input swap: transmission gates, SA = INP, SB = INN at SWAP = 0, exchanged at SWAP = 1 ----
* A gate passes the whole range at VDD = 1.08 V: hand sweep, nmos body at VSS and pmos body
* at VDD, equal widths, l=0.35u: worst 26 kohm*um at 0.6 V (ss_cold), against 33 at
* l=0.25u and 27 at l=0.5u, and 61-74 at l=0.13u (a hole at 0.5-0.6 V). w=12u: 2.2 kohm at
* worst. Static for a search, so their injection and area cost nothing in the offset.
XT1N INP SWB SA VSS sg13_lv_nmos w=12u l=0.35u ng=2
XT1P INP SWAP SA VDD sg13_lv_pmos w=12u l=0.35u ng=2
XT2N INN SWB SB VSS sg13_lv_nmos w=12u l=0.35u ng=2
XT2P INN SWAP SB VDD sg13_lv_pmos w=12u l=0.35u ng=2
XT3N INP SWAP SB VSS sg13_lv_nmos w=12u l=0.35u ng=2
XT3P INP SWB SB VDD sg13_lv_pmos w=12u l=0.35u ng=2
XT4N INN SWAP SA VSS sg13_lv_nmos w=12u l=0.35u ng=2
XT4P INN SWB SA VDD sg13_lv_pmos w=12u l=0.35u ng=2

* --- sampling: A, B follow SA, SB while CS is high and hold through the decision ------------
* Transmission gates w=8u l=0.35u: 3.3 kohm at worst (hand sweep above). Hand run, ss_cold,
* 0.78 V: after a 16 mV step at the CLK fall, A - B is 16.10 mV when CS falls (ss_hot,
* 0.63 V: 17.23 mV; an error common to both inputs' paths, inside the swap). Their charge injection is inside the swap
* and cancels in the average.
XSAN SA CS A VSS sg13_lv_nmos w=8u l=0.35u ng=2
XSAP SA CSB A VDD sg13_lv_pmos w=8u l=0.35u ng=2
XSBN SB CS B VSS sg13_lv_nmos w=8u l=0.35u ng=2
XSBP SB CSB B VDD sg13_lv_pmos w=8u l=0.35u ng=2

* --- level shift: shift caps to PL and caps to VSS, equal on both sides -------------------------
* Shift cap 4.5x4.5 um (about 31 fF) against the cap to VSS 4x4 um (about 25 fF), the pair's
* gate and the gates' junctions: A drops by 0.42 V at ss_cold (input 0.15 V, A to -0.27 V)
* and by 0.46 V at ff_hot (input 0.2 V, A to -0.26 V) (hand runs, nominal). A 0.27 V shift
* (4x4 um against 6x6 um) left the pair undecided within the strobe at VDD - 0.3 V, ss_cold.
* The bottom plate (MINUS) sits on the driven PL and on VSS. While CLK is high and the input
* is low, A sits below VSS: the sampling nmos's junction at A is forward-biased by up to
* about 0.3 V and that nmos conducts weakly; both act alike on A and B, inside the swap.
XCA A PL cap_cmim w=4.5u l=4.5u
XCB B PL cap_cmim w=4.5u l=4.5u
XCGA A VSS cap_cmim w=4u l=4u
XCGB B VSS cap_cmim w=4u l=4u

* --- StrongARM, PMOS input -------------------------------------------------------------------
* Tail: w=8u l=0.13u, Ron about 250 ohm at ss_cold (tables/sg13_lv_pmos_switch.csv, ss_cold,
* L=0.13: Ron*W 2605 ohm*um at 1.08 V, ng=2 fingers), small beside the pair.
XMT T TK VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
* Input pair: w=16u l=0.5u ng=4 each: 8 um2 for a Vt sigma of 0.78 mV a device (2.2 mV*um,
* kit mismatch file), 1.1 mV on the pair; the raw offset must stay inside the tester's
* +-32 mV window. Separate instances (one mismatch draw each).
XM1 P1 A T VDD sg13_lv_pmos w=16u l=0.5u ng=4
XM2 P2 B T VDD sg13_lv_pmos w=16u l=0.5u ng=4
* Cross-coupled pmos (sources on P1, P2) and nmos pairs: w=4u and 2u at l=0.13u, fast
* regeneration; their mismatch is divided by the pair's gain during integration.
XM3 OP ON P1 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XM4 ON OP P2 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XM5 OP ON VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XM6 ON OP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
* Reset to VSS while TK is high: P1, P2, OP, ON. Minimum nmos, equal on both sides.
XR1 P1 TK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XR2 P2 TK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XR3 OP TK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XR4 ON TK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* OP rises when V(A) < V(B) (M1 carries more); ON rises when V(A) > V(B).

* --- SR latch: OP and ON each drive one inverter, the inverters a NAND latch --------------
* OPB = NOT OP, ONB = NOT ON; Q = NAND(ONB, QB), QB = NAND(OPB, Q); during reset OP = ON = 0,
* so OPB = ONB = 1 and the latch holds. Q = 1 when V(A) > V(B). The inverters isolate the
* StrongARM from the latch's state: at every strobe both see the same load in the same state
* (input 0, output 1) whatever the last decision was. A first cut drove NOR latch gates from
* OP and ON directly; their Miller load depended on the held state, which pulled each
* decision towards the opposite of the last one by about 0.5 mV at 0.2 V common mode,
* the same way in both swap polarities, so the average kept it (cmp_offset, tt, nominal).
* Minimum devices, identical on both sides.
XIOPP OPB OP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIOPN OPB OP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIONP ONB ON VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIONN ONB ON VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XL1P1 Q ONB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XL1P2 Q QB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XL1N1 Q ONB L1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL1N2 L1 QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL2P1 QB OPB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XL2P2 QB Q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XL2N1 QB OPB L2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL2N2 L2 Q VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* --- undo the swap: XB = Q at SWAP = 1, QB at SWAP = 0 (a mux of the latch's two outputs) -----
* Transmission gates of minimum devices; XB = NOT(decision as V(INP) > V(INN)).
XM7N QB SWB XB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM7P QB SWAP XB VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM8N Q SWAP XB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM8P Q SWB XB VDD sg13_lv_pmos w=1u l=0.13u ng=1

* --- OUT = NOT(XB) AND TM = NOR(XB, TMB) -------------------------------------------------------
* Drives the macro's CMPO wire: pmos 4u in series (2 in the stack), nmos 1u: 100 fF in
* about 60 ps (tables/driver_delay.csv, tt, x1 into 100 fF, scaled).
XTIP TMB TM VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XTIN TMB TM VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XO1P O1 XB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XO2P OUT TMB O1 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XO1N OUT XB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XO2N OUT TMB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends pa_comp
