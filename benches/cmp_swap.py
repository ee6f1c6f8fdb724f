#!/usr/bin/env python3
"""cmp_swap: the swap cancels a known offset (project row swap_resid; design review G2, case 1).

A short nominal bench for the row that the planted fault defeat_swap is aimed at. pa_comp
alone, nominal devices, input common mode 0.5 V; INP holds it and INN = INP + x, as in
benches/cmp_offset.py (whose tester search, deck and checks it uses).

The known offset: the bench's own capacitor CK (cap_cmim, 2 x 2 um) from pa_comp's pair gate A
(x1.a, inside the swap) to a bench node K, and its twin CKB from B (x1.b) to ground, so that A
and B carry equal capacitance (with CK alone, the common-mode kick of the firing pair reached A
and B unequally and the injection read 25.3 mV, tt). K rises from 0 to VK when pa_comp's
shorting gates close (K = VK * V(x1.sh) / VDD, clipped to 0..VK: after A has been released
from VSS, before the pair fires) and falls back while A is held at VSS, so each decision sees a
step of CK * VK on A's charge. pa_comp's input reaches A through its input stage and its
sampling caps by charge: the stage's two pairs drive the bottom plates of two caps C on each
side (8.5 x 8.5 um), so an input difference dV puts C * (dDn + dDp) on A, where dDn and dDp are
the nmos and pmos stages' output differences (x1.dna - x1.dnb, x1.dpa - x1.dpb) at dV. The bench
first finds them at dV = 16 mV (inj_mv), CM 0.5 V, SWAP = 0, by an operating point of the same
part at the same corner (gain_16mv: (dDn + dDp) / 16 mV), and sets VK = C * (dDn + dDp) / CK:
the step then reads as an input offset of 16 mV, the stage's gain and its compression at
16 mV included, whatever the other capacitance on A; C and CK are taken with the kit's MIM
perimeter term (40 aF/um against 1.5 fF/um2), which differs between them by 4 %. Both caps are
MIM of one kind, so the ratio holds at every cap corner. It holds only if the stage's outputs
have settled on the caps when the sampling gates open and the input's difference has fully
crossed pa_comp's shorting gates when the pair fires (K's step lands on A at once): so the
bench also checks that settling (a sampled difference short of the DC one reads as a larger
injection). The injection is switched on by the tester (node MARK).

Searches (1/16 mV codes, as cmp_offset): SWAP = 0 without the injection (the nominal part's
own trip), then with the injection SWAP = 0 and SWAP = 1. Prints, in mV:
  trip_free_mv   SWAP = 0, no injection
  trip_p0_mv, trip_p1_mv   with the injection
  inj_mv         the injected offset (16.0), VK = C * (dDn + dDp) / CK
  gain_16mv      (dDn + dDp) / 16 mV, the input stage's DC transfer that sets VK
  inj_meas_mv    |trip_p0 - trip_free|: the injection as SWAP = 0 sees it; the run fails when it
                 is not within 10 % of inj_mv (the injection did not land, or the input's
                 difference had not settled on A when the pair fired)
  half_diff_mv   |trip_p0 - trip_p1| / 2: the offset that the two polarities see with opposite
                 signs (inj_meas_mv when the swap works, near 0 when it is defeated)
  swap_resid_mv  |(trip_p0 + trip_p1) / 2|: the averaged trip against the true trip of x = 0
                 (the row's figure)
and strobes and cpu_s. A command bench (cell = ["pa_comp"]), like cmp_offset.
"""

import re
import sys

from cmp_offset import (BITS, MID, STEP_MV, T_STROBE, TOP, deck, env_or_exit, run_tester,
                        search_verilog)
from ngspice_run import run_ngspice

# cap_cmim: 1.5 fF/um2 (cap_carea, typ) and 40 aF/um of perimeter (CJSW), as um2 of area
PERIM_UM = 0.040 / 1.5
C_UM2 = 8.5 * 8.5 + 4 * 8.5 * PERIM_UM   # each of pa_comp's four sampling caps C (XCAN, XCAP, XCBN, XCBP)
CK_UM2 = 2.0 * 2.0 + 4 * 2.0 * PERIM_UM     # the bench's injection cap CK
INJ_MV = 16.0              # input-referred injected offset
CM_V = 0.5                 # the searches' common mode (cm1, cm0 = 0, 1)


