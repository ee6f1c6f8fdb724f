* pa_bias draft v0
.subckt pa_bias VDD VSS EN VGB VBD VBN
+ wn1=4u rbm=6k wr=60u wd=26u mgb=15 mbd=15 cgb=2p cbd=2p
* enable: ENB high at EN = 0
XIe_n ENB EN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XIe_p ENB EN VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
* header
XH VDDI ENB VDD VDD sg13_hv_pmos w=300u l=0.45u ng=30
* beta multiplier core
XMN1 NG NG VSS VSS sg13_lv_nmos w={wn1} l=1u ng=1
XMN2 PG NG NS VSS sg13_lv_nmos w={wn1} l=1u ng=1 m=4
XR1 NS VSS VSS rppd w=1u l={rbm/260*1u}
XMP1 NG PG VDDI VDDI sg13_lv_pmos w=4u l=0.5u ng=1
XMP2 PG PG VDDI VDDI sg13_lv_pmos w=4u l=0.5u ng=1
* start-up
XSP SU VSS VDDI VDDI sg13_lv_pmos w=0.5u l=4u ng=1
XSN SU NG VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XS PG SU VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
* VBN: 10 uA into the detector's reference device
XMPbn VBN PG VDDI VDDI sg13_lv_pmos w=2.5u l=0.5u ng=1
XMbn VBN VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XPbn VBN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* VGB: hv replica of the switch
XMPgb VGB PG VDDI VDDI sg13_lv_pmos w=4u l=0.5u ng=1 m={mgb}
XMgb VGB VGB VSS VSS sg13_hv_nmos w={wr} l=0.45u ng={wr/6u}
XCgb VGB VSS cap_cmim w={sqrt(cgb/1.5e-15)*1e-6} l={sqrt(cgb/1.5e-15)*1e-6}
XPgb VGB ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* VBD: hv replica of the driver devices
XMPbd VBD PG VDDI VDDI sg13_lv_pmos w=4u l=0.5u ng=1 m={mbd}
XMbd VBD VBD VSS VSS sg13_hv_nmos w={wd} l=0.45u ng=2
XCbd VBD VSS cap_cmim w={sqrt(cbd/1.5e-15)*1e-6} l={sqrt(cbd/1.5e-15)*1e-6}
XPbd VBD ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends pa_bias
