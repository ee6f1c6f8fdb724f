* cmp_kick: pa_comp alone, each input from a DC source through 5 kohm with 0.2 pF to VSS; what a strobe does to the input pins (dev, not sign-off).
* Six segments of 70 ns: common mode CM = 0.15 V, 0.5 V, VDD - 0.3 V, each with SWAP = 0 then 1; INN's source at CM,
* INP's at CM + 2 mV. In each segment CLK stays low for 30 ns (the pins settle on their sources), then four
* 100 MHz strobes (5 ns high). Prints, for each pin P (inp, inn), common mode K (cm1..cm3) and SWAP S:
*   kick_peak_mv_P_cmK_sS  the largest |V(pin) - V(source)| from just before the first CLK rise to just before the fifth
*   kick_net_mv_P_cmK_sS   the largest |change of V(pin)| from just before one CLK rise to just before the next
* and kick_peak_mv, kick_net_mv: the largest over all of them (targets 2 mV and 0.1 mV).
.options reltol=1e-4
VDD VDD 0 {vdd}
VTM TM 0 {vdd}
* CM steps 0.5 ns into each segment while CLK is low; SWAP toggles at each segment
VCM CM 0 PWL(0 0.15 140.5n 0.15 141.5n 0.5 280.5n 0.5 281.5n {vdd-0.3})
VSW SWAP 0 PWL(0 0 70.5n 0 70.55n {vdd} 140.5n {vdd} 140.55n 0 210.5n 0 210.55n {vdd} 280.5n {vdd} 280.55n 0 350.5n 0 350.55n {vdd})
BSP INPS 0 V = v(CM) + 2m
BSN INNS 0 V = v(CM)
* the detector's isolated node as pa_comp sees it: 5 kohm from the hold, 0.2 pF to VSS
RP INPS INP 5k
CP INP 0 0.2p
RN INNS INN 5k
CN INN 0 0.2p
* CLK: a 100 MHz pulse gated on from 29 to 69 ns of each segment, four rises at 30, 40, 50 and 60 ns
VCK CK 0 PULSE(0 1 30n 50p 50p 4.95n 10n)
VG G 0 PWL(0 0 29n 0 29.1n 1 69n 1 69.1n 0 99n 0 99.1n 1 139n 1 139.1n 0 169n 0 169.1n 1 209n 1 209.1n 0
+ 239n 0 239.1n 1 279n 1 279.1n 0 309n 0 309.1n 1 349n 1 349.1n 0 379n 0 379.1n 1 419n 1 419.1n 0)
BCLK CLK 0 V = {vdd} * v(CK) * v(G)
X1 VDD 0 TM CLK SWAP INP INN OUT pa_comp
COUT OUT 0 100f
BDP DP 0 V = v(INP) - v(INPS)
BDN DN 0 V = v(INN) - v(INNS)
.control
save v(inp) v(inn) v(dp) v(dn) v(clk)
tran 10p 420n 0 50p
let pk = 0
let nt = 0
let j = 0
foreach cm cm1 cm1 cm2 cm2 cm3 cm3
  let s = j - 2 * floor(j / 2)
  let t0 = j * 70n + 30n - 0.1n
  let t4 = t0 + 40n
  foreach p inp inn
    if $p eq inp
      meas tran hi max v(dp) from=$&t0 to=$&t4
      meas tran lo min v(dp) from=$&t0 to=$&t4
    else
      meas tran hi max v(dn) from=$&t0 to=$&t4
      meas tran lo min v(dn) from=$&t0 to=$&t4
    end
    let peak = 1000 * max(abs(hi), abs(lo))
    echo "kick_peak_mv_{$p}_{$cm}_s{$&s} = $&peak"
    if peak > pk
      let pk = peak
    end
    let net = 0
    let k = 0
    while k < 4
      let ta = t0 + k * 10n
      let tb = ta + 10n
      meas tran va find v($p) at=$&ta
      meas tran vb find v($p) at=$&tb
      let d = 1000 * abs(vb - va)
      if d > net
        let net = d
      end
      let k = k + 1
    end
    echo "kick_net_mv_{$p}_{$cm}_s{$&s} = $&net"
    if net > nt
      let nt = net
    end
  end
  let j = j + 1
end
echo "kick_peak_mv = $&pk"
echo "kick_net_mv = $&nt"
.endc
.end