def stage_op(work, header, netlist):
    """dDn + dDp (V): the input stage's two output differences at an input difference of
    INJ_MV around CM_V, SWAP = 0 (SA = INP), CLK low, by an operating point."""
    half = INJ_MV * 1e-3 / 2
    text = f"""* cmp_swap_op: pa_comp's input stage at an input difference of {INJ_MV} mV
.include "{header}"
.include "{netlist}"
VDD VDD 0 {{vdd}}
VTM TM 0 {{vdd}}
VCLK CLK 0 0
VSW SWAP 0 0
VP INP 0 {CM_V + half}
VN INN 0 {CM_V - half}
X1 VDD 0 TM CLK SWAP INP INN OUT pa_comp
.control
op
let dd = v(x1.dna) - v(x1.dnb) + v(x1.dpa) - v(x1.dpb)
echo "DD $&dd"
.endc
.end
"""
    (work / "cmp_swap_op.sp").write_text(text)
    log, cpu_s = run_ngspice(work, "cmp_swap_op.sp", "cmp_swap")
    m = re.search(r"^DD (\S+)", log, re.M)
    if not m:
        sys.exit(f"cmp_swap: the input stage's operating point printed no DD; see {work}/cmp_swap_op.log")
    dd = float(m.group(1))
    if not 0 < dd < 1:
        sys.exit(f"cmp_swap: the input stage's output difference at {INJ_MV} mV is {dd} V, not a gain")
    return dd, cpu_s


def tester_verilog():
    return f"""`timescale 1ps/1ps
// cmp_swap tester (generated by benches/cmp_swap.py): CM = 0.5 V; searches without and with
// the injected offset (MARK).
module cmp_tester(out, clk, swap, cm1, cm0, mark, done, dac);
  input out;
  output reg clk, swap, cm1, cm0, mark, done;
  output reg [{BITS - 1}:0] dac;
  integer rf, r0, r1, d, nstrobe;
{search_verilog()}
  initial begin
    clk = 0; swap = 0; cm1 = 0; cm0 = 1; mark = 0; done = 0; dac = {MID}; nstrobe = 0;
    strobe({MID}, d);
    search({MID}, 8, rf); $display("TRIP free %0d", rf);
    mark = 1;
    search(rf, 16, r0); $display("TRIP p0 %0d", r0);
    swap = 1;
    search({2 * MID - 1} - r0, 2, r1); $display("TRIP p1 %0d", r1);
    $display("STROBES %0d", nstrobe);
    $display("END");
    #({T_STROBE // 10}) done = 1;
  end
endmodule
"""


def main():
    work, header, netlist, vdd = env_or_exit("cmp_swap")
    dd, cpu_op = stage_op(work, header, netlist)
    vk = dd * C_UM2 / CK_UM2
    extra = f"""* the known offset: CK from pa_comp's pair gate A to K, K stepped with the shorting gate;
* its twin CKB on B to ground keeps the two gates' capacitance equal
XCK x1.a K cap_cmim w=2u l=2u
XCKB x1.b 0 cap_cmim w=2u l=2u
BK K 0 V = {vk:.6f} * v(MARK) * min(max(v(x1.sh) / {{vdd}}, 0), 1)"""
    t_stop_ns = (1 + 3 * 24 + 1) * T_STROBE // 1000
    log, cpu_s = run_tester(work, tester_verilog(), deck(header, netlist, t_stop_ns, extra, title="cmp_swap"),
                            "cmp_swap", "cmp_swap")
    found = dict(re.findall(r"TRIP (free|p0|p1) (-?\d+)\b", log))
    if sorted(found) != ["free", "p0", "p1"] or "END" not in log.split():
        sys.exit(f"cmp_swap: the tester reported {sorted(found)} of free, p0, p1; see {work}/cmp_swap.log")
    codes = {k: int(v) for k, v in found.items()}
    edge = [k for k, r in codes.items() if r in (-1, TOP)]
    if edge:
        sys.exit(f"cmp_swap: the searches {edge} ended at a window edge")
    trip = {k: (r - MID + 0.5) * STEP_MV for k, r in codes.items()}
    inj_meas = abs(trip["p0"] - trip["free"])
    half = abs(trip["p0"] - trip["p1"]) / 2
    resid = abs(trip["p0"] + trip["p1"]) / 2
    nstrobe = int(re.search(r"STROBES (\d+)", log).group(1))
    print(f"trip_free_mv = {trip['free']:.4f}")
    print(f"trip_p0_mv = {trip['p0']:.4f}")
    print(f"trip_p1_mv = {trip['p1']:.4f}")
    print(f"inj_mv = {INJ_MV:.4f}")
    print(f"gain_16mv = {dd / (INJ_MV * 1e-3):.4f}")
    print(f"inj_meas_mv = {inj_meas:.4f}")
    print(f"half_diff_mv = {half:.4f}")
    print(f"swap_resid_mv = {resid:.4f}")
    print(f"strobes = {nstrobe}")
    print(f"cpu_s = {cpu_s + cpu_op:.1f}")
    if abs(inj_meas - INJ_MV) > 0.1 * INJ_MV:
        sys.exit(f"cmp_swap: the injection moved the SWAP = 0 trip by {inj_meas:.3f} mV, not {INJ_MV} mV "
                 f"within 10 %: it did not land on pa_comp's pair gate, the stage's transfer was misread, or the input had not settled there")


if __name__ == "__main__":
    main()
