"""Checks of benches/stress.py, the device-stress post-processor of the vpeak and wake benches.

A small run folder laid out as signoff leaves it (run.sp with `.include cells.spice`, and
cells.spice) is simulated once with ngspice on the kit's models. Every device terminal sits
on an ideal source or a linear controlled source driven by PWL sources, so each terminal
pair's voltage is piecewise linear with its corners at the PWL corners, and the expected
stress of every device is known from the PWL values alone. Then the failure cases: no
SIGNOFF_DIR, no raw file, a truncated raw file, a complex one, a device net that the raw
file lacks, a class without devices, a value that is not finite.

Needs python3, numpy, ngspice and the kit ($PDK_ROOT). Run with pytest, or with
`python3 tests/test_stress.py`.
"""
import importlib.util
import os
import re
import shutil
import subprocess
import sys
import atexit
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "stress.py")

_spec = importlib.util.spec_from_file_location("stress", SCRIPT)
stress = importlib.util.module_from_spec(_spec)
_no_cache, sys.dont_write_bytecode = sys.dont_write_bytecode, True   # no benches/__pycache__
_spec.loader.exec_module(stress)
sys.dont_write_bytecode = _no_cache

# The deck as signoff would leave it. The title line looks like a device: ngspice ignores
# a deck's first line, and so must the script.
RUN_SP = """XBOGUS d1 g1 0 0 sg13_hv_nmos w=1u l=0.45u
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.option method=gear reltol=1e-4
.include cells.spice
* PWL corners are time points of the transient, so the node values there are exact
VD d1 0 PWL(0 0 10n 3.3 20n 0 40n 0)
VG g1 0 PWL(0 -0.3 10n -0.3 20n 1.0 30n -0.5 40n 0)
VL l1 0 PWL(0 0.2 25n 1.2 40n 0.2)
VL2 l2 0 PWL(0 0 40n 0.8)
VDD vdd 0 1.1
.global vglob
VGL vglob 0 0.7
VSS vss 0 0.05 ; the top's vss: not the local vss of the cells
x1 d1 g1 l1 vdd vss mid
x2 g1 d1 l2 vdd 0 mid $ D and G swapped, VSS on ground
XT1 vdd l1 vss 0 sg13_lv_pmos w=1u l=0.13u
.control
set num_threads=1
tran 20p 40n
write stress.raw
.endc
.end
"""

CELLS_SPICE = """* cells of the stress test
.subckt leaf D G L VDD
* level 2: nets of its own, made by linear sources from the ports
E2 n2 0 D 0 1.25
Evs vss 0 L 0 -0.25
XMH2 n2 G 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
XML1 L VDD vss 0
* a comment between a line and its continuation
+ sg13_lv_nmos w=1u l=0.13u ng=1 m=2
XMP1 VDD L VDD VDD sg13_LV_PMOS w = 1u l = 0.13u
* gnd is ground and vglob global, inside subcircuits too
XML2 vglob L gnd gnd sg13_lv_nmos w=1u l=0.13u
.ends leaf

.SUBCKT mid A B C VDD VSS
xcore A B C VDD leaf
XMH1 A B VSS VSS sg13_hv_nmos w=2u
+ l=0.45u
XHP1 VDD B A VDD sg13_hv_pmos w={2*1u} l=0.45u
.ENDS mid

.subckt unused P Q
XMX P nowhere Q Q sg13_lv_nmos w=1u l=0.13u
.ends unused
"""


def _pwl(points):
    ts = [p[0] for p in points]
    vs = [p[1] for p in points]
    return lambda t: float(np.interp(t, ts, vs))


_d1 = _pwl([(0, 0), (10e-9, 3.3), (20e-9, 0), (40e-9, 0)])
_g1 = _pwl([(0, -0.3), (10e-9, -0.3), (20e-9, 1.0), (30e-9, -0.5), (40e-9, 0)])
_l1 = _pwl([(0, 0.2), (25e-9, 1.2), (40e-9, 0.2)])
_l2 = _pwl([(0, 0), (40e-9, 0.8)])
CORNERS = [0, 10e-9, 20e-9, 25e-9, 30e-9, 40e-9]
NET = {
    "0": lambda t: 0.0, "d1": _d1, "g1": _g1, "l1": _l1, "l2": _l2,
    "vdd": lambda t: 1.1, "vss": lambda t: 0.05, "vglob": lambda t: 0.7,
    "x1.xcore.n2": lambda t: 1.25 * _d1(t), "x1.xcore.vss": lambda t: -0.25 * _l1(t),
    "x2.xcore.n2": lambda t: 1.25 * _g1(t), "x2.xcore.vss": lambda t: -0.25 * _l2(t),
}
# every device reached from the top, with its d g s b nets
DEVICES = {
    "x1.xcore.xmh2": ("hv", ["x1.xcore.n2", "g1", "0", "0"]),
    "x1.xcore.xml1": ("lv", ["l1", "vdd", "x1.xcore.vss", "0"]),
    "x1.xcore.xmp1": ("lv", ["vdd", "l1", "vdd", "vdd"]),
    "x1.xcore.xml2": ("lv", ["vglob", "l1", "0", "0"]),
    "x1.xmh1": ("hv", ["d1", "g1", "vss", "vss"]),
    "x1.xhp1": ("hv", ["vdd", "g1", "d1", "vdd"]),
    "x2.xcore.xmh2": ("hv", ["x2.xcore.n2", "d1", "0", "0"]),
    "x2.xcore.xml1": ("lv", ["l2", "vdd", "x2.xcore.vss", "0"]),
    "x2.xcore.xmp1": ("lv", ["vdd", "l2", "vdd", "vdd"]),
    "x2.xcore.xml2": ("lv", ["vglob", "l2", "0", "0"]),
    "x2.xmh1": ("hv", ["g1", "d1", "0", "0"]),
    "x2.xhp1": ("hv", ["vdd", "d1", "g1", "vdd"]),
    "xt1": ("lv", ["vdd", "l1", "vss", "0"]),
}


