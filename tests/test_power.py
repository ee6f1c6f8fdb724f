"""Checks of benches/power.py, the pout bench's power, PAE, harmonics and coil-loss script.

Each case in tests/cases/*.toml describes a run of known answer: every vector as a DC level
plus harmonics of f0, on a time grid that is not uniform, and the hand values expected. The
test writes the case's ngspice binary raw file at test time (the small writer below), runs the
script as signoff does (in the project's root, SIGNOFF_DIR set) and compares the figures it
prints with the hand values. The error cases must exit non-zero with their message and print
no figure. One check runs ngspice on the coil model of top/coil.sp, to hold the name and the
meaning of the coil-loss vector that the script reads (@r.x1.<coil>.rdc[p] = v^2 / R).

Needs python3 with numpy, and ngspice for the coil check. Run with pytest, or with
`python3 tests/test_power.py`.
"""
import atexit
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "power.py")
CASES = os.path.join(ROOT, "tests", "cases")
RAW_NAME = "pout.raw"

_TMP = []
atexit.register(lambda: [shutil.rmtree(d, ignore_errors=True) for d in _TMP])


def _tmpdir(prefix):
    d = tempfile.mkdtemp(prefix=prefix)
    _TMP.append(d)
    return d


# ---------------------------------------------------------------------------------------------
# cases and the raw-file writer
# ---------------------------------------------------------------------------------------------

def load_case(name):
    """A case file, on top of its base (keys replaced; [vector] and [coil] entry by entry;
    [expect] the case's own)."""
    with open(os.path.join(CASES, name), "rb") as f:
        case = tomllib.load(f)
    if "base" not in case:
        return case
    out = load_case(case["base"])
    for key, value in case.items():
        if key in ("vector", "coil"):
            out[key] = {**out.get(key, {}), **value}
        elif key != "base":
            out[key] = value
    out["expect"] = case.get("expect", {})
    return out


def _wave(spec, t, w):
    x = np.full(t.shape, float(spec.get("dc", 0.0)))
    for h, amp, phase_deg in spec.get("h", []):
        x += amp * np.sin(h * w * t + math.radians(phase_deg))
    return x


