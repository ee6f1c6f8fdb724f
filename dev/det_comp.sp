* det_comp: pa_comp alone: function, raw offset and offset after the two-polarity average
* at three input common modes (0.2 V, 0.5 V and VDD - 0.45 V, pa_det's range).
* INN holds the common mode; INP ramps 10 mV through it at 10 mV/us while CLK strobes at
* 100 MHz (0.1 mV a strobe); SWAP = 0 for the first ramp and 1 for the second.
* trip0/trip1: INP - INN where OUT first rises in each ramp. Raw offset = trip0;
* after averaging the two polarities: (trip0 + trip1) / 2.
VDD VDD 0 {vdd}
VTM TM 0 {vdd}
VCLK CLK 0 PULSE(0 {vdd} 5n 50p 50p 4.95n 10n)
VSW SWAP 0 PWL(0 0 1.15u 0 1.16u {vdd})
* ramp: -5 mV to +5 mV over 0.1-1.1 us and again over 1.2-2.2 us
.param cm1=0.2 cm2=0.5 cm3={vdd-0.45}
VN1 INN1 0 {cm1}
VN2 INN2 0 {cm2}
VN3 INN3 0 {cm3}
BP1 INP1 0 V = {cm1} + v(ramp)
BP2 INP2 0 V = {cm2} + v(ramp)
BP3 INP3 0 V = {cm3} + v(ramp)
VR ramp 0 PWL(0 -5m 0.1u -5m 1.1u 5m 1.15u 5m 1.17u -5m 1.2u -5m 2.2u 5m)
X1 VDD 0 TM CLK SWAP INP1 INN1 OUT1 pa_comp
X2 VDD 0 TM CLK SWAP INP2 INN2 OUT2 pa_comp
X3 VDD 0 TM CLK SWAP INP3 INN3 OUT3 pa_comp
C1 OUT1 0 20f
C2 OUT2 0 20f
C3 OUT3 0 20f
.control
save v(out1) v(out2) v(out3) v(ramp) v(clk) i(vdd)
tran 0.1n 2.25u
meas tran t01 when v(out1)=0.5 rise=1 from=0.1u
meas tran t11 when v(out1)=0.5 rise=1 from=1.2u
meas tran t02 when v(out2)=0.5 rise=1 from=0.1u
meas tran t12 when v(out2)=0.5 rise=1 from=1.2u
meas tran t03 when v(out3)=0.5 rise=1 from=0.1u
meas tran t13 when v(out3)=0.5 rise=1 from=1.2u
let r01 = (t01 - 0.1u) * 1e4 - 5
let r11 = (t11 - 1.2u) * 1e4 - 5
let r02 = (t02 - 0.1u) * 1e4 - 5
let r12 = (t12 - 1.2u) * 1e4 - 5
let r03 = (t03 - 0.1u) * 1e4 - 5
let r13 = (t13 - 1.2u) * 1e4 - 5
echo "raw_offset_mv_cm1 = $&r01"
echo "raw_offset_mv_cm2 = $&r02"
echo "raw_offset_mv_cm3 = $&r03"
let a1 = (r01 + r11) / 2
let a2 = (r02 + r12) / 2
let a3 = (r03 + r13) / 2
echo "swapped_offset_mv_cm1 = $&r11"
echo "swapped_offset_mv_cm2 = $&r12"
echo "swapped_offset_mv_cm3 = $&r13"
echo "cancelled_offset_mv_cm1 = $&a1"
echo "cancelled_offset_mv_cm2 = $&a2"
echo "cancelled_offset_mv_cm3 = $&a3"
meas tran iavg avg i(vdd) from=0.1u to=1.1u
let i_ua = -iavg * 1e6 / 3
echo "supply_ua_per_comp_100mhz = $&i_ua"
.endc
.end
