stage_pout: osapa24 (dev/stage_top.sp) at code 7, steady state, 0 dBm drive; pout's figures plus each coil's loss
* The analysis of benches/pout.sp (code 7, coil_rfrac = 1, last 10 RF cycles of 40 ns),
* on dev/stage_top.sp, whose network values are the .param lines below (--at moves them).
* Adds: each coil's loss, the mean of i^2 Rdc in its series resistance over the analysed
* cycles (ploss_X_mw; for LF1 also from the voltage across Rdc, v^2/R, as a check), the
* output coils' loss in dB, 10 log10((Pout + P_coils_out)/Pout), the driver coils' total,
* the gate extremes and duty, the drain extremes, and the stage's DC power.
* Its defaults are the landed design plus the stubs that let --at switch on the tried
* elements (37 fF cross caps D2-G1 and D1-G2, 37 fF at NBO, an open trap at RFOUT, 1 mohm
* under LD): 15.325 dBm at tt against 15.36 on benches/pout.sp.
.include top/coil.sp
.include dev/stage_top.sp
.include benches/inc/rf_drive.sp
.param coil_rfrac=1
.param g_msw=60 g_cp1w=26.5u g_cp2w=11.5u
.param g_m2=6 g_w1=150u g_ng1=30 g_cc1w=47.6u g_cc2w=152.8u g_mbd=32 g_wr=240u
.param g_lm=13.2n g_ciw=17.8u g_l1=6.0n g_l2=0.75n
.param g_lf1=0.90n g_lf2=0.61n g_lb=2.52n g_cbw=34.1u g_cblkw=115.5u
.param g_cdw=36.5u g_ld=0.25n g_rdm=1e-3
.param g_cgw=25.8u g_lg=0.55n
.param g_amp=0.3645 g_cnw=5u
.param g_ctw=10u g_lt=1n g_rt=1e9 g_csw=5u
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
XSRC SP SN rf_drive amp={g_amp}
VSP SP RFIP 0
VSN SN RFIN 0
X1 RFIP RFIN RFOUT EN CODE2 CODE1 CODE0 TM CLK POL VTH CMPO VDD VDDPA 0 osapa24
RL RFOUT 0 50
.control
save v(vdd) v(vddpa) v(rfout) v(rfip) v(rfin) i(vsp) i(vsn) i(vvdd) i(vvpa) i(v.x1.vidrv) i(v.x1.vibias) v(x1.d1) v(x1.d2)
+ v(x1.g1) v(x1.g2) v(x1.vgb) v(x1.xcore.x01) v(x1.xcore.x02) v(x1.xcore.x11) v(x1.xcore.x12) v(x1.xcore.x21) v(x1.xcore.x22)
+ v(x1.xdrv.t2) v(x1.xdrv.t1) i(v.x1.vpg1) i(v.x1.vpg2) v(x1.xlf1.m) v(x1.s2p) v(x1.s1p) v(x1.xdrv.x2p) v(x1.inp)
+ @r.x1.xlf1.rdc[i] @r.x1.xlf2.rdc[i] @r.x1.xlb.rdc[i] @r.x1.xld.rdc[i] @r.x1.xlt.rdc[i]
+ @r.x1.xlm.rdc[i] @r.x1.xl1p.rdc[i] @r.x1.xl1n.rdc[i] @r.x1.xl2p.rdc[i] @r.x1.xl2n.rdc[i] @r.x1.xlg.rdc[i]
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
let p_vdd_w = -mean(i(vvdd)[0,m])*vddv
let p_vddpa_w = -mean(i(vvpa)[0,m])*vpav
let pdc_w = p_vdd_w + p_vddpa_w
let pdc_mw = pdc_w*1e3
let pae_pct = 100*(pout_w - pin_w)/pdc_w
let de_pct = 100*pout_w/p_vddpa_w
let p_pa_mw = p_vddpa_w*1e3
let p_drv_mw = mean(i(v.x1.vidrv)[0,m])*vddv*1e3
let p_bias_mw = mean(i(v.x1.vibias)[0,m])*vddv*1e3
echo "pout_dbm = $&pout_dbm"
echo "pae_pct = $&pae_pct"
echo "pdc_mw = $&pdc_mw"
echo "hd2_dbc = $&hd2_dbc"
echo "hd3_dbc = $&hd3_dbc"
echo "drain_eff_pct = $&de_pct"
echo "p_pa_mw = $&p_pa_mw"
echo "p_drv_mw = $&p_drv_mw"
echo "p_bias_mw = $&p_bias_mw"
* coil losses: mean of i^2 * Rdc over the analysed cycles, mW
let pco = 0
let ic = @r.x1.xlf1.rdc[i]
let rc = @r.x1.xlf1.rdc[resistance]
let pl = mean(ic[0,m]*ic[0,m])*rc*1e3
echo "ploss_xlf1_mw = $&pl"
let pco = pco + pl
let ic = @r.x1.xlf2.rdc[i]
let rc = @r.x1.xlf2.rdc[resistance]
let pl = mean(ic[0,m]*ic[0,m])*rc*1e3
echo "ploss_xlf2_mw = $&pl"
let pco = pco + pl
let ic = @r.x1.xlb.rdc[i]
let rc = @r.x1.xlb.rdc[resistance]
let pl = mean(ic[0,m]*ic[0,m])*rc*1e3
echo "ploss_xlb_mw = $&pl"
let pco = pco + pl
let ic = @r.x1.xld.rdc[i]
let rc = @r.x1.xld.rdc[resistance]
let pl = mean(ic[0,m]*ic[0,m])*rc*1e3
echo "ploss_xld_mw = $&pl"
let pco = pco + pl
let ic = @r.x1.xlt.rdc[i]
let rc = @r.x1.xlt.rdc[resistance]
let pl = mean(ic[0,m]*ic[0,m])*rc*1e3
echo "ploss_xlt_mw = $&pl"
let pco = pco + pl
let pdrvc = 0
let ic = @r.x1.xlm.rdc[i]
let rc = @r.x1.xlm.rdc[resistance]
let pl = mean(ic[0,m]*ic[0,m])*rc*1e3
echo "ploss_xlm_mw = $&pl"
let pdrvc = pdrvc + pl
let ic = @r.x1.xl1p.rdc[i]
let rc = @r.x1.xl1p.rdc[resistance]
let pl = mean(ic[0,m]*ic[0,m])*rc*1e3
echo "ploss_xl1p_mw = $&pl"
let pdrvc = pdrvc + pl
let ic = @r.x1.xl1n.rdc[i]
let rc = @r.x1.xl1n.rdc[resistance]
let pl = mean(ic[0,m]*ic[0,m])*rc*1e3
echo "ploss_xl1n_mw = $&pl"
let pdrvc = pdrvc + pl
let ic = @r.x1.xl2p.rdc[i]
let rc = @r.x1.xl2p.rdc[resistance]
let pl = mean(ic[0,m]*ic[0,m])*rc*1e3
echo "ploss_xl2p_mw = $&pl"
let pdrvc = pdrvc + pl
let ic = @r.x1.xl2n.rdc[i]
let rc = @r.x1.xl2n.rdc[resistance]
let pl = mean(ic[0,m]*ic[0,m])*rc*1e3
echo "ploss_xl2n_mw = $&pl"
let pdrvc = pdrvc + pl
let ic = @r.x1.xlg.rdc[i]
let rc = @r.x1.xlg.rdc[resistance]
let pl = mean(ic[0,m]*ic[0,m])*rc*1e3
echo "ploss_xlg_mw = $&pl"
let pdrvc = pdrvc + pl
let i1 = 1e3*(mean(@r.x1.xl1p.rdc[i][0,m]) + mean(@r.x1.xl1n.rdc[i][0,m]))
let i2 = 1e3*(mean(@r.x1.xl2p.rdc[i][0,m]) + mean(@r.x1.xl2n.rdc[i][0,m]))
echo "i_stage1_ma = $&i1"
echo "i_stage2_ma = $&i2"
let rlf1 = @r.x1.xlf1.rdc[resistance]
let vr = v(x1.xlf1.m)[0,m] - v(x1.d1)[0,m]
let plf1v = mean(vr*vr)/rlf1*1e3
echo "ploss_xlf1_v_mw = $&plf1v"
let coil_out_db = 10*log10((pout_w*1e3 + pco)/(pout_w*1e3))
let pg = 1e3*(mean(v(x1.g1)[0,m]*i(v.x1.vpg1)[0,m]) + mean(v(x1.g2)[0,m]*i(v.x1.vpg2)[0,m]))
echo "p_gate_mw = $&pg"
echo "p_coils_out_mw = $&pco"
echo "coil_loss_out_db = $&coil_out_db"
echo "p_coils_drv_mw = $&pdrvc"
let g1 = v(x1.g1)[0,m]
let vgb = v(x1.vgb)[0,m]
let g1_min_v = vecmin(g1)
let g1_max_v = vecmax(g1)
let vgb_v = mean(vgb)
let duty_pct = 100*mean(g1 gt vgb)
let d1_max_v = vecmax(v(x1.d1)[0,m])
let d2_max_v = vecmax(v(x1.d2)[0,m])
let d1_min_v = vecmin(v(x1.d1)[0,m])
let d2_min_v = vecmin(v(x1.d2)[0,m])
let s2_max_v = vecmax(v(x1.s2p)[0,m])
let s2_min_v = vecmin(v(x1.s2p)[0,m])
let x2_max_v = vecmax(v(x1.xdrv.x2p)[0,m])
let x2_min_v = vecmin(v(x1.xdrv.x2p)[0,m])
let s1_max_v = vecmax(v(x1.s1p)[0,m])
let s1_min_v = vecmin(v(x1.s1p)[0,m])
let inp_max_v = vecmax(v(x1.inp)[0,m])
let inp_min_v = vecmin(v(x1.inp)[0,m])
echo "x2_max_v = $&x2_max_v"
echo "x2_min_v = $&x2_min_v"
echo "s1_max_v = $&s1_max_v"
echo "s1_min_v = $&s1_min_v"
echo "inp_max_v = $&inp_max_v"
echo "inp_min_v = $&inp_min_v"
let t2_mean_v = mean(v(x1.xdrv.t2)[0,m])
let t1_mean_v = mean(v(x1.xdrv.t1)[0,m])
echo "t2_mean_v = $&t2_mean_v"
echo "t1_mean_v = $&t1_mean_v"
echo "g1_min_v = $&g1_min_v"
echo "g1_max_v = $&g1_max_v"
echo "vgb_v = $&vgb_v"
echo "duty_pct = $&duty_pct"
echo "d1_max_v = $&d1_max_v"
echo "d2_max_v = $&d2_max_v"
echo "d1_min_v = $&d1_min_v"
echo "d2_min_v = $&d2_min_v"
echo "s2_max_v = $&s2_max_v"
echo "s2_min_v = $&s2_min_v"
let gx1 = (v(x1.g1)[0,m] - v(x1.vgb)[0,m]) gt 0
let gx2 = (v(x1.g2)[0,m] - v(x1.vgb)[0,m]) gt 0
let up1 = (gx1[1,m] - gx1[0,m-1]) gt 0.5
let up2 = (gx2[1,m] - gx2[0,m-1]) gt 0.5
let n_on1 = mean(up1)*length(up1)
let n_on2 = mean(up2)*length(up2)
let vd_on1 = mean(up1*v(x1.d1)[1,m])*length(up1)/n_on1
let vd_on2 = mean(up2*v(x1.d2)[1,m])*length(up2)/n_on2
echo "vd_on1_v = $&vd_on1"
echo "vd_on2_v = $&vd_on2"
let xa = min(min(vecmin(v(x1.xcore.x01)), vecmin(v(x1.xcore.x02))), vecmin(v(x1.xcore.x11)))
let xb = min(min(vecmin(v(x1.xcore.x12)), vecmin(v(x1.xcore.x21))), vecmin(v(x1.xcore.x22)))
let bank_node_min_v = min(xa, xb)
echo "bank_node_min_v = $&bank_node_min_v"
let c0 = m - 400
wrdata coils.txt @r.x1.xlb.rdc[i][0,m] @r.x1.xlf1.rdc[i][0,m] @r.x1.xlf2.rdc[i][0,m] @r.x1.xld.rdc[i][0,m] v(x1.d1)[0,m] v(x1.d2)[0,m] v(rfout)[0,m]
wrdata wave.txt v(x1.g1)[c0,m] v(x1.g2)[c0,m] v(x1.d1)[c0,m] v(x1.d2)[c0,m] v(rfout)[c0,m] v(x1.vgb)[c0,m]
.endc
.end
