* det_levels: pa_det alone, the level plan's ends (dev, not sign-off): run at ss_cold for code 0 (0.6 V peak) and at ff_hot for
* code 7 (2.24 V peak). Copies at 0.6, 0.6 x 1.122 (1 dB up) and 2.24 V peak, VTH at each predicted trip (benches/detector.py's
* transfer with this cell's constants); read over 40 to 60 ns. Prints vdet_K_mv, vrep_K_mv, trip_K_mv (VTH + VDET - VREP) for
* K = lo, up, hi; mv_per_db (trip_up - trip_lo); gd_max_v, the follower's largest gate-drain voltage (DD - G) on the 2.24 V copy;
* and dd_hi_v, DD's average there. idd_ua: supply current of a copy with TM = 1 on the 2.24 V sine (VDD pin, VBN excluded);
* idd_off_na: supply current of a copy with TM = 0 and VBN at 0 (the macro's power-down), RF present.
.options reltol=1e-3
.param gf=0.8211 d0=0.0049 tap=0.2758
VDD VDD 0 {vdd}
VTM TM 0 {vdd}
* VBN as pa_bias makes it: 10 uA into a diode w=2u l=1u
IB VDD VBN 10u
XMB VBN VBN 0 0 sg13_lv_nmos w=2u l=1u ng=1
V1 S1 0 SIN(0 0.6 2.4e9)
V2 S2 0 SIN(0 0.6732 2.4e9)
V3 S3 0 SIN(0 2.24 2.4e9)
R1 S1 R1 5
R2 S2 R2 5
R3 S3 R3 5
VT1 T1 0 {0.375*vdd + gf*tap*0.6 - d0}
VT2 T2 0 {0.375*vdd + gf*tap*0.6732 - d0}
VT3 T3 0 {0.375*vdd + gf*tap*2.24 - d0}
X1 VDD 0 TM VBN R1 T1 D1 P1 pa_det
X2 VDD 0 TM VBN R2 T2 D2 P2 pa_det
X3 VDD 0 TM VBN R3 T3 D3 P3 pa_det
VDD4 VDD4 0 {vdd}
X4 VDD4 0 TM VBN R3 T3 D4 P4 pa_det
VDD5 VDD5 0 {vdd}
X5 VDD5 0 0 0 R3 T3 D5 P5 pa_det
CD4 D4 0 430f
CP4 P4 0 430f
CD5 D5 0 430f
CP5 P5 0 430f
CD1 D1 0 430f
CP1 P1 0 430f
CD2 D2 0 430f
CP2 P2 0 430f
CD3 D3 0 430f
CP3 P3 0 430f
.control
save i(vdd4) i(vdd5) v(d1) v(p1) v(t1) v(d2) v(p2) v(t2) v(d3) v(p3) v(t3) v(x3.g) v(x3.dd)
tran 10p 60n 0 5p
meas tran d1 avg v(d1) from=40n to=60n
meas tran p1 avg v(p1) from=40n to=60n
meas tran t1 avg v(t1) from=40n to=60n
meas tran d2 avg v(d2) from=40n to=60n
meas tran p2 avg v(p2) from=40n to=60n
meas tran t2 avg v(t2) from=40n to=60n
meas tran d3 avg v(d3) from=40n to=60n
meas tran p3 avg v(p3) from=40n to=60n
meas tran t3 avg v(t3) from=40n to=60n
meas tran ddh avg v(x3.dd) from=40n to=60n
meas tran i4 avg i(vdd4) from=40n to=60n
meas tran i5 avg i(vdd5) from=40n to=60n
let gdv = v(x3.dd) - v(x3.g)
meas tran gd max gdv from=40n to=60n
let x = d1 * 1000
echo "vdet_lo_mv = $&x"
let x = p1 * 1000
echo "vrep_lo_mv = $&x"
let tr1 = (t1 + d1 - p1) * 1000
echo "trip_lo_mv = $&tr1"
let x = d2 * 1000
echo "vdet_up_mv = $&x"
let x = p2 * 1000
echo "vrep_up_mv = $&x"
let tr2 = (t2 + d2 - p2) * 1000
echo "trip_up_mv = $&tr2"
let x = d3 * 1000
echo "vdet_hi_mv = $&x"
let x = p3 * 1000
echo "vrep_hi_mv = $&x"
let x = (t3 + d3 - p3) * 1000
echo "trip_hi_mv = $&x"
let x = tr2 - tr1
echo "mv_per_db = $&x"
echo "gd_max_v = $&gd"
echo "dd_hi_v = $&ddh"
let x = -i4 * 1e6
echo "idd_ua = $&x"
let x = -i5 * 1e9
echo "idd_off_na = $&x"
.endc
.end
