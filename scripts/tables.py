#!/usr/bin/env python3
"""Generate osapa24's sizing tables from the IHP SG13G2 kit with ngspice.

For sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos and sg13_hv_pmos, at every corner of
signoff/osapa24.limits.toml, this writes to tables/:

  {device}.csv         gm/ID table: ID/W, gm/ID, fT, gm/gds, Cgg/W, Cdd/W against VGS
  {device}_switch.csv  switch table: Ron*W at the design's gate drives, off leakage, Cdd/W
  driver_delay.csv     delay and 10-90% edge of a sg13_lv inverter against its load

Every device is 10 um wide with NG fingers (see DEVICES); values are per um of width.
Small-signal values come from a 1 MHz AC analysis around ngspice's operating point
(gm and gds are cross-checked against the PSP instance's own op values); currents
and Ron from the operating point; delays from a transient with `meas`.
tables/README.md says how each column was obtained and how to cite a row.

Usage: python3 scripts/tables.py [--jobs N] [--keep]
Needs $PDK_ROOT (the kit is $PDK_ROOT/ihp-sg13g2), ngspice on PATH, Python >= 3.11.
Exits non-zero, writing nothing, when ngspice fails, a value is missing or is not a
finite number of the expected sign.
"""

import argparse
import concurrent.futures
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "osapa24.limits.toml"
OUT = ROOT / "tables"
KIT_NAME = "ihp-sg13g2"

W_UM = 10.0          # every table device is 10 um wide ...
NG = 4               # ... in 4 fingers of 2.5 um (even ng: the drain diffusions are shared)
F_AC = 1e6           # AC probe frequency: far below fT, so Im(Y)/omega is the capacitance
VDS_RON = 0.05       # drain voltage of the Ron measurement

# Driver-stage inverter of the delay table: sg13_lv at minimum length.
INV_SIZES = {        # name: (nmos w um, pmos w um, ng)
    "x1": (1.0, 2.0, 1),
    "x4": (4.0, 8.0, 4),   # four fingers of the x1 devices
}
INV_L_UM = 0.13
INV_LOADS_FF = [10, 20, 50, 100, 200]
INV_RAMP_PS = 50     # input ramp, 0 to 100% of VDD, linear
INV_HOLD_NS = 3.0    # input high time; the next edge starts after it


def vgs_grid(lo, hi, step=0.05):
    n = int(round((hi - lo) / step))
    return [round(lo + k * step, 3) for k in range(n + 1)]


# pol: +1 nmos, -1 pmos (pmos is simulated with source and bulk at 0 and negative
# gate and drain; the tables give magnitudes).
DEVICES = {
    "sg13_lv_nmos": dict(pol=+1, kind="lv", lengths=[0.13, 0.25, 0.5, 1.0],
                         vgs=vgs_grid(0.10, 1.30), vds_gmid="vdd/2",
                         drives=[1.08, 1.2, 1.32], vds_leak="vdd",
                         vds_cdd=[0.0, 0.5, 1.0]),
    "sg13_lv_pmos": dict(pol=-1, kind="lv", lengths=[0.13, 0.25, 0.5, 1.0],
                         vgs=vgs_grid(0.10, 1.30), vds_gmid="vdd/2",
                         drives=[1.08, 1.2, 1.32], vds_leak="vdd",
                         vds_cdd=[0.0, 0.5, 1.0]),
    "sg13_hv_nmos": dict(pol=+1, kind="hv", lengths=[0.45, 0.6, 1.0],
                         vgs=vgs_grid(0.10, 1.65), vds_gmid=0.9,
                         drives=[1.08, 1.2, 1.32, 1.35, 1.5, 1.65], vds_leak=0.95,
                         vds_cdd=[0.0, 0.5, 1.0, 2.0, 3.0]),
    "sg13_hv_pmos": dict(pol=-1, kind="hv", lengths=[0.45, 0.6, 1.0],
                         vgs=vgs_grid(0.10, 1.65), vds_gmid=0.9,
                         drives=[1.08, 1.2, 1.32, 1.35, 1.5, 1.65], vds_leak=0.95,
                         vds_cdd=[0.0, 0.5, 1.0, 2.0, 3.0]),
}

