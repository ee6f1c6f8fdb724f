#!/usr/bin/env python3
"""Device stress of one transient run (design review R4, R5; project rows hv_stress, lv_stress).

Runs as the `post` script of the vpeak and wake benches: signoff starts it in the project's
root with $SIGNOFF_DIR set to the run's folder, which holds
  run.sp       the deck as run (first line a title; `.include cells.spice`)
  cells.spice  the cells' subcircuits
  stress.raw   every node voltage of the transient, written by the deck's `write stress.raw`
               in ngspice's binary raw format.

For each device class the figure is

  class_stress_v = max over devices, over time, over the six terminal pairs of |v(a) - v(b)|

with lv = sg13_lv_nmos, sg13_lv_pmos (rule: 1.45 V) and hv = sg13_hv_nmos, sg13_hv_pmos
(rule: 3.7 V). signoff judges the figures against the rows; this script only measures, prints
the worst device, pair and time of each class as plain text, and deletes stress.raw
(waveforms are never kept). It exits non-zero when it cannot measure: a missing folder, deck
or raw file, a raw file it cannot parse, a device net that the raw file lacks, a class
without devices, or a value that is not finite.

Netlist rules (as ngspice expands it, checked on ngspice-45):
- A device is an X line whose subcircuit is one of the four MOS names; the kit's subcircuit
  is a leaf. Its nodes are d g s b, in that order.
- An X line naming a subcircuit defined in the deck or its (non-kit) includes is descended,
  its ports mapped to the parent's nets. Any other X line (cap_cmim, rppd, ...) is a kit leaf.
- A net local to instance x1 inside instance xcore is saved as v(x1.xcore.net), lower case;
  0 and gnd are ground everywhere; nets named in .global are global; a net of the top level is
  v(net). Anything else (vss inside a subcircuit) is local.
"""
import os
import re
import sys
import time

import numpy as np

sys.dont_write_bytecode = True     # no benches/__pycache__ in the project's tree
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rawfile import RawError, read_raw   # noqa: E402  (the shared raw-file reader)

LIMITS_V = {"hv": 3.7, "lv": 1.45}
MOS_CLASS = {"sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv",
             "sg13_hv_nmos": "hv", "sg13_hv_pmos": "hv"}
TERMINALS = ("d", "g", "s", "b")
PAIRS = [(a, b) for a in range(4) for b in range(a + 1, 4)]   # d-g d-s d-b g-s g-b s-b
GROUND = {"0", "gnd"}          # ngspice maps both to node 0 (gnd checked on ngspice-45)
RAW_NAME = "stress.raw"


class StressError(Exception):
    """A run that cannot be measured: the script exits non-zero with this message."""


# ---------------------------------------------------------------------------------------------
# netlist: the deck and its cells, expanded to the devices with their nets as ngspice names them
# ---------------------------------------------------------------------------------------------

def _strip_comment(line):
    """ngspice's inline comments: ';' anywhere, '$' or '//' after white space."""
    line = line.split(";", 1)[0]
    line = re.split(r"\s\$|\s//", line, maxsplit=1)[0]
    return line.rstrip()


def _tokens(line):
    """Split on white space outside {...} and '...'; `w = 1u` becomes `w=1u`."""
    line = re.sub(r"\s*=\s*", "=", line)
    out, cur, depth, quote = [], "", 0, False
    for ch in line:
        if ch == "'":
            quote = not quote
        elif not quote and ch == "{":
            depth += 1
        elif not quote and ch == "}":
            depth -= 1
        if ch.isspace() and depth == 0 and not quote:
            if cur:
                out.append(cur)
            cur = ""
        else:
            cur += ch
    if cur:
        out.append(cur)
    return out


def _logical_lines(path, skip_title, seen, kit_root):
    """The file's lines with comments dropped, '+' lines joined, .control blocks left out and
    non-kit .include files inlined. Yields (file:line, text)."""
    real = os.path.realpath(path)
    if real in seen:
        raise StressError(f"{path} includes itself")
    seen = seen | {real}
    try:
        with open(path, encoding="utf-8", errors="replace") as f:
            raw_lines = f.read().splitlines()
    except OSError as e:
        raise StressError(f"cannot read {path}: {e}")
    joined = []                        # [where, text]
    for n, line in enumerate(raw_lines, 1):
        if skip_title and n == 1:
            continue                   # ngspice ignores a deck's first line, whatever it holds
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        s = _strip_comment(s)
        if not s.strip():
            continue
        if s.startswith("+"):
            if not joined:
                raise StressError(f"{path}:{n}: continuation line with nothing to continue")
            joined[-1][1] += " " + s[1:]
        else:
            joined.append([f"{path}:{n}", s])
    in_control = False
    for where, s in joined:
        low = s.lower()
        word = low.split()[0]
        if in_control:
            if word == ".endc":
                in_control = False
            continue
        if word == ".control":
            in_control = True
            continue
        if word == ".end":
            return
        if word in (".include", ".inc"):
            name = s.split(None, 1)[1].strip().strip("'\"") if len(s.split()) > 1 else ""
            target = _find_include(name, os.path.dirname(path))
            if target is None:
                raise StressError(f"{where}: included file {name!r} not found")
            if kit_root and os.path.realpath(target).startswith(kit_root + os.sep):
                continue               # the kit's files hold leaves only
            yield from _logical_lines(target, False, seen, kit_root)
            continue
        yield where, s


