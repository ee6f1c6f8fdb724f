drv_bias: pa_bias start-up and outputs
VDD VDD 0 {vdd}
VEN EN 0 PULSE(0 {vdd} 20n 0.1n 0.1n 1 2)
Xb VDD 0 EN VGB VBD VBN pa_bias rbm={rbm}
.param rbm=6k
* loads: gate networks of the switches (2k + ~4.2 pF each) and driver bias networks
RG1 VGB G1 2k
CG1 G1 0 4.2p
RG2 VGB G2 2k
CG2 G2 0 4.2p
Ech nch 0 VBN 0 1
Vch nch DC 0
XMchk DC VBN 0 0 sg13_lv_nmos w=2u l=1u ng=1
.options method=gear reltol=1e-4
.control
save i(Vch) v(VGB) v(VBD) v(VBN) v(G1) i(VDD) v(xb.PG) v(xb.NG) v(xb.SU) v(xb.VDDI)
tran 0.05n 120n
meas tran vgb_ss avg v(VGB) from=100n to=120n
meas tran vbd_ss avg v(VBD) from=100n to=120n
meas tran vbn_ss avg v(VBN) from=100n to=120n
meas tran g1_ss avg v(G1) from=100n to=120n
meas tran idd avg i(VDD) from=100n to=120n
meas tran ibn avg i(Vch) from=100n to=120n
meas tran idd0 avg i(VDD) from=5n to=19n
let vgb90=0.9*vgb_ss
let vbd90=0.9*vbd_ss
let vbn90=0.9*vbn_ss
let g190=0.9*g1_ss
meas tran tgb when v(VGB)=$&vgb90 cross=1 td=20n
meas tran tbd when v(VBD)=$&vbd90 cross=1 td=20n
meas tran tbn when v(VBN)=$&vbn90 cross=1 td=20n
meas tran tg1 when v(G1)=$&g190 cross=1 td=20n
let pb=-idd*1.2e3
print pb
print v(xb.NG)[length(v(xb.NG))-1] v(xb.SU)[length(v(xb.NG))-1] v(xb.PG)[length(v(xb.NG))-1] v(xb.VDDI)[length(v(xb.NG))-1]
.endc
.end
