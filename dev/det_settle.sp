* det_settle: pa_det and pa_comp alone on a 2.4 GHz sine at RFOUT stepped up by 1 dB at 40 and 80 ns (dev, not sign-off).
* Prints the one-cycle averages of VDET (the node pa_comp samples) 2 to 40 ns after the second step (vdet_K in mV,
* K ns), VDET's peak-to-peak over the 5 cycles before 120 ns (ripple_mv), and
* VDET's one-cycle average just before the strobes (pa_comp clocked at 100 MHz from 125 ns) against before them.
.options reltol=1e-3
VDD VDD 0 {vdd}
VTM TM 0 {vdd}
* VBN as pa_bias makes it: 10 uA into a diode w=2u l=1u
IB VDD VBN 10u
XMB VBN VBN 0 0 sg13_lv_nmos w=2u l=1u ng=1
VA amp 0 PWL(0 1.0 40n 1.0 42n 1.12 80n 1.12 82n 1.26 240n 1.26)
BRF RF 0 V = v(amp)*sin(2*3.14159265358979*2.4e9*time)
RRF RF RFOUT 5
* VTH near the trip at 1.26 V (benches/detector.py's transfer: Vtrip = 3/8 VDD + 0.90 * 0.293 * Vpk - 4 mV)
VVTH VTH 0 {0.375*vdd + 0.9*0.293*1.26 - 0.004}
VCLK CLK 0 PULSE(0 {vdd} 125n 50p 50p 4.95n 10n)
VSW SWAP 0 0
XD VDD 0 TM VBN RFOUT VTH VDET VREP pa_det
XC VDD 0 TM CLK SWAP VDET VREP OUT pa_comp
CWD VDET 0 10f
CWR VREP 0 10f
CO OUT 0 20f
.control
save v(vdet) v(vrep)
tran 5p 200n 0 5p
let tc = 1/2.4e9
foreach k 2 4 6 8 10 12 15 20 25 30 40
  let t1 = 80n + $k * 1n
  let t0 = t1 - tc
  meas tran a avg v(vdet) from=$&t0 to=$&t1
  let am = a * 1000
  echo "vdet_$k = $&am"
end
meas tran vmax max v(vdet) from=117.917n to=120n
meas tran vmin min v(vdet) from=117.917n to=120n
let rip = (vmax - vmin) * 1000
echo "ripple_mv = $&rip"
meas tran pre avg v(vdet) from=124.167n to=124.583n
meas tran post avg v(vdet) from=194.535n to=194.952n
let kick = (post - pre) * 1000
echo "strobed_shift_mv = $&kick"
.endc
.end
