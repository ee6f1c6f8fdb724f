* pa_core: the NMOS-only differential class-E output stage of osapa24, with its
* 3-bit switched cap_cmim bank (the added capacitor Cx) and the switch-gate bias
* and pull-downs. Topology: "CMOS Class-E Power Amplifier" (thesis chapter),
* section 6.2 (M1, M2 in antiphase, Cp1 at D1 and Cp2 at D2 chosen so the tank
* resonates alike in both half cycles) and sections 6.4, 6.5 (power set by an
* added capacitor Cx).
*
* Ports
*   D1, D2   switch drains; the DC-feed coils, the balun and the drains' 2f0
*            common-mode trap sit in the top
*   G1, G2   switch gates, AC-driven by pa_drv through its coupling caps
*   VGB      gate DC bias from pa_bias (hv replica of M1), 0 V at EN = 0
*   ENB      1 (VDD logic) in power-down: pulls G1, G2 to VSS (R4, R6)
*   B0..B2   1 (VDD logic) switches bank unit k in (more C, less power);
*            the top makes Bk = EN and not CODE[k], so code 7 = every unit out
*            and at EN = 0 every unit is out whatever the code (R3)
*   VDDPA    output-stage supply, here only for the off units' bias resistors
*   VSS      ground
*
* Sizes (tables/ from scripts/tables.py; "hand-run" = the output stage alone with an
* ideal sine gate drive, not kept; macro figures from benches/pout.sp and vpeak.sp):
* - M1, M2: sg13_hv_nmos (the drain swings past the lv 1.45 V rule), L = 0.45 um, the
*   hv minimum. W = 3000 um: at ss_hot the gate peaks at only about 1.34 V (VDD 1.08 V
*   limits the driver) and the switch, not its output capacitance, limits the output:
*   Ron*W 4324 ohm*um at VGS 1.5 V (tables/sg13_hv_nmos_switch.csv, ss_hot, L=0.45),
*   about 1.4 ohm at 3 mm, and its drain still averages about 0.4 V while on. Narrower
*   switches (2.4 mm) lost 0.6 dB at ss_hot on the macro with this driver. Cdd 0.48 to
*   0.34 fF/um over 0 to 3 V (same table, tt) gives 1.4 to 1.0 pF per drain. The kit's
*   PSP card puts rgo = 35 ohm on each instance (sg13g2_moshv_parm.lib), so each switch
*   is 60 instances of 50 um (16 fingers of 3.1 um): 0.58 ohm of gate resistance.
* - Cp1 = 1.05 pF, Cp2 = 0.2 pF: the rest of each drain's shunt capacitance, next to
*   the switch, the off bank units and the 2 pF that the top's 2f0 trap puts on each
*   drain at f0. They differ because the balun's two arms load D1 and D2 unlike (series
*   L on D1, series C on D2, the lattice's shunt elements folded into the feed coils);
*   set for the most output at ss_hot with the macro's own driver; CT1 against CT2 is
*   checked on the extracted core (drawn-core row).
* - Bank: per side, units of 4.03, 8.06 and 16.1 pF (code 0 adds 28.2 pF per drain;
*   cap_cmim 1.5 fF/um^2: 51.8, 73.3, 103.7 um square), each switched by an
*   sg13_hv_nmos of 288, 576 and 1152 um (fingers of 3 um) whose gate is at VDD. The
*   switches are deliberately not small against their units' reactance (16.1 pF is
*   4.1 ohm): Ron*W is 8850 ohm*um at VGS 1.08 V at ss_hot and 4190 at 1.32 V at
*   ff_hot (tables/sg13_hv_nmos_switch.csv, L=0.45), so 1152 um is 7.7 ohm at ss_hot
*   and 3.6 ohm at ff_hot: a unit switched in adds less capacitance at ss_hot, where
*   the current-limited stage loses more to each pF. The width sets the code range
*   between ss_hot (grows with width) and ss_cold (falls with less width): unit-2
*   switches of 1032, 1200 and 1716 um gave 5.5 dB at ss_cold, 8.1 and 9.9 dB at ss_hot
*   on the code walk of benches/vpeak.sp (row code_range: 6 to 8 dB).
*   An off unit's X is held at VDDPA through an rppd resistor (R3): X then swings from
*   the drain's lowest to its highest value and no junction forward-biases. Each
*   resistor sets tau = R C = 16 ns, so X reaches VDDPA within a code step of the walk:
*   3.97, 1.99 and 0.99 kohm (rppd 260 ohm/sq at 1 um: 15.3, 7.63, 3.82 um). Cost: with
*   a unit in, VDDPA / R (0.24, 0.48, 0.96 mA a half); with it out, the RF on X across R.
* - Gate bias: 500 ohm of rppd (4 um wide, 1.9 sq) from VGB to each gate. The gate's DC
*   node is the gate (3 to 6 pF), pa_drv's CC2 (35 pF) and the top's gate trap cap
*   (1 pF): about 42 pF, so the bias RC is 21 ns (wake budget: each RC about 20 ns).
*   At 2.4 GHz 500 ohm is about 45 times the gate's reactance.
* - Gate pull-downs: hv (the gate swings to about 1.5 V), 10 um: against the 500 ohm
*   bias path and the gate's leakage only; at EN = 0 the driver is footed off and VGB
*   is at VSS, so nothing else fights it.
.subckt pa_core D1 D2 G1 G2 VGB ENB B0 B1 B2 VDDPA VSS
* class-E switches (thesis chapter, section 6.2: M1, M2)
XM1 D1 G1 VSS VSS sg13_hv_nmos w=50u l=0.45u ng=16 m=60
XM2 D2 G2 VSS VSS sg13_hv_nmos w=50u l=0.45u ng=16 m=60
* Cp1 1.05 pF, Cp2 0.2 pF (section 6.2): square cap_cmim
XCP1 D1 VSS cap_cmim w=26.5u l=26.5u
XCP2 D2 VSS cap_cmim w=11.5u l=11.5u
* gate DC bias from the hv replica, and pull-downs at EN = 0
XRG1 VGB G1 VSS rppd w=4u l=7.7u
XRG2 VGB G2 VSS rppd w=4u l=7.7u
XMPD1 G1 ENB VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
XMPD2 G2 ENB VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
* Cx bank, unit 0 (4.03 pF per side): D1 - cap - X01 - switch - VSS, D2 likewise
XC01 D1 X01 cap_cmim w=51.8u l=51.8u
XC02 D2 X02 cap_cmim w=51.8u l=51.8u
XS01 X01 B0 VSS VSS sg13_hv_nmos w=288u l=0.45u ng=96
XS02 X02 B0 VSS VSS sg13_hv_nmos w=288u l=0.45u ng=96
XR01 VDDPA X01 VSS rppd w=1u l=15.3u
XR02 VDDPA X02 VSS rppd w=1u l=15.3u
* unit 1 (8.06 pF per side)
XC11 D1 X11 cap_cmim w=73.3u l=73.3u
XC12 D2 X12 cap_cmim w=73.3u l=73.3u
XS11 X11 B1 VSS VSS sg13_hv_nmos w=576u l=0.45u ng=192
XS12 X12 B1 VSS VSS sg13_hv_nmos w=576u l=0.45u ng=192
XR11 VDDPA X11 VSS rppd w=1u l=7.63u
XR12 VDDPA X12 VSS rppd w=1u l=7.63u
* unit 2 (16.1 pF per side)
XC21 D1 X21 cap_cmim w=103.7u l=103.7u
XC22 D2 X22 cap_cmim w=103.7u l=103.7u
XS21 X21 B2 VSS VSS sg13_hv_nmos w=1152u l=0.45u ng=384
XS22 X22 B2 VSS VSS sg13_hv_nmos w=1152u l=0.45u ng=384
XR21 VDDPA X21 VSS rppd w=1u l=3.82u
XR22 VDDPA X22 VSS rppd w=1u l=3.82u
.ends pa_core
