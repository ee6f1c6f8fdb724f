pout: osapa24 at code 7, steady state, 0 dBm differential drive
* Runs a 40 ns transient of the macro at code 7 with EN high from the start, and writes the
* vectors that the figures need to pout.raw (binary); every figure comes from the bench's
* post script benches/power.py, which reads pout.raw over the last 10 whole RF cycles
* (35.833 to 40 ns, resampled to 200 points a cycle) and deletes it.
* Rows: pout, pae, pdc, hd2 (project), hd3, pae_typical; project rows vd_on, drain_eff and
* bank_off. Also printed: the delivered input power, each supply's and block's DC power
* (R1: the stage's DC current), vd_on_v (each switch's drain voltage where its gate rises
* through VGB, the hv replica's level; the larger of the two: design review F2), the lowest
* of the six bank nodes X (R3: at code 7 every unit is out and its X is held at VDDPA), and
* each coil's loss in its series resistance (H1), output side and driver side as the post
* line of the bench names them.
* Loss row: coils carry their full DC resistance (coil_rfrac = 1), so @r...rdc[p] is each
* coil's whole loss. The transient saves from 35.8 ns, so that the last 10 whole cycles lie
* inside the saved points.
.include top/coil.sp
.include top/osapa24.sp
.include benches/inc/rf_drive.sp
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
XSRC SP SN rf_drive
VSP SP RFIP 0
VSN SN RFIN 0
X1 RFIP RFIN RFOUT EN CODE2 CODE1 CODE0 TM CLK POL VTH CMPO VDD VDDPA 0 osapa24
RL RFOUT 0 50
.control
save v(vdd) v(vddpa) v(rfout) v(rfip) v(rfin) i(vsp) i(vsn) i(vvdd) i(vvpa) i(v.x1.vidrv) i(v.x1.vibias) v(x1.d1) v(x1.d2)
+ v(x1.g1) v(x1.g2) v(x1.vgb) v(x1.xcore.x01) v(x1.xcore.x02) v(x1.xcore.x11) v(x1.xcore.x12) v(x1.xcore.x21) v(x1.xcore.x22)
+ @r.x1.xlf1.rdc[p] @r.x1.xlf2.rdc[p] @r.x1.xlb.rdc[p] @r.x1.xld.rdc[p]
+ @r.x1.xlm.rdc[p] @r.x1.xl1p.rdc[p] @r.x1.xl1n.rdc[p] @r.x1.xl2p.rdc[p] @r.x1.xl2n.rdc[p] @r.x1.xlg.rdc[p]
tran 2.0833e-12 40n 35.8n
write pout.raw
.endc
.end
