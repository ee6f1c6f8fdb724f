pout: osapa24 at code 7, steady state, 0 dBm differential drive
* Rows: pout, pae, pdc, hd2 (project), hd3, pae_typical. Also prints the delivered input
* power, and each supply's and block's DC power (R1: the stage's DC current), and the
* lowest voltage of the six bank nodes X (R3: at code 7 every unit is out and its X is
* held at VDDPA; project row bank_off: no bank switch's drain junction forward-biased),
* and vd_on_v: each switch's drain voltage at its turn-on, the sample where its gate
* rises through VGB (the hv replica's level), averaged over the analysed cycles; the
* larger of the two (class-E zero-voltage turn-on, design review F2).
* Loss row: coils carry their full DC resistance (coil_rfrac = 1).
* Steady state: EN high from the start; the last 10 RF cycles of 40 ns are analysed,
* with the Fourier sums over those whole cycles (200 points a cycle).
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
save v(vdd) v(vddpa) v(rfout) v(rfip) v(rfin) i(vsp) i(vsn) i(vvdd) i(vvpa) i(v.x1.vidrv) i(v.x1.vibias) v(x1.d1) v(x1.d2)
+ v(x1.g1) v(x1.g2) v(x1.vgb) v(x1.xcore.x01) v(x1.xcore.x02) v(x1.xcore.x11) v(x1.xcore.x12) v(x1.xcore.x21) v(x1.xcore.x22)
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
let i_stage_ma = -mean(i(vvpa)[0,m])*1e3
let p_drv_mw = mean(i(v.x1.vidrv)[0,m])*vddv*1e3
let p_bias_mw = mean(i(v.x1.vibias)[0,m])*vddv*1e3
let p_vdd_mw = p_vdd_w*1e3
let vd_peak_v = max(vecmax(v(x1.d1)), vecmax(v(x1.d2)))
echo "pout_dbm = $&pout_dbm"
echo "pae_pct = $&pae_pct"
echo "pdc_mw = $&pdc_mw"
echo "hd2_dbc = $&hd2_dbc"
echo "hd3_dbc = $&hd3_dbc"
echo "pin_dbm = $&pin_dbm"
echo "drain_eff_pct = $&de_pct"
echo "i_stage_ma = $&i_stage_ma"
echo "p_vdd_mw = $&p_vdd_mw"
echo "p_drv_mw = $&p_drv_mw"
echo "p_bias_mw = $&p_bias_mw"
echo "vd_peak_v = $&vd_peak_v"
* turn-on: rising crossings of G - VGB between consecutive samples (2.08 ps apart)
let gx1 = (v(x1.g1)[0,m] - v(x1.vgb)[0,m]) gt 0
let gx2 = (v(x1.g2)[0,m] - v(x1.vgb)[0,m]) gt 0
let up1 = (gx1[1,m] - gx1[0,m-1]) gt 0.5
let up2 = (gx2[1,m] - gx2[0,m-1]) gt 0.5
let n_on1 = mean(up1)*length(up1)
let n_on2 = mean(up2)*length(up2)
if n_on1 < ncyc - 1 or n_on2 < ncyc - 1
  echo "error: $&n_on1 and $&n_on2 gate turn-ons in $&ncyc cycles: no vd_on_v"
else
  let vd_on1 = mean(up1*v(x1.d1)[1,m])*length(up1)/n_on1
  let vd_on2 = mean(up2*v(x1.d2)[1,m])*length(up2)/n_on2
  let vd_on_v = max(vd_on1, vd_on2)
  echo "vd_on_v = $&vd_on_v"
end
let xa = min(min(vecmin(v(x1.xcore.x01)), vecmin(v(x1.xcore.x02))), vecmin(v(x1.xcore.x11)))
let xb = min(min(vecmin(v(x1.xcore.x12)), vecmin(v(x1.xcore.x21))), vecmin(v(x1.xcore.x22)))
let bank_node_min_v = min(xa, xb)
echo "bank_node_min_v = $&bank_node_min_v"
.endc
.end