def _find_include(name, here):
    if not name:
        return None
    for base in (here, os.environ.get("SIGNOFF_DIR", ""), os.getcwd()):
        cand = name if os.path.isabs(name) else os.path.join(base, name)
        if os.path.isfile(cand):
            return cand
    return None


def parse_netlist(deck):
    """(top-level X lines, subcircuits, global nets) of the deck and what it includes.

    An X line is (where, instance, nodes, subckt); a subcircuit is (ports, X lines).
    """
    kit = os.environ.get("PDK_ROOT", "")
    kit_root = os.path.realpath(kit) if kit else ""
    top, subckts, globals_ = [], {}, set()
    stack = []                         # open .subckt definitions: (name, ports, xlines, where)
    for where, s in _logical_lines(deck, True, frozenset(), kit_root):
        tok = _tokens(s)
        word = tok[0].lower()
        if word == ".subckt":
            if len(tok) < 2:
                raise StressError(f"{where}: .subckt without a name")
            ports = []
            for t in tok[2:]:
                if "=" in t or t.lower() == "params:":
                    break
                ports.append(t.lower())
            stack.append((tok[1].lower(), ports, [], where))
        elif word == ".ends":
            if not stack:
                raise StressError(f"{where}: .ends without .subckt")
            name, ports, xlines, w0 = stack.pop()
            if name in subckts:
                old_ports, old_xlines, old_where = subckts[name]
                if (old_ports, _plain(old_xlines)) != (ports, _plain(xlines)):
                    raise StressError(f"{w0}: subcircuit {name} defined twice, differently "
                                      f"(also at {old_where})")
            subckts[name] = (ports, xlines, w0)
        elif word == ".global":
            globals_.update(t.lower() for t in tok[1:])
        elif word in (".if", ".elseif", ".else", ".endif"):
            raise StressError(f"{where}: {word} in the deck or cells: not supported here")
        elif word.startswith("x"):
            names = []
            for t in tok[1:]:
                if "=" in t or t.lower() == "params:":
                    break
                names.append(t.lower())
            if len(names) < 2:
                raise StressError(f"{where}: instance {tok[0]} without nodes and subcircuit")
            xl = (where, tok[0].lower(), names[:-1], names[-1])
            (stack[-1][2] if stack else top).append(xl)
    if stack:
        raise StressError(f"{stack[-1][3]}: .subckt {stack[-1][0]} without .ends")
    subckts = {k: (v[0], v[1]) for k, v in subckts.items()}
    return top, subckts, globals_


def _plain(xlines):
    return [x[1:] for x in xlines]     # compare definitions without their line numbers


def expand(top, subckts, globals_):
    """Devices (class, path, model, [d, g, s, b] nets) of the flattened circuit, and the
    names of the leaf subcircuits that were not descended."""
    subs = {k: v for k, v in subckts.items() if k not in MOS_CLASS}
    devices, leaves = [], set()

    def net_name(net, prefix, portmap):
        if net in portmap:
            return portmap[net]
        if net in GROUND:
            return "0"
        if net in globals_ or not prefix:
            return net
        return prefix + net

    def walk(xlines, prefix, portmap, depth):
        if depth > 50:
            raise StressError(f"subcircuits nested deeper than 50 at {prefix}: recursion?")
        for where, inst, nodes, sub in xlines:
            nets = [net_name(n, prefix, portmap) for n in nodes]
            path = prefix + inst
            if sub in MOS_CLASS:
                if len(nets) != 4:
                    raise StressError(f"{where}: {sub} instance {path} has "
                                      f"{len(nets)} nodes, not 4 (d g s b)")
                devices.append((MOS_CLASS[sub], path, sub, nets))
            elif sub in subs:
                ports, body = subs[sub]
                if len(ports) != len(nets):
                    raise StressError(f"{where}: {path} gives {len(nets)} nodes to "
                                      f"{sub}, which has {len(ports)} ports")
                walk(body, path + ".", dict(zip(ports, nets)), depth + 1)
            else:
                leaves.add(sub)

    walk(top, "", {}, 0)
    return devices, sorted(leaves)


# ---------------------------------------------------------------------------------------------
# stress
# ---------------------------------------------------------------------------------------------

