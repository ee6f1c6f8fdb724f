idle_ac: osapa24 enabled with no RF drive, small-signal admittance of the gates and drains
* Design-only (dev/idle.toml; rows rf_idle judge the transient). The idle operating point:
* EN = 1, code 7, TM = 0, each RF input in its 50 ohm source, RFOUT into 50 ohm. Four ports,
* one at a time, 1 to 6 GHz: common mode at the drains (0.5 A of AC current into D1 and into
* D2, V the mean of the two), common mode at the gates (G1, G2 alike), and differential mode
* at each (0.5 A into one node and out of the other, V the difference). Y = I/V. A port is
* taken as unstable where Im(Y) crosses zero upward (a parallel resonance) while Re(Y) is
* negative: the devices' conductance there outweighs the coils' and the load's loss. This is
* a one-port criterion for a dominant resonance, a design aid; the transient rows rf_idle
* judge. Printed: each
* crossing with its frequency and Re(Y), the least Re(Y) of each port's crossings
* (cm_d_min_ms, cm_g_min_ms, dm_d_min_ms, dm_g_min_ms; 1e9 when a port has none), their least
* (idle_g_min_ms, negative when a port fails the criterion), and the stage's idle current.
* The four AC analyses are the plots ac1 to ac4, in this order (the least so far is carried).
* The operating point comes from `op`, not from a transient: dynamic gmin stepping converges
* at every crossing, and its VDDPA current equals the late idle current of rf_idle's
* transient (29.69 mA at tt, 42.18 mA at ff_hot, coil_rfrac 0).
* Sweep: signoff sim dev/idle.toml idle_ac --corner tt,ss_hot,ff_hot --at temp=-40,27,85
*        --at vdd=1.08,1.32 --at vdd_pa=0.85,0.95 --at coil_rfrac=0,1
.include top/coil.sp
.include top/osapa24.sp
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
RSP RFIP 0 50
RSN RFIN 0 50
X1 RFIP RFIN RFOUT EN CODE2 CODE1 CODE0 TM CLK POL VTH CMPO VDD VDDPA 0 osapa24
RL RFOUT 0 50
ID1 0 x1.d1 DC 0 AC 0
ID2 0 x1.d2 DC 0 AC 0
IG1 0 x1.g1 DC 0 AC 0
IG2 0 x1.g2 DC 0 AC 0
.control
op
let idle_ipa_ma = -i(vvpa)*1e3
echo "idle_ipa_ma = $&idle_ipa_ma"
alter @ID1[acmag]=0.5
alter @ID2[acmag]=0.5
alter @IG1[acmag]=0
alter @IG2[acmag]=0
alter @ID2[acphase]=0
alter @IG2[acphase]=0
ac lin 2001 1e9 6e9
let y = 1/((v(x1.d1)+v(x1.d2))/2)
let yr = real(y)
let yi = imag(y)
let fr = real(frequency)
let n = length(fr)
let gp = 1e9
let k = 1
while k < n
  if yi[k-1] < 0
    if yi[k] >= 0
      let fx = fr[k]/1e9
      let gx = yr[k]*1e3
      echo "cm_d crossing at $&fx GHz: Re(Y) = $&gx mS"
      if gx < gp
        let gp = gx
      end
    end
  end
  let k = k + 1
end
let gworst = gp
echo "cm_d_min_ms = $&gp"
alter @ID1[acmag]=0
alter @ID2[acmag]=0
alter @IG1[acmag]=0.5
alter @IG2[acmag]=0.5
alter @ID2[acphase]=0
alter @IG2[acphase]=0
ac lin 2001 1e9 6e9
let y = 1/((v(x1.g1)+v(x1.g2))/2)
let yr = real(y)
let yi = imag(y)
let fr = real(frequency)
let n = length(fr)
let gp = 1e9
let k = 1
while k < n
  if yi[k-1] < 0
    if yi[k] >= 0
      let fx = fr[k]/1e9
      let gx = yr[k]*1e3
      echo "cm_g crossing at $&fx GHz: Re(Y) = $&gx mS"
      if gx < gp
        let gp = gx
      end
    end
  end
  let k = k + 1
end
let gworst = ac1.gworst
if gp < gworst
  let gworst = gp
end
echo "cm_g_min_ms = $&gp"
alter @ID1[acmag]=0.5
alter @ID2[acmag]=0.5
alter @IG1[acmag]=0
alter @IG2[acmag]=0
alter @ID2[acphase]=180
alter @IG2[acphase]=0
ac lin 2001 1e9 6e9
let y = 1/((v(x1.d1)-v(x1.d2))*2)
let yr = real(y)
let yi = imag(y)
let fr = real(frequency)
let n = length(fr)
let gp = 1e9
let k = 1
while k < n
  if yi[k-1] < 0
    if yi[k] >= 0
      let fx = fr[k]/1e9
      let gx = yr[k]*1e3
      echo "dm_d crossing at $&fx GHz: Re(Y) = $&gx mS"
      if gx < gp
        let gp = gx
      end
    end
  end
  let k = k + 1
end
let gworst = ac2.gworst
if gp < gworst
  let gworst = gp
end
echo "dm_d_min_ms = $&gp"
alter @ID1[acmag]=0
alter @ID2[acmag]=0
alter @IG1[acmag]=0.5
alter @IG2[acmag]=0.5
alter @ID2[acphase]=0
alter @IG2[acphase]=180
ac lin 2001 1e9 6e9
let y = 1/((v(x1.g1)-v(x1.g2))*2)
let yr = real(y)
let yi = imag(y)
let fr = real(frequency)
let n = length(fr)
let gp = 1e9
let k = 1
while k < n
  if yi[k-1] < 0
    if yi[k] >= 0
      let fx = fr[k]/1e9
      let gx = yr[k]*1e3
      echo "dm_g crossing at $&fx GHz: Re(Y) = $&gx mS"
      if gx < gp
        let gp = gx
      end
    end
  end
  let k = k + 1
end
let gworst = ac3.gworst
if gp < gworst
  let gworst = gp
end
echo "dm_g_min_ms = $&gp"
echo "idle_g_min_ms = $&gworst"
.endc
.end
