* pa_drv: osapa24's two-stage inductively loaded differential driver (hv, EN-footed) for the class-E switch gates
.subckt pa_drv VDD VSS EN VBD INP INN S1P S1N S2P S2N G1 G2
+ m2=6 w1=150u ng1=30 cc1w=47.6u cc2w=152.8u
* EN buffer, hv (leakage at 85 C about 1/500 of lv): XIb_p 30 um (about 0.6 kohm,
* tables/sg13_hv_pmos_switch.csv, ff_hot, Ron*W 1.836e4 ohm*um) charges the footers'
* 2.1 mm of gate (about 3.6 pF) in about 2 ns
XIa_n ENB EN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XIa_p ENB EN VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XIb_n ENF ENB VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
XIb_p ENF ENB VDD VDD sg13_hv_pmos w=30u l=0.45u ng=6
* stage-1 gate bias: 5 kohm rppd from VBD; RC with the match's caps and the gate about 6 ns
XRB1P VBD INP VSS rppd w=0.5u l=9.3u
XRB1N VBD INN VSS rppd w=0.5u l=9.3u
* stage 1: hv (every drain swings above VDD, to about 2 V), w1 = 150 um (30 fingers of
* 5 um) at the VBD idle of 15 to 20 uA/um (tables/sg13_hv_nmos.csv, tt, VGS 0.9 V:
* 15.04 uA/um, gm/ID 6.2), into the top's 6 nH coil and CC1
XM1P S1P INP T1 VSS sg13_hv_nmos w={w1} l=0.45u ng={ng1}
XM1N S1N INN T1 VSS sg13_hv_nmos w={w1} l=0.45u ng={ng1}
* stage-1 footer: 5 x 120 um, about 7.6 ohm (Ron*W 4566 ohm*um at 1.2 V): the pair draws
* its current in 2f pulses, so the tail must stay low (T1 about 0.04 V mean at tt)
XF1 T1 ENF VSS VSS sg13_hv_nmos w=120u l=0.45u ng=12 m=5
* CC1 3.4 pF (cc1w = 47.6 um square) against stage 2's 0.75 pF gate: a divider of 0.8
XCC1P S1P X2P cap_cmim w={cc1w} l={cc1w}
XCC1N S1N X2N cap_cmim w={cc1w} l={cc1w}
* stage-2 gate bias: 4 kohm rppd from VBD; RC with CC1 and the gate about 16 ns
XRB2P VBD X2P VSS rppd w=0.5u l=7.4u
XRB2N VBD X2N VSS rppd w=0.5u l=7.4u
* stage 2: m2 = 6 instances of 60 um a side (12 fingers of 5 um; six split the kit's
* per-instance gate resistance): with X2 near 1.7 V about 100 uA/um (tables, tt, VGS 1.6:
* 123.9 uA/um) into the L2 tank; class AB from VBD, so its current follows the swing
XM2P S2P X2P T2 VSS sg13_hv_nmos w=60u l=0.45u ng=12 m={m2}
XM2N S2N X2N T2 VSS sg13_hv_nmos w=60u l=0.45u ng=12 m={m2}
* stage-2 footer: 10 x 150 um, about 3 ohm at the 25 mA tail of tt (T2 about 0.07 V mean);
* both footers leak 19 nA off at ff_hot (9.2 pA/um, switch table)
XF2 T2 ENF VSS VSS sg13_hv_nmos w=150u l=0.45u ng=15 m=10
* CC2 35 pF (cc2w = 152.8 um square) to the switch gate (3 mm, about 2 fF/um on, and the
* gate trap's 1 pF: 4 to 7 pF): passes about 0.85 of the S2 swing; L2 in the top resonates
* CC2 in series with the gate
XCC2P S2P G1 cap_cmim w={cc2w} l={cc2w}
XCC2N S2N G2 cap_cmim w={cc2w} l={cc2w}
* start-up kick (R4): KICK = NOR(ENB, KD) is high for about 32 ns after EN rises, while
* the gates' 42 pF DC node follows VGB through pa_core's 500 ohm (21 ns); XKG1, XKG2 lift
* each gate toward KICK - Vth and catch its troughs. At EN = 0 no branch conducts (R6)
* XPk 2 um (about 2.3 kohm) empties XCK within a few ns of EN falling
XPk KD ENB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
* KD: 40 kohm rppd (0.5 x 75 um) into 1 pF cap_cmim (25.8 um square), RC about 40 ns
XRK ENF KD VSS rppd w=0.5u l=75u
XCK KD VSS cap_cmim w=25.8u l=25.8u
* KICK NOR, hv: drives the followers' 200 um of gate (about 0.4 pF), 1.28 V 2 ns after EN at ff_hot
XKn1 KICK ENB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XKn2 KICK KD VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XKp1 KM ENB VDD VDD sg13_hv_pmos w=16u l=0.45u ng=2
XKp2 KICK KD KM VDD sg13_hv_pmos w=16u l=0.45u ng=2
* followers: hv (the gate reaches 1.70 V in the kick), 100 um each, about 7 mA at VGS
* 1.3 V (tables, ff_hot, 73.5 uA/um): holds the trough over -0.2 V 7 ns after EN at ff_hot
XKG1 VDD KICK G1 VSS sg13_hv_nmos w=100u l=0.45u ng=10
XKG2 VDD KICK G2 VSS sg13_hv_nmos w=100u l=0.45u ng=10
.ends pa_drv
