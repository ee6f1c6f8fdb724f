* pa_standin: a behavioural stand-in of the osapa24 macro, for the detector bench while the
* transistor macro (top/osapa24.sp) is being built. Dev only (dev/det.toml); never product.
* Same ports as the macro; its detector and comparator are the real cells pa_det and pa_comp,
* wired as in the top; the rest is behavioural:
* - RFOUT: a 50 ohm Thevenin source, 2.4 GHz sine with 2nd and 3rd harmonics. Code 7 gives
*   15 dBm at VDDPA = 0.90 V and scales as VDDPA^3.2 (about 13.4 dBm at 0.85 V, 16.5 dBm at
*   0.95 V, like the corners' budget). Codes below 7 lie 0.8 to 7.0 dB lower, in unequal
*   steps like a binary bank. HD2 is -30 dBc at code 0 to -36 dBc at code 7, HD3 -35 dBc,
*   both phased to raise the positive peak (the detector's worst case).
* - A code step settles with a 4 ns time constant (the real tank settles in a few ns; this
*   is slower on purpose). EN = 0 silences RFOUT.
* - VBN: a diode sg13_lv_nmos w=2u l=1u fed 10 uA while EN = 1, as pa_bias's is.
* - CLKG = CLK AND TM, from lv gates, as in the top.
* - RFIP, RFIN: 50 ohm each to VSS (the input match's real part).
.subckt osapa24 RFIP RFIN RFOUT EN CODE2 CODE1 CODE0 TM CLK POL VTH CMPO VDD VDDPA VSS
RIP RFIP VSS 50
RIN RFIN VSS 50

* --- code, level and harmonics ---------------------------------------------------------------
* on = EN high; k = code 0..7 from the pins (threshold VDD/2).
BON on VSS V = u(v(EN, VSS) - 0.5*v(VDD, VSS))
BK k VSS V = 4*u(v(CODE2, VSS) - 0.5*v(VDD, VSS)) + 2*u(v(CODE1, VSS) - 0.5*v(VDD, VSS))
+ + u(v(CODE0, VSS) - 0.5*v(VDD, VSS))
* dB below code 7: 7.0 5.8 4.6 3.6 2.6 1.6 0.8 0 for codes 0..7
BDB db VSS V = -7.0 + 1.2*u(v(k)-0.5) + 1.2*u(v(k)-1.5) + 1.0*u(v(k)-2.5) + 1.0*u(v(k)-3.5)
+ + 1.0*u(v(k)-4.5) + 0.8*u(v(k)-5.5) + 0.8*u(v(k)-6.5)
* peak volts into 50 ohm: P7 = 15 dBm + 3.2 * 20 log10(VDDPA / 0.9)
BAT at VSS V = v(on) * sqrt(2*50*1e-3*pwr(10, (15 + v(db) + 64*log10(v(VDDPA, VSS)/0.9))/10))
* settling of a code step: 4 ns
RAS at as 1k
CAS as VSS 4p
* HD2 relative level: -30 dBc at code 0 to -36 dBc at code 7
BH2 h2 VSS V = pwr(10, (-30 - 6*v(k)/7)/20)
* Thevenin source of the output (twice the load's voltage) behind 50 ohm
BRF src VSS V = 2*v(as)*(sin(1.50796447e10*time) - v(h2)*cos(3.01592895e10*time)
+ - 0.01778*sin(4.52389342e10*time))
RSRC src RFOUT 50

* --- bias and clock gating ----------------------------------------------------------------------
BIBN VDD VBN I = 10u * v(on)
XMBN VBN VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XNAP CKN CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNBP CKN TM VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNAN CKN CLK NX VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNBN NX TM VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XIGP CLKG CKN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XIGN CLKG CKN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* --- the real detector and comparator, wired as in top/osapa24.sp -------------------------------
xdet VDD VSS TM VBN RFOUT VTH VDET VREP pa_det
xcmp VDD VSS TM CLKG POL VDET VREP CMPO pa_comp
.ends osapa24
