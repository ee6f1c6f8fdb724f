pdown: osapa24 power-down current, code 0, RF idle and 0 dBm present
* Row: ipd (ff_hot). Leakage row: coils with zero DC resistance (coil_rfrac = 0).
* Two copies of the macro in one transient: X1 with the RF drive idle (amp = 0), X2
* with the 0 dBm drive present. EN = 0 and CODE = 0 (every Cx unit requested) on both.
* The current of both supplies of each copy is averaged over the last 20 RF cycles of
* 100 ns (R6: a failed operating point would leave the start wrong, so it is read late
* in a transient); the larger of the two counts (ipd_ua). Also printed (R1, R4, R6):
* each copy's VDDPA current, the DC current of the balun's series coil LB and of the
* feed coils, V(G1) and V(G2), and each block's VDD current.
.include top/coil.sp
.include top/osapa24.sp
.include benches/inc/rf_drive.sp
.param coil_rfrac=0
VEN EN 0 0
VC2 CODE2 0 0
VC1 CODE1 0 0
VC0 CODE0 0 0
VTM TM 0 0
VCK CLK 0 0
VPO POL 0 0
VVT VTH 0 0
* copy 1: RF idle
VDD1 VDD1 0 {vdd}
VPA1 VPA1 0 {vdd_pa}
XS1 RFIP1 RFIN1 rf_drive amp=0
X1 RFIP1 RFIN1 RFOUT1 EN CODE2 CODE1 CODE0 TM CLK POL VTH CMPO1 VDD1 VPA1 0 osapa24
RL1 RFOUT1 0 50
* copy 2: 0 dBm present
VDD2 VDD2 0 {vdd}
VPA2 VPA2 0 {vdd_pa}
XS2 RFIP2 RFIN2 rf_drive
X2 RFIP2 RFIN2 RFOUT2 EN CODE2 CODE1 CODE0 TM CLK POL VTH CMPO2 VDD2 VPA2 0 osapa24
RL2 RFOUT2 0 50
.control
save i(vdd1) i(vpa1) i(vdd2) i(vpa2) v(x1.g1) v(x1.g2) v(x2.g1) v(x2.g2)
+ i(v.x1.vibias) i(v.x1.vidrv) i(v.x1.videt) i(v.x1.vicmp)
+ i(v.x2.vibias) i(v.x2.vidrv) i(v.x2.videt) i(v.x2.vicmp)
+ @l.x1.xlb.l1[i] @l.x2.xlb.l1[i] @l.x1.xlf1.l1[i] @l.x2.xlf1.l1[i] @l.x2.xlf2.l1[i]
let T = 1/2.4e9
let dt = T/24
let tst = 100e-9 - 20*T
tran $&dt 100n $&tst $&dt
linearize
let m = length(time) - 2
let ipd_idle_ua = -mean(i(vdd1)[0,m] + i(vpa1)[0,m])*1e6
let ipd_rf_ua = -mean(i(vdd2)[0,m] + i(vpa2)[0,m])*1e6
let ipd_ua = max(ipd_idle_ua, ipd_rf_ua)
let ivddpa_idle_na = -mean(i(vpa1)[0,m])*1e9
let ivddpa_rf_na = -mean(i(vpa2)[0,m])*1e9
let ivdd_idle_na = -mean(i(vdd1)[0,m])*1e9
let ivdd_rf_na = -mean(i(vdd2)[0,m])*1e9
let ilb_idle_na = mean(@l.x1.xlb.l1[i][0,m])*1e9
let ilb_rf_na = mean(@l.x2.xlb.l1[i][0,m])*1e9
let ilf1_rf_na = mean(@l.x2.xlf1.l1[i][0,m])*1e9
let ilf2_rf_na = mean(@l.x2.xlf2.l1[i][0,m])*1e9
let vg1_rf_mv = mean(v(x2.g1)[0,m])*1e3
let vg2_rf_mv = mean(v(x2.g2)[0,m])*1e3
let vg_rf_max_mv = max(vecmax(v(x2.g1)), vecmax(v(x2.g2)))*1e3
let ibias_rf_na = mean(i(v.x2.vibias)[0,m])*1e9
let idrv_rf_na = mean(i(v.x2.vidrv)[0,m])*1e9
let idet_rf_na = mean(i(v.x2.videt)[0,m])*1e9
let icmp_rf_na = mean(i(v.x2.vicmp)[0,m])*1e9
let idrv_idle_na = mean(i(v.x1.vidrv)[0,m])*1e9
echo "ipd_ua = $&ipd_ua"
echo "ipd_idle_ua = $&ipd_idle_ua"
echo "ipd_rf_ua = $&ipd_rf_ua"
echo "ivddpa_idle_na = $&ivddpa_idle_na"
echo "ivddpa_rf_na = $&ivddpa_rf_na"
echo "ivdd_idle_na = $&ivdd_idle_na"
echo "ivdd_rf_na = $&ivdd_rf_na"
echo "ilb_idle_na = $&ilb_idle_na"
echo "ilb_rf_na = $&ilb_rf_na"
echo "ilf1_rf_na = $&ilf1_rf_na"
echo "ilf2_rf_na = $&ilf2_rf_na"
echo "vg1_rf_mv = $&vg1_rf_mv"
echo "vg2_rf_mv = $&vg2_rf_mv"
echo "vg_rf_max_mv = $&vg_rf_max_mv"
echo "ibias_rf_na = $&ibias_rf_na"
echo "idrv_rf_na = $&idrv_rf_na"
echo "idrv_idle_na = $&idrv_idle_na"
echo "idet_rf_na = $&idet_rf_na"
echo "icmp_rf_na = $&icmp_rf_na"
.endc
.end
