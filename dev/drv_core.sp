drv_core: pa_bias + pa_drv + input match + coils + pa_core and the top's output network, EN rising with RF present
* Top-level pieces assumed (dev/drv_top.md): input match CM (cap_cmim, 1 pF a side) in
* series and a 12 nH differential coil LM across INP-INN; stage-1 coils 7.5 nH, stage-2
* coils 3.5 nH, each from VDD (top/coil.sp, Q = 8).
.include top/coil.sp
.include benches/inc/rf_drive.sp
.param coil_rfrac=1
.param l1=7.5n l2=3.5n lm=12n
.param ten=10n
VDDB VDDB 0 {vdd}
VDDD VDDD 0 {vdd}
VPA VPA 0 {vdd_pa}
VEN EN 0 PULSE(0 {vdd} {ten} 0.1n 0.1n 1 2)
EENB ENB 0 VDDB EN 1
xsrc RFIP RFIN rf_drive
* input match
XCMP RFIP INP cap_cmim w=25.8u l=25.8u
XCMN RFIN INN cap_cmim w=25.8u l=25.8u
xLM INP INN coil ind={lm} rfrac={coil_rfrac}
* coils
xL1P VDDD S1P coil ind={l1} rfrac={coil_rfrac}
xL1N VDDD S1N coil ind={l1} rfrac={coil_rfrac}
xL2P VDDD S2P coil ind={l2} rfrac={coil_rfrac}
xL2N VDDD S2N coil ind={l2} rfrac={coil_rfrac}
Xbias VDDB 0 EN VGB VBD VBN pa_bias
Xdrv VDDD 0 EN VBD INP INN S1P S1N S2P S2N G1 G2 pa_drv
* output stage as in top/osapa24.sp: pa_core at code 7 (every bank unit out), DC-feed
* coils, lattice balun with its DC block, the drains' and gates' 2f0 traps, 50 ohm load
XCORE D1 D2 G1 G2 VGB ENB 0 0 0 VPA 0 pa_core
XLF1 VPA D1 coil ind=0.90n rfrac={coil_rfrac}
XLF2 VPA D2 coil ind=0.61n rfrac={coil_rfrac}
XLB D1 NBO coil ind=2.52n rfrac={coil_rfrac}
XCB D2 NBO cap_cmim w=34.1u l=34.1u
XCBLK NBO RFOUT cap_cmim w=115.5u l=115.5u
XCD1 D1 DM cap_cmim w=36.5u l=36.5u
XCD2 D2 DM cap_cmim w=36.5u l=36.5u
XLD DM 0 coil ind=0.25n rfrac={coil_rfrac} fq=4.8e9
XCG1 G1 GM cap_cmim w=25.8u l=25.8u
XCG2 G2 GM cap_cmim w=25.8u l=25.8u
XLG GM 0 coil ind=0.55n rfrac={coil_rfrac} fq=4.8e9
RL RFOUT 0 50
* the detector's reference device, as a copy with its drain at VBN, to read VBN's current
EBN nbn 0 VBN 0 1
VBNS nbn DBN 0
XMBN DBN VBN 0 0 sg13_lv_nmos w=2u l=1u ng=1
.control
save v(RFOUT) v(D1) v(D2) v(G1) v(G2) v(VGB) v(VBD) v(VBN) v(VDDD) i(VDDB) i(VDDD) i(VBNS)
* 200 points per RF period
tran 2.083333p 210n 0 2.083333p
linearize v(RFOUT) v(D1) v(D2) v(G1) v(G2) v(VGB) v(VBD) v(VBN) v(VDDD) i(VDDB) i(VDDD) i(VBNS)
let T = 1/2.4e9
let npc = 200
let ten = 10n
let vdd = mean(v(VDDD))
let nall = length(v(G1))
let ncyc = floor(nall/npc)
* final figures over the last 10 cycles
let i1 = nall-1
let i0 = nall-10*npc
let g1seg = v(G1)[i0,i1]
let g2seg = v(G2)[i0,i1]
let vgbseg = v(VGB)[i0,i1]
let g1min = vecmin(g1seg)
let g1max = vecmax(g1seg)
let g2min = vecmin(g2seg)
let g2max = vecmax(g2seg)
let duty1 = mean(g1seg gt vgbseg)
let duty2 = mean(g2seg gt vgbseg)
let vgbf = mean(vgbseg)
let vbdf = mean(v(VBD)[i0,i1])
let vbnf = mean(v(VBN)[i0,i1])
let ibn_ua = mean(i(VBNS)[i0,i1])*1e6
let w = 2*pi*2.4e9
let tt = time[i0,i1]
let vo = v(RFOUT)[i0,i1]
let ca = 2*mean(vo*cos(w*tt))
let sa = 2*mean(vo*sin(w*tt))
let pout_dbm = 10*log10((ca*ca+sa*sa)/100/1e-3)
let dpk = vecmax(v(D1)[i0,i1])
let pdrv_mw = -mean(i(VDDD)[i0,i1])*vdd*1e3
let pbias_mw = -mean(i(VDDB)[i0,i1])*vdd*1e3
* per-cycle gate swing envelope and gate mean
let env = vector(ncyc)
let gmean = vector(ncyc)
let k = 0
while k < ncyc
  let a = k*npc
  let b = a+npc-1
  let seg = v(G1)[a,b]
  let env[k] = vecmax(seg)-vecmin(seg)
  let gmean[k] = mean(seg)
  let k = k+1
end
let envf = mean(env[ncyc-10,ncyc-1])
let gmf = mean(gmean[ncyc-10,ncyc-1])
* last cycle outside +-1 dB of the final swing, and outside 10% of the final gate mean
let kdb = 0
let kdc = 0
let k = 0
while k < ncyc
  if abs(20*log10(env[k]/envf+1e-12)) > 1
    let kdb = k
  end
  if abs(gmean[k]-gmf) > 0.1*gmf
    let kdc = k
  end
  let k = k+1
end
let tswing_ns = ((kdb+1)*T - ten)*1e9
let tgdc_ns = ((kdc+1)*T - ten)*1e9
* bias start-up: last time (on a 1/10-period grid) each output is outside 10% of final
let tb = 0
let idx = 0
while idx < nall
  if abs(v(VGB)[idx]-vgbf) > 0.1*vgbf
    let tb = idx
  end
  if abs(v(VBD)[idx]-vbdf) > 0.1*vbdf
    let tb = idx
  end
  if abs(v(VBN)[idx]-vbnf) > 0.1*vbnf
    let tb = idx
  end
  let idx = idx+20
end
let tbias_ns = (tb+20)*T/npc*1e9 - ten*1e9
echo "g1_min_v = $&g1min"
echo "g1_max_v = $&g1max"
echo "g2_min_v = $&g2min"
echo "g2_max_v = $&g2max"
echo "duty1 = $&duty1"
echo "duty2 = $&duty2"
echo "vgb_v = $&vgbf"
echo "vbd_v = $&vbdf"
echo "vbn_v = $&vbnf"
echo "ibn_ua = $&ibn_ua"
echo "pdrv_mw = $&pdrv_mw"
echo "pout_dbm = $&pout_dbm"
echo "d1_peak_v = $&dpk"
echo "pbias_mw = $&pbias_mw"
echo "swing_pp_v = $&envf"
echo "t_swing_ns = $&tswing_ns"
echo "t_gate_dc_ns = $&tgdc_ns"
echo "t_bias_ns = $&tbias_ns"
.endc
.end