MODEL_FILES = ["cornerMOSlv.lib", "cornerMOShv.lib", "cornerCAP.lib", "cornerRES.lib",
               "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib",
               "sg13g2_moshv_mod.lib", "sg13g2_moshv_parm.lib"]

# Any of these in ngspice's output voids the run.
BAD = re.compile(r"error|abort|fail|singular|too small|no such|undefined|not found|"
                 r"cannot|can't|unknown|warning", re.I)
# Lines that match BAD but are harmless.
BENIGN = re.compile(r"^Note: No compatibility mode selected", re.I)


class TableError(Exception):
    pass


def fail(msg):
    raise TableError(msg)


# ---------------------------------------------------------------------------
# kit and corners

def kit_paths():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set (the kit is $PDK_ROOT/ihp-sg13g2)")
    kit = Path(pdk_root) / KIT_NAME
    ngs = kit / "libs.tech" / "ngspice"
    models = ngs / "models"
    spiceinit = ngs / ".spiceinit"
    for p in [spiceinit] + [models / f for f in MODEL_FILES]:
        if not p.is_file():
            fail(f"kit file missing: {p}")
    return kit, models, spiceinit


def lib_sections(path):
    text = path.read_text(errors="replace")
    return {m.group(1).lower() for m in re.finditer(r"^\s*\.lib\s+(\S+)\s*$", text, re.I | re.M)}


def read_corners(models):
    with open(LIMITS, "rb") as fh:
        data = tomllib.load(fh)
    if data.get("kit") != KIT_NAME:
        fail(f"{LIMITS}: kit is {data.get('kit')!r}, expected {KIT_NAME!r}")
    corners = data.get("corner")
    if not corners:
        fail(f"{LIMITS}: no [[corner]] entries")
    have = {f: lib_sections(models / f) for f in
            ["cornerMOSlv.lib", "cornerMOShv.lib", "cornerCAP.lib", "cornerRES.lib"]}
    out = []
    for c in corners:
        try:
            cc = dict(name=c["name"], process=c["process"], vdd=float(c["vdd"]),
                      temp=float(c["temp"]), res=c.get("res", "typ"), cap=c.get("cap", "typ"),
                      vdd_pa=float(c.get("params", {})["vdd_pa"]))
        except (KeyError, TypeError, ValueError) as exc:
            fail(f"{LIMITS}: corner {c.get('name', '?')}: missing or bad field ({exc})")
        cc["mos"] = f"mos_{cc['process']}"
        cc["reslib"] = f"res_{cc['res']}"
        cc["caplib"] = f"cap_{cc['cap']}"
        for f, sec in [("cornerMOSlv.lib", cc["mos"]), ("cornerMOShv.lib", cc["mos"]),
                       ("cornerCAP.lib", cc["caplib"]), ("cornerRES.lib", cc["reslib"])]:
            if sec not in have[f]:
                fail(f"corner {cc['name']}: section {sec} not in {models / f}")
        out.append(cc)
    return out


def deck_header(title, corner, models):
    m = models
    return "\n".join([
        f"* {title}, corner {corner['name']} (generated by scripts/tables.py)",
        f".lib \"{m / 'cornerMOSlv.lib'}\" {corner['mos']}",
        f".lib \"{m / 'cornerMOShv.lib'}\" {corner['mos']}",
        f".lib \"{m / 'cornerCAP.lib'}\" {corner['caplib']}",
        f".lib \"{m / 'cornerRES.lib'}\" {corner['reslib']}",
        f".temp {corner['temp']:g}",
        ".options method=gear reltol=1e-4",
    ])


def fmt(v):
    return f"{v:.6g}"