def stress(devices, plot):
    """Per class: (worst value, device path, pair label, time) and the per-device list."""
    names = plot["names"]
    if not names or names[0] != "time":
        raise StressError(f"raw file's first vector is {names[0] if names else 'none'!r}, not "
                          f"time: plot {plot['plotname']!r} is not a transient")
    index = {}
    for i, (n, t) in enumerate(zip(names, plot["types"])):
        if t == "voltage":
            index[n] = i
            if n.startswith("v(") and n.endswith(")"):
                index.setdefault(n[2:-1], i)
    data = plot["data"]
    tvec = np.array(data[:, 0])
    if not np.all(np.isfinite(tvec)):
        raise StressError("the time vector holds values that are not finite")
    if np.any(np.diff(tvec) < 0):
        raise StressError("the time vector is not monotonic")

    missing = {}
    for cls, path, sub, nets in devices:
        for term, net in zip(TERMINALS, nets):
            if net != "0" and net not in index:
                missing.setdefault(net, []).append(f"{path}.{term}")
    if missing:
        lines = [f"  {net}: {', '.join(users[:4])}{' ...' if len(users) > 4 else ''}"
                 for net, users in sorted(missing.items())]
        raise StressError(f"{len(missing)} device net(s) not in the raw file (the deck must "
                          "write every node voltage; no `save` that leaves them out):\n"
                          + "\n".join(lines))

    cols = {}

    def col(net):
        if net not in cols:
            v = np.zeros(len(tvec)) if net == "0" else np.array(data[:, index[net]])
            if not np.all(np.isfinite(v)):
                raise StressError(f"v({net}) holds values that are not finite")
            cols[net] = v
        return cols[net]

    pair_cache = {}

    def pair_max(a, b):
        if a == b:
            return 0.0, 0
        key = (a, b) if a < b else (b, a)
        if key not in pair_cache:
            diff = np.abs(col(key[0]) - col(key[1]))
            k = int(np.argmax(diff))
            pair_cache[key] = (float(diff[k]), k)
        return pair_cache[key]

    per_class = {"hv": [], "lv": []}
    for cls, path, sub, nets in devices:
        best = (-1.0, "", 0)
        for a, b in PAIRS:
            v, k = pair_max(nets[a], nets[b])
            if v > best[0]:
                best = (v, f"{TERMINALS[a]}-{TERMINALS[b]}", k)
        if not np.isfinite(best[0]):
            raise StressError(f"{path}: stress not finite")
        per_class[cls].append((best[0], path, best[1], float(tvec[best[2]])))
    for cls in per_class:
        per_class[cls].sort(key=lambda r: -r[0])
    return per_class


def run(run_dir):
    deck = os.path.join(run_dir, "run.sp")
    raw = os.path.join(run_dir, RAW_NAME)
    if not os.path.isfile(deck):
        raise StressError(f"no deck {deck}")
    if not os.path.isfile(raw):
        raise StressError(f"no {raw}: the deck must end its transient with `write {RAW_NAME}`")
    top, subckts, globals_ = parse_netlist(deck)
    devices, leaves = expand(top, subckts, globals_)
    for cls in ("hv", "lv"):
        if not any(d[0] == cls for d in devices):
            raise StressError(f"no {cls} device (sg13_{cls}_nmos, sg13_{cls}_pmos) found in "
                              f"{deck} and the cells it includes")
    t0 = time.perf_counter()
    plots = read_raw(raw)
    trans = [p for p in plots if p["names"] and p["names"][0] == "time"]
    if len(trans) != len(plots):
        raise StressError(f"{raw}: {len(plots) - len(trans)} plot(s) that are not transients")
    merged = {}
    for p in trans:                    # several transients (appendwrite): the worst of all
        for cls, rows in stress(devices, p).items():
            merged.setdefault(cls, []).extend(rows)
    t_read = time.perf_counter() - t0
    out = []
    for cls in ("hv", "lv"):
        rows = sorted(merged[cls], key=lambda r: -r[0])
        v, path, pair, t = rows[0]
        if not np.isfinite(v):
            raise StressError(f"{cls} stress is not finite")
        out.append(f"{cls}_stress_v = {v:.6g}")
        verdict = "over" if v > LIMITS_V[cls] else "within"
        out.append(f"worst {cls}: {path} {pair} {v:.4g} V at {t * 1e9:.4g} ns "
                   f"({verdict} the {LIMITS_V[cls]} V rule; {len(rows)} devices)")
        for v2, path2, pair2, t2 in rows[1:4]:
            out.append(f"  next {cls}: {path2} {pair2} {v2:.4g} V at {t2 * 1e9:.4g} ns")
    npts = sum(p["data"].shape[0] for p in trans)
    out.append(f"stress: {len(trans)} plot(s), {npts} points, "
               f"{os.path.getsize(raw) / 1e6:.1f} MB read in {t_read:.2f} s; "
               f"leaves not descended: {', '.join(leaves) if leaves else 'none'}")
    return out


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", "")
    try:
        if not run_dir:
            raise StressError("SIGNOFF_DIR is not set (run under signoff, or set it to a run "
                              "folder)")
        if not os.path.isdir(run_dir):
            raise StressError(f"SIGNOFF_DIR {run_dir} is not a folder")
        try:
            lines = run(run_dir)
        finally:
            raw = os.path.join(run_dir, RAW_NAME)
            if os.path.exists(raw):
                os.remove(raw)         # waveforms are never kept
    except (StressError, RawError) as e:
        print(f"stress.py: error: {e}", file=sys.stderr)
        print(f"stress.py: error: {e}".splitlines()[0])
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
