#!/usr/bin/env python3
"""detector: the test-mode detector bench of osapa24, two phases (row det_err; design review R7, F1, G1).

Per corner and mismatch sample, one ngspice process on one netlist (one mismatch draw) runs one
transient in two phases; ngspice pauses it between them (`stop`, `alter`, `resume`), so the
Verilog tester (Icarus through d_cosim) runs on one time line. d_cosim cannot start a second
analysis in one run (it loses its ports), so the phases are not two analyses.

Phase 1, the detector under the running PA (0 to T1 = 211 ns). Direct test mode (TM = 1, EN = 1,
CODE from the pins): the tester steps the code 0 to 7, CLK stays low. Code 0 is read 40 ns after
the start (the detector settles from its operating point, doc/failures.md 19), each later code
20 ns after its step, each over 5 RF cycles. Read per code over that window: the mean of
V(xdut.vdet), the node that pa_comp samples (L_k), of the hold node (HOLD) and of the followers'
shared drain (DD_k), true power (the
fundamental of V(RFOUT) by Fourier over the whole cycles), the peak of V(RFOUT), and a predicted
trip P_k: a bench servo (an integrator, 1 ns) holds VTH where VREP equals VDET on average, so P_k
is the trip of an ideal comparator and only centres phase 2's searches. After code 7's read the
tester strobes once, VTH still the servo's (the kick probe, 14 ns).
Figures of phase 1 (design review H3, J3): settle_ns, over the upward code steps 1-7, the latest
time after the step on the CODE pins at which the one-RF-cycle average of VDET enters and stays
within 1 mV of its last one-cycle average of the dwell (the read window's end); ripple_mv, the
largest peak-to-peak of VDET within a read window; kick_mv, the largest move of VDET's one-cycle
average across one probe strobe (from just before its CLK rise at pa_comp to just before the
next, 10 ns later), under the RF, so a peak hold's rectification of the kick is in it; and
kick_peak_mv (printed, not judged), the largest departure of that average from its level before
the probe strobe. Phase 2 holds the hold node H, and VDET follows it through pa_det's RC; the
kick is read in phase 1, under the RF, where the hold's rectification of it is in it.

Phase 2, the comparator's trips (T1 to the tester's DONE, no 2.4 GHz). The RF source's amplitude
goes to 0 (and its period to 1 s, so that it sets no breakpoints); EN stays 1, since EN = 0 pulls
pa_bias's VBN and so the replica's current to 0 (cells/pa_bias.sp). The bench holds the hold node
at its phase-1 level and DD at DD_k through 1 ohm resistors (1e12 in phase 1: `alter`), k the code on the CODE pins
(B sources select the levels that the pause set): without the held drain the idle follower's
10 uA would leave DD and lift the replica's drain by about 0.14 V. For each code the tester
searches VTH through CMPO, once with POL = 0 and once with POL = 1, with a DAC of 0.5 mV steps
about P_k; the trip is the mean of the two polarities' levels (that cancels the comparator's
offset). A search (track_task) strobes at its centre, then 1, 2, 4 .. 32 steps of 2 mV (STEP2,
LIM2) away in the direction of that decision until CMPO flips, then halves the bracket to one
step: 2 strobes when the centre is within a step of the trip, 11 at most. Centres: code 0 at
P_0 (POL = 0) and at that trip (POL = 1); codes 1-7 at P_k plus the last code's POL = 0 distance
from its prediction (POL = 0), and at this POL = 0 trip plus the last polarity difference
(POL = 1). A search with no flip within +-64 mV fails the run. Each level is known within 1 mV,
the average within 1 mV: 0.03 to 0.06 dB at 30 to 17 mV/dB (the budget's level search: 0.1 dB).
The tester raises DONE after its last read and the run stops there (`stop when`).

Strobe (both phases' tester, and the full search of benches/detector_loop.py): 10 ns, the plan's
100 MHz CLK (architecture.md, ports). VTH set at the strobe's start, CLK up at +5 ns (VREP
slews 100 mV/ns and settles within that), CMPO read 4.9 ns after CLK rises, CLK down at +10 ns.
CMPO holds the decision in pa_comp's SR latch until the next rising edge, so the read may come
as late as the next VTH. d_cosim delivers the tester's outputs (CLK, POL, CODE, the DAC) about
1 ns after the tester sets them, and the macro's CLK gating adds about 0.1 ns, so the read
falls about 3.8 ns after CLK rises at pa_comp (t_read_ns, measured from the tester's CLK
commands and V(xdut.clkg) in each run). pa_comp decides within 2.87 ns at 1/16 to 1/8 mV at ss_cold
(cmp_offset's t_dec_ns, 20 samples), and with a regeneration time constant near 0.2 ns the 1 ns left resolves
inputs some 100 times smaller. The bench measures it: t_decide_ns is the latest CMPO edge after
the CLKG rise before it, over phase 2, leaving out the edges that POL makes (pa_comp undoes the
swap after its latch, so CMPO follows POL while CLK is low); a run where t_decide_ns reaches
t_read_ns fails.
Phase 2 runs by gear integration at reltol 3e-4 (`option` at the pause): with ngspice's 1e-3 the
decisions scatter by +-5 mV (doc/failures.md 16). Phase 1 decides nothing and runs by trapezoidal
integration at reltol 2e-3 (doc/failures.md 66, 109; measured at tt on the detector cells of
bdc6d25): against gear at 2e-3 it takes 28 % fewer iterations; against gear at 3e-4 (the reference) its VDET levels and predictions read 0.32 to
0.54 mV high at every code, a spread of 0.14 mV across the codes (gear at 2e-3: -0.27 to +0.36 mV),
and its true power 0.006 to 0.017 dB above gear's at 2e-3; a common offset goes into the
calibration constant.

Detector-derived power: the averaged trip through the detector transfer (level plan below). The follower's gate G swings about Vg0 by A = t * Vpk (Vpk the fundamental's peak at
RFOUT); the follower holds VDET at the peak of G less its VGS and its rectification deficit, the
replica sits at VTH less its VGS, and the comparator trips where they meet:

    Vtrip = Vg0 + G_F * t * Vpk - D0
    P_det = 10 log10( ((Vtrip - Vg0 + D0) / (G_F * t))^2 / (2 * 50 ohm) / 1 mW ) + C_cal   [dBm]
    Vg0 = KDIV * VDD (the follower's DC gate, a fixed fraction of VDD, which the tester knows)
    t = TAP, the capacitive tap ratio; G_F, D0 from the block run dev/det_transfer.sp

with C_cal the one calibration constant, set once at typical nominal by benches/detector_cal.py
and read from benches/detector_cal.txt. Without that file the bench fails before it simulates;
only the generator runs it with --uncalibrated (C_cal = 0).

pa_det's level plan (architecture.md, detector; dev/det_levels.sp, nominal): Vg0 = 3/8 VDD and
t = 0.28 put VDET and VREP inside the VTH window (0 to VDD) and pa_comp's input range (0.15 V to
VDD - 0.3 V): ss_cold code 0 (0.60 V peak) VDET 200 mV, VREP 195 mV, 16.5 mV per dB (>= 15);
ff_hot code 7 (2.24 V peak) VDET 754 mV, VREP 774 mV. The replica runs at four times the
detector follower's current density, so the deficit's weak-inversion part and the replica's extra
n kT/q ln 4 are both PTAT and cancel. Stress: the follower's gate-drain stays at most 1.38 V at
ff_hot code 7 (dev/det_levels.sp). The hold H sits behind a two-pole RC, and VDET, the node
pa_comp samples, is the RC's output (cells/pa_det.sp).

The peak detector reads the positive peak of RFOUT, not its fundamental: harm_db_K =
20 log10(peak of V(RFOUT) / amplitude of its fundamental) over code K's window is that share of
the error (0 for a sine; positive when the harmonics raise the peak, which reads high).

Prints (name = number): err_db (max over the codes of |P_det - P_true|), err_db_K, p_true_dbm_K,
p_det_dbm_K, vtrip_mv_K, harm_db_K, vdet_mv_K (L_k), mv_per_db (code 0 to 1, trip per true
power), offset_mv (largest half difference of the two polarities' trips), cal_raw_db (P_true -
P_det at code 7 before calibration: what the generator needs), c_cal_db, calibrated (0 under
--uncalibrated), saturated (searches that ended at a window edge; any fails the run),
settle_ns, ripple_mv, kick_mv, kick_peak_mv, t_decide_ns, t_read_ns, strobes, retried (reruns
after a numerical stop, RSHUNT) (phase 2's, with the clearing one) and cpu_s (CPU seconds of the
simulation).

Run by signoff as a command bench (cell = the leaf cells): it includes $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, works in $SIGNOFF_DIR and exits non-zero when the simulation fails or a figure
cannot be read. --include names the macro's files (default top/coil.sp and top/osapa24.sp).
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from ngspice_run import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CAL_FILE = ROOT / "benches" / "detector_cal.txt"

# Detector transfer (cells/pa_det.sp, level plan).
KDIV = 0.37395         # follower DC gate = KDIV * VDD: the divider's 3/8 less its switch's drop (dev/det_transfer.sp, tt)
TAP = 0.2758            # tap ratio C1 / (C1 + C2 + the follower's gate): half peak-to-peak at G over the
                        # sine's peak at RFOUT (dev/det_transfer.sp, tt, 0.9 to 2.0 V; the gate's
                        # capacitance is not linear)
G_F = 0.8211            # the follower's peak gain and the fixed part of its deficit: least-squares
D0 = 0.0049             # line through dev/det_transfer.sp's trips (tt; A = 0.25 to 0.55 V at G):
                        # Vtrip - Vg0 = G_F * A - D0 within +-0.71 mV (0.03 dB)
RLOAD = 50.0            # load of RFOUT
F0 = 2.4e9              # RF frequency
T_RF = 1.0 / F0

# Phase 1 (seconds): code 0 read from T_FIRST, each later code SETTLE after its step, over W; then
# the kick probe: one strobe at code 7 under the RF, PROBE long.
T_FIRST = 96 * T_RF     # 40 ns: the lead-in, the detector settling from its operating point (doc/failures.md 19)
SETTLE = 48 * T_RF      # 20 ns: VDET settles within 1 mV in 16 to 18 ns (settle_ns; doc/failures.md 108)
W_CYC = 5               # read window: 5 RF cycles (2.08 ns), whole cycles for the Fourier
W = W_CYC * T_RF
T_READ7 = T_FIRST + W + 7 * (SETTLE + W)    # end of code 7's read window: 472 RF cycles, 196.7 ns
T_PROBE = 2_000         # the probe's CLK command after code 7's read window (ps); CLK reaches pa_comp about 1 ns later
PROBE = 34 * T_RF       # 14.17 ns: CLK up 2 ns in (about 3.1 ns at pa_comp), the strobe, and its period to 13.1 ns
T1 = T_READ7 + PROBE    # end of phase 1: 506 RF cycles, 210.8 ns
RSHUNT = (1e9, 1e10, 1e8)    # rshunt of the first run and of the reruns after a numerical stop: a run that
                             # stops at "timestep too small" (or too many iterations) in a decision reruns
                             # whole with the next value, which moves such stops to other draws
                             # (doc/failures.md 69); the rerun is counted in retried and its CPU in cpu_s
NUMERIC = re.compile(r"(?i)timestep too small|too many iterations")
HOLD = "xdut.xdet.h"   # the hold node that phase 2 holds (pa_det's H); VDET, the node pa_comp samples, follows it through the RC
SETTLE_MV = 1.0         # settle_ns: the one-cycle average of VDET within this of its level at the dwell's end
T_QUIET = 10e-9         # RF off to the clearing strobe of phase 2: the tank rings down, VTH moves to P_0

# Tester (picoseconds).
T_STROBE = 10_000       # 100 MHz, the plan's CLK maximum; the part is not specified faster
T_READ = T_STROBE // 2 - 100    # CMPO read 4.9 ns after the tester's CLK (3.8 ns at pa_comp; t_read_ns)
DAC_LSB = 0.5e-3        # the tester's VTH DAC: 12 bits of 0.5 mV (phase 2: about P_k, mid-scale 0)
DAC_BITS = 12
DAC_MID = 2 ** (DAC_BITS - 1)
STEP2 = 4               # phase-2 search step: 4 LSB = 2 mV; each level within 1 mV, 0.06 dB at 17 mV/dB
LIM2 = 32               # the farthest trial of a search from its centre: 32 steps, +-64 mV (the comparator's raw
                        # offset at 0.2 V common mode is 8.7 mV sigma at ff_hot, cmp_offset: 7 sigma; the
                        # POL = 0 trip's distance from its prediction moves by about 2 mV a code but jumped by 16
                        # to 32 mV from one code to the next, 80 samples of the whole run, README)
MAX_STROBES2 = 1 + 6 + 4  # one search at most: the centre, 6 doublings to LIM2, 4 halvings from 16 steps to 1
T_SLACK = 2e-9          # after the tester's last read, before DONE stops the run


def phase1_times():
    """Step time (s) and read window (s) of each code in phase 1 (code 0's step is the start)."""
    steps, windows = [], []
    for k in range(8):
        step = 0.0 if k == 0 else T_FIRST + W + (k - 1) * (SETTLE + W)
        start = T_FIRST if k == 0 else step + SETTLE
        steps.append(step)
        windows.append((start, start + W))
    return steps, windows


def phase2_bound():
    """Latest end (s) of phase 2: every search at its most strobes; the run stops at DONE."""
    return T1 + T_QUIET + (1 + 16 * MAX_STROBES2) * T_STROBE * 1e-12 + T_SLACK


def sar_task():
    """Verilog: the tester's successive approximation with POL held (shared by both testers)."""
    return f"""  task search;   // SAR over bits of step from lo, with POL held; keeps a bit when CMPO = 1
    begin
      r = 0;
      for (b = bits - 1; b >= 0; b = b - 1) begin
        trial = r | (1 << b);
        dac = lo + trial * step;
        #({T_STROBE // 2}) clk = 1;
        #({T_READ}) if (cmpo === 1'b1) r = trial;
        $display("RD %0d %0d %0d %0d", k, pol, lo + trial * step, (cmpo === 1'b1) ? 1 : 0);
        #({T_STROBE // 2 - T_READ}) clk = 0;
      end
      $display("TRIP %0d %0d %0d %0d %0d %0d", k, pol, lo, r, step, (1 << bits) - 1);
    end
  endtask
"""


def track_task():
    """Verilog: one strobe, and the two-phase bench's search (expand, then halve) with POL held."""
    return f"""  task strobe(input integer level, output integer d);   // VTH set, CLK up, CMPO read, CLK down
    begin
      dac = level;
      #({T_STROBE // 2}) clk = 1;
      $display("STB %0d", $time);
      #({T_READ}) d = (cmpo === 1'b1) ? 1 : 0;
      $display("RD %0d %0d %0d %0d", code, pol, level, d);
      #({T_STROBE // 2 - T_READ}) clk = 0;
    end
  endtask
  // From the centre c (a DAC level), trials c +- n * step with n = 1, 2, 4 .. {LIM2} away from the
  // first decision until CMPO flips, then halving: lo is the highest level read 1 (the detected level
  // above VTH) and lo + step the lowest read 0. sat = 1 when no flip came within {LIM2} steps.
  task track(input integer c, output integer lo, output integer sat);
    integer a, b, n, m, d, found;
    begin
      found = 0; n = 1;
      strobe(c, d);
      if (d) begin
        a = 0; b = 0;
        while (!found && n <= {LIM2}) begin
          strobe(c + n * step, d);
          if (d) a = n; else begin b = n; found = 1; end
          n = n * 2;
        end
      end else begin
        a = 0; b = 0;
        while (!found && n <= {LIM2}) begin
          strobe(c - n * step, d);
          if (d) begin a = -n; found = 1; end else b = -n;
          n = n * 2;
        end
      end
      sat = !found;
      if (found)
        while (b - a > 1) begin
          m = (a + b) / 2;
          strobe(c + m * step, d);
          if (d) a = m; else b = m;
        end
      lo = c + a * step;
    end
  endtask
"""


def tester_two_phase():
    """The tester of the two-phase bench: code steps (phase 1), then the searches (phase 2)."""
    steps, _ = phase1_times()
    step_ps = [round(s * 1e12) for s in steps]
    p2_ps = round((T1 + T_QUIET) * 1e12)
    lines = []
    for k in range(1, 8):
        lines.append(f"    #({step_ps[k] - step_ps[k - 1]}) code = {k};")
    phase1 = "\n".join(lines)
    return f"""`timescale 1ps/1ps
// detector bench tester (generated by benches/detector.py), two phases.
// Phase 1: codes 0-7 under the running PA, then one strobe at code 7 (the kick probe). Phase 2: VTH = P_k + dac_rel * {DAC_LSB * 1e3} mV
// (dac_rel = dac - {DAC_MID}); the bench holds the hold node H and DD at the phase-1 levels of the code set.
module det_tester(cmpo, clk, pol, code, done, dac);
  input cmpo;
  output reg clk, pol, done;
  output reg [2:0] code;
  output reg [{DAC_BITS - 1}:0] dac;
  integer k, d, step, lo0, lo1, e0, e1, t0, t1, rel0, d01;
{track_task()}
  initial begin
    clk = 0; pol = 0; code = 0; done = 0; dac = {DAC_MID};
{phase1}
    #({round(T_READ7 * 1e12) - step_ps[7]});
    // kick probe: one strobe at code 7 under the RF, VTH from the bench's servo
    #({T_PROBE}) clk = 1;
    #({T_STROBE // 2}) clk = 0;
    #({p2_ps - round(T_READ7 * 1e12) - T_PROBE - T_STROBE // 2});
    // phase 2: one strobe clears the latch, then the searches
    step = {STEP2};
    strobe({DAC_MID}, d);
    for (k = 0; k < 8; k = k + 1) begin
      code = k;
      $display("SEG %0d %0d", k, $time);
      pol = 0;
      track((k == 0) ? {DAC_MID} : {DAC_MID} + rel0, lo0, e0);
      $display("TRK %0d 0 %0d %0d", k, lo0, e0);
      t0 = lo0 + step / 2;
      rel0 = t0 - {DAC_MID};
      pol = 1;
      track((k == 0) ? t0 : t0 + d01, lo1, e1);
      $display("TRK %0d 1 %0d %0d", k, lo1, e1);
      t1 = lo1 + step / 2;
      d01 = t1 - t0;
    end
    $display("END %0d", $time);
    #({round(T_SLACK * 1e12)}) done = 1;
  end
endmodule
"""


def bridges(vth_expr, vvp="det_tester.vvp", done=False):
    """The tester's d_cosim instance, its bridges and its VTH source (VTH through 50 ohm).
    done: the tester has a DONE output after CODE (the two-phase tester), bridged to node DONE."""
    dac_out = " ".join(f"d{i}" for i in reversed(range(DAC_BITS)))
    dac_an = " ".join(f"a{i}" for i in reversed(range(DAC_BITS)))
    done_d, done_bridge = ("done_d ", "adone [done_d] [DONE] dac_bit\n") if done else ("", "")
    return f"""* the tester (Verilog) and its bridges; every delay set here
atst [cmpo_d] [clk_d pol_d c2_d c1_d c0_d {done_d}{dac_out}] tester
.model tester d_cosim simulation="ivlng" sim_args=["./{vvp}"]
acmp [CMPO] [cmpo_d] adc_cmpo
.model adc_cmpo adc_bridge in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=1e-12 fall_delay=1e-12
alog [clk_d pol_d c2_d c1_d c0_d] [CLK POL CODE2 CODE1 CODE0] dac_logic
.model dac_logic dac_bridge out_low=0 out_high={{vdd}} out_undef={{0.5*vdd}} t_rise=50p t_fall=50p
adac [{dac_out}] [{dac_an}] dac_bit
{done_bridge}.model dac_bit dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=50p t_fall=50p
BVTH VTHS 0 V = {vth_expr}
RVTH VTHS VTH 50
"""


def dac_sum():
    return " + ".join(f"{2 ** i}*v(a{i})" for i in reversed(range(DAC_BITS)))


def copy_includes(work, includes):
    """Copies the macro's files into the run folder, so that every deck of one run (and its
    record) uses the same macro while the tree changes; returns their new paths."""
    out = []
    for name in includes:
        dest = work / ("inc_" + Path(name).name)
        dest.write_text((ROOT / name).read_text())
        out.append(dest)
    return out


def macro_lines(header, netlist, includes, title):
    """includes: paths of the macro's files (copy_includes)."""
    inc = "\n".join(f'.include "{path}"' for path in includes)
    return f"""* {title}
.include "{header}"
.include "{netlist}"
.include "{ROOT / 'benches/inc/rf_drive.sp'}"
{inc}
.param coil_rfrac=1
VDD VDD 0 {{vdd}}
VPA VDDPA 0 {{vdd_pa}}
VEN EN 0 {{vdd}}
VTM TM 0 {{vdd}}
xsrc RFIP RFIN rf_drive
RL RFOUT 0 50
xdut RFIP RFIN RFOUT EN CODE2 CODE1 CODE0 TM CLK POL VTH CMPO VDD VDDPA 0 osapa24
"""


def code_select(prefix):
    """B-source expression: node {prefix}K's voltage for the code K on the CODE pins, each
    pin's level over VDD as its bit (a code between two is a mix of theirs for the 50 ps of an edge)."""
    terms = []
    for k in range(8):
        bits = "*".join(f"v(CODE{i})" if (k >> i) & 1 else f"({{vdd}} - v(CODE{i}))" for i in (2, 1, 0))
        terms.append(f"v({prefix}{k})*{bits}")
    return "(" + " + ".join(terms) + ") / ({vdd}*{vdd}*{vdd})"


def deck_two_phase(header, netlist, includes, tmax, rshunt=RSHUNT[0]):
    _, windows = phase1_times()
    vth = f"(1 - v(ph))*v(sv) + v(ph)*(v(pred) + {DAC_LSB}*({dac_sum()} - {DAC_MID}))"
    meas, hold = [], []
    for k, (a, b) in enumerate(windows):
        meas += [f"meas tran l{k} avg v(xdut.vdet) from={a:.6e} to={b:.6e}",
                 f"meas tran h{k} avg v({HOLD}) from={a:.6e} to={b:.6e}",
                 f"meas tran dd{k} avg v(xdut.xdet.dd) from={a:.6e} to={b:.6e}",
                 f"meas tran pr{k} avg v(sv) from={a:.6e} to={b:.6e}",
                 f'echo "LVL {k} $&l{k} $&dd{k} $&pr{k} $&h{k}"']
        hold += [f"alter vl{k} dc = $&h{k}", f"alter vd{k} dc = $&dd{k}", f"alter vp{k} dc = $&pr{k}"]
    sources = "\n".join(f"VL{k} hl{k} 0 0\nVD{k} hdd{k} 0 0\nVP{k} hp{k} 0 0" for k in range(8))
    # the RF off: amplitude 0 and a period of 1 s, so that the pulse's corners set no breakpoints
    # (at 416.667 ps they held phase 2's step near 10 ps: 66k against 38k time points)
    off = "[ 0 0 0 62.5p 62.5p 145.833p 1 ]"
    nl = "\n"
    return macro_lines(header, netlist, includes, "detector bench, two phases: osapa24 in test mode, codes 0-7") + f"""{bridges(vth, done=True)}
* phase 1: the servo that predicts each trip (VTH where V(VREP) = V(VDET) on average), 1 ns
BSV 0 sv I = 1e-3*(v(xdut.vdet) - v(xdut.vrep))
CSV sv 0 1p
RSV sv 0 1g
* phase 1 by trapezoidal integration at reltol 2e-3 (see the docstring); the pause sets gear and
* 3e-4 for phase 2's decisions.
* rshunt: 1 Gohm from every node to ground, against "timestep too small" in phase-2 decisions
* (doc/failures.md 69: 2 of 80 samples stopped without it and with 1 Tohm; all 80 ran with it
* in the whole run of 491aefc). 1 nA a volt: by hand it moves the tap's DC by about 0.05 mV
* (against RB and the divider) and a sampled gate of pa_comp by under 0.01 mV in a strobe.
.options method=trap reltol=2e-3 rshunt={rshunt:g}
* phase 2: VDET, the followers' drain DD and the prediction P follow the code on the CODE pins, each
* at that code's phase-1 level (VLK, VDK, VPK, set at the pause); the holds open (1e12) in phase 1
VPH ph 0 0
{sources}
BHD hd 0 V = {code_select("hl")}
BHDD hdd 0 V = {code_select("hdd")}
BPRED pred 0 V = {code_select("hp")}
RHD {HOLD} hd 1e12
RHDD xdut.xdet.dd hdd 1e12
.control
save v(rfout) v(cmpo) v(xdut.clkg) v(pol) v(xdut.vdet) v({HOLD}) v(xdut.xdet.dd) v(xdut.vrep) v(sv) v(done) v(code0) v(code1) v(code2)
stop when time > {T1:.6e}
tran {tmax} {phase2_bound():.6e} 0 {tmax}
{nl.join(meas)}
alter @v.xsrc.vp[pulse] = {off}
alter @v.xsrc.vn[pulse] = {off}
{nl.join(hold)}
alter vph dc = 1
alter rhd = 1
alter rhdd = 1
option method=gear reltol=3e-4
delete all
* phase 2 ends when the tester raises DONE after its last read; phase2_bound() is a bound
stop when v(DONE) > 0.5
resume
let tend = time[length(time) - 1]
echo "TEND $&tend"
wrdata p1.txt v(rfout) v(xdut.vdet) v(xdut.clkg) v(code0) v(code1) v(code2)
wrdata p2.txt v(cmpo) v(xdut.clkg) v(pol)
.endc
.end
"""


def fundamental(t, v, t0, t1):
    """(power of the fundamental of v into RLOAD in dBm, 20 log10(peak / fundamental amplitude))
    over the whole RF cycles from t0 within t1."""
    cycles = math.floor((t1 - t0) * F0 + 1e-6)
    if cycles < W_CYC:
        raise ValueError(f"window {t0:.3e}-{t1:.3e} s holds only {cycles} RF cycles")
    n = 128 * cycles
    tu = t0 + np.arange(n) / (128 * F0)
    vu = np.interp(tu, t, v)
    ph = 2 * np.pi * F0 * (tu - t0)
    a = 2 * np.mean(vu * np.cos(ph))
    b = 2 * np.mean(vu * np.sin(ph))
    amp = math.hypot(a, b)
    inside = (t >= t0) & (t <= t0 + cycles * T_RF)
    peak = max(float(np.max(v[inside])), float(np.max(vu)))
    return 10 * math.log10(amp * amp / (2 * RLOAD) / 1e-3), 20 * math.log10(peak / amp)


def p_raw_dbm(vtrip, vdd, who):
    """Detector-derived power before calibration, from an averaged trip (the transfer above)."""
    swing = (vtrip - KDIV * vdd + D0) / (G_F * TAP)
    if swing <= 0:
        sys.exit(f"{who}: a trip at {vtrip:.4f} V is not above Vg0 - D0 = {KDIV * vdd - D0:.4f} V")
    return 10 * math.log10(swing * swing / (2 * RLOAD) / 1e-3)


def read_pairs(path, keep=False):
    """wrdata's columns (t, v1, t, v2, ...) -> t, [v1, v2, ...]."""
    data = np.loadtxt(path)
    if not keep:
        path.unlink()      # a waveform: not kept
    return data[:, 0], [data[:, i] for i in range(1, data.shape[1], 2)]


def parse_trips(log, who, codes=range(8)):
    """The SAR tester's searches of CODES, both polarities: {(k, pol): (lo, r, step, top)}."""
    trips = {}
    for k, pol, lo, r, step, top in re.findall(r"(?m)^TRIP (\d) (\d) (-?\d+) (\d+) (\d+) (\d+)\s*$", log):
        trips[int(k), int(pol)] = (int(lo), int(r), int(step), int(top))
    want = {(k, pol) for k in codes for pol in (0, 1)}
    if set(trips) != want:
        sys.exit(f"{who}: the tester reported searches {sorted(trips)}, not both polarities of codes "
                 f"{list(codes)}")
    return trips


def trip_levels(trips, k):
    """DAC values (LSB, fractional) of code k's two trips from a SAR (parse_trips), and how many
    ended at a window edge."""
    levels, edge = [], 0
    for pol in (0, 1):
        lo, r, step, top = trips[k, pol]
        edge += r in (0, top)
        levels.append(lo + (r + 0.5) * step)
    return levels, edge


def parse_tracks(log, who):
    """The two-phase tester's searches: {(k, pol): (trip in DAC LSB, edge)}, the trip halfway
    between the highest level read 1 and the level a step above it."""
    tracks = {}
    for k, pol, lo, edge in re.findall(r"(?m)^TRK (\d) (\d) (-?\d+) ([01])\s*$", log):
        tracks[int(k), int(pol)] = (int(lo) + 0.5 * STEP2, int(edge))
    if len(tracks) != 16:
        sys.exit(f"{who}: the tester reported {len(tracks)} of 16 searches")
    return tracks


def clk_commands(log, who):
    """Times (s) at which the two-phase tester raised CLK (its STB lines: the clearing strobe of
    phase 2, then every search strobe)."""
    cmds = [int(t) * 1e-12 for t in re.findall(r"(?m)^STB (\d+)\s*$", log)]
    if len(cmds) < 1 + 16 * 2:
        sys.exit(f"{who}: the tester reported {len(cmds)} strobes, fewer than 16 searches take")
    return np.array(cmds)


def decision_times(t, cmpo, clk, pol, vdd, t_from, cmds):
    """(latest delay from a CLKG rising edge to a CMPO edge that a decision made, the time of that
    edge, the largest delay from the tester's CLK command to CLKG's rise, the number of edges),
    over t >= t_from. A CMPO edge with a POL edge between it and the last CLKG rise is the swap's:
    pa_comp undoes the swap after its latch, so CMPO follows POL while CLK is low."""
    def crossings(v, rising_only):
        above = v > 0.5 * vdd
        idx = np.nonzero(above[1:] != above[:-1])[0]
        out = []
        for i in idx:
            if rising_only and not above[i + 1]:
                continue
            out.append(t[i] + (0.5 * vdd - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
        return np.array(out)
    clk_up = crossings(clk, True)
    clk_up = clk_up[clk_up >= t_from]
    if len(clk_up) != len(cmds):
        sys.exit(f"detector: CLK rose {len(clk_up)} times in phase 2, the tester strobed {len(cmds)} times")
    clk_delay = float(np.max(clk_up - cmds))
    pol_edges = crossings(pol, False)
    edges = crossings(cmpo, False)
    edges = edges[edges >= t_from]
    worst, when, n = 0.0, 0.0, 0
    for e in edges:
        before = clk_up[clk_up <= e]
        if len(before) == 0:
            sys.exit(f"detector: CMPO moved at {e:.4e} s before any strobe of phase 2")
        if np.any((pol_edges > before[-1]) & (pol_edges <= e)):
            continue
        n += 1
        if e - before[-1] > worst:
            worst, when = e - before[-1], e
    return worst, when, clk_delay, n


def cycle_average(t, v, t0, t1):
    """(times, one-RF-cycle running average of v) over t0..t1, on a grid of 64 points a cycle."""
    tu = np.arange(t0, t1 + 1e-15, T_RF / 64)
    c = np.convolve(np.interp(tu, t, v), np.ones(64) / 64, mode="valid")
    return tu[63:], c


def settling(t, vdet, pins, vdd):
    """Phase 1 under the RF: (settle, ripple). settle: over the upward code steps 1-7, the latest time
    after the step on the CODE pins (the first pin to cross VDD/2 after the tester's command) at which
    the one-cycle average of VDET enters and stays within SETTLE_MV of its last one-cycle average of the
    dwell. ripple: the largest peak-to-peak of VDET within a read window."""
    steps, windows = phase1_times()
    settle, ripple = 0.0, 0.0
    for k in range(8):
        a, b = windows[k]
        inside = (t >= a) & (t <= b)
        ripple = max(ripple, float(np.max(vdet[inside]) - np.min(vdet[inside])))
        if k == 0:
            continue
        edges = []
        for p in pins:
            above = p > 0.5 * vdd
            idx = np.nonzero((above[1:] != above[:-1]) & (t[1:] > steps[k]) & (t[1:] < windows[k][1]))[0]
            edges += [t[i] for i in idx]
        if not edges:
            sys.exit(f"detector: no CODE pin moved at code {k}'s step ({1e9 * steps[k]:.2f} ns)")
        t0 = min(edges)
        tu, c = cycle_average(t, vdet, t0 - T_RF, b)
        out = np.nonzero(np.abs(c - c[-1]) > SETTLE_MV * 1e-3)[0]
        settle = max(settle, float(tu[out[-1]] - t0) if len(out) else 0.0)
    return settle, ripple


def kick_probe(t, vdet, clk, vdd, who):
    """Phase 1's kick probe, one strobe at code 7 under the RF: (kick, kick_peak). kick: the move of the
    one-cycle average of VDET, the node pa_comp samples, across the strobe, from just before its CLK rise
    at pa_comp to just before the next strobe's would be (one strobe period, 10 ns, later); kick_peak:
    the largest departure of that average from its level before the strobe, within the probe."""
    above = clk > 0.5 * vdd
    idx = np.nonzero(~above[:-1] & above[1:] & (t[1:] > T_READ7) & (t[1:] < T1))[0]
    if len(idx) != 1:
        sys.exit(f"{who}: the kick probe raised CLK {len(idx)} times, not once")
    rises = [float(t[i]) for i in idx]
    marks = rises + [rises[0] + T_STROBE * 1e-12]
    if marks[-1] > T1:
        sys.exit(f"{who}: the kick probe's last mark {1e9 * marks[-1]:.2f} ns is after phase 1")
    tu, c = cycle_average(t, vdet, T_READ7 - T_RF, T1)
    at = np.interp(np.array(marks) - 20e-12, tu, c)
    kick = float(np.max(np.abs(np.diff(at))))
    before = np.interp(rises[0] - 20e-12, tu, c)
    inside = tu >= rises[0]
    return kick, float(np.max(np.abs(c[inside] - before)))


def two_phase(work, header, netlist, includes, vdd, tmax, who="detector"):
    """Runs the two-phase bench in WORK; returns its per-code figures and the CPU seconds."""
    (work / "det_tester.v").write_text(tester_two_phase())
    subprocess.run(["iverilog", "-g2012", "-o", "det_tester.vvp", "det_tester.v"], cwd=work, check=True)
    cpu_s, retried = 0.0, 0
    for rshunt in RSHUNT:
        (work / "detector.sp").write_text(deck_two_phase(header, netlist, includes, tmax, rshunt))
        log, cpu, bad = run_ngspice(work, "detector.sp", who, stop=False)
        cpu_s += cpu
        if not bad:
            break
        numeric = any(NUMERIC.search(line) for line in bad)
        if not numeric or rshunt == RSHUNT[-1]:
            sys.exit(f"{who}: ngspice failed: {bad[:3]}; see {work}/detector.log")
        retried += 1
        (work / f"detector_stop{retried}.log").write_text(log)

    levels = {}
    for k, l, dd, pr, h in re.findall(r"(?m)^LVL (\d) (\S+) (\S+) (\S+) (\S+)\s*$", log):
        try:
            levels[int(k)] = (float(l), float(dd), float(pr), float(h))
        except ValueError:
            sys.exit(f"{who}: phase 1 read code {k}'s levels as '{l} {dd} {pr} {h}'")
    if len(levels) != 8:
        sys.exit(f"{who}: phase 1 read {len(levels)} of 8 codes' levels")
    tracks = parse_tracks(log, who)
    cmds = clk_commands(log, who)
    segs = [int(t) * 1e-12 for k, t in re.findall(r"(?m)^SEG (\d) (\d+)\s*$", log)]
    ends = [int(t) * 1e-12 for t in re.findall(r"(?m)^END (\d+)\s*$", log)]
    if len(segs) != 8 or segs != sorted(segs) or segs[0] < T1 + T_QUIET or len(ends) != 1:
        sys.exit(f"{who}: the tester's phase-2 segments {segs} and end {ends} are not eight codes in order")
    tend = re.findall(r"(?m)^TEND (\S+)\s*$", log)
    if len(tend) != 1 or float(tend[0]) < ends[0]:
        sys.exit(f"{who}: the transient ended before the last search ({tend}, the tester's end {ends})")

    t, (rfout, vdet, clk1, *pins) = read_pairs(work / "p1.txt", keep=True)
    t2, (cmpo, clk, pol) = read_pairs(work / "p2.txt", keep=True)
    _, windows = phase1_times()
    res = {"cpu_s": cpu_s, "saturated": 0, "offset": 0.0, "retried": retried}
    res["settle"], res["ripple"] = settling(t, vdet, pins, vdd)
    res["kick"], res["kick_peak"] = kick_probe(t, vdet, clk1, vdd, who)
    (work / "p1.txt").unlink()     # a waveform: not kept once read
    for k in range(8):
        l, dd, pr, _ = levels[k]
        dac = [tracks[k, pol][0] for pol in (0, 1)]
        res["saturated"] += tracks[k, 0][1] + tracks[k, 1][1]
        lv = [pr + DAC_LSB * (d - DAC_MID) for d in dac]
        p_true, harm = fundamental(t, rfout, *windows[k])
        res[k] = {"vtrip": 0.5 * (lv[0] + lv[1]), "p_true": p_true, "harm": harm, "vdet": l,
                  "pred": pr, "dd": dd, "trip_v": lv}
        res["offset"] = max(res["offset"], 0.5 * abs(lv[0] - lv[1]))
    res["strobes"] = len(cmds)
    t_dec, t_when, clk_delay, n_edges = decision_times(t2, cmpo, clk, pol, vdd, T1 + T_QUIET, cmds)
    if n_edges == 0:
        sys.exit(f"{who}: CMPO never moved in phase 2: the comparator did not decide")
    t_read = T_READ * 1e-12 - clk_delay       # the tester's read, after CLK's rise at pa_comp
    if t_dec < t_read:
        (work / "p2.txt").unlink()     # kept only when a decision came late, to look at
    res["t_decide"], res["t_decide_at"], res["t_read"] = t_dec, t_when, t_read
    return res


def read_cal():
    """C_cal from the committed calibration file; a missing or unreadable file fails the run."""
    if not CAL_FILE.exists():
        sys.exit(f"detector: {CAL_FILE.relative_to(ROOT)} is missing: no calibration, no figure. "
                 "Make it with benches/detector_cal.py (which alone runs this bench with --uncalibrated)")
    found = re.findall(r"(?m)^c_cal_db\s*=\s*(\S+)\s*$", CAL_FILE.read_text())
    if len(found) != 1:
        sys.exit(f"detector: {CAL_FILE.relative_to(ROOT)} must hold one line 'c_cal_db = X', "
                 f"it holds {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        sys.exit(f"detector: c_cal_db = {found[0]} in {CAL_FILE.relative_to(ROOT)} is not a number")
    if not math.isfinite(value):
        sys.exit(f"detector: c_cal_db in {CAL_FILE.relative_to(ROOT)} is not finite")
    return value


def signoff_env(who):
    env = os.environ
    try:
        return (Path(env["SIGNOFF_DIR"]), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                float(env["SIGNOFF_VDD"]))
    except KeyError as missing:
        sys.exit(f"{who}: ${missing.args[0]} is not set: run me through signoff")


def check_includes(includes, who):
    for name in includes:
        if not (ROOT / name).is_file():
            sys.exit(f"{who}: {name} does not exist")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--include", action="append", default=None,
                        help="macro file to include, relative to the project root (repeatable)")
    parser.add_argument("--tmax-ps", type=float, default=100,
                        help="largest time step (default 100 ps: under the RF the step is held near 3.6 ps by "
                        "truncation error; with the RF off 50 ps cost 3 %% more CPU, 200 ps moved code 7's "
                        "trips by 4 mV)")
    parser.add_argument("--uncalibrated", action="store_true",
                        help="run with C_cal = 0 and no calibration file (benches/detector_cal.py only)")
    args = parser.parse_args()
    c_cal = 0.0 if args.uncalibrated else read_cal()   # before any simulation: no file, no run
    includes = args.include or ["top/coil.sp", "top/osapa24.sp"]
    check_includes(includes, "detector")
    work, header, netlist, vdd = signoff_env("detector")

    res = two_phase(work, header, netlist, copy_includes(work, includes), vdd, f"{args.tmax_ps:g}p")
    p_det = {k: p_raw_dbm(res[k]["vtrip"], vdd, "detector") + c_cal for k in range(8)}
    err = {k: p_det[k] - res[k]["p_true"] for k in range(8)}
    worst = max(abs(e) for e in err.values())
    dp = res[1]["p_true"] - res[0]["p_true"]
    mv_per_db = 1e3 * (res[1]["vtrip"] - res[0]["vtrip"]) / dp if dp != 0 else float("nan")
    print(f"err_db = {worst:.4f}")
    for k in range(8):
        print(f"err_db_{k} = {err[k]:.4f}")
        print(f"p_true_dbm_{k} = {res[k]['p_true']:.4f}")
        print(f"p_det_dbm_{k} = {p_det[k]:.4f}")
        print(f"harm_db_{k} = {res[k]['harm']:.4f}")
        print(f"vtrip_mv_{k} = {1e3 * res[k]['vtrip']:.2f}")
        print(f"vdet_mv_{k} = {1e3 * res[k]['vdet']:.2f}")
    print(f"mv_per_db = {mv_per_db:.3f}")
    print(f"offset_mv = {1e3 * res['offset']:.2f}")
    print(f"cal_raw_db = {c_cal - err[7]:.4f}")
    print(f"c_cal_db = {c_cal:.4f}")
    print(f"calibrated = {0 if args.uncalibrated else 1}")
    print(f"saturated = {res['saturated']}")
    print(f"settle_ns = {1e9 * res['settle']:.2f}")
    print(f"ripple_mv = {1e3 * res['ripple']:.3f}")
    print(f"kick_mv = {1e3 * res['kick']:.3f}")
    print(f"kick_peak_mv = {1e3 * res['kick_peak']:.2f}")
    print(f"strobes = {res['strobes']}")
    print(f"retried = {res['retried']}")
    print(f"t_decide_ns = {1e9 * res['t_decide']:.3f}")
    print(f"t_read_ns = {1e9 * res['t_read']:.3f}")
    print(f"cpu_s = {res['cpu_s']:.1f}")
    if not all(map(math.isfinite, [worst, mv_per_db, *p_det.values()])):
        sys.exit("detector: a figure is not finite")
    if res["saturated"]:
        sys.exit(f"detector: {res['saturated']} searches ended at a window edge: their trips are not known")
    if res["t_decide"] >= res["t_read"]:
        sys.exit(f"detector: the comparator decided {1e9 * res['t_decide']:.2f} ns after CLK (CMPO edge "
                 f"at {1e9 * res['t_decide_at']:.3f} ns), not before the tester's read "
                 f"{1e9 * res['t_read']:.2f} ns after CLK (p2.txt kept: CMPO, CLKG, POL)")


if __name__ == "__main__":
    main()