# ---------------------------------------------------------------------------
# device deck: gm/ID sweep, Ron, leakage, Cdd

def vds_value(spec, corner):
    if spec == "vdd/2":
        return corner["vdd"] / 2
    if spec == "vdd":
        return corner["vdd"]
    return float(spec)


def device_deck(dev, corner, models):
    d = DEVICES[dev]
    s = d["pol"]
    vds = vds_value(d["vds_gmid"], corner)
    vleak = vds_value(d["vds_leak"], corner)
    inst = f"n{dev}"      # the PSP instance inside the kit's subcircuit
    lines = [deck_header(f"osapa24 tables: {dev}", corner, models)]
    for k, L in enumerate(d["lengths"]):
        lines += [
            f"* L = {L} um: xa{k} is probed at its gate, xb{k} at its drain",
            f"xa{k} da{k} ga{k} 0 0 {dev} w={W_UM}u l={L}u ng={NG}",
            f"vga{k} ga{k} 0 dc 0 ac 1",
            f"vda{k} da{k} 0 dc {fmt(s * vds)}",
            f"xb{k} db{k} gb{k} 0 0 {dev} w={W_UM}u l={L}u ng={NG}",
            f"vgb{k} gb{k} 0 dc 0",
            f"vdb{k} db{k} 0 dc {fmt(s * vds)} ac 1",
        ]
    ks = range(len(d["lengths"]))
    w = 2 * math.pi * F_AC
    c = [".control", "set num_threads=1"]
    # gm/ID sweep
    c.append("foreach vg " + " ".join(fmt(s * v) for v in d["vgs"]))
    c.append("  destroy all")
    for k in ks:
        c += [f"  alter vga{k} dc = $vg", f"  alter vgb{k} dc = $vg"]
    c.append("  op")
    for k in ks:
        psp = f"@n.xa{k}.{inst}"
        c.append(f"  echo \"OP $vg {k} $&vda{k}#branch $&{psp}[gm] $&{psp}[gds]\"")
    c.append(f"  ac lin 1 {F_AC:g} {F_AC:g}")
    for k in ks:
        c += [f"  let gm{k} = -real(vda{k}#branch)",
              f"  let cgg{k} = -imag(vga{k}#branch)/{w!r}",
              f"  let gds{k} = -real(vdb{k}#branch)",
              f"  let cdd{k} = -imag(vdb{k}#branch)/{w!r}",
              f"  echo \"AC $vg {k} $&gm{k} $&cgg{k} $&gds{k} $&cdd{k}\""]
    c.append("end")
    # Ron at VDS = 50 mV
    for k in ks:
        c.append(f"alter vda{k} dc = {fmt(s * VDS_RON)}")
    c.append("foreach vg " + " ".join(fmt(s * v) for v in d["drives"]))
    c.append("  destroy all")
    for k in ks:
        c.append(f"  alter vga{k} dc = $vg")
    c.append("  op")
    for k in ks:
        c.append(f"  echo \"RON $vg {k} $&vda{k}#branch\"")
    c.append("end")
    # off leakage at VGS = 0
    c.append("destroy all")
    for k in ks:
        c += [f"alter vga{k} dc = 0", f"alter vda{k} dc = {fmt(s * vleak)}",
              f"alter vgb{k} dc = 0"]
    c.append("op")
    for k in ks:
        c.append(f"echo \"LEAK {fmt(s * vleak)} {k} $&vda{k}#branch\"")
    # Cdd at VGS = 0 against VDS
    c.append("foreach vd " + " ".join(fmt(s * v) for v in d["vds_cdd"]))
    c.append("  destroy all")
    for k in ks:
        c.append(f"  alter vdb{k} dc = $vd")
    c.append(f"  ac lin 1 {F_AC:g} {F_AC:g}")
    for k in ks:
        c += [f"  let cdd{k} = -imag(vdb{k}#branch)/{w!r}",
              f"  echo \"CDD $vd {k} $&cdd{k}\""]
    c.append("end")
    c += [".endc", ".end", ""]
    return "\n".join(lines + c)