def _expected(nets):
    """Worst |v(a) - v(b)| over the pairs and the PWL corners (the pair voltages are linear
    between corners)."""
    return max(abs(NET[a](t) - NET[b](t)) for t in CORNERS
               for i, a in enumerate(nets) for b in nets[i + 1:])


_CASE = {}
_TMP = []
atexit.register(lambda: [shutil.rmtree(d, ignore_errors=True) for d in _TMP])


def _tmpdir(prefix):
    d = tempfile.mkdtemp(prefix=prefix)
    _TMP.append(d)
    return d


def _case():
    """A simulated run folder (cached): run.sp, cells.spice and pristine.raw."""
    if "dir" in _CASE:
        return _CASE["dir"]
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    kit = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice")
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    d = _tmpdir("test_stress_")
    with open(os.path.join(d, "run.sp"), "w") as f:
        f.write(RUN_SP.format(models=os.path.join(kit, "models")))
    with open(os.path.join(d, "cells.spice"), "w") as f:
        f.write(CELLS_SPICE)
    shutil.copy(os.path.join(kit, ".spiceinit"), d)
    env = dict(os.environ, PDK="ihp-sg13g2")
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, env=env,
                       capture_output=True, text=True, timeout=600)
    raw = os.path.join(d, "stress.raw")
    assert r.returncode == 0 and os.path.isfile(raw), \
        f"ngspice failed:\n{r.stdout[-2000:]}\n{r.stderr[-2000:]}"
    os.rename(raw, os.path.join(d, "pristine.raw"))
    _CASE["dir"] = d
    return d


def _run_folder(raw_bytes=None, run_sp=None, with_raw=True):
    """A fresh copy of the case's run folder, optionally with its raw file or deck changed."""
    src = _case()
    d = _tmpdir("test_stress_run_")
    for name in ("run.sp", "cells.spice"):
        shutil.copy(os.path.join(src, name), d)
    if run_sp is not None:
        with open(os.path.join(d, "run.sp"), "w") as f:
            f.write(run_sp)
    if with_raw:
        if raw_bytes is None:
            with open(os.path.join(src, "pristine.raw"), "rb") as f:
                raw_bytes = f.read()
        with open(os.path.join(d, "stress.raw"), "wb") as f:
            f.write(raw_bytes)
    return d


def _post(run_dir):
    """Run the script as signoff does: in the project's root, SIGNOFF_DIR set."""
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if run_dir is not None:
        env["SIGNOFF_DIR"] = run_dir
    return subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=600)


def _figures(stdout):
    out = {}
    for line in stdout.splitlines():
        m = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def _pristine():
    with open(os.path.join(_case(), "pristine.raw"), "rb") as f:
        return f.read()


def _fails(r, words):
    assert r.returncode != 0, f"exit 0, expected a failure:\n{r.stdout}\n{r.stderr}"
    msg = (r.stdout + r.stderr).lower()
    assert words.lower() in msg, f"{words!r} not in the message:\n{r.stdout}\n{r.stderr}"
    assert not _figures(r.stdout), f"a failed run printed figures:\n{r.stdout}"


# ---------------------------------------------------------------------------------------------

def test_raw_names_as_ngspice_writes_them():
    plots = stress.read_raw(os.path.join(_case(), "pristine.raw"))
    assert len(plots) == 1
    names = plots[0]["names"]
    assert names[0] == "time"
    for net in NET:
        if net != "0":
            assert f"v({net})" in names, f"v({net}) not in {names}"
    for local in ("x1.vss", "x1.xcore.0", "x1.xcore.gnd", "x1.xcore.vglob", "gnd"):
        assert f"v({local})" not in names, local
    assert not any("unused" in n or "nowhere" in n for n in names)