def synthesize(case):
    """(names, data): the case's time grid and vectors, as ngspice would save them."""
    f0 = float(case["f0"])
    period, w = 1.0 / f0, 2 * math.pi * f0
    t0, t1 = case["start_cycles"] * period, case["end_cycles"] * period
    n = int(round((case["end_cycles"] - case["start_cycles"]) * case["raw_points"]))
    if case["raw_points"] == 0:
        t = np.zeros(0)
    else:
        k = np.arange(n + 1, dtype=float)
        jit = case.get("jitter", 0.0) * np.sin(1.7 * k)
        jit[0] = jit[-1] = 0.0                     # the ends where the case puts them
        t = t0 + (k + jit) * (t1 - t0) / n
    names, cols = ["time"], [t]
    for name, spec in case.get("vector", {}).items():
        names.append(name)
        cols.append(_wave(spec, t, w))
    for name, spec in case.get("coil", {}).items():
        names.append(name)
        cols.append(spec["r"] * _wave(spec, t, w) ** 2)
    keep = [i for i, nm in enumerate(names) if nm not in case.get("drop", [])]
    names = [names[i] for i in keep]
    data = np.column_stack([cols[i] for i in keep]) if t.size else np.zeros((0, len(keep)))
    for name in case.get("nan", []):
        data[data.shape[0] // 2, names.index(name)] = np.nan
    return names, data


def write_raw(path, names, data, title="power.py test case"):
    """An ngspice binary raw file of one real transient plot."""
    def kind(nm):
        return ("time" if nm == "time" else "current" if nm.startswith("i(") else
                "power" if nm.startswith("@") else "voltage")
    head = [f"Title: {title}", "Date: Thu Jan  1 00:00:00  1970",
            "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    head += [f"\t{i}\t{nm}\t{kind(nm)}" for i, nm in enumerate(names)]
    head += ["Binary:"]
    with open(path, "wb") as f:
        f.write(("\n".join(head) + "\n").encode("ascii"))
        f.write(np.ascontiguousarray(data, dtype=np.float64).tobytes())


def _post(run_dir, args):
    """Run the script as signoff does: in the project's root, SIGNOFF_DIR set."""
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if run_dir is not None:
        env["SIGNOFF_DIR"] = run_dir
    return subprocess.run([sys.executable, SCRIPT] + list(args), cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def _figures(stdout):
    out = {}
    for line in stdout.splitlines():
        m = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def run_case(name):
    """(case, result, figures, run folder) of one case."""
    case = load_case(name)
    d = _tmpdir("test_power_")
    names, data = synthesize(case)
    write_raw(os.path.join(d, RAW_NAME), names, data)
    r = _post(d, case["args"])
    return case, r, _figures(r.stdout), d


def _check_expect(case, r, fig):
    for key, (value, tol) in ((k, v) for k, v in case["expect"].items() if k != "error"):
        assert key in fig, f"{key} not printed:\n{r.stdout}\n{r.stderr}"
        assert abs(fig[key] - value) <= tol, f"{key} = {fig[key]}, hand value {value} +- {tol}"


def _fails(r, words, d=None):
    assert r.returncode != 0, f"exit 0, expected a failure:\n{r.stdout}\n{r.stderr}"
    msg = r.stdout + r.stderr
    assert words.lower() in msg.lower(), f"{words!r} not in the message:\n{msg}"
    assert "error" in msg.lower(), msg
    assert not _figures(r.stdout), f"a failed run printed figures:\n{r.stdout}"
    if d is not None:
        assert not os.path.exists(os.path.join(d, RAW_NAME)), "the raw file was kept"


# ---------------------------------------------------------------------------------------------
# figures of known answer
# ---------------------------------------------------------------------------------------------

def test_sine_every_figure():
    case, r, fig, d = run_case("sine.toml")
    assert r.returncode == 0, r.stdout + r.stderr
    _check_expect(case, r, fig)
    assert "10 whole cycles" in r.stdout, r.stdout
    assert not os.path.exists(os.path.join(d, RAW_NAME)), "the raw file was kept"


def test_twice_the_amplitude_reads_6_02_db_more():
    case1, r1, fig1, _ = run_case("sine.toml")
    case2, r2, fig2, _ = run_case("sine_double.toml")
    assert r1.returncode == 0 and r2.returncode == 0, r1.stdout + r1.stderr + r2.stderr
    _check_expect(case2, r2, fig2)
    assert abs(fig2["pout_dbm"] - fig1["pout_dbm"] - 20 * math.log10(2)) < 0.01


def test_supply_currents_in_both_orders():
    case1, r1, fig1, _ = run_case("sine.toml")
    case2, r2, fig2, _ = run_case("supplies_swapped.toml")
    assert r1.returncode == 0 and r2.returncode == 0, r1.stdout + r1.stderr + r2.stderr
    _check_expect(case1, r1, fig1)
    _check_expect(case2, r2, fig2)
    assert abs(fig1["pdc_mw"] - fig2["pdc_mw"]) > 1.0
    assert abs(fig1["pae_pct"] - fig2["pae_pct"]) > 1.0


def test_second_and_third_harmonics():
    case, r, fig, _ = run_case("harmonics.toml")
    assert r.returncode == 0, r.stdout + r.stderr
    _check_expect(case, r, fig)


def test_coil_losses():
    case, r, fig, _ = run_case("sine.toml")
    assert r.returncode == 0, r.stdout + r.stderr
    keys = [k for k in case["expect"] if "coil" in k or k.startswith("loss_")]
    assert len(keys) == 7, keys
    _check_expect({"expect": {k: case["expect"][k] for k in keys}}, r, fig)


def test_missing_turn_on_prints_an_error_line_and_no_vd_on():
    case, r, fig, _ = run_case("no_turn_on.toml")
    assert r.returncode == 0, r.stdout + r.stderr
    assert "vd_on_v" not in fig, r.stdout
    assert "error: " + case["expect"]["error"] in r.stdout, r.stdout
    _check_expect(case, r, fig)


# ---------------------------------------------------------------------------------------------
# errors: each a message, a non-zero exit and no figure
# ---------------------------------------------------------------------------------------------

def _error_case(name):
    case, r, _, d = run_case(name)
    _fails(r, case["expect"]["error"], d)


def test_empty_waveform():
    _error_case("empty.toml")


def test_missing_vector():
    _error_case("missing_vector.toml")


def test_missing_coil():
    _error_case("missing_coil.toml")


def test_less_than_one_whole_cycle():
    _error_case("short.toml")


def test_value_not_finite():
    _error_case("not_finite.toml")


def test_dc_power_not_positive():
    _error_case("dc_not_positive.toml")


def test_missing_raw_file():
    d = _tmpdir("test_power_")
    _fails(_post(d, load_case("sine.toml")["args"]), RAW_NAME)


def test_unreadable_raw_file():
    d = _tmpdir("test_power_")
    with open(os.path.join(d, RAW_NAME), "wb") as f:
        f.write(b"not a raw file\n")
    _fails(_post(d, load_case("sine.toml")["args"]), "Binary:", d)


def test_truncated_raw_file():
    case = load_case("sine.toml")
    d = _tmpdir("test_power_")
    names, data = synthesize(case)
    path = os.path.join(d, RAW_NAME)
    write_raw(path, names, data)
    with open(path, "rb") as f:
        buf = f.read()
    with open(path, "wb") as f:
        f.write(buf[:-8])
    _fails(_post(d, case["args"]), "truncated", d)


def test_no_signoff_dir():
    _fails(_post(None, load_case("sine.toml")["args"]), "SIGNOFF_DIR")


# ---------------------------------------------------------------------------------------------
# the coil-loss vector as ngspice writes it
# ---------------------------------------------------------------------------------------------

COIL_DECK = """coil loss vector of power.py
.include {coil}
.param coil_rfrac=1
.subckt net a b
XLF1 a m coil ind=0.9n rfrac={{coil_rfrac}}
R2 m b 20
.ends net
V1 a 0 SIN(0.3 1 2.4e9)
X1 a 0 net
.control
save v(a) v(x1.xlf1.m) v(x1.m) @r.x1.xlf1.rdc[p]
tran 2p 5n 1n
write {raw}
.endc
.end
"""


def test_coil_loss_vector_is_v2_over_r():
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    d = _tmpdir("test_power_coil_")
    with open(os.path.join(d, "coil.sp"), "w") as f:
        f.write(COIL_DECK.format(coil=os.path.join(ROOT, "top", "coil.sp"), raw=RAW_NAME))
    r = subprocess.run(["ngspice", "-b", "coil.sp"], cwd=d, capture_output=True, text=True,
                       timeout=300)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    _no_cache, sys.dont_write_bytecode = sys.dont_write_bytecode, True
    try:
        import rawfile
    finally:
        sys.dont_write_bytecode = _no_cache
    plot = rawfile.read_raw(os.path.join(d, RAW_NAME))[0]
    names, data = plot["names"], plot["data"]
    assert "@r.x1.xlf1.rdc[p]" in names, names
    p = data[:, names.index("@r.x1.xlf1.rdc[p]")]
    v = data[:, names.index("v(x1.xlf1.m)")] - data[:, names.index("v(x1.m)")]
    rdc = 2 * math.pi * 2.4e9 * 0.9e-9 / 8                # top/coil.sp at rfrac = 1
    assert np.max(np.abs(p - v * v / rdc)) <= 1e-9 * np.max(v * v / rdc)
    assert np.mean(p) > 1e-4                               # a real loss, not zeros

