rf_idle: osapa24 enabled with no RF drive, after a short burst: no self-sustained output
* Row: rf_idle (project), the strongest line at RFOUT with EN = 1 and no drive, read 200 to
* 240 ns after a burst. An enabled PA may wait for its drive (the radio enables it first) or
* outlive it (a burst's drive ends before EN falls); either way a stable stage rings down
* within a few ns (the coils' Q is 8: tau = 2Q/omega, about 1 ns), so a line that is still
* there 200 ns on is the stage oscillating by itself.
* Code 7, TM = 0. EN rises at 5 ns; at 100 ns a 1 ns burst of the specification's drive
* (benches/inc/rf_drive.sp, 0 dBm differential, each side gated by a 0/1 window), then no
* drive; each RF input stays terminated in its 50 ohm source. The row's `at` sets
* coil_rfrac to both ends (0: the stress rows' lossless coils, the worst for stability; 1:
* the loss rows' coils).
* Window: 301 to 341 ns (40 ns: 25 MHz lines, 96 cycles of 2.4 GHz). The strongest line is
* found by a rectangular DFT of v(rfout), 0.1 to 7.5 GHz in 5 MHz steps, then refined in
* 0.25 MHz steps around the largest; its amplitude A gives idle_line_dbm = 10 log10(A^2 /
* (2 * 50 ohm) / 1 mW), its frequency idle_line_ghz. Also printed: the window's total power
* at RFOUT from its rms (idle_total_dbm, a bound on every line) and the supplies' mean
* currents over the window (idle_ipa_ma: VDDPA, the switches' idle current; idle_ivdd_ma).
.include top/coil.sp
.include top/osapa24.sp
.include benches/inc/rf_drive.sp
.param coil_rfrac=1
VVDD VDD 0 {vdd}
VVPA VDDPA 0 {vdd_pa}
VEN EN 0 PULSE(0 {vdd} 5n 100p 100p 1 2)
VC2 CODE2 0 {vdd}
VC1 CODE1 0 {vdd}
VC0 CODE0 0 {vdd}
VTM TM 0 0
VCK CLK 0 0
VPO POL 0 0
VVT VTH 0 0
* the burst: rf_drive's two open-circuit voltages (TP, TN: no current flows in its 50 ohm,
* so they are its sources' trapezoids) multiplied by a window that is 1 from 100 to 101 ns
* and 0 elsewhere, each behind its own 50 ohm
XSRC TP TN rf_drive
VGW GW 0 PWL(0 0 100n 0 100.01n 1 101n 1 101.01n 0)
BSP SP 0 V = v(TP)*v(GW)
BSN SN 0 V = v(TN)*v(GW)
RSP SP RFIP 50
RSN SN RFIN 50
X1 RFIP RFIN RFOUT EN CODE2 CODE1 CODE0 TM CLK POL VTH CMPO VDD VDDPA 0 osapa24
RL RFOUT 0 50
.control
save v(rfout) i(vvpa) i(vvdd)
let T = 1/2.4e9
let dt = T/48
let t0 = 301e-9
let tstop = 341e-9
tran $&dt $&tstop $&t0 $&dt
linearize
let n = length(time)
let tt = time - t0
let vo = v(rfout)
* coarse scan: 0.1 to 7.5 GHz in 5 MHz steps
let fbest = 0
let abest = 0
let f = 0.1e9
while f < 7.5e9
  let ph = 2*pi*f*tt
  let ca = 2*mean(vo*cos(ph))
  let sa = 2*mean(vo*sin(ph))
  let a = sqrt(ca*ca + sa*sa)
  if a > abest
    let abest = a
    let fbest = f
  end
  let f = f + 5e6
end
* refine: +-5 MHz around the coarse peak in 0.25 MHz steps
let fc = fbest
let f = fc - 5e6
while f < fc + 5.01e6
  let ph = 2*pi*f*tt
  let ca = 2*mean(vo*cos(ph))
  let sa = 2*mean(vo*sin(ph))
  let a = sqrt(ca*ca + sa*sa)
  if a > abest
    let abest = a
    let fbest = f
  end
  let f = f + 0.25e6
end
let idle_line_dbm = 10*log10(abest*abest/100/1e-3 + 1e-30)
let idle_line_ghz = fbest/1e9
let vrms = sqrt(mean(vo*vo))
let idle_total_dbm = 10*log10(vrms*vrms/50/1e-3 + 1e-30)
let idle_ipa_ma = -mean(i(vvpa))*1e3
let idle_ivdd_ma = -mean(i(vvdd))*1e3
echo "idle_line_dbm = $&idle_line_dbm"
echo "idle_line_ghz = $&idle_line_ghz"
echo "idle_total_dbm = $&idle_total_dbm"
echo "idle_ipa_ma = $&idle_ipa_ma"
echo "idle_ivdd_ma = $&idle_ivdd_ma"
.endc
.end