def parse_lines(text, tag, nvals):
    """Rows 'TAG x k v1 .. vn' -> {(x, k): [v1..vn]}, every value a finite float."""
    rows = {}
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0] != tag:
            continue
        if len(parts) != 3 + nvals:
            fail(f"missing value in ngspice line: {line!r}")
        try:
            vals = [float(p) for p in parts[1:]]
        except ValueError:
            fail(f"value is not a number in ngspice line: {line!r}")
        if not all(math.isfinite(v) for v in vals):
            fail(f"value is not finite in ngspice line: {line!r}")
        rows[(round(abs(vals[0]), 4), int(vals[1]))] = vals[2:]
    return rows


def need(rows, key, what):
    if key not in rows:
        fail(f"no result for {what} at {key}")
    return rows[key]


def positive(v, what):
    if not (v > 0 and math.isfinite(v)):
        fail(f"{what} = {v!r}: expected a positive finite number")
    return v


def device_tables(dev, corner, out_text):
    d = DEVICES[dev]
    s = d["pol"]
    vds = vds_value(d["vds_gmid"], corner)
    vleak = vds_value(d["vds_leak"], corner)
    op = parse_lines(out_text, "OP", 3)
    ac = parse_lines(out_text, "AC", 4)
    ron = parse_lines(out_text, "RON", 1)
    leak = parse_lines(out_text, "LEAK", 1)
    cdd = parse_lines(out_text, "CDD", 1)
    gmid_rows, sw_rows = [], []
    for k, L in enumerate(d["lengths"]):
        for vg in d["vgs"]:
            key = (round(vg, 4), k)
            where = f"{dev} {corner['name']} L={L} VGS={vg}"
            ibr, gm_op, gds_op = need(op, key, where + " (op)")
            gm, cgg, gds, cddv = need(ac, key, where + " (ac)")
            idd = positive(-s * ibr, where + " ID")
            positive(gm, where + " gm")
            positive(gds, where + " gds")
            positive(cgg, where + " Cgg")
            positive(cddv, where + " Cdd")
            # the AC values must be those of the PSP instance's own operating point
            for a, b, nm in [(gm, gm_op, "gm"), (gds, gds_op, "gds")]:
                if abs(a - b) > 0.01 * abs(b) + 1e-12:
                    fail(f"{where}: AC {nm} {a:g} differs from op {nm} {b:g}")
            gmid_rows.append([corner["name"], L, round(vds, 3), vg,
                              idd / W_UM * 1e6, gm / idd, gm / (2 * math.pi * cgg) / 1e9,
                              gm / gds, cgg / W_UM * 1e15, cddv / W_UM * 1e15])
        row = [corner["name"], L]
        for vg in d["drives"]:
            ibr = need(ron, (round(vg, 4), k), f"{dev} {corner['name']} L={L} Ron at {vg}")[0]
            i = positive(-s * ibr, f"{dev} {corner['name']} L={L} ID at VGS={vg}, VDS=50 mV")
            row.append(VDS_RON / i * W_UM)
        ibr = need(leak, (round(vleak, 4), k), f"{dev} {corner['name']} L={L} leakage")[0]
        row.append(round(vleak, 3))
        row.append(positive(-s * ibr, f"{dev} {corner['name']} L={L} leakage") / W_UM * 1e12)
        for vd in d["vds_cdd"]:
            c = need(cdd, (round(vd, 4), k), f"{dev} {corner['name']} L={L} Cdd at {vd}")[0]
            row.append(positive(c, f"{dev} {corner['name']} L={L} Cdd at VDS={vd}")
                       / W_UM * 1e15)
        sw_rows.append(row)
    return gmid_rows, sw_rows


# ---------------------------------------------------------------------------
# delay deck: inverters against load

