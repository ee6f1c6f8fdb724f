vpeak: osapa24 drain peak and device stress over all eight codes, walk 0-7-0
* Row: vds_peak (at VDDPA = 0.95 V, set by the row's `at`); project rows hv_stress and
* lv_stress through the post script benches/stress.py (worst terminal pair of every
* device of each class over the whole run). Stress row: coil_rfrac = 0 (R5: no credit
* for the coils' DC drop).
* Codes: 0 for 24 ns from an on-state operating point, then 1..7 and back 6..0, 20 ns
* each (the code walk of the stress rule). For each code's first visit the last 9 RF
* cycles of its dwell give: the drain peak, the duty (share of time with V(G1) above
* VGB, the hv replica's level), the output power and the drains' common-mode 2f0
* amplitude (R3), and the lowest bank-node voltage once settled. Over the whole walk: the drain peak, the lowest and the highest
* voltage of every bank node X (R3), the lowest switch-gate voltage over the walk (R4;
* gate_min_en_v over the enable edge), and the code
* range and smallest code step of the output power.
* Enable edge with RF present (R5, G4): after the walk, code 7 from 304 ns, EN low from
* 304 to 324 ns while the RF drive runs on, then EN high to 424 ns; its drain peak
* (vd_peak_en_v) and its terminal voltages (stress.py reads the whole run) count.
* vdg_max_v: the largest drain-to-gate voltage of either switch over the whole run
* (the drain peak plus the gate's undershoot; design target 3.5 V at ff_hot, 0.95 V).
.include top/coil.sp
.include top/osapa24.sp
.include benches/inc/rf_drive.sp
.param coil_rfrac=0
VVDD VDD 0 {vdd}
VVPA VDDPA 0 {vdd_pa}
VEN EN 0 PWL(0n {vdd} 304n {vdd} 304.1n {0} 324n {0} 324.1n {vdd})
VC2 CODE2 0 PWL(0n {0} 84n {0} 84.2n {vdd} 224n {vdd} 224.2n {0} 304n {0} 304.2n {vdd})
VC1 CODE1 0 PWL(0n {0} 44n {0} 44.2n {vdd} 84n {vdd} 84.2n {0} 124n {0} 124.2n {vdd} 184n {vdd} 184.2n {0} 224n {0} 224.2n {vdd} 264n {vdd} 264.2n {0} 304n {0} 304.2n {vdd})
VC0 CODE0 0 PWL(0n {0} 24n {0} 24.2n {vdd} 44n {vdd} 44.2n {0} 64n {0} 64.2n {vdd} 84n {vdd} 84.2n {0} 104n {0} 104.2n {vdd} 124n {vdd} 124.2n {0} 144n {0} 144.2n {vdd} 164n {vdd} 164.2n {0} 184n {0} 184.2n {vdd} 204n {vdd} 204.2n {0} 224n {0} 224.2n {vdd} 244n {vdd} 244.2n {0} 264n {0} 264.2n {vdd} 284n {vdd} 284.2n {0} 304n {0} 304.2n {vdd})
VTM TM 0 0
VCK CLK 0 0
VPO POL 0 0
VVT VTH 0 0
XSRC RFIP RFIN rf_drive
X1 RFIP RFIN RFOUT EN CODE2 CODE1 CODE0 TM CLK POL VTH CMPO VDD VDDPA 0 osapa24
RL RFOUT 0 50
.control
let T = 1/2.4e9
let npc = 48
let dt = T/npc
tran $&dt 424n 0 $&dt
linearize
write stress.raw
let w = 2*pi*2.4e9
let nwin = 9*npc
let i20 = floor(20e-9/dt)
let nall = length(time)
let vds_peak_v = max(vecmax(v(x1.d1)[i20,nall-1]), vecmax(v(x1.d2)[i20,nall-1]))
let xmin = 1e3
let xmax = -1e3
foreach xn x01 x02 x11 x12 x21 x22
  let xv = v(x1.xcore.$xn)[i20,nall-1]
  let xmin = min(xmin, vecmin(xv))
  let xmax = max(xmax, vecmax(xv))
  let xp = vecmax(xv)
  echo "bank_peak_v_$xn = $&xp"
end
echo "bank_node_min_v = $&xmin"
echo "bank_node_max_v = $&xmax"
let pks = vector(8)
let dmin = 100
let xsmin = 1e3
let dmax = 0
let k = 0
while k < 8
  if k = 0
    let tend = 24e-9
  else
    let tend = 24e-9 + 20e-9*k
  end
  let b = floor(tend/dt) - 1
  let a = b - nwin + 1
  let tv = time[a,b]
  let vo = v(rfout)[a,b]
  let c1 = 2*mean(vo*cos(w*tv))
  let s1 = 2*mean(vo*sin(w*tv))
  let pk = 10*log10((c1*c1 + s1*s1)/100/1e-3)
  let vcm = (v(x1.d1)[a,b] + v(x1.d2)[a,b])/2
  let c2 = 2*mean(vcm*cos(2*w*tv))
  let s2 = 2*mean(vcm*sin(2*w*tv))
  let cm2 = sqrt(c2*c2 + s2*s2)
  let dk = 100*mean(v(x1.g1)[a,b] gt v(x1.vgb)[a,b])
  let vpk = max(vecmax(v(x1.d1)[a,b]), vecmax(v(x1.d2)[a,b]))
  foreach xn x01 x02 x11 x12 x21 x22
    let xsmin = min(xsmin, vecmin(v(x1.xcore.$xn)[a,b]))
  end
  let dmin = min(dmin, dk)
  let dmax = max(dmax, dk)
  let pks[k] = pk
  echo "pout_dbm_$&k = $&pk"
  echo "vd_peak_v_$&k = $&vpk"
  echo "duty_pct_$&k = $&dk"
  echo "drain_cm_2f0_v_$&k = $&cm2"
  let k = k + 1
end
echo "bank_node_min_settled_v = $&xsmin"
* power control (architecture: code 0 6 to 8 dB under code 7, monotonic, steps >= 0.3 dB)
let code_range_db = pks[7] - pks[0]
let step_min_db = 100
let k = 1
while k < 8
  let step_min_db = min(step_min_db, pks[k] - pks[k-1])
  let k = k + 1
end
echo "code_range_db = $&code_range_db"
echo "code_step_min_db = $&step_min_db"
* lowest switch-gate excursion over the walk (R4: at or above -0.2 V)
let i304 = floor(304e-9/dt)
let gate_min_v = min(vecmin(v(x1.g1)[i20,i304]), vecmin(v(x1.g2)[i20,i304]))
echo "gate_min_v = $&gate_min_v"
* the same over the enable edge (EN low while RF drives, then high)
let gate_min_en_v = min(vecmin(v(x1.g1)[i304,nall-1]), vecmin(v(x1.g2)[i304,nall-1]))
echo "gate_min_en_v = $&gate_min_en_v"
echo "duty_min_pct = $&dmin"
echo "duty_max_pct = $&dmax"
let i324 = floor(324e-9/dt)
let vd_peak_en_v = max(vecmax(v(x1.d1)[i324,nall-1]), vecmax(v(x1.d2)[i324,nall-1]))
let vdg_max_v = max(vecmax(v(x1.d1)[i20,nall-1] - v(x1.g1)[i20,nall-1]), vecmax(v(x1.d2)[i20,nall-1] - v(x1.g2)[i20,nall-1]))
echo "vd_peak_en_v = $&vd_peak_en_v"
echo "vdg_max_v = $&vdg_max_v"
echo "vds_peak_v = $&vds_peak_v"
.endc
.end
