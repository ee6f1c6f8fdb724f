* pa_bias: osapa24's beta-multiplier reference with start-up and enable, and the bias voltages VGB, VBD, VBN
.subckt pa_bias VDD VSS EN VGB VBD VBN
+ wn1=4u rbm=6k wr=240u wd=26u mgb=60 mbd=32 cgb=2p cbd=2p
* enable: ENB high at EN = 0 (hv inverter: leakage at 85 C about 1/500 of lv)
XIe_n ENB EN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XIe_p ENB EN VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
* header XH: hv pmos 1200 um (120 fingers of 10 um), about 15 ohm on (tables/
* sg13_hv_pmos_switch.csv, ff_hot, Ron*W 1.836e4 ohm*um; more at ss): about 20 mV at the
* block's 1.2 mA; off, 12 nA at ff_hot (10.16 pA/um)
XH VDDI ENB VDD VDD sg13_hv_pmos w=1200u l=0.45u ng=120
* beta multiplier, K = 4, I = 1/(2 k'n (W/L) R^2): rbm = 6 kohm of rppd (260 ohm/sq at
* 1 um) gives a unit current Iu of about 15 uA at tt; XMN1 (4u/1u) near 3.7 uA/um, gm/ID
* about 11 (tables/sg13_lv_nmos.csv, tt, L 1, VGS 0.4: 4.503 uA/um, 10.64); L 1 um on the
* nmos pair and 0.5 um on the 1:1 mirror keep mismatch and length modulation small; lv
* (every node under 1.32 V)
XMN1 NG NG VSS VSS sg13_lv_nmos w={wn1} l=1u ng=1
XMN2 PG NG NS VSS sg13_lv_nmos w={wn1} l=1u ng=1 m=4
XR1 NS VSS VSS rppd w=1u l={rbm/260*1u}
XMP1 NG PG VDDI VDDI sg13_lv_pmos w=4u l=0.5u ng=1
XMP2 PG PG VDDI VDDI sg13_lv_pmos w=4u l=0.5u ng=1
* start-up: XSP (0.5u/4u, a few hundred nA from VDDI) pulls SU high while NG is low; XS
* pulls PG low until XSN, on NG, lets go
XSP SU VSS VDDI VDDI sg13_lv_pmos w=0.5u l=4u ng=1
XSN SU NG VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XS PG SU VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
* VBN: one copy, about 10 uA, into the lv diode that pa_det's reference mirrors; the
* EN pull-downs (XPbn, XPgb, XPbd) are lv 0.13 um, the least leakage, and hold the three
* outputs at VSS at EN = 0 (R4, R6)
XMPbn VBN PG VDDI VDDI sg13_lv_pmos w=2.5u l=0.5u ng=1
XMbn VBN VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XPbn VBN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* VGB: mgb = 60 copies (about 0.9 mA) into an hv replica of the switch, wr = 240 um at
* L 0.45 um (fingers of 6 um): about 4 uA/um, VGS about 0.75 V at tt, just over threshold
* (tables/sg13_hv_nmos.csv, tt, VGS 0.75: 4.378 uA/um), so VGB tracks the switch's Vth;
* the current charges both gates' 41 pF DC nodes to 0.75 V within about 70 ns (wake);
* cgb = 2 pF holds VGB against the 2f common mode from the gate resistors (0.6 ns with 1/gm)
XMPgb VGB PG VDDI VDDI sg13_lv_pmos w=4u l=0.5u ng=1 m={mgb}
XMgb VGB VGB VSS VSS sg13_hv_nmos w={wr} l=0.45u ng={wr/6u}
XCgb VGB VSS cap_cmim w={sqrt(cgb/1.5e-15)*1e-6} l={sqrt(cgb/1.5e-15)*1e-6}
XPgb VGB ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* VBD: mbd = 32 copies (about 0.48 mA) into an hv replica of the driver devices, wd = 26 um:
* about 18 uA/um, VGS 0.9 to 0.95 V at tt (tables, tt: 15.04 uA/um at 0.9 V, 20.04 at
* 0.95 V), the driver's class-AB idle; the count is set at ss_hot, where the driver is weakest
XMPbd VBD PG VDDI VDDI sg13_lv_pmos w=4u l=0.5u ng=1 m={mbd}
XMbd VBD VBD VSS VSS sg13_hv_nmos w={wd} l=0.45u ng=2
XCbd VBD VSS cap_cmim w={sqrt(cbd/1.5e-15)*1e-6} l={sqrt(cbd/1.5e-15)*1e-6}
XPbd VBD ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends pa_bias