def delay_deck(corner, models):
    vdd = corner["vdd"]
    t0 = 100e-12
    tr = INV_RAMP_PS * 1e-12
    hold = INV_HOLD_NS * 1e-9
    tstop = t0 + tr + hold + tr + 3.0e-9
    lines = [deck_header("osapa24 tables: driver delay", corner, models),
             f"vdd vdd 0 dc {fmt(vdd)}",
             f"vin in 0 pulse(0 {fmt(vdd)} {t0:g} {tr:g} {tr:g} {hold:g} 1)"]
    names = []
    for size, (wn, wp, ng) in INV_SIZES.items():
        for load in INV_LOADS_FF:
            n = f"{size}_{load}"
            names.append((size, load, n))
            lines += [
                f"xn{n} o{n} in 0 0 sg13_lv_nmos w={wn}u l={INV_L_UM}u ng={ng}",
                f"xp{n} o{n} in vdd vdd sg13_lv_pmos w={wp}u l={INV_L_UM}u ng={ng}",
                f"c{n} o{n} 0 {load}f",
            ]
    c = [".control", "set num_threads=1", "save in " + " ".join(f"o{n}" for _, _, n in names),
         f"tran 1p {tstop:g} 0 1p"]
    h, lo, hi = 0.5 * vdd, 0.1 * vdd, 0.9 * vdd
    for size, load, n in names:
        c += [
            f"meas tran tpf{n} trig v(in) val={fmt(h)} rise=1 targ v(o{n}) val={fmt(h)} fall=1",
            f"meas tran tpr{n} trig v(in) val={fmt(h)} fall=1 targ v(o{n}) val={fmt(h)} rise=1",
            f"meas tran er{n} trig v(o{n}) val={fmt(lo)} rise=1 targ v(o{n}) val={fmt(hi)} rise=1",
            f"meas tran ef{n} trig v(o{n}) val={fmt(hi)} fall=1 targ v(o{n}) val={fmt(lo)} fall=1",
            f"echo \"DLY {load} {list(INV_SIZES).index(size)} $&tpr{n} $&tpf{n} $&er{n} $&ef{n}\"",
        ]
    c += [".endc", ".end", ""]
    return "\n".join(lines + c), tstop


def delay_tables(corner, out_text, tstop):
    dly = parse_lines(out_text, "DLY", 4)
    rows = []
    for si, size in enumerate(INV_SIZES):
        for load in INV_LOADS_FF:
            where = f"delay {corner['name']} {size} {load} fF"
            vals = need(dly, (float(load), si), where)
            for v, nm in zip(vals, ["tpd_rise", "tpd_fall", "edge_rise", "edge_fall"]):
                positive(v, f"{where} {nm}")
                if v > 0.8 * tstop:
                    fail(f"{where} {nm} = {v:g} s: the output did not settle in the run")
            rows.append([corner["name"], size, load] + [v * 1e12 for v in vals])
    return rows


# ---------------------------------------------------------------------------
# running ngspice

def run_ngspice(ngspice, deck_text, name, work, spiceinit):
    folder = work / name
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck_text)
    env = dict(os.environ, PDK=KIT_NAME, OMP_NUM_THREADS="1")
    t = time.time()
    try:
        res = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=env,
                             capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        fail(f"ngspice timed out on {name} (deck in {folder})")
    (folder / "out.log").write_text(res.stdout + "\n--- stderr ---\n" + res.stderr)
    if res.returncode != 0:
        fail(f"ngspice exited {res.returncode} on {name}; log {folder / 'out.log'}")
    for line in (res.stdout + "\n" + res.stderr).splitlines():
        if BAD.search(line) and not BENIGN.search(line):
            fail(f"ngspice on {name}: {line.strip()!r}; log {folder / 'out.log'}")
    return res.stdout, time.time() - t


# ---------------------------------------------------------------------------
# writing

