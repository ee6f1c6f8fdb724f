* pa_comp: clocked StrongARM comparator with input swap and SR latch (architecture.md, blocks;
* design-review R7; second review, issue 4, case 1).
*
* Ports
*   VDD, VSS  1.08-1.32 V supply, ground
*   TM    test mode, VDD logic. TM = 0 holds OUT at 0 (the latch keeps its last decision).
*   CLK   strobe, VDD logic (CLK AND TM, made in the top). Low: reset (precharge);
*         a rising edge decides; the decision is held in the SR latch until the next one.
*   SWAP  input swap (the macro's POL), held for a whole level search.
*   INP, INN  inputs, 0 to VDD - 0.45 V (pa_det's VDET and VREP sit at 0.2 to 0.85 V).
*   OUT   1 when V(INP) > V(INN), in both SWAP states (the swap is undone after the latch).
*
* Offset: one SWAP state per whole search; the tester averages the trip levels of the two
* states, which cancels this comparator's offset to first order (swapping within a search
* does not: see the second review). Raw offset: the pair alone would give 2.2 mV*um * sqrt(2)
* / sqrt(8 um2) = 1.1 mV sigma, but measured (benches/cmp_offset.py, tt, 20 samples) it is
* 4.9 mV sigma at 0.2 V common mode, 2.3 mV at 0.5 V and 1.2 mV at VDD - 0.45 V: at low
* common mode the pair runs at low gm/ID, and most likely the latch's short devices (l = 0.13u,
* 2 nm of length mismatch each) count more. Left after averaging: 0.08 mV sigma, 0.31 mV at most
* (same run; row cmp_offset, <= 1 mV). The detector bench's second-polarity window is sized
* for the raw figure.
* Read OUT 2 ns or more after CLK rises: while both OP and ON rise, before regeneration, OUT
* may glitch for a fraction of a nanosecond.
* Current: none static. With CLK low every branch is open (tail off); with CLK high the
* latch has resolved to the rails and no branch conducts. About 0.3 pJ a strobe.
*
.subckt pa_comp VDD VSS TM CLK SWAP INP INN OUT

* --- control inverters ---------------------------------------------------------------------
* CLK -> CK1 -> CK2 -> CK3 (= NOT CLK, two gate delays late) drives the tail and the resets;
* CK4 = NOT CK3. The sampling switches close on CS = NOR(CLK, CK4) = (CLK low) AND (CK3 high):
* they open at once when CLK rises, two gate delays before the tail turns on, and close two
* gate delays after the reset has begun to pull the tail node back down. So the pair's kickback (its tail node jumps by 0.5-0.8 V at the
* strobe and back at the reset) lands, both ways, on the two equal sampled nodes A and B,
* and never on VDET (1 pF, which only its sink can pull down) or VREP (100 fF). Without
* sampling a first cut tripped 22 mV off, and with the switches closing before the reset,
* VDET was pumped up by several mV; neither cancels by the swap (both act outside it).
XC1P CK1 CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XC1N CK1 CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC2P CK2 CK1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XC2N CK2 CK1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC4P CK4 CK3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XC4N CK4 CK3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XCSP1 CS1 CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XCSP2 CS CK4 CS1 VDD sg13_lv_pmos w=2u l=0.13u ng=1
XCSN1 CS CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCSN2 CS CK4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* CK3 drives the tail gate (about 16 fF) and the 4 reset gates (4 fF): x2 inverter, about
* 30 ps (tables/driver_delay.csv, tt, x1 into 20 fF, scaled).
XC3P CK3 CK2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XC3N CK3 CK2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
* SWB drives only switch gates: minimum devices.
XSIP SWB SWAP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSIN SWB SWAP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* --- input swap ------------------------------------------------------------------------------
* nmos switches: SA = INP, SB = INN at SWAP = 0, exchanged at SWAP = 1. No DC flows in them.
* The inputs reach VDD - 0.45 V (pa_det's level plan), where an nmos with its gate at VDD and
* its body at VSS is weak: w=4u l=0.5u gives 3 kohm at ff_hot, 0.85 V (hand op: w=1u l=0.5u
* 12 kohm; l=0.13u 27 kohm, higher Vt).
* OPEN (detector bench, ss_cold and ss_hot, nominal): at VDD = 1.08 V the searches do not track
* the power (the same fixed decision pattern at every code); a probe at ss_cold showed VDET
* 0.51 V against VREP 0.35 V where a search ended. Most likely these switches pass only up to
* about 0.35 V there (gate at VDD, body effect), so A and B do not follow the inputs.
* Transmission gates were tried (same-size pmos halves, the sampling ones gated by NOT CS from a
* minimum inverter): A and B then followed the inputs, but the decision showed about 8 mV of
* hysteresis at 0.75 V common mode (cmp_offset, tt, nominal: 0 mV decided 1 after a 1, 8.125 mV
* decided 0 after 0s), the same in both polarities, so the average keeps it. Its cause was not
* found yet; these nmos switches stand until it is.
XT1 INP SWB SA VSS sg13_lv_nmos w=4u l=0.5u ng=2
XT2 INN SWB SB VSS sg13_lv_nmos w=4u l=0.5u ng=2
XT3 INP SWAP SB VSS sg13_lv_nmos w=4u l=0.5u ng=2
XT4 INN SWAP SA VSS sg13_lv_nmos w=4u l=0.5u ng=2
* --- sampling: A, B follow SA, SB while CS is high and hold through the decision ---------------
* Same switch as the swap; CA, CB 100 fF (8.2x8.2 um) with the pair's 64 fF hold A and B.
* Settling while CLK is low: 2 x 3 kohm x 164 fF = 1 ns at worst, against 5 ns.
XSA SA CS A VSS sg13_lv_nmos w=4u l=0.5u ng=2
XSB SB CS B VSS sg13_lv_nmos w=4u l=0.5u ng=2
XCA A VSS cap_cmim w=8.2u l=8.2u
XCB B VSS cap_cmim w=8.2u l=8.2u

* --- StrongARM, PMOS input (the inputs sit low: an NMOS pair would not conduct) --------------
* Tail: w=8u l=0.13u, Ron about 250 ohm at ss_cold (tables/sg13_lv_pmos_switch.csv, ss_cold,
* L=0.13: Ron*W 2605 ohm*um at 1.08 V, ng=2 fingers), small beside the pair.
XMT T CK3 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
* Input pair: w=16u l=0.5u ng=4 each: 8 um2 for a Vt sigma of 0.78 mV a device (2.2 mV*um,
* kit mismatch file), 1.1 mV on the pair. At the top of the range (ff_hot, VREP 0.84 V,
* VSG 0.48 V) the pair still carries 2.5 uA/um (tables/sg13_lv_pmos.csv, ff_hot, L=0.5,
* VGS 0.45 V: ID/W 2.51 uA/um); at ss_cold, VSG 0.65 V: 4.7 uA/um. Separate instances.
XM1 P1 A T VDD sg13_lv_pmos w=16u l=0.5u ng=4
XM2 P2 B T VDD sg13_lv_pmos w=16u l=0.5u ng=4
* Cross-coupled pmos (sources on P1, P2) and nmos pairs: w=4u and 2u at l=0.13u, fast
* regeneration; their mismatch is divided by the pair's gain during integration.
XM3 OP ON P1 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XM4 ON OP P2 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XM5 OP ON VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XM6 ON OP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
* Reset to VSS while CLK is low: P1, P2, OP, ON. Minimum nmos, equal on both sides.
XR1 P1 CK3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XR2 P2 CK3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XR3 OP CK3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XR4 ON CK3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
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
