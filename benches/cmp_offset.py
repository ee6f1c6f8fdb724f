#!/usr/bin/env python3
"""cmp_offset: pa_comp alone, its trip in each swap polarity and the offset left after averaging.

Project row cmp_offset (doc/design_review.rst, case 1; architecture.md, pa_comp budget:
offset after cancellation <= 1 mV, mean + 3 sigma of 20 fixed-seed samples, every corner).

pa_comp (cells/pa_comp.sp) samples by charge: while CLK is low its pmos pair's gates A, B are held
at VSS and the bottom plates PA, PB of the sampling capacitors C follow the swapped inputs SA, SB.
When CLK rises A and B are released, the sampling gates open and a short joins PA and PB at about
the inputs' common mode, so A and B move by g (Vx - V(SA)) and g (Vx - V(SB)), g = C / (all
capacitance on A), about 0.7: the pair and the latch see the difference at one common mode,
whatever the input common mode is. Everything after the swap gates is inside the swap, so its
offsets change sign with SWAP and cancel in the average of the two polarities' trips.

One comparator (one mismatch draw) at three input common modes CM, the ends and the middle of
pa_comp's input range: 0.15 V, 0.5 V and VDD - 0.3 V (pa_det's VDET and VREP span 0.16 V to
VDD - 0.48 V). INP holds CM (pa_det's VDET side); INN = CM + x (the VREP side, which the tester
moves through VTH), so the input common mode at the two polarities' trips differs by the
offset, as on the macro. A tester written in Verilog (Icarus, through ngspice's d_cosim) finds
the trip on x for each CM with SWAP (the macro's POL) held at 0, then with SWAP held at 1, as a
production tester does: CLK at 100 MHz (the tester's fastest), x set 5 ns before the rising
edge, OUT read 5 ns after it, as CLK falls and x moves on (4 ns after CLK reaches pa_comp: the
d_cosim block delays its outputs by 1 ns; the detector bench reads CMPO 4.9 ns after CLK; the
SR latch holds the decision until the next rising edge). OUT = 1 means x is below the trip.

Search: x = (code - 2048) * 1/16 mV, codes 0 to 4095, a window of -128 to +127.94 mV (over
five sigma of the raw offset; a search that ends at its edge fails the run). Each search
starts at a predicted code, brackets the trip with steps that double away from it (the first
step 16 codes in the first search, 8 at a new CM, 2 at SWAP = 1) and halves the bracket down
to one code: the trip estimate is the middle of that code's bin,
within 1/32 mV of the comparator's trip, and the average of two polarities within 1/32 mV
(3 % of the row's 1 mV). Predictions: 0 mV for the first search; at SWAP = 1 the mirror of the
SWAP = 0 trip (the offset changes sign); at the next CM the last SWAP = 0 trip. A prediction
only saves strobes: a wrong one costs more bracketing steps, never a wrong trip.

Decision time: after the searches at CM = VDD - 0.3 V (SWAP = 1), three strobes at codes r - 4,
r + 5, r - 4 (r: the last code read as 1), so OUT falls and rises with an overdrive of three
to five codes (3/16 to 5/16 mV). Within two codes of its trip the comparator does not always
repeat its decision (a memory of the last decision: one sample in 80 read a code 2 below its
trip as above it, the first strobe after the polarity change), so a late or wrong decision
there moves a trip by at most two codes (1/8 mV). t_dec_ns is the later of the two delays from
CLK at pa_comp's pin (50 %) to OUT (50 %); a strobe that does not move OUT as expected fails
the run.

Prints, in mV (name = number): trip_p0_cmK, trip_p1_cmK (K = 1..3: CM = 0.15 V, 0.5 V,
VDD - 0.3 V), offset_raw_mv (the largest |trip| with SWAP = 0), offset_mv (the largest
|average of the two polarities' trips| over the three CMs: the row's figure), saturated
(searches that ended at a window edge; any makes the run fail), strobes, t_dec_ns and cpu_s.

Ideal sources drive INP and INN: what pa_det's outputs add (kickback, ripple) is the detector
bench's part (row det_err). .options reltol=3e-4: with ngspice's default 1e-3 the decisions
within 5 mV were erratic (doc/failures.md 16); at 3e-4 three samples at ss_cold read every trip
as at 1e-4 or one code (1/16 mV) away, at 25 to 40 % less CPU (doc/failures.md 110).

Cost: the strobes (35 to 45 a sample) and the transient's length, which ends when the tester
raises DONE after its last read (`stop when`).

A command bench (cell = ["pa_comp"]): includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in
$SIGNOFF_DIR, and exits non-zero when the simulation fails or a figure cannot be read.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from ngspice_run import run_ngspice

T_STROBE = 10_000          # ps: one strobe (100 MHz)
BITS = 12                  # DAC codes 0 .. 4095
STEP_MV = 0.0625           # one code
MID = 1 << (BITS - 1)      # code of x = 0
TOP = (1 << BITS) - 1
CMS = ["0.15", "0.5", "{vdd-0.3}"]
TMAX_NS = 0.5              # largest time step: the quiet halves of each strobe cost few points


def search_verilog():
    """Verilog tasks: strobe(code) and search(prediction) -> r (the last code read as 1)."""
    return f"""  task strobe(input integer code, output integer d);
    begin
      dac = code;
      #({T_STROBE // 2}) clk = 1;
      #({T_STROBE // 2}) clk = 0;
      d = (out === 1'b1) ? 1 : 0;
      nstrobe = nstrobe + 1;
      $display("S %0d %0d %0d", swap, code, d);   // each strobe: SWAP, code, OUT read
    end
  endtask
  // r = the largest code read as 1 (x below the trip); -1 or {TOP} when the trip is outside
  task search(input integer pred, input integer step0, output integer r);
    integer lo, hi, c, d, step, done;
    begin
      lo = -1; hi = {TOP + 1}; step = step0; done = 0;
      c = (pred < 0) ? 0 : ((pred > {TOP}) ? {TOP} : pred);
      strobe(c, d);
      if (d) lo = c; else hi = c;
      while (!done) begin
        if (hi == {TOP + 1}) begin
          if (lo == {TOP}) done = 1;
          else begin
            c = (lo + step > {TOP}) ? {TOP} : lo + step;
            strobe(c, d);
            if (d) lo = c; else hi = c;
          end
        end else if (lo == -1) begin
          if (hi == 0) done = 1;
          else begin
            c = (hi - step < 0) ? 0 : hi - step;
            strobe(c, d);
            if (d) lo = c; else hi = c;
          end
        end else done = 1;
        step = step * 2;
      end
      while (hi - lo > 1 && lo >= 0 && hi <= {TOP}) begin
        c = (lo + hi) / 2;
        strobe(c, d);
        if (d) lo = c; else hi = c;
      end
      r = lo;
    end
  endtask
"""


def tester_verilog():
    return f"""`timescale 1ps/1ps
// cmp_offset tester (generated by benches/cmp_offset.py): trip searches per CM and SWAP.
module cmp_tester(out, clk, swap, cm1, cm0, mark, done, dac);
  input out;
  output reg clk, swap, cm1, cm0, mark, done;
  output reg [{BITS - 1}:0] dac;
  integer c, r0, r1, d, pred0, nstrobe;
{search_verilog()}
  initial begin
    clk = 0; swap = 0; cm1 = 0; cm0 = 0; mark = 0; done = 0; dac = {MID}; nstrobe = 0;
    // one strobe from reset, so every search starts from a decided latch
    strobe({MID}, d);
    pred0 = {MID};
    for (c = 0; c < 3; c = c + 1) begin
      {{cm1, cm0}} = c;
      swap = 0; search(pred0, (c == 0) ? 16 : 8, r0); $display("TRIP %0d 0 %0d", c, r0);
      swap = 1; search({2 * MID - 1} - r0, 2, r1); $display("TRIP %0d 1 %0d", c, r1);
      pred0 = r0;
    end
    // decision time at CM3, SWAP = 1: OUT falls at code r1 + 5 and rises at r1 - 4
    mark = 1;
    strobe(r1 - 4, d); $display("DEC 1 %0d", d);
    strobe(r1 + 5, d); $display("DEC 0 %0d", d);
    strobe(r1 - 4, d); $display("DEC 1 %0d", d);
    mark = 0;
    $display("STROBES %0d", nstrobe);
    $display("END");
    #({T_STROBE // 10}) done = 1;
  end
endmodule
"""


def deck(header, netlist, t_stop_ns, extra="", inp_expr="v(CM)", title="cmp_offset"):
    bits = " ".join(f"d{i}" for i in reversed(range(BITS)))
    an = " ".join(f"a{i}" for i in reversed(range(BITS)))
    dsum = " + ".join(f"{2 ** i}*v(a{i})" for i in reversed(range(BITS)))
    return f"""* {title}: pa_comp alone, trip searches in both swap polarities
.include "{header}"
.include "{netlist}"
.options reltol=3e-4
VDD VDD 0 {{vdd}}
VTM TM 0 {{vdd}}
X1 VDD 0 TM CLK SWAP INP INN OUT pa_comp
* OUT drives the macro's CMPO wire: about 100 fF
COUT OUT 0 100f
atst [out_d] [clk_d swap_d cm1_d cm0_d mark_d done_d {bits}] tester
.model tester d_cosim simulation="ivlng" sim_args=["./cmp_tester.vvp"]
aout [OUT] [out_d] adc_out
.model adc_out adc_bridge in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=1e-12 fall_delay=1e-12
alog [clk_d swap_d] [CLK SWAP] dac_logic
.model dac_logic dac_bridge out_low=0 out_high={{vdd}} out_undef={{0.5*vdd}} t_rise=50p t_fall=50p
abit [cm1_d cm0_d mark_d done_d {bits}] [c1 c0 MARK DONE {an}] dac_bit
.model dac_bit dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=50p t_fall=50p
* common mode: {CMS[0]} V, {CMS[1]} V, {CMS[2]} V for cm = 0, 1, 2 (ideal, as the bits are)
BCM CM 0 V = {CMS[0]} + v(c0)*({CMS[1]} - {CMS[0]}) + v(c1)*({CMS[2]} - {CMS[0]})
BINP INP 0 V = {inp_expr}
BINN INN 0 V = v(CM) + 1e-3*{STEP_MV}*({dsum} - {MID})
{extra}
.control
save v(out) v(clk) v(mark) v(done)
* the run ends when the tester is done (its last strobe read); t_stop_ns is a bound
stop when v(DONE) > 0.5
tran 0.1n {t_stop_ns}n 0 {TMAX_NS}n
wrdata edges.txt v(clk) v(out) v(mark)
.endc
.end
"""


def read_edges(work: Path, vdd: float, who: str):
    """Delays (ns) from each CLK rise to the OUT crossing that follows it within the strobe,
    for the strobes while MARK is high; exits when OUT does not move in one of them."""
    path = work / "edges.txt"
    if not path.exists():
        sys.exit(f"{who}: {path} was not written")
    rows = []
    for line in path.read_text().splitlines():
        f = line.split()
        if len(f) != 6:
            sys.exit(f"{who}: unreadable line in {path}: {line!r}")
        rows.append((float(f[0]), float(f[1]), float(f[3]), float(f[5])))
    half = 0.5 * vdd

    def crossings(idx, rising):
        out = []
        for (t0, *a), (t1, *b) in zip(rows, rows[1:]):
            v0, v1 = a[idx], b[idx]
            lv = half if idx < 2 else 0.5
            if (v0 < lv <= v1) if rising else (v0 > lv >= v1):
                out.append(t0 + (lv - v0) * (t1 - t0) / (v1 - v0))
        return out

    clk_up = crossings(0, True)
    out_edges = sorted(crossings(1, True) + crossings(1, False))
    mark_up, mark_dn = crossings(2, True), crossings(2, False)
    if len(mark_up) != 1 or len(mark_dn) != 1:
        sys.exit(f"{who}: the decision-time strobes were not marked once ({len(mark_up)}, {len(mark_dn)})")
    strobes = [t for t in clk_up if mark_up[0] < t < mark_dn[0]]
    if len(strobes) != 3:
        sys.exit(f"{who}: {len(strobes)} of 3 decision-time strobes found")
    delays = []
    for t in strobes[1:]:
        after = [e for e in out_edges if t < e < t + T_STROBE * 1e-12 / 2]
        if len(after) != 1:
            sys.exit(f"{who}: OUT moved {len(after)} times in the half strobe after CLK at {t:.4e} s (1 expected)")
        delays.append((after[0] - t) * 1e9)
    return delays


def run_tester(work: Path, verilog: str, deck_text: str, name: str, who: str):
    """Compile the tester, run the deck; return the log and CPU seconds."""
    (work / "cmp_tester.v").write_text(verilog)
    subprocess.run(["iverilog", "-g2012", "-o", "cmp_tester.vvp", "cmp_tester.v"], cwd=work, check=True)
    (work / f"{name}.sp").write_text(deck_text)
    return run_ngspice(work, f"{name}.sp", who)


def env_or_exit(who):
    env = os.environ
    try:
        return Path(env["SIGNOFF_DIR"]), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], float(env["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"{who}: ${missing.args[0]} is not set: run me through signoff")


def main():
    work, header, netlist, vdd = env_or_exit("cmp_offset")
    # strobes: at most 1 + 6 searches of 12 bracketing and 12 halving steps + 3; the run ends
    # with the tester's END (checked), so the length only has to be long enough
    t_stop_ns = (1 + 6 * 24 + 3 + 1) * T_STROBE // 1000
    log, cpu_s = run_tester(work, tester_verilog(), deck(header, netlist, t_stop_ns), "cmp_offset", "cmp_offset")
    found = {(int(c), int(p)): int(r) for c, p, r in re.findall(r"TRIP (\d) (\d) (-?\d+)\b", log)}
    if len(found) != 6:
        sys.exit(f"cmp_offset: the tester reported {len(found)} of 6 searches; see {work}/cmp_offset.log")
    decs = [int(d) for _, d in re.findall(r"DEC (\d) (\d)\b", log)]
    if "END" not in log.split() or decs != [1, 0, 1]:
        sys.exit(f"cmp_offset: the tester did not finish, or a decision-time strobe read {decs} (1 0 1 expected)")
    nstrobe = int(re.search(r"STROBES (\d+)", log).group(1))
    saturated = sum(r in (-1, TOP) for r in found.values())
    trip = {key: (r - MID + 0.5) * STEP_MV for key, r in found.items()}
    for c in range(3):
        for p in range(2):
            print(f"trip_p{p}_cm{c + 1} = {trip[c, p]:.4f}")
    raw = max(abs(trip[c, 0]) for c in range(3))
    left = max(abs(trip[c, 0] + trip[c, 1]) / 2 for c in range(3))
    t_dec = max(read_edges(work, vdd, "cmp_offset"))
    print(f"offset_raw_mv = {raw:.4f}")
    print(f"offset_mv = {left:.4f}")
    print(f"saturated = {saturated}")
    print(f"strobes = {nstrobe}")
    print(f"t_dec_ns = {t_dec:.3f}")
    print(f"cpu_s = {cpu_s:.1f}")
    if saturated:
        sys.exit(f"cmp_offset: {saturated} searches ended at a window edge (trip beyond -128..+128 mV)")


if __name__ == "__main__":
    main()
