* pa_core: osapa24's NMOS-only differential class-E switches, Cp1 and Cp2, the 3-bit cap_cmim bank (Cx) and the gate bias
.subckt pa_core D1 D2 G1 G2 VGB ENB B0 B1 B2 VDDPA VSS
+ msw=60 cp1w=26.5u cp2w=11.5u
* M1, M2 ("CMOS Class-E Power Amplifier", thesis chapter, section 6.2): sg13_hv (the drain
* swings past 1.45 V), L 0.45 um (hv minimum); msw = 60 instances of 50 um (16 fingers of
* 3.1 um), 3 mm: at ss_hot the gate peaks at about 1.34 V and the switch, not its C_out,
* limits the output (Ron*W 4324 ohm*um at VGS 1.5 V, tables/sg13_hv_nmos_switch.csv,
* ss_hot: 1.4 ohm); 60 instances split the kit's rgo = 35 ohm an instance to 0.58 ohm
XM1 D1 G1 VSS VSS sg13_hv_nmos w=50u l=0.45u ng=16 m={msw}
XM2 D2 G2 VSS VSS sg13_hv_nmos w=50u l=0.45u ng=16 m={msw}
* Cp1 1.05 pF, Cp2 0.2 pF (section 6.2): the rest of each drain's shunt C beside the switch
* (Cdd 0.48 to 0.34 fF/um over 0 to 3 V: 1.4 to 1.0 pF), the off bank and the top's 2 pF of
* drain trap; unequal since the balun's arms load D1 (series L) and D2 (series C) unlike;
* set for the most output at ss_hot on the macro (pout)
XCP1 D1 VSS cap_cmim w={cp1w} l={cp1w}
XCP2 D2 VSS cap_cmim w={cp2w} l={cp2w}
* gate DC from VGB: 500 ohm rppd (4 um x 1.9 sq), RC 21 ns with the gate's 42 pF DC node
* (gate, pa_drv's CC2 35 pF, gate trap 1 pF); 45 times the gate's reactance at 2.4 GHz
XRG1 VGB G1 VSS rppd w=4u l=7.7u
XRG2 VGB G2 VSS rppd w=4u l=7.7u
* pull-downs at EN = 0: hv (the gate swings to 1.5 V), 10 um against 500 ohm and leakage
XMPD1 G1 ENB VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
XMPD2 G2 ENB VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
* Cx bank (sections 6.4, 6.5): each unit a grounded half on each drain, cap_cmim
* (1.5 fF/um^2) to X, an hv switch from X to VSS (gate Bk at VDD logic); units 4.03, 8.06,
* 16.1 pF a side, code 0 adds 28.2 pF; switches 288, 576, 1152 um: Ron*W 8850 ohm*um at
* ss_hot and 4190 at ff_hot (switch table) sets code 0 at 6 to 8 dB under code 7 at
* every corner (row code_range). An off unit's X is held at VDDPA by rppd (260 ohm/sq at
* 1 um), tau 16 ns, so X swings from 0 up and no junction forward-biases (R3)
* unit 0: 51.8 um square, 4.03 pF; switch 288 um; 3.97 kohm (15.3 sq)
XC01 D1 X01 cap_cmim w=51.8u l=51.8u
XC02 D2 X02 cap_cmim w=51.8u l=51.8u
XS01 X01 B0 VSS VSS sg13_hv_nmos w=288u l=0.45u ng=96
XS02 X02 B0 VSS VSS sg13_hv_nmos w=288u l=0.45u ng=96
XR01 VDDPA X01 VSS rppd w=1u l=15.3u
XR02 VDDPA X02 VSS rppd w=1u l=15.3u
* unit 1: 73.3 um square, 8.06 pF; switch 576 um; 1.99 kohm (7.63 sq)
XC11 D1 X11 cap_cmim w=73.3u l=73.3u
XC12 D2 X12 cap_cmim w=73.3u l=73.3u
XS11 X11 B1 VSS VSS sg13_hv_nmos w=576u l=0.45u ng=192
XS12 X12 B1 VSS VSS sg13_hv_nmos w=576u l=0.45u ng=192
XR11 VDDPA X11 VSS rppd w=1u l=7.63u
XR12 VDDPA X12 VSS rppd w=1u l=7.63u
* unit 2: 103.7 um square, 16.1 pF; switch 1152 um (7.7 ohm at ss_hot, 3.6 at ff_hot); 0.99 kohm (3.82 sq)
XC21 D1 X21 cap_cmim w=103.7u l=103.7u
XC22 D2 X22 cap_cmim w=103.7u l=103.7u
XS21 X21 B2 VSS VSS sg13_hv_nmos w=1152u l=0.45u ng=384
XS22 X22 B2 VSS VSS sg13_hv_nmos w=1152u l=0.45u ng=384
XR21 VDDPA X21 VSS rppd w=1u l=3.82u
XR22 VDDPA X22 VSS rppd w=1u l=3.82u
.ends pa_core
