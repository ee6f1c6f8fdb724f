#!/usr/bin/env python3
"""detector: the test-mode detector bench of osapa24 (row det_err; design-review R7, R8).

One transient per corner and mismatch sample. The macro transmits in test mode (EN = 1,
TM = 1); a tester written in Verilog (Icarus, through ngspice's d_cosim) steps the power
code 0..7 under the running PA and, for each code, searches the VTH level at which the
comparator's decision CMPO flips, once with POL = 0 and once with POL = 1, by successive
approximation. The two trip levels are averaged (that cancels the comparator's offset).

True power per code: the fundamental of V(RFOUT) by Fourier over whole RF cycles of that
code's search window, in the same transient. Detector-derived power: the averaged trip
level through the detector transfer (cells/pa_det.sp, level plan). The follower's gate G
swings about Vg0 by A = t * Vpk (Vpk the fundamental's peak at RFOUT); the follower holds
VDET at the peak of G less its VGS and its rectification deficit, the replica sits at VTH
less its VGS, and the comparator trips where they meet:

    Vtrip = Vg0 + G_F * t * Vpk - D0
    P_det = 10 log10( ((Vtrip - Vg0 + D0) / (G_F * t))^2 / (2 * 50 ohm) ) + C_cal   [W -> dBm]
    Vg0  = KDIV * VDD (the follower's DC gate: a fixed fraction of VDD, which the tester knows)
    t    = TAP, the capacitive tap ratio
    G_F, D0: the follower's rectification deficit less the replica's extra VGS, which is
         nearly proportional to A (G_F) with a small fixed part (D0); both from the block
         run of pa_det named at their constants below, not fitted to this bench

with C_cal the one calibration constant, set once at typical nominal by
benches/detector_cal.py and read from benches/detector_cal.txt. Without that file the bench
fails before it simulates; only the generator runs it with --uncalibrated (C_cal = 0).

Timing (defaults): the PA starts at t = 0 with EN = 1 from its operating point; one strobe
clears the latch; the first search starts at 30 ns (VDET settles from its TM = 1 operating
point in about 30 ns with the 10 uA follower); each code step is followed by 15 ns of settling
(the first decision comes 20 ns after the step: VDET settles with 7 ns, cells/pa_det.sp); a
strobe (search step) takes 10 ns, the plan's 100 MHz CLK. Steps of 3 mV. Code 0: POL = 0 in
7 bits from Vg0 + 80 mV, POL = 1 in 5 bits of 2 mV about that trip; codes 1-7: POL = 0 in
4 bits about the predicted level, POL = 1 in 3 bits about the POL = 0 trip plus the last
code's polarity difference (the plan at STEP, BITS0, BITS1 below). 62 strobes, 0.76 us.
.options reltol=3e-4 in this deck: with ngspice's default (1e-3) the comparator's decisions
scatter by +-5 mV (doc/failures.md); 3e-4 leaves +-0.25 mV, 1e-4 none but costs 40% more.

Prints (name = number): err_db (max over the codes of |P_det - P_true|), p_true_dbm_K,
p_det_dbm_K, vtrip_mv_K (K = 0..7), mv_per_db (code 0 to 1), offset_mv (largest half
difference of the two polarities' trips), cal_raw_db (P_true - P_det at code 7 before
calibration: what the generator needs), c_cal_db, calibrated (0 under --uncalibrated),
saturated (searches that hit a window edge; any makes the run fail) and cpu_s (CPU seconds of
the simulation).

Run by signoff as a command bench (cell = the leaf cells): it includes $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, works in $SIGNOFF_DIR and exits non-zero when the simulation fails or a
figure cannot be read. --include names the macro's files (default: the transistor macro,
top/coil.sp and top/osapa24.sp; dev/det.toml passes the behavioural stand-in).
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
KDIV = 3.0 / 8.0        # follower DC gate = KDIV * VDD (divider of 8 equal units, 3 below)
TAP = 0.293             # tap ratio C1 / (C1 + C2 + Cpar): half peak-to-peak at G over the sine's peak
                        # at RFOUT (dev/det_transfer.sp, tt, 0.9 to 2.0 V: 0.291 to 0.294; the
                        # follower's gate capacitance is not linear)
G_F = 0.90              # the follower's peak gain and the fixed part of its deficit: least-squares
D0 = 0.0040             # line through dev/det_transfer.sp's four trips (tt; A = 0.26 to 0.59 V at
                        # G; fit 0.8975 and 4.0 mV): Vtrip - Vg0 = G_F * A - D0 within +-0.9 mV (0.03 dB)
RLOAD = 50.0            # load of RFOUT
F0 = 2.4e9              # RF frequency

# Tester timing and search plan (times in ps).
T_STROBE = 10_000       # one search step (default; --strobe-ns): VTH set, CLK up at +T/2, CMPO read
                        # at +0.9 T, CLK down at +T. 10 ns: the plan's CLK maximum, 100 MHz
                        # (architecture.md, ports); the part is not specified faster, so the bench
                        # does not strobe faster (5 ns halves the transient: --strobe-ns 5, dev only).
                        # VREP slews 100 mV/ns (cells/pa_det.sp) and settles within T/2.
DAC_LSB = 0.5e-3        # the tester's VTH DAC: 12 bits of 0.5 mV
DAC_BITS = 12
STEP = 6                # the search step, 6 LSB = 3 mV (0.1 dB at 30 mV/dB), in both polarities
X0_LO = 0.08            # code 0: window from Vg0 + 80 mV (level plan: code 0 at 0.14 V or more)
BITS_C0 = 7             # code 0, POL = 0: 7 bits of 3 mV, Vg0 + 83 to 461 mV (effective window)
BITS1_C0, STEP1_C0 = 5, 4   # code 0, POL = 1: 5 bits of 2 mV about its POL = 0 trip: +-30 mV covers
                        # twice a 15 mV raw comparator offset (pa_comp's raw offset is 4.9 mV sigma at
                        # 0.2 V common mode: cmp_offset, tt, 20 samples) and the POL = 0 half step
BITS0 = 4               # codes 1-7, POL = 0: 4 bits of 3 mV centred on the predicted level: the last
                        # trip plus the last step scaled by the level (equal steps in dB); code 1:
                        # the last trip plus 0.6 dB. Effective window +-21 mV about the prediction.
BITS1 = 3               # codes 1-7, POL = 1: 3 bits of 3 mV centred on this code's POL = 0 trip plus
                        # the last code's POL = 1 less POL = 0 difference (the comparator's offset
                        # moves little from one code's common mode to the next): +-9 mV effective.
                        # The averaged level is within (3 + 3) / 4 = 1.5 mV of the two trips' mean
                        # (code 0: 1.25 mV). A search that ends at a window edge fails the run.


def tester_verilog(vdd, first_ps, settle_ps, strobe_ps):
    """The tester: steps the code, runs the two searches per code, prints what it found."""
    vg0 = round(KDIV * vdd / DAC_LSB)
    lo0 = round((KDIV * vdd + X0_LO) / DAC_LSB)
    return f"""`timescale 1ps/1ps
// detector bench tester (generated by benches/detector.py): code steps and VTH searches.
// VTH = dac * {DAC_LSB * 1e3} mV. A search keeps a bit when CMPO = 1 (detected level above VTH).
module det_tester(cmpo, clk, pol, code, dac);
  input cmpo;
  output reg clk, pol;
  output reg [2:0] code;
  output reg [{DAC_BITS - 1}:0] dac;
  integer k, b, r, lo, trial, t0, t1, d01, prev, prev2, pred, bits, step, win;
  task search;   // SAR over bits of step from lo, with POL held
    begin
      r = 0;
      for (b = bits - 1; b >= 0; b = b - 1) begin
        trial = r | (1 << b);
        dac = lo + trial * step;
        #({strobe_ps // 2}) clk = 1;
        #({strobe_ps * 2 // 5}) if (cmpo === 1'b1) r = trial;
        #({strobe_ps // 10}) clk = 0;
      end
      $display("TRIP %0d %0d %0d %0d %0d %0d", k, pol, lo, r, step, (1 << bits) - 1);
    end
  endtask
  initial begin
    clk = 0; pol = 0; code = 0; dac = {lo0};
    // one strobe after start, so the first search starts from a decided latch
    #({strobe_ps // 2}) clk = 1;
    #({strobe_ps // 2}) clk = 0;
    #({first_ps - strobe_ps});
    for (k = 0; k < 8; k = k + 1) begin
      if (k > 0) begin
        code = k;
        #({settle_ps});
      end
      win = $time;
      // POL = 0
      pol = 0;
      step = {STEP};
      if (k == 0) begin
        bits = {BITS_C0}; lo = {lo0};
      end else begin
        if (k == 1) pred = prev + ((prev - {vg0}) * 72 + 500) / 1000;      // + 0.6 dB
        else pred = prev + ((prev - prev2) * (prev - {vg0}) + (prev2 - {vg0}) / 2) / (prev2 - {vg0});
        bits = {BITS0}; lo = pred - {2 ** (BITS0 - 1)} * step - step / 2;
      end
      search;
      t0 = lo + r * step + step / 2;
      // POL = 1
      pol = 1;
      if (k == 0) begin
        bits = {BITS1_C0}; step = {STEP1_C0}; lo = t0 - {2 ** (BITS1_C0 - 1)} * step - step / 2;
      end else begin
        bits = {BITS1}; lo = t0 + d01 - {2 ** (BITS1 - 1)} * step - step / 2;
      end
      search;
      t1 = lo + r * step + step / 2;
      d01 = t1 - t0;
      prev2 = prev;
      prev = t0;
      $display("WIN %0d %0d %0d", k, win, $time);
    end
  end
endmodule
"""


def t_stop_s(first_ps, settle_ps, strobe_ps):
    strobes = 1 + BITS_C0 + BITS1_C0 + 7 * (BITS0 + BITS1)
    return (first_ps + 7 * settle_ps + strobes * strobe_ps + 2_000) * 1e-12


def deck(header, netlist, includes, t_stop, options, tmax, probe=False):
    dac_out = " ".join(f"d{i}" for i in reversed(range(DAC_BITS)))
    dac_an = " ".join(f"a{i}" for i in reversed(range(DAC_BITS)))
    dac_sum = " + ".join(f"{2 ** i}*v(a{i})" for i in reversed(range(DAC_BITS)))
    inc = "\n".join(f'.include "{ROOT / name}"' for name in includes)
    nodes = "v(xdut.xdet.g) v(xdut.vdet) v(xdut.vrep) v(vth) v(xdut.vbn) v(cmpo)"
    probe_save = f" {nodes}" if probe else ""
    probe_write = f"\nwrdata probe.txt {nodes}" if probe else ""
    return f"""* detector bench: osapa24 in test mode, codes 0-7, VTH searches through CMPO
.include "{header}"
.include "{netlist}"
.include "{ROOT / 'benches/inc/rf_drive.sp'}"
{inc}
.param coil_rfrac=1
{options}
VDD VDD 0 {{vdd}}
VPA VDDPA 0 {{vdd_pa}}
VEN EN 0 {{vdd}}
VTM TM 0 {{vdd}}
xsrc RFIP RFIN rf_drive
RL RFOUT 0 50
xdut RFIP RFIN RFOUT EN CODE2 CODE1 CODE0 TM CLK POL VTH CMPO VDD VDDPA 0 osapa24
* the tester (Verilog) and its bridges; every delay set here
atst [cmpo_d] [clk_d pol_d c2_d c1_d c0_d {dac_out}] tester
.model tester d_cosim simulation="ivlng" sim_args=["./det_tester.vvp"]
acmp [CMPO] [cmpo_d] adc_cmpo
.model adc_cmpo adc_bridge in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=1e-12 fall_delay=1e-12
alog [clk_d pol_d c2_d c1_d c0_d] [CLK POL CODE2 CODE1 CODE0] dac_logic
.model dac_logic dac_bridge out_low=0 out_high={{vdd}} out_undef={{0.5*vdd}} t_rise=50p t_fall=50p
adac [{dac_out}] [{dac_an}] dac_bit
.model dac_bit dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=50p t_fall=50p
* the tester's VTH DAC: 0.5 mV a code, 50 ohm source
BVTH VTHS 0 V = {DAC_LSB}*({dac_sum})
RVTH VTHS VTH 50
.control
save v(rfout) v(vth) v(cmpo){probe_save}
tran {tmax} {t_stop:.4e} 0 {tmax}
wrdata rfout.txt v(rfout){probe_write}
.endc
.end
"""


def fundamental_dbm(t, v, t0, t1):
    """Power of the fundamental of v into RLOAD over the whole RF cycles from t0 within t1."""
    cycles = math.floor((t1 - t0) * F0 + 1e-6)
    if cycles < 10:
        raise ValueError(f"window {t0:.3e}-{t1:.3e} s holds only {cycles} RF cycles")
    n = 128 * cycles
    tu = t0 + np.arange(n) / (128 * F0)
    vu = np.interp(tu, t, v)
    ph = 2 * np.pi * F0 * (tu - t0)
    a = 2 * np.mean(vu * np.cos(ph))
    b = 2 * np.mean(vu * np.sin(ph))
    return 10 * math.log10((a * a + b * b) / (2 * RLOAD) / 1e-3)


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


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--include", action="append", default=None,
                        help="macro file to include, relative to the project root (repeatable)")
    parser.add_argument("--first-ns", type=float, default=30, help="time before the first search")
    parser.add_argument("--settle-ns", type=float, default=15, help="wait after each code step")
    parser.add_argument("--strobe-ns", type=float, default=T_STROBE / 1e3, help="one search step")
    parser.add_argument("--options", default=".options reltol=3e-4",
                        help="an .options line for this bench's deck (default: reltol=3e-4; with "
                        "ngspice's 1e-3 the comparator's decisions scatter by +-5 mV)")
    parser.add_argument("--tmax-ps", type=float, default=10, help="largest time step")
    parser.add_argument("--probe", action="store_true",
                        help="also write the detector's nodes (G, VDET, VREP, VTH, VBN) to probe.txt (debug)")
    parser.add_argument("--uncalibrated", action="store_true",
                        help="run with C_cal = 0 and no calibration file (benches/detector_cal.py only)")
    args = parser.parse_args()
    first_ps, settle_ps = round(1e3 * args.first_ns), round(1e3 * args.settle_ns)
    strobe_ps = round(1e3 * args.strobe_ns)
    if strobe_ps % 10 or first_ps < strobe_ps:
        sys.exit("detector: --strobe-ns must be a multiple of 10 ps and --first-ns at least one strobe")
    c_cal = 0.0 if args.uncalibrated else read_cal()   # before any simulation: no file, no run
    includes = args.include or ["top/coil.sp", "top/osapa24.sp"]
    for name in includes:
        if not (ROOT / name).is_file():
            sys.exit(f"detector: {name} does not exist")

    env = os.environ
    try:
        work = Path(env["SIGNOFF_DIR"])
        header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        vdd = float(env["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"detector: ${missing.args[0]} is not set: run me through signoff")

    (work / "det_tester.v").write_text(tester_verilog(vdd, first_ps, settle_ps, strobe_ps))
    subprocess.run(["iverilog", "-g2012", "-o", "det_tester.vvp", "det_tester.v"], cwd=work, check=True)
    (work / "detector.sp").write_text(deck(header, netlist, includes, t_stop_s(first_ps, settle_ps, strobe_ps), args.options, f"{args.tmax_ps:g}p", args.probe))

    log, cpu_s = run_ngspice(work, "detector.sp", "detector")

    trips, windows = {}, {}
    for k, pol, lo, r, step, top in re.findall(r"(?m)^TRIP (\d) (\d) (-?\d+) (\d+) (\d+) (\d+)\s*$", log):
        trips[int(k), int(pol)] = (int(lo), int(r), int(step), int(top))
    for k, t0, t1 in re.findall(r"(?m)^WIN (\d) (\d+) (\d+)\s*$", log):
        windows[int(k)] = (int(t0) * 1e-12, int(t1) * 1e-12)
    if len(trips) != 16 or len(windows) != 8:
        sys.exit(f"detector: the tester reported {len(trips)} of 16 searches and {len(windows)} of 8 windows")

    data = np.loadtxt(work / "rfout.txt")
    (work / "rfout.txt").unlink()          # a waveform: not kept
    t, v = data[:, 0], data[:, 1]
    if t[-1] < max(w[1] for w in windows.values()) - 1e-12:
        sys.exit("detector: the transient ended before the last search window")

    vg0 = KDIV * vdd
    saturated, p_true, p_det, p_raw, vtrip, offset = 0, {}, {}, {}, {}, 0.0
    for k in range(8):
        levels = []
        for pol in (0, 1):
            lo, r, step, top = trips[k, pol]
            saturated += r in (0, top)
            levels.append((lo + (r + 0.5) * step) * DAC_LSB)
        vtrip[k] = 0.5 * (levels[0] + levels[1])
        offset = max(offset, 0.5 * abs(levels[0] - levels[1]))
        p_true[k] = fundamental_dbm(t, v, *windows[k])
        swing = (vtrip[k] - vg0 + D0) / (G_F * TAP)     # Vpk at RFOUT (transfer above)
        if swing <= 0:
            sys.exit(f"detector: code {k} trips at {vtrip[k]:.4f} V, not above Vg0 - D0 = {vg0 - D0:.4f} V")
        p_raw[k] = 10 * math.log10(swing * swing / (2 * RLOAD) / 1e-3)
        p_det[k] = p_raw[k] + c_cal

    err = max(abs(p_det[k] - p_true[k]) for k in range(8))
    mv_per_db = 1e3 * (vtrip[1] - vtrip[0]) / (p_true[1] - p_true[0]) if p_true[1] != p_true[0] else float("nan")
    print(f"err_db = {err:.4f}")
    for k in range(8):
        print(f"p_true_dbm_{k} = {p_true[k]:.4f}")
        print(f"p_det_dbm_{k} = {p_det[k]:.4f}")
        print(f"vtrip_mv_{k} = {1e3 * vtrip[k]:.2f}")
    print(f"mv_per_db = {mv_per_db:.3f}")
    print(f"offset_mv = {1e3 * offset:.2f}")
    print(f"cal_raw_db = {p_true[7] - p_raw[7]:.4f}")
    print(f"c_cal_db = {c_cal:.4f}")
    print(f"calibrated = {0 if args.uncalibrated else 1}")
    print(f"saturated = {saturated}")
    print(f"cpu_s = {cpu_s:.1f}")
    if not all(map(math.isfinite, [err, mv_per_db, *p_true.values()])):
        sys.exit("detector: a figure is not finite")
    if saturated:
        sys.exit(f"detector: {saturated} searches ended at a window edge: their trips are not known")


if __name__ == "__main__":
    main()
