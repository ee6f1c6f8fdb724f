* pa_bias: the bias of osapa24 (architecture.md, block table): a beta-multiplier
* (constant-gm) reference with start-up and enable, and the three bias voltages that
* the other blocks take from it.
*
* Ports
*   VDD, VSS   bias supply (1.08-1.32 V) and ground
*   EN         VDD logic: 1 on; 0 opens the header and pulls VGB, VBD, VBN to VSS (R4, R6)
*   VGB        switch-gate DC of pa_core (through its 500 ohm per gate): an sg13_hv_nmos
*              replica of the class-E switch M1, M2 at a low current density, so VGB sits
*              just over the switch's threshold and tracks it over process and temperature:
*              the gate swings about VGB, and the switch conducts for about the half cycle
*              that G is above VGB (R4: duty 45-55 %)
*   VBD        gate bias of the driver's two stages (pa_drv, through rppd): an
*              sg13_hv_nmos replica of the driver devices (same L), about 9 uA/um
*   VBN        about 10 uA into the detector's reference device (pa_det)
*
* Reference: beta multiplier. XMN1 (W/L = 4u/1u) and XMN2 (four copies) with XR1 in
* XMN2's source, PMOS mirror XMP1/XMP2 1:1. I = 2/(k'n (W/L) R^2) (1 - 1/sqrt(4))^2
* = 1/(2 k'n (W/L) R^2); with rbm = 6 kohm of rppd the unit current Iu is about
* 15 uA at tt (inferred: 1.53 mW at 1.2 V over about 86 copies of Iu), where XMN1
* (4 um) sits near 3.7 uA/um, VGS about 0.39 V, gm/ID about 11 (tables/sg13_lv_nmos.csv,
* tt, L=1, VGS=0.4: ID/W 4.503 uA/um, gm/ID 10.64).
* L = 1 um on the nmos pair and 0.5 um on the mirror keeps the mismatch and the
* channel-length modulation of the loop small; all core devices are lv (the bias
* nodes stay under 1.32 V, within the 1.45 V lv rule).
*
* Start-up: XSP (lv pmos 0.5u/4u, always on from VDDI) pulls SU high while the core
* is off (NG at VSS, XSN off); XS then pulls PG low, the mirror conducts and NG rises;
* XSN (gate NG) pulls SU down and XS lets go. XSP's few hundred nA flow only while
* EN = 1 (it hangs from VDDI).
*
* Enable: XIe_n/XIe_p (hv, leakage at 85 C about 1/500 of an lv device, kit notes)
* make ENB. XH, an sg13_hv_pmos header of 1200 um, feeds VDDI: about 15 ohm on
* (tables/sg13_hv_pmos_switch.csv, ff_hot, L=0.45, Ron*W 1.836e+04 ohm*um at 1.08 V;
* more at ss) against the 1.2 mA of the block, so about 20 mV of drop. The first
* 300 um dropped enough at ss_hot (VDD 1.08 V) to starve the lv pmos mirror of the VBD
* branch (VBD 0.885 V in place of 0.91 V, 0.4 dB less output). At EN = 0 it
* leaves the whole reference unpowered, and XPgb, XPbd, XPbn (lv 0.13 um, minimum
* length for the least leakage) hold VGB, VBD, VBN at VSS, so pa_core's gates and the
* driver's stages see 0 V: the pa_core pull-downs and the driver footers then have
* nothing to fight (R4, R6). Off, XH leaks about 10 pA/um at 85 C and ff
* (tables/sg13_hv_pmos_switch.csv, ff_hot, L=0.45, Ioff 10.16 pA/um): 12 nA.
*
* Outputs (mirror copies of the unit current, lv pmos 4u/0.5u each):
* - VGB: mgb = 60 copies (about 0.9 mA) into XMgb, an sg13_hv_nmos diode of
*   wr = 240 um at the switch's length, 0.45 um: about 4 uA/um, VGS about 0.75 V at tt,
*   just over threshold (tables/sg13_hv_nmos.csv, tt, L=0.45, VGS=0.75: ID/W
*   4.378 uA/um, VDS 0.9 V), so VGB tracks the switch's Vth (ss_cold 1.168 uA/um and
*   ff_hot 8.8 uA/um at the same VGS: VGB moves with the corner, not the gate swing).
*   The current is set by the wake-up: at EN = 1, VGB must charge both gate nodes
*   (gate plus pa_drv's CC2, about 41 pF each) to 0.75 V, about 62 pC; 15 copies
*   (0.23 mA) took about 270 ns and failed the 200 ns wake row (doc/failures.md);
*   60 copies take about 70 ns. XCgb 2 pF cap_cmim holds VGB against the 2f common
*   mode that the 500 ohm gate resistors feed back (the fundamental cancels, the
*   gates being in antiphase); its RC with the diode's 1/gm (about 0.3 kohm) is 0.6 ns.
* - VBD: mbd = 32 copies (about 0.48 mA) into XMbd, an sg13_hv_nmos diode of wd = 26 um,
*   L = 0.45 um: about 18 uA/um, VGS between 0.9 and 0.95 V at tt (tables/sg13_hv_nmos.csv,
*   tt, L=0.45, VDS 0.9: ID/W 15.04 uA/um at VGS 0.9, 20.04 at 0.95; gm/ID 6.2 to 5.3),
*   the driver stages' class-AB idle point. The count is set at ss_hot, where the
*   driver is weakest: 32 copies gave 13.03 dBm there against 12.97 with 24 (pout bench,
*   ss_hot). XCbd 2 pF.
* - VBN: one copy (2.5u/0.5u, about 10 uA) into XMbn, the lv diode that the
*   detector's reference device mirrors.
* Power: 1.66 mW at tt (benches/pout.sp, p_bias_mw, in the whole sign-off run of the
* README), over the 1 mW budget by the VGB branch that the wake-up needs. On
* benches/wake.sp at tt (same run), VGB is within 10 % of final 70 ns after EN
* (t_bias_ns), set by charging the two gate nodes, over the block table's 40 ns; the
* output settles within 1 dB at 71 ns (limit 200).
.subckt pa_bias VDD VSS EN VGB VBD VBN
+ wn1=4u rbm=6k wr=240u wd=26u mgb=60 mbd=32 cgb=2p cbd=2p
* enable: ENB high at EN = 0 (hv inverter)
XIe_n ENB EN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XIe_p ENB EN VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
* header: hv pmos 1200 um (120 fingers of 10 um), off at EN = 0
XH VDDI ENB VDD VDD sg13_hv_pmos w=1200u l=0.45u ng=120
* beta multiplier core: K = 4, R = rbm of rppd (260 ohm/sq at 1 um width)
XMN1 NG NG VSS VSS sg13_lv_nmos w={wn1} l=1u ng=1
XMN2 PG NG NS VSS sg13_lv_nmos w={wn1} l=1u ng=1 m=4
XR1 NS VSS VSS rppd w=1u l={rbm/260*1u}
XMP1 NG PG VDDI VDDI sg13_lv_pmos w=4u l=0.5u ng=1
XMP2 PG PG VDDI VDDI sg13_lv_pmos w=4u l=0.5u ng=1
* start-up: weak always-on pull-up XSP, sense XSN, kick XS
XSP SU VSS VDDI VDDI sg13_lv_pmos w=0.5u l=4u ng=1
XSN SU NG VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XS PG SU VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
* VBN: 10 uA into the detector's reference device
XMPbn VBN PG VDDI VDDI sg13_lv_pmos w=2.5u l=0.5u ng=1
XMbn VBN VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XPbn VBN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* VGB: hv replica of the switch, ng = wr/6u fingers of 6 um, 2 pF hold cap, EN pull-down
XMPgb VGB PG VDDI VDDI sg13_lv_pmos w=4u l=0.5u ng=1 m={mgb}
XMgb VGB VGB VSS VSS sg13_hv_nmos w={wr} l=0.45u ng={wr/6u}
XCgb VGB VSS cap_cmim w={sqrt(cgb/1.5e-15)*1e-6} l={sqrt(cgb/1.5e-15)*1e-6}
XPgb VGB ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* VBD: hv replica of the driver devices, 2 pF hold cap, EN pull-down
XMPbd VBD PG VDDI VDDI sg13_lv_pmos w=4u l=0.5u ng=1 m={mbd}
XMbd VBD VBD VSS VSS sg13_hv_nmos w={wd} l=0.45u ng=2
XCbd VBD VSS cap_cmim w={sqrt(cbd/1.5e-15)*1e-6} l={sqrt(cbd/1.5e-15)*1e-6}
XPbd VBD ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends pa_bias
