* osapa24: the macro, a 2.4 GHz differential class-E PA on IHP SG13G2: cells, Q = 8 coils (top/coil.sp), balun, 2f0 traps, match, logic, wire loads
.subckt osapa24 RFIP RFIN RFOUT EN CODE2 CODE1 CODE0 TM CLK POL VTH CMPO VDD VDDPA VSS

* ---- enable and code gating (VDD logic, lv devices) ------------------------------
* ENB = not EN. Bk = EN and not CODEk = NOR(ENB, CODEk): unit k in (R3: at EN = 0
* every unit is out whatever the code). CLKG = CLK and TM.
XIEN EN ENB VDD VSS osa_inv
XNB0 ENB CODE0 B0 VDD VSS osa_nor2
XNB1 ENB CODE1 B1 VDD VSS osa_nor2
XNB2 ENB CODE2 B2 VDD VSS osa_nor2
XNCK CLK TM CLKGB VDD VSS osa_nand2
XICK CLKGB CLKG VDD VSS osa_inv

* ---- supply ammeters: 0 V sources, one per block, so benches itemise currents ----
VIBIAS VDD VDD_BIAS 0
VIDRV VDD VDD_DRV 0
VIDET VDD VDD_DET 0
VICMP VDD VDD_CMP 0
VIPA VDDPA VDDPA_I 0

* ---- bias ------------------------------------------------------------------------------
XBIAS VDD_BIAS VSS EN VGB VBD VBN pa_bias

* ---- input match and driver --------------------------------------------------------
* series cap_cmim 0.475 pF a side (17.8 um square) and a 13.2 nH coil across INP-INN:
* tuned with the driver (dev/drv_pout.sp) for the most gate swing at ss_hot
XCIP RFIP INP cap_cmim w=17.8u l=17.8u
XCIN RFIN INN cap_cmim w=17.8u l=17.8u
XLM INP INN coil ind=13.2n rfrac={coil_rfrac}
XDRV VDD_DRV VSS EN VBD INP INN S1P S1N S2P S2N G1 G2 pa_drv
* driver loads from VDD: stage-1 coils 6.0 nH; stage-2 coils 0.75 nH resonate CC2 (35 pF)
* in series with the 3 mm switch gate and the gate trap's 1 pF, for the most output at
* ss_hot, where the gate swing is smallest (pout)
XL1P VDD_DRV S1P coil ind=6.0n rfrac={coil_rfrac}
XL1N VDD_DRV S1N coil ind=6.0n rfrac={coil_rfrac}
* the stage-2 coils are one centre-tapped pair: the halves meet at CT2, which carries only
* their common-mode current (the fundamental is differential, so CT2 is its virtual ground).
* CT2 takes its DC from VDD through LCT 0.35 nH (0.66 ohm at full DC resistance), and RCT
* 3 ohm across LCT damps the gates' common mode near 2.2 GHz (R || jwL about 2.2 + j1.3 ohm,
* in series with the two halves' 5.2 ohm in common mode). With EN = 1 and no drive the
* switches idle at VGB with gain, and their gate-drain capacitance closes a tuned-gate,
* tuned-drain loop in common mode; with RCT the common-mode conductance at the gates and
* drains stays at +50 mS or more over 72 crossings of process, temperature, supplies and
* coil loss (dev/idle_ac.sp; rows rf_idle), for 0.03 dB of output at ss_hot (pout). LCT and
* RCT from hand runs over 0.15 to 0.5 nH and 2 to 5 ohm (doc/failures.md 112): a larger LCT
* damps more and drops more DC at full coil loss; 0.35 nH with 3 ohm kept the least
* common-mode conductance near +57 mS for 0.026 dB of output at ss_hot
XL2P CT2 S2P coil ind=0.75n rfrac={coil_rfrac}
XL2N CT2 S2N coil ind=0.75n rfrac={coil_rfrac}
XLCT VDD_DRV CT2 coil ind=0.35n rfrac={coil_rfrac}
* RCT: rsil (7 ohm/sq), 20 um wide and 7.3 um long: 3.0 ohm at tt and 27 C, 2.1 ohm (bcs,
* -40 C) to 4.0 ohm (wcs, 85 C), all inside the 72-crossing sweep; carries the tap's RF
* current and, at full coil loss, about a fifth of its DC
XRCT VDD_DRV CT2 VSS rsil w=20u l=7.3u

