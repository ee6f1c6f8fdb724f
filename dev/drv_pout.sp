drv_pout: osapa24 at code 7, steady state, 0 dBm drive; the pout bench plus gate, drain and driver figures
* Same circuit and analysis as benches/pout.sp (code 7, coil_rfrac = 1, last 10 RF cycles
* of 40 ns). Adds, over those cycles: G1's lowest and highest value, the duty (share of
* time G1 is above VGB, as benches/vpeak.sp takes it), VGB, the drain minimum and maximum,
* the stage-1/stage-2 drain extremes, each coil-fed block's DC power, and the switch's
* on-state drain voltage (mean of V(D1) while G1 > VGB). Writes one RF cycle of the
* waveforms to wave.txt in the run folder (for a hand look; not kept).
.include top/coil.sp
.include top/osapa24.sp
.include benches/inc/rf_drive.sp
.param coil_rfrac=1
VVDD VDD 0 {vdd}
VVPA VDDPA 0 {vdd_pa}
VEN EN 0 {vdd}
VC2 CODE2 0 {vdd}
VC1 CODE1 0 {vdd}
VC0 CODE0 0 {vdd}
VTM TM 0 0
VCK CLK 0 0
VPO POL 0 0
VVT VTH 0 0
XSRC SP SN rf_drive
VSP SP RFIP 0
VSN SN RFIN 0
X1 RFIP RFIN RFOUT EN CODE2 CODE1 CODE0 TM CLK POL VTH CMPO VDD VDDPA 0 osapa24
RL RFOUT 0 50
.control
save v(vdd) v(vddpa) v(rfout) v(rfip) v(rfin) i(vsp) i(vsn) i(vvdd) i(vvpa) i(v.x1.vidrv) i(v.x1.vibias)
+ v(x1.d1) v(x1.d2) v(x1.g1) v(x1.g2) v(x1.vgb) v(x1.vbd) v(x1.s1p) v(x1.s2p) v(x1.inp) v(x1.xdrv.x2p)
+ v(x1.xdrv.t2) v(x1.xdrv.t1)
let T = 1/2.4e9
let ncyc = 10
let tstop = 40e-9
let tst = tstop - ncyc*T
tran 2.0833e-12 40n $&tst
linearize
let vddv = v(vdd)[0]
let vpav = v(vddpa)[0]
let n = length(time)
let m = n - 2
let w = 2*pi*2.4e9
let vo = v(rfout)[0,m]
let tv = time[0,m]
let a1 = 2*mean(vo*cos(w*tv))
let b1 = 2*mean(vo*sin(w*tv))
let a2 = 2*mean(vo*cos(2*w*tv))
let b2 = 2*mean(vo*sin(2*w*tv))
let a3 = 2*mean(vo*cos(3*w*tv))
let b3 = 2*mean(vo*sin(3*w*tv))
let v1 = sqrt(a1*a1 + b1*b1)
let v2 = sqrt(a2*a2 + b2*b2)
let v3 = sqrt(a3*a3 + b3*b3)
let pout_w = v1*v1/(2*50)
let pout_dbm = 10*log10(pout_w/1e-3)
let hd2_dbc = 20*log10(v2/v1)
let hd3_dbc = 20*log10(v3/v1)
let pin_w = mean(v(rfip)[0,m]*i(vsp)[0,m] + v(rfin)[0,m]*i(vsn)[0,m])
let pin_dbm = 10*log10(pin_w/1e-3)
let p_vdd_w = -mean(i(vvdd)[0,m])*vddv
let p_vddpa_w = -mean(i(vvpa)[0,m])*vpav
let pdc_w = p_vdd_w + p_vddpa_w
let pdc_mw = pdc_w*1e3
let pae_pct = 100*(pout_w - pin_w)/pdc_w
let de_pct = 100*pout_w/p_vddpa_w
let p_drv_mw = mean(i(v.x1.vidrv)[0,m])*vddv*1e3
let p_pa_mw = p_vddpa_w*1e3
let g1 = v(x1.g1)[0,m]
let vgb = v(x1.vgb)[0,m]
let g1_min_v = vecmin(g1)
let g1_max_v = vecmax(g1)
let g1_mean_v = mean(g1)
let vgb_v = mean(vgb)
let vbd_v = mean(v(x1.vbd)[0,m])
let duty_pct = 100*mean(g1 gt vgb)
let duty2_pct = 100*mean(v(x1.g2)[0,m] gt vgb)
let d1 = v(x1.d1)[0,m]
let d1_max_v = vecmax(d1)
let d1_min_v = vecmin(d1)
let d2_max_v = vecmax(v(x1.d2)[0,m])
let d2_min_v = vecmin(v(x1.d2)[0,m])
let ison = g1 gt vgb
let d1_on_mean_v = mean(d1*ison)/mean(ison)
let s2_min_v = vecmin(v(x1.s2p)[0,m])
let s2_max_v = vecmax(v(x1.s2p)[0,m])
let s1_min_v = vecmin(v(x1.s1p)[0,m])
let s1_max_v = vecmax(v(x1.s1p)[0,m])
let x2_min_v = vecmin(v(x1.xdrv.x2p)[0,m])
let x2_max_v = vecmax(v(x1.xdrv.x2p)[0,m])
let inp_pp_v = vecmax(v(x1.inp)[0,m]) - vecmin(v(x1.inp)[0,m])
let t2_mean_v = mean(v(x1.xdrv.t2)[0,m])
let t1_mean_v = mean(v(x1.xdrv.t1)[0,m])
let t1_max_v = vecmax(v(x1.xdrv.t1)[0,m])
echo "pout_dbm = $&pout_dbm"
echo "pae_pct = $&pae_pct"
echo "pdc_mw = $&pdc_mw"
echo "hd2_dbc = $&hd2_dbc"
echo "hd3_dbc = $&hd3_dbc"
echo "pin_dbm = $&pin_dbm"
echo "drain_eff_pct = $&de_pct"
echo "p_pa_mw = $&p_pa_mw"
echo "p_drv_mw = $&p_drv_mw"
echo "g1_min_v = $&g1_min_v"
echo "g1_max_v = $&g1_max_v"
echo "g1_mean_v = $&g1_mean_v"
echo "vgb_v = $&vgb_v"
echo "vbd_v = $&vbd_v"
echo "duty_pct = $&duty_pct"
echo "duty2_pct = $&duty2_pct"
echo "d1_max_v = $&d1_max_v"
echo "d1_min_v = $&d1_min_v"
echo "d2_max_v = $&d2_max_v"
echo "d2_min_v = $&d2_min_v"
echo "d1_on_mean_v = $&d1_on_mean_v"
echo "s2_min_v = $&s2_min_v"
echo "s2_max_v = $&s2_max_v"
echo "s1_min_v = $&s1_min_v"
echo "s1_max_v = $&s1_max_v"
echo "x2_min_v = $&x2_min_v"
echo "x2_max_v = $&x2_max_v"
echo "inp_pp_v = $&inp_pp_v"
echo "t2_mean_v = $&t2_mean_v"
echo "t1_mean_v = $&t1_mean_v"
echo "t1_max_v = $&t1_max_v"
let c0 = m - 200
wrdata wave.txt v(x1.g1)[c0,m] v(x1.g2)[c0,m] v(x1.d1)[c0,m] v(x1.d2)[c0,m] v(x1.s2p)[c0,m] v(x1.xdrv.x2p)[c0,m] v(rfout)[c0,m] v(x1.vgb)[c0,m]
.endc
.end
