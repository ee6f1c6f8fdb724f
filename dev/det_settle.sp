* det_settle: pa_det alone, pa_comp's pins as 430 fF each (its input capacitance with CLK low): 1 dB upward steps at 0.7 and 1.8 V peak at RFOUT, VDET's ripple, VREP's answer to VTH steps (dev, not sign-off).
* The RF amplitude ramps up by 1 dB over 1 ns from TS = 25 ns. settle_lo_ns, settle_hi_ns: the latest time after TS at which the
* one-cycle average of VDET is more than 1 mV from its one-cycle average 40 ns after TS (settle_ns the larger).
* ripple_lo_mv, ripple_hi_mv: VDET's peak-to-peak over the last 5 cycles (settled) on a sine at 0.79 and 2.02 V peak;
* ripple_harm_mv: the same on 1.8 V peak with 10 % third and 3 % second harmonic phased to raise the peak (class-E's shape);
* ripple_mv the largest. vrep_dn_mv, vrep_up_mv: VREP 4 ns after a 64 mV step of VTH (down at 5 ns, up at 15 ns) against its
* level 10 ns after the step. vdet_lo_mv, vdet_hi_mv, vrep_lo_mv, vrep_hi_mv: the final levels.
.options reltol=1e-3
VDD VDD 0 {vdd}
VTM TM 0 {vdd}
* VBN as pa_bias makes it: 10 uA into a diode w=2u l=1u
IB VDD VBN 10u
XMB VBN VBN 0 0 sg13_lv_nmos w=2u l=1u ng=1
VA1 am1 0 PWL(0 0.7 25n 0.7 26n 0.7854)
VA2 am2 0 PWL(0 1.8 25n 1.8 26n 2.0197)
BR1 S1 0 V = v(am1)*sin(2*3.14159265358979*2.4e9*time)
BR2 S2 0 V = v(am2)*sin(2*3.14159265358979*2.4e9*time)
BR3 S3 0 V = 1.8*(sin(2*3.14159265358979*2.4e9*time) - 0.10*sin(3*2*3.14159265358979*2.4e9*time) - 0.03*cos(2*2*3.14159265358979*2.4e9*time))
RR1 S1 RF1 5
RR2 S2 RF2 5
RR3 S3 RF3 5
* VTH near each trip (Vtrip = 3/8 VDD + G_F t Vpk - D0); copy 1's steps 64 mV down at 5 ns and back at 15 ns
VT1 T1 0 PWL(0 {0.375*vdd + 0.25*0.7} 5n {0.375*vdd + 0.25*0.7} 5.05n {0.375*vdd + 0.25*0.7 - 0.064} 15n {0.375*vdd + 0.25*0.7 - 0.064} 15.05n {0.375*vdd + 0.25*0.7})
VT2 T2 0 {0.375*vdd + 0.25*1.8}
VT3 T3 0 {0.375*vdd + 0.25*1.8}
X1 VDD 0 TM VBN RF1 T1 D1 P1 pa_det
X2 VDD 0 TM VBN RF2 T2 D2 P2 pa_det
X3 VDD 0 TM VBN RF3 T3 D3 P3 pa_det
CD1 D1 0 430f
CP1 P1 0 430f
CD2 D2 0 430f
CP2 P2 0 430f
CD3 D3 0 430f
CP3 P3 0 430f
.control
* one RF cycle is 100 steps of the linearized vectors: averages over whole cycles
tran 4.16666667p 65n 0 4.16666667p
linearize v(d1) v(d2) v(d3) v(p1) v(p2)
let d1 = v(d1)
let d2 = v(d2)
let d3 = v(d3)
let p1 = v(p1)
let p2 = v(p2)
let dt = 1/2.4e9/100
let iend = length(d1) - 1
let i0 = iend - 99
let f1 = mean(d1[i0,iend])
let f2 = mean(d2[i0,iend])
let i4 = iend - 499
let r1 = (vecmax(d1[i4,iend]) - vecmin(d1[i4,iend])) * 1000
let r2 = (vecmax(d2[i4,iend]) - vecmin(d2[i4,iend])) * 1000
let r3 = (vecmax(d3[i4,iend]) - vecmin(d3[i4,iend])) * 1000
* settling: windows ending from TS + 1 cycle to the end, every 0.04 ns
let its = 6000
let s1 = 0
let s2 = 0
let i = its + 100
while i le iend
  let ia = i - 99
  let a1 = mean(d1[ia,i])
  let a2 = mean(d2[ia,i])
  if abs(a1 - f1) gt 1e-3
    let s1 = (i - its) * dt * 1e9
  end
  if abs(a2 - f2) gt 1e-3
    let s2 = (i - its) * dt * 1e9
  end
  let i = i + 10
end
let s = s1
if s2 gt s1
  let s = s2
end
let rip = r1
if r2 gt rip
  let rip = r2
end
if r3 gt rip
  let rip = r3
end
echo "settle_lo_ns = $&s1"
echo "settle_hi_ns = $&s2"
echo "settle_ns = $&s"
echo "ripple_lo_mv = $&r1"
echo "ripple_hi_mv = $&r2"
echo "ripple_harm_mv = $&r3"
echo "ripple_mv = $&rip"
* VREP: one-cycle averages 4 ns and 10 ns after each VTH step (5 ns and 15 ns are steps 1200 and 3600)
let ia = 1200 + 960 - 99
let ib = 1200 + 960
let v4 = mean(p1[ia,ib])
let ia = 1200 + 2400 - 120
let ib = 1200 + 2400 - 21
let v10 = mean(p1[ia,ib])
let dn = abs(v4 - v10) * 1000
let ia = 3600 + 960 - 99
let ib = 3600 + 960
let u4 = mean(p1[ia,ib])
let ia = 3600 + 2400 - 99
let ib = 3600 + 2400
let u10 = mean(p1[ia,ib])
let up = abs(u4 - u10) * 1000
echo "vrep_dn_mv = $&dn"
echo "vrep_up_mv = $&up"
let vl = f1 * 1000
let vh = f2 * 1000
let pl = mean(p1[i0,iend]) * 1000
let ph = mean(p2[i0,iend]) * 1000
echo "vdet_lo_mv = $&vl"
echo "vdet_hi_mv = $&vh"
echo "vrep_lo_mv = $&pl"
echo "vrep_hi_mv = $&ph"
.endc
.end