* ---- output stage, feed and balun ------------------------------------------------
XCORE D1 D2 G1 G2 VGB ENB B0 B1 B2 VDDPA_I VSS pa_core
* DC-feed coils (finite DC feed: second reference, section II.A, eq. (1), the feed coil a
* tuning element): LF1 0.90 nH (13.6 ohm) carries the lattice's folded shunt C at D1, LF2
* 0.61 nH (9.2 ohm) its folded shunt L at D2; small, so their DC resistance (omega L / 8:
* 1.7 and 1.15 ohm) costs little at 35 to 50 mA a side
XLF1 VDDPA_I D1 coil ind=0.90n rfrac={coil_rfrac}
XLF2 VDDPA_I D2 coil ind=0.61n rfrac={coil_rfrac}
* lattice balun, X = 38 ohm (series L arm from D1, series C arm from D2, tied at NBO): each
* drain sees X^2 / (2 * 50 ohm) = 14.4 ohm; its shunt elements are folded into LF1, LF2,
* Cp1, Cp2, so the only DC path from VDDPA to VSS is through M1, M2 (R1). LB 2.52 nH
XLB D1 NBO coil ind=2.52n rfrac={coil_rfrac}
* CB 1.745 pF: 34.1 um square
XCB D2 NBO cap_cmim w=34.1u l=34.1u
* drains' 2f0 trap: the second harmonic is common mode (D1, D2 in antiphase); CD1, CD2
* 2.0 pF (36.5 um square) to DM and LD 0.25 nH (Q = 8 at 4.8 GHz) resonate at 5.0 GHz with
* typical MIM and 4.8 GHz at cap wcs (+10 %); at 2.4 GHz DM is a virtual ground, so each
* drain sees 2 pF, counted in Cp1, Cp2 (hd2 at the load: row hd2)
XCD1 D1 DM cap_cmim w=36.5u l=36.5u
XCD2 D2 DM cap_cmim w=36.5u l=36.5u
XLD DM VSS coil ind=0.25n rfrac={coil_rfrac} fq=4.8e9
* DC block to the load: CBLK 20 pF (115.5 um square), 3.3 ohm at 2.4 GHz
XCBLK NBO RFOUT cap_cmim w=115.5u l=115.5u
* gates' 2f0 trap: the gates' even harmonics are common mode and move the share of the
* cycle a gate spends above VGB; CG1, CG2 1.0 pF (25.8 um square) to GM and LG 0.55 nH
* (Q = 8 at 4.8 GHz) short them (duty rows); L2 resonates the 1 pF more a gate
XCG1 G1 GM cap_cmim w=25.8u l=25.8u
XCG2 G2 GM cap_cmim w=25.8u l=25.8u
XLG GM VSS coil ind=0.55n rfrac={coil_rfrac} fq=4.8e9

* ---- detector and comparator (test mode) ----------------------------------------
XDET VDD_DET VSS TM VBN RFOUT VTH VDET VREP pa_det
XCMP VDD_CMP VSS TM CLKG POL VDET VREP CMPO pa_comp

* ---- estimated wire loads on the nets between blocks (to ground) -----------
* about 0.2 fF/um of Metal3-5 over substrate: 100 um -> 20 fF; the RF nets run wide
* (5-10 um) and longer, so 50-100 fF; they stand until the core is drawn and extracted.
CWINP INP VSS 20f
CWINN INN VSS 20f
CWS1P S1P VSS 30f
CWS1N S1N VSS 30f
CWS2P S2P VSS 50f
CWS2N S2N VSS 50f
CWG1 G1 VSS 50f
CWG2 G2 VSS 50f
CWD1 D1 VSS 100f
CWD2 D2 VSS 100f
CWNBO NBO VSS 50f
CWOUT RFOUT VSS 100f
CWVGB VGB VSS 20f
CWVBD VBD VSS 20f
CWVBN VBN VSS 20f
CWENB ENB VSS 20f
CWB0 B0 VSS 20f
CWB1 B1 VSS 20f
CWB2 B2 VSS 20f
CWDET VDET VSS 10f
CWREP VREP VSS 10f
CWCK CLKG VSS 10f
.ends osapa24

* ---- small logic of the macro, lv devices at VDD -------------------------------
* Sizes: minimum-length gates driving tens of fF; 1x inverter (nmos 1 um, pmos 2 um)
* into 50 fF takes about 100 ps at tt (tables/driver_delay.csv), far inside the
* enable budget. ENB and Bk drive the bank switches' gates (up to 1152 um of hv gate,
* about 2 pF at VDD): the 4x NOR sets that edge near 1 ns, which the code walk allows.
.subckt osa_inv A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends osa_inv

.subckt osa_nor2 A B Y VDD VSS
XMNA Y A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMNB Y B VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMPA M A VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4
XMPB Y B M VDD sg13_lv_pmos w=16u l=0.13u ng=4
.ends osa_nor2

.subckt osa_nand2 A B Y VDD VSS
XMNA Y A M VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMNB M B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMPA Y A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMPB Y B VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends osa_nand2