def sha(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()[:12]


def kit_comment(models, corners, ngspice_version):
    lines = [
        "# generated by scripts/tables.py -- do not edit by hand; regenerate with: python3 scripts/tables.py",
        f"# kit: $PDK_ROOT/{KIT_NAME}/libs.tech/ngspice/models, simulator: {ngspice_version}",
        "# kit files (sha256, first 12 hex): " + ", ".join(
            f"{f} {sha(models / f)}" for f in MODEL_FILES),
        "# corners from signoff/osapa24.limits.toml: " + "; ".join(
            f"{c['name']} = {c['mos']} {c['caplib']} {c['reslib']} {c['temp']:g} C vdd {c['vdd']:g} V"
            for c in corners),
    ]
    return lines


def csv_text(comment, header, rows):
    out = list(comment) + [",".join(header)]
    for r in rows:
        out.append(",".join(x if isinstance(x, str) else f"{x:.4g}" for x in r))
    return "\n".join(out) + "\n"


def dev_comment(dev):
    d = DEVICES[dev]
    pm = d["pol"] < 0
    vds = "VDD/2 of the corner" if d["vds_gmid"] == "vdd/2" else f"{d['vds_gmid']} V"
    return [
        f"# {dev}: w={W_UM:g}u ng={NG} (fingers of {W_UM / NG:g} um), bulk tied to source;"
        " values per um of width",
        f"# VDS = {vds}; VGS every 50 mV"
        + ("; pmos: VGS_V and VDS_V are magnitudes (source above gate and drain)" if pm else ""),
        "# ID from the operating point; gm, gds, Cgg, Cdd from a 1 MHz AC analysis at that point;"
        " fT = gm / (2 pi Cgg)",
    ]


def sw_comment(dev, corners):
    d = DEVICES[dev]
    leak = ("VDD of the corner" if d["vds_leak"] == "vdd" else f"{d['vds_leak']} V")
    return [
        f"# {dev} as a switch: w={W_UM:g}u ng={NG}, bulk tied to source; values per um of width"
        + ("; pmos: voltages are magnitudes" if d["pol"] < 0 else ""),
        f"# Ron_W_ohm_um_vgX: VDS/ID * W at VDS = {VDS_RON * 1000:g} mV, |VGS| = X V;"
        f" Ioff_pA_um: drain current at VGS = 0, |VDS| = Vleak_V ({leak})",
        "# Cdd_fF_um_vdX: drain capacitance to AC ground (gate, source, bulk) at VGS = 0,"
        " |VDS| = X V, 1 MHz AC",
    ]


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--jobs", type=int, default=4, help="ngspice processes at once (1-4, default 4)")
    ap.add_argument("--keep", action="store_true", help="keep the work folder and print its path")
    ap.add_argument("--ngspice", default="ngspice", help="ngspice executable")
    args = ap.parse_args()
    jobs = max(1, min(4, args.jobs))
    t_start = time.time()
    cpu_start = os.times()

    kit, models, spiceinit = kit_paths()
    ngspice = shutil.which(args.ngspice)
    if not ngspice:
        fail(f"ngspice not found: {args.ngspice}")
    ver = subprocess.run([ngspice, "--version"], capture_output=True, text=True).stdout
    m = re.search(r"ngspice-(\S+)", ver)
    ngspice_version = f"ngspice-{m.group(1)}" if m else "ngspice (unknown version)"
    corners = read_corners(models)

    work = Path(tempfile.mkdtemp(prefix="osapa24_tables_"))
    try:
        jobs_list = []
        for corner in corners:
            for dev in DEVICES:
                jobs_list.append(("dev", dev, corner, device_deck(dev, corner, models), None))
            deck, tstop = delay_deck(corner, models)
            jobs_list.append(("dly", "driver_delay", corner, deck, tstop))

        results = {}
        sim_seconds = 0.0
        pool = concurrent.futures.ThreadPoolExecutor(max_workers=jobs)
        try:
            futs = {pool.submit(run_ngspice, ngspice, deck, f"{name}.{corner['name']}",
                                work, spiceinit): (kind, name, corner, tstop)
                    for kind, name, corner, deck, tstop in jobs_list}
            for fut in concurrent.futures.as_completed(futs):
                kind, name, corner, tstop = futs[fut]
                text, secs = fut.result()
                sim_seconds += secs
                if kind == "dev":
                    results[(name, corner["name"])] = device_tables(name, corner, text)
                else:
                    results[(name, corner["name"])] = delay_tables(corner, text, tstop)
        finally:
            pool.shutdown(wait=True, cancel_futures=True)   # on an error, start no more runs

        comment = kit_comment(models, corners, ngspice_version)
        files = {}
        for dev, d in DEVICES.items():
            gmid, sw = [], []
            for corner in corners:
                g, s_ = results[(dev, corner["name"])]
                gmid += g
                sw += s_
            files[f"{dev}.csv"] = csv_text(
                comment + dev_comment(dev),
                ["corner", "L_um", "VDS_V", "VGS_V", "ID_per_W_uA_um", "gm_ID_per_V", "fT_GHz",
                 "gm_gds", "Cgg_fF_um", "Cdd_fF_um"], gmid)
            files[f"{dev}_switch.csv"] = csv_text(
                comment + sw_comment(dev, corners),
                ["corner", "L_um"]
                + [f"Ron_W_ohm_um_vg{v:g}" for v in d["drives"]]
                + ["Vleak_V", "Ioff_pA_um"]
                + [f"Cdd_fF_um_vd{v:g}" for v in d["vds_cdd"]], sw)
        dly = []
        for corner in corners:
            dly += results[("driver_delay", corner["name"])]
        inv = "; ".join(f"{k}: nmos {wn:g}u, pmos {wp:g}u, ng={ng}"
                        for k, (wn, wp, ng) in INV_SIZES.items())
        files["driver_delay.csv"] = csv_text(
            comment + [
                f"# CMOS inverter of sg13_lv devices at L = {INV_L_UM:g} um ({inv}),"
                " at the corner's VDD and temperature, into an ideal load capacitor",
                f"# input: linear {INV_RAMP_PS} ps ramp 0 to VDD (and back); tpd: 50% in to 50% out;"
                " edge: 10-90% of the output; rise/fall name the output edge",
            ],
            ["corner", "size", "load_fF", "tpd_rise_ps", "tpd_fall_ps", "edge_rise_ps",
             "edge_fall_ps"], dly)

        for name, text in files.items():
            if len(text) > 100_000:
                fail(f"{name} would be {len(text)} bytes (limit about 100 kB)")
        OUT.mkdir(exist_ok=True)
        for name, text in files.items():         # all simulated and checked: now write
            tmp = OUT / (name + ".tmp")
            tmp.write_text(text)
            tmp.replace(OUT / name)
    except TableError:
        print(f"tables.py: work folder kept: {work}", file=sys.stderr)
        raise
    else:
        if args.keep:
            print(f"work folder: {work}")
        else:
            shutil.rmtree(work, ignore_errors=True)

    cpu_end = os.times()
    cpu = (cpu_end.children_user + cpu_end.children_system + cpu_end.user + cpu_end.system
           - cpu_start.children_user - cpu_start.children_system - cpu_start.user - cpu_start.system)
    for name, text in sorted(files.items()):
        print(f"wrote tables/{name} ({len(text)} bytes, {text.count(chr(10)) - 1} lines)")
    print(f"{len(jobs_list)} ngspice runs, {jobs} at once; wall {time.time() - t_start:.1f} s,"
          f" CPU {cpu:.1f} s (ngspice {sim_seconds:.1f} s summed wall)")


if __name__ == "__main__":
    try:
        main()
    except TableError as exc:
        print(f"tables.py: error: {exc}", file=sys.stderr)
        sys.exit(1)
