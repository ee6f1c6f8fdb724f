wake: osapa24 from power-down to settled output, RF present, 300 ns after enable
* Row: wake (t_settle_ns). Also prints the bias start-up time and the drain peak over
* the whole run, enable edge included (R5). Loss row: coil_rfrac = 1.
* EN rises at t_en = 5 RF cycles (2.083 ns) from a power-down operating point; the
* transient runs 300 ns past that. The output's fundamental is found cycle by cycle
* (48 points a cycle); final = mean of the last 10 cycles; t_settle = the end of the
* last cycle outside +-1 dB of final, less t_en.
.include top/coil.sp
.include top/osapa24.sp
.include benches/inc/rf_drive.sp
.param coil_rfrac=1
VVDD VDD 0 {vdd}
VVPA VDDPA 0 {vdd_pa}
VEN EN 0 PULSE(0 {vdd} 2.08333n 100p 100p 1 2)
VC2 CODE2 0 {vdd}
VC1 CODE1 0 {vdd}
VC0 CODE0 0 {vdd}
VTM TM 0 0
VCK CLK 0 0
VPO POL 0 0
VVT VTH 0 0
XSRC RFIP RFIN rf_drive
X1 RFIP RFIN RFOUT EN CODE2 CODE1 CODE0 TM CLK POL VTH CMPO VDD VDDPA 0 osapa24
RL RFOUT 0 50
.control
save v(rfout) v(x1.vgb) v(x1.vbd) v(x1.d1) v(x1.d2)
let T = 1/2.4e9
let npc = 48
let ten = 5*T
let tstop = ten + 300e-9
let dt = T/npc
tran $&dt $&tstop 0 $&dt
linearize
let nall = length(time)
let ncyc = floor((nall-1)/npc)
let w = 2*pi*2.4e9
let vc = v(rfout)*cos(w*time)
let vs = v(rfout)*sin(w*time)
let amp = vector(ncyc)
let k = 0
while k < ncyc
  let a = k*npc
  let b = a + npc - 1
  let ca = 2*mean(vc[a,b])
  let sa = 2*mean(vs[a,b])
  let amp[k] = sqrt(ca*ca + sa*sa)
  let k = k + 1
end
let afin = mean(amp[ncyc-10,ncyc-1])
let klast = 0
let k = 0
while k < ncyc
  if abs(20*log10(amp[k]/afin + 1e-30)) > 1
    let klast = k
  end
  let k = k + 1
end
let t_settle_ns = ((klast+1)*T - ten)*1e9
let pout_final_dbm = 10*log10(afin*afin/100/1e-3)
* bias start-up: last time VGB is outside 10% of its final value
let vgbf = mean(v(x1.vgb)[nall-10*npc,nall-1])
let ib = 0
let i = 0
let nskip = 5*npc
let vgbv = v(x1.vgb)
while i < nall
  if abs(vgbv[i]-vgbf) > 0.1*vgbf
    let ib = i
  end
  let i = i + npc/8
end
let t_bias_ns = (ib*dt - ten)*1e9
let vd_peak_v = max(vecmax(v(x1.d1)), vecmax(v(x1.d2)))
echo "t_settle_ns = $&t_settle_ns"
echo "t_bias_ns = $&t_bias_ns"
echo "vd_peak_run_v = $&vd_peak_v"
echo "pout_final_dbm = $&pout_final_dbm"
.endc
.end
