* det_transfer: pa_det alone, its transfer from RFOUT amplitude to the trip level (dev, not sign-off).
* Four copies of pa_det, each on its own 2.4 GHz sine at RFOUT (0.9, 1.22, 1.6, 2.0 V peak: the
* codes' range at tt and more) with VTH held near its trip, and a fifth with no RF (its G is Vg0);
* after 200 ns of settling the trip is read as VTH + (VDET - VREP) (the replica follows VTH with a
* slope of about 1) and the half peak-to-peak swing of the follower's gate G, A. benches/detector.py
* takes its constants from here:
*   Vtrip - Vg0 = G_F * A - D0,   A = TAP * Vpk,   Vg0 = KDIV * VDD
* Prints trip_K, a_K, g_K = (trip_K - Vg0) / a_K and tap_K = a_K / Vpk for K = 1..4, kdiv, tap (the mean
* of tap_K), the least-squares g_f and d0 over the four, and resid_mv (the largest |residual|).
.options reltol=3e-4
VDD VDD 0 {vdd}
VTM TM 0 {vdd}
* VBN as pa_bias makes it: 10 uA into a diode w=2u l=1u
IB VDD VBN 10u
XMB VBN VBN 0 0 sg13_lv_nmos w=2u l=1u ng=1
.param gf=0.8211 d0=0.0049 tap=0.2758
V1 R1 0 SIN(0 0.9 2.4e9)
V2 R2 0 SIN(0 1.22 2.4e9)
V3 R3 0 SIN(0 1.6 2.4e9)
V4 R4 0 SIN(0 2.0 2.4e9)
VT1 T1 0 {0.375*vdd + gf*tap*0.9 - d0}
VT2 T2 0 {0.375*vdd + gf*tap*1.22 - d0}
VT3 T3 0 {0.375*vdd + gf*tap*1.6 - d0}
VT4 T4 0 {0.375*vdd + gf*tap*2.0 - d0}
X1 VDD 0 TM VBN R1 T1 D1 P1 pa_det
X2 VDD 0 TM VBN R2 T2 D2 P2 pa_det
X3 VDD 0 TM VBN R3 T3 D3 P3 pa_det
X4 VDD 0 TM VBN R4 T4 D4 P4 pa_det
VT0 T0 0 {0.375*vdd}
X0 VDD 0 TM VBN 0 T0 Q0 Q0P pa_det
.control
save v(x0.g) v(vdd) v(d1) v(p1) v(t1) v(x1.g) v(d2) v(p2) v(t2) v(x2.g) v(d3) v(p3) v(t3) v(x3.g) v(d4) v(p4) v(t4) v(x4.g)
tran 10p 250n 0 10p
meas tran vddv avg v(vdd) from=200n to=250n
meas tran vg0 avg v(x0.g) from=200n to=250n
let kdiv = vg0 / vddv
echo "kdiv = $&kdiv"
meas tran det1 avg v(d1) from=200n to=250n
meas tran rep1 avg v(p1) from=200n to=250n
meas tran th1 avg v(t1) from=200n to=250n
meas tran gmax1 max v(x1.g) from=200n to=250n
meas tran gavg1 avg v(x1.g) from=200n to=250n
meas tran gmin1 min v(x1.g) from=200n to=250n
let trip1 = th1 + det1 - rep1
let a1 = (gmax1 - gmin1) / 2
let g1 = (trip1 - vg0) / a1
echo "trip_1 = $&trip1"
echo "a_1 = $&a1"
echo "g_1 = $&g1"
meas tran det2 avg v(d2) from=200n to=250n
meas tran rep2 avg v(p2) from=200n to=250n
meas tran th2 avg v(t2) from=200n to=250n
meas tran gmax2 max v(x2.g) from=200n to=250n
meas tran gavg2 avg v(x2.g) from=200n to=250n
meas tran gmin2 min v(x2.g) from=200n to=250n
let trip2 = th2 + det2 - rep2
let a2 = (gmax2 - gmin2) / 2
let g2 = (trip2 - vg0) / a2
echo "trip_2 = $&trip2"
echo "a_2 = $&a2"
echo "g_2 = $&g2"
meas tran det3 avg v(d3) from=200n to=250n
meas tran rep3 avg v(p3) from=200n to=250n
meas tran th3 avg v(t3) from=200n to=250n
meas tran gmax3 max v(x3.g) from=200n to=250n
meas tran gavg3 avg v(x3.g) from=200n to=250n
meas tran gmin3 min v(x3.g) from=200n to=250n
let trip3 = th3 + det3 - rep3
let a3 = (gmax3 - gmin3) / 2
let g3 = (trip3 - vg0) / a3
echo "trip_3 = $&trip3"
echo "a_3 = $&a3"
echo "g_3 = $&g3"
meas tran det4 avg v(d4) from=200n to=250n
meas tran rep4 avg v(p4) from=200n to=250n
meas tran th4 avg v(t4) from=200n to=250n
meas tran gmax4 max v(x4.g) from=200n to=250n
meas tran gavg4 avg v(x4.g) from=200n to=250n
meas tran gmin4 min v(x4.g) from=200n to=250n
let trip4 = th4 + det4 - rep4
let a4 = (gmax4 - gmin4) / 2
let g4 = (trip4 - vg0) / a4
echo "trip_4 = $&trip4"
echo "a_4 = $&a4"
echo "g_4 = $&g4"
let vp = vector(4)
let vp[0] = 0.9
let vp[1] = 1.22
let vp[2] = 1.6
let vp[3] = 2.0
let av = vector(4)
let av[0] = a1
let av[1] = a2
let av[2] = a3
let av[3] = a4
let yv = vector(4)
let yv[0] = trip1 - vg0
let yv[1] = trip2 - vg0
let yv[2] = trip3 - vg0
let yv[3] = trip4 - vg0
let tp = mean(av / vp)
let am = mean(av)
let ym = mean(yv)
let gf = mean((av - am) * (yv - ym)) / mean((av - am) * (av - am))
let dz = gf * am - ym
let res = yv - (gf * av - dz)
let rmax = vecmax(abs(res)) * 1000
echo "tap = $&tp"
echo "g_f = $&gf"
echo "d0 = $&dz"
echo "resid_mv = $&rmax"
let tk = a1 / 0.9
echo "tap_1 = $&tk"
let tk = a2 / 1.22
echo "tap_2 = $&tk"
let tk = a3 / 1.6
echo "tap_3 = $&tk"
let tk = a4 / 2.0
echo "tap_4 = $&tk"
.endc
.end