def test_expansion_finds_every_device_and_its_nets():
    top, subckts, globals_ = stress.parse_netlist(os.path.join(_case(), "run.sp"))
    devices, leaves = stress.expand(top, subckts, globals_)
    found = {path: (cls, nets) for cls, path, sub, nets in devices}
    assert found == DEVICES
    assert leaves == []


def test_every_device_value_matches_the_pwl_corners():
    top, subckts, globals_ = stress.parse_netlist(os.path.join(_case(), "run.sp"))
    devices, _ = stress.expand(top, subckts, globals_)
    plot = stress.read_raw(os.path.join(_case(), "pristine.raw"))[0]
    per_class = stress.stress(devices, plot)
    got = {path: v for cls in per_class for v, path, pair, t in per_class[cls]}
    for path, (cls, nets) in DEVICES.items():
        assert abs(got[path] - _expected(nets)) < 1e-6, (path, got[path], _expected(nets))


def test_figures_worst_device_pair_and_time():
    d = _run_folder()
    r = _post(d)
    assert r.returncode == 0, r.stdout + r.stderr
    fig = _figures(r.stdout)
    assert set(fig) == {"hv_stress_v", "lv_stress_v"}, r.stdout
    assert abs(fig["hv_stress_v"] - 4.425) < 1e-5      # 1.25 * 3.3 + 0.3, at 10 ns
    assert abs(fig["lv_stress_v"] - 1.5) < 1e-5        # 1.25 * 1.2, at 25 ns
    assert "worst hv: x1.xcore.xmh2 d-g 4.425 V at 10 ns" in r.stdout, r.stdout
    assert "worst lv: x1.xcore.xml1 d-s 1.5 V at 25 ns" in r.stdout, r.stdout
    assert not os.path.exists(os.path.join(d, "stress.raw")), "stress.raw was kept"


def test_two_plots_in_one_file():
    d = _run_folder(raw_bytes=_pristine() * 2)        # as `set appendwrite` would leave it
    r = _post(d)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "2 plot(s)" in r.stdout
    assert abs(_figures(r.stdout)["hv_stress_v"] - 4.425) < 1e-5


def test_no_signoff_dir():
    _fails(_post(None), "SIGNOFF_DIR")


def test_missing_raw_file():
    d = _run_folder(with_raw=False)
    _fails(_post(d), "stress.raw")


def test_truncated_raw_file():
    raw = _pristine()
    d = _run_folder(raw_bytes=raw[: len(raw) // 2])
    _fails(_post(d), "truncated")
    assert not os.path.exists(os.path.join(d, "stress.raw"))
    d = _run_folder(raw_bytes=raw[:200])               # cut inside the header
    _fails(_post(d), "Binary:")
    d = _run_folder(raw_bytes=raw[:-8])                # one value short
    _fails(_post(d), "truncated")


def test_trailing_bytes():
    d = _run_folder(raw_bytes=_pristine() + b"\x00" * 16)
    _fails(_post(d), "not another plot")


def test_complex_raw_file():
    raw = _pristine().replace(b"Flags: real", b"Flags: complex", 1)
    _fails(_post(_run_folder(raw_bytes=raw)), "complex")


def test_missing_vector():
    with open(os.path.join(_case(), "run.sp")) as f:
        deck = f.read()
    deck = deck.replace(".include cells.spice",
                        ".include cells.spice\nXGHOST d1 ghost 0 0 sg13_hv_nmos w=1u l=0.45u")
    _fails(_post(_run_folder(run_sp=deck)), "ghost")


def test_class_without_devices():
    with open(os.path.join(_case(), "run.sp")) as f:
        deck = f.read()
    d = _run_folder(run_sp=deck)
    with open(os.path.join(d, "cells.spice"), "w") as f:
        f.write(CELLS_SPICE.replace("sg13_lv_nmos", "sg13_hv_nmos")
                .replace("sg13_LV_PMOS", "sg13_hv_pmos"))
    deck = deck.replace("sg13_lv_pmos", "sg13_hv_pmos")
    with open(os.path.join(d, "run.sp"), "w") as f:
        f.write(deck)
    _fails(_post(d), "no lv device")


def test_value_not_finite():
    raw = bytearray(_pristine())
    plot = stress.read_raw(os.path.join(_case(), "pristine.raw"))[0]
    start = raw.find(b"Binary:\n") + len(b"Binary:\n")
    col = plot["names"].index("v(x2.xcore.n2)")
    row = plot["data"].shape[0] // 2
    off = start + 8 * (row * len(plot["names"]) + col)
    raw[off:off + 8] = np.array([np.nan]).tobytes()
    _fails(_post(_run_folder(raw_bytes=bytes(raw))), "not finite")


if __name__ == "__main__":
    failed = 0
    for name, fn in list(globals().items()):
        if name.startswith("test_") and callable(fn):
            try:
                fn()
                print(f"ok   {name}")
            except Exception as e:                     # report every test, then fail
                failed += 1
                print(f"FAIL {name}: {e}")
    sys.exit(1 if failed else 0)
