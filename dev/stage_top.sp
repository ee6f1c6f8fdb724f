* stage_top: dev copy of top/osapa24.sp with the network's values as global parameters (dev/stage_pout.sp)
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
XBIAS VDD_BIAS VSS EN VGB VBD VBN pa_bias mbd={g_mbd} wr={g_wr}

* ---- input match and driver --------------------------------------------------------
* series cap_cmim 0.475 pF a side (17.8 um square) and a 13.2 nH coil across INP-INN:
* tuned with the driver (dev/drv_pout.sp) for the most gate swing at ss_hot
XCIP RFIP INP cap_cmim w={g_ciw} l={g_ciw}
XCIN RFIN INN cap_cmim w={g_ciw} l={g_ciw}
XLM INP INN coil ind={g_lm} rfrac={coil_rfrac}
XDRV VDD_DRV VSS EN VBD INP INN S1P S1N S2P S2N G1D G2D pa_drv m2={g_m2} w1={g_w1} ng1={g_ng1} cc1w={g_cc1w} cc2w={g_cc2w}
* driver loads: stage-1 coils 6.0 nH, stage-2 coils 0.75 nH, from VDD. L2 resonates CC2
* (35 pF) in series with the 3 mm switch gate and the gate trap's 1 pF: 0.75 nH gave
* the most output at ss_hot, where the gate swing is smallest (0.65 and 0.85 nH lost
* 0.3 and 0.2 dB there, macro, drv_pout).
XL1P VDD_DRV S1P coil ind={g_l1} rfrac={coil_rfrac}
XL1N VDD_DRV S1N coil ind={g_l1} rfrac={coil_rfrac}
* stage-2 coils centre-tapped at CT2, fed through LCT with RCT across it (top/osapa24.sp)
XL2P CT2 S2P coil ind={g_l2} rfrac={coil_rfrac}
XL2N CT2 S2N coil ind={g_l2} rfrac={coil_rfrac}
XLCT VDD_DRV CT2 coil ind=0.35n rfrac={coil_rfrac}
XRCT VDD_DRV CT2 VSS rsil w=20u l=7.3u

* ---- output stage, feed and balun ------------------------------------------------
XCORE D1 D2 G1 G2 VGB ENB B0 B1 B2 VDDPA_I VSS pa_core msw={g_msw} cp1w={g_cp1w} cp2w={g_cp2w}
XLF1 VDDPA_I D1 coil ind={g_lf1} rfrac={coil_rfrac}
XLF2 VDDPA_I D2 coil ind={g_lf2} rfrac={coil_rfrac}
XLB D1 NBO coil ind={g_lb} rfrac={coil_rfrac}
* CB 1.745 pF: 34.1 um square
XCB D2 NBO cap_cmim w={g_cbw} l={g_cbw}
* drain common-mode trap at 2f0: CD1, CD2 from the drains to DM, LD from DM to VSS
XCD1 D1 DM cap_cmim w={g_cdw} l={g_cdw}
XCD2 D2 DM cap_cmim w={g_cdw} l={g_cdw}
XLD DM DMR coil ind={g_ld} rfrac={coil_rfrac} fq=4.8e9
* DC block to the load: CBLK 20 pF, 115.5 um square
XCBLK NBO RFOUT cap_cmim w={g_cblkw} l={g_cblkw}
* gate common-mode trap at 2f0: CG1, CG2 from the gates to GM, LG from GM to VSS
XCG1 G1 GM cap_cmim w={g_cgw} l={g_cgw}
XCG2 G2 GM cap_cmim w={g_cgw} l={g_cgw}
XLG GM VSS coil ind={g_lg} rfrac={coil_rfrac} fq=4.8e9

RDMOFF DMR VSS {g_rdm}
* output trap after the balun: CT from RFOUT to TM1, LT from TM1 to VSS (disabled by g_rt)
XCT RFOUT TN cap_cmim w={g_ctw} l={g_ctw}
XLT TN TNR coil ind={g_lt} rfrac={coil_rfrac} fq=4.8e9
RTOFF TNR VSS {g_rt}
* cross-coupled neutralization caps (second reference, section III): D2 to G1, D1 to G2
XCN1 D2 G1 cap_cmim w={g_cnw} l={g_cnw}
XCN2 D1 G2 cap_cmim w={g_cnw} l={g_cnw}
* ammeters between the driver's outputs and the gates (dev: gate power)
VPG1 G1D G1 0
VPG2 G2D G2 0
* shunt C at NBO (balun output)
XCS NBO VSS cap_cmim w={g_csw} l={g_csw}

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
