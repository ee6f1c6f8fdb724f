#!/usr/bin/env python3
"""Power, PAE, harmonics and coil losses of the pout bench, from whole RF cycles (design
review H5; rows pout, pae, pdc, hd3, pae_typical; project rows hd2, vd_on, drain_eff, bank_off).

Runs as the pout bench's `post` script: signoff starts it in the project's root with
$SIGNOFF_DIR set to the run's folder, where the deck's `write pout.raw` left the saved
vectors of its transient in ngspice's binary raw format. The script reads them, deletes the
raw file (waveforms are never kept) and prints its figures as `name = number` lines.

    python3 benches/power.py --output-coils xlf1,xlf2,xlb,xld --driver-coils xlm,xl1p,...

Window: the last N whole cycles of f0 (T = 1/f0, N = --cycles, fewer if the transient holds
fewer), ending at the transient's last point t_end, resampled by linear interpolation onto
P points a cycle (P = --points): t_k = t_end - N T + k T / P, k = 0 .. N P - 1. Every mean
and every Fourier coefficient below is taken over these N P samples, so a harmonic of f0 is
exactly bin h N of the FFT:

    X = rfft(x) / (N P),   mean(x) = X[0],   |x_h| = 2 |X[h N]|   (amplitude of harmonic h)

Figures (vectors as the deck saves them; x1 the macro, --macro):
    pout_dbm      = 10 log10(|V1|^2 / (2 RL) / 1 mW),  V1 = fundamental of v(rfout), RL = 50
    hd2_dbc       = 20 log10(|V2| / |V1|),  hd3_dbc = 20 log10(|V3| / |V1|)
    pin_dbm       = 10 log10(mean(v(rfip) i(vsp) + v(rfin) i(vsn)) / 1 mW), the power
                    delivered into RFIP and RFIN (VSP, VSN: 0 V sources from the RF sources)
    p_vdd_mw      = -mean(v(vdd) i(vvdd)),  p_vddpa_mw = -mean(v(vddpa) i(vvpa)): each supply
                    from its own voltage and current (ngspice's i(V) flows into V's + node)
    pdc_mw        = p_vdd_mw + p_vddpa_mw
    pae_pct       = 100 (P_out - P_in) / P_dc,   drain_eff_pct = 100 P_out / P_vddpa
    i_stage_ma    = -mean(i(vvpa))
    p_drv_mw      = mean(v(vdd) i(v.x1.vidrv)),  p_bias_mw = mean(v(vdd) i(v.x1.vibias)): the
                    driver's and the bias's branches of VDD (0 V sources in the macro)
    vd_peak_v     = the highest v(x1.d1), v(x1.d2) over the window
    vd_on_v       = each switch's drain voltage at its turn-on, the first sample where its
                    gate v(x1.g1), v(x1.g2) is above v(x1.vgb) after one where it is not,
                    averaged over the window's turn-ons; the larger of the two switches
                    (design review F2). Fewer than N - 1 turn-ons of either switch: an
                    `error:` line in place of vd_on_v, the other figures still printed.
    bank_node_min_v = the lowest of the six bank nodes v(x1.xcore.x01 .. x22) over the window
    loss_<coil>_mw = mean(@r.x1.<coil>.rdc[p]): the power in the coil's series resistance
                    (top/coil.sp: L1, Rp across L1, Rdc in series), for each coil named
    p_coil_out_mw = the sum over --output-coils;  p_coil_drv_mw = the sum over --driver-coils
    coil_out_loss_db = 10 log10((P_out + P_coil_out) / P_out)

Checked on ngspice-45: `save @r.x1.xlf1.rdc[p]` is written under that name and holds the
resistor's instantaneous power, equal to v^2/R at every time point of a sine through the coil
model (the current `@r.x1.xlf1.rdc[i]` is written as `i(@r.x1.xlf1.rdc[i])`).

The script exits non-zero with a message and prints no figure on: no SIGNOFF_DIR, a missing or
unreadable raw file, a plot that is not one transient, a missing vector (a coil named on the
command line among them), an empty waveform, less than one whole cycle, a value that is not
finite, and a DC power (either supply's, or their sum) that is not positive.
"""
import argparse
import os
import sys

import numpy as np

sys.dont_write_bytecode = True     # no benches/__pycache__ in the project's tree
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rawfile import RawError, read_raw   # noqa: E402  (the shared raw-file reader)

BANK_NODES = ("x01", "x02", "x11", "x12", "x21", "x22")


class PowerError(Exception):
    """A run that cannot be measured: the script exits non-zero with this message."""


def vector_names(macro, output_coils, driver_coils):
    """The raw file's name of each vector the figures need."""
    names = {
        "vdd": "v(vdd)", "vddpa": "v(vddpa)", "ivdd": "i(vvdd)", "ivddpa": "i(vvpa)",
        "rfout": "v(rfout)", "rfip": "v(rfip)", "rfin": "v(rfin)",
        "isp": "i(vsp)", "isn": "i(vsn)",
        "idrv": f"i(v.{macro}.vidrv)", "ibias": f"i(v.{macro}.vibias)",
        "d1": f"v({macro}.d1)", "d2": f"v({macro}.d2)",
        "g1": f"v({macro}.g1)", "g2": f"v({macro}.g2)", "vgb": f"v({macro}.vgb)",
    }
    for x in BANK_NODES:
        names[x] = f"v({macro}.xcore.{x})"
    for coil in list(output_coils) + list(driver_coils):
        names["coil:" + coil] = f"@r.{macro}.{coil}.rdc[p]"
    return names


def whole_cycles(time, f0, ncyc, points):
    """(n, grid): the last n <= ncyc whole cycles of f0 that the time vector spans, and the
    uniform grid of `points` samples a cycle over them (the end point left out)."""
    if time.size < 2:
        raise PowerError(f"{time.size} time point(s): less than one whole cycle of "
                         f"{f0 / 1e9:g} GHz")
    if np.any(np.diff(time) < 0):
        raise PowerError("the time vector is not monotonic")
    period = 1.0 / f0
    span = time[-1] - time[0]
    avail = int(np.floor(span / period + 1e-6))      # a rounding's worth of slack
    if avail < 1:
        raise PowerError(f"the transient spans {span * 1e12:.4g} ps: less than one whole "
                         f"cycle of {f0 / 1e9:g} GHz ({period * 1e12:.4g} ps)")
    n = min(ncyc, avail)
    grid = time[-1] - n * period + np.arange(n * points) * (period / points)
    return n, grid


def harmonics(x, ncyc, hmax):
    """Mean and amplitudes of harmonics 1..hmax of x, sampled uniformly over ncyc whole cycles."""
    spec = np.fft.rfft(x) / x.size
    if hmax * ncyc >= spec.size:
        raise PowerError(f"too few points a cycle for harmonic {hmax}")
    return spec[0].real, [2 * abs(spec[h * ncyc]) for h in range(1, hmax + 1)]


def turn_on_level(gate, vgb, drain):
    """(count, mean drain voltage) at the gate's rising crossings of vgb: the first sample
    above after one not above."""
    above = (gate - vgb) > 0
    up = np.flatnonzero(above[1:] & ~above[:-1]) + 1
    return up.size, (float(np.mean(drain[up])) if up.size else float("nan"))


def window_extreme(time, x, t0, fn):
    """Highest (fn = np.max) or lowest (np.min) of the piecewise-linear x over [t0, t_end]:
    the raw points inside and the value interpolated at t0."""
    inside = x[time >= t0]
    edge = np.interp(t0, time, x)
    return float(fn(np.append(inside, edge)))


def measure(plot, f0, ncyc, points, rload, macro, output_coils, driver_coils):
    """The figures of one transient plot, as (name, value) pairs; and the notes to print."""
    names = plot["names"]
    data = plot["data"]
    if not names or names[0] != "time":
        raise PowerError(f"the raw file's first vector is {names[0] if names else 'none'!r}, "
                         "not time: not a transient")
    need = vector_names(macro, output_coils, driver_coils)
    missing = [v for v in need.values() if v not in names]
    if missing:
        raise PowerError(f"{len(missing)} vector(s) not in the raw file (the deck's save list "
                         f"must hold them): {', '.join(missing)}")
    if data.shape[0] < 1:
        raise PowerError("an empty waveform: no time points")
    time = data[:, 0]
    raw = {key: data[:, names.index(v)] for key, v in need.items()}
    for key, v in [("time", "time")] + [(k, need[k]) for k in need]:
        col = time if key == "time" else raw[key]
        if not np.all(np.isfinite(col)):
            raise PowerError(f"{v} holds values that are not finite")
    n, grid = whole_cycles(time, f0, ncyc, points)
    w = {key: np.interp(grid, time, col) for key, col in raw.items()}

    _, (v1, v2, v3) = harmonics(w["rfout"], n, 3)
    pout_w = v1 * v1 / (2 * rload)
    pin_w = float(np.mean(w["rfip"] * w["isp"] + w["rfin"] * w["isn"]))
    p_vdd = -float(np.mean(w["vdd"] * w["ivdd"]))
    p_vddpa = -float(np.mean(w["vddpa"] * w["ivddpa"]))
    pdc = p_vdd + p_vddpa
    for what, p in (("VDD's", p_vdd), ("VDDPA's", p_vddpa), ("the total", pdc)):
        if not p > 0:
            raise PowerError(f"{what} DC power is {p * 1e3:.6g} mW: not positive")
    if not pout_w > 0:
        raise PowerError("no fundamental at RFOUT: pout is zero")
    if not pin_w > 0:
        raise PowerError(f"the delivered input power is {pin_w * 1e3:.6g} mW: not positive")
    loss = {c: float(np.mean(w["coil:" + c])) for c in list(output_coils) + list(driver_coils)}
    p_coil_out = sum(loss[c] for c in output_coils)
    p_coil_drv = sum(loss[c] for c in driver_coils)

    figs = [
        ("pout_dbm", 10 * np.log10(pout_w / 1e-3)),
        ("pae_pct", 100 * (pout_w - pin_w) / pdc),
        ("pdc_mw", pdc * 1e3),
        ("hd2_dbc", 20 * np.log10(v2 / v1) if v2 > 0 else -np.inf),
        ("hd3_dbc", 20 * np.log10(v3 / v1) if v3 > 0 else -np.inf),
        ("pin_dbm", 10 * np.log10(pin_w / 1e-3)),
        ("drain_eff_pct", 100 * pout_w / p_vddpa),
        ("i_stage_ma", -float(np.mean(w["ivddpa"])) * 1e3),
        ("p_vdd_mw", p_vdd * 1e3),
        ("p_vddpa_mw", p_vddpa * 1e3),
        ("p_drv_mw", float(np.mean(w["vdd"] * w["idrv"])) * 1e3),
        ("p_bias_mw", float(np.mean(w["vdd"] * w["ibias"])) * 1e3),
        ("vd_peak_v", max(window_extreme(time, raw[d], grid[0], np.max) for d in ("d1", "d2"))),
    ]
    notes = []
    n1, on1 = turn_on_level(w["g1"], w["vgb"], w["d1"])
    n2, on2 = turn_on_level(w["g2"], w["vgb"], w["d2"])
    if n1 < n - 1 or n2 < n - 1:
        notes.append(f"error: {n1} and {n2} gate turn-ons in {n} cycles: no vd_on_v")
    else:
        figs.append(("vd_on_v", max(on1, on2)))
    figs.append(("bank_node_min_v",
                 min(window_extreme(time, raw[x], grid[0], np.min) for x in BANK_NODES)))
    for c in list(output_coils) + list(driver_coils):
        figs.append((f"loss_{c}_mw", loss[c] * 1e3))
    figs += [
        ("p_coil_out_mw", p_coil_out * 1e3),
        ("coil_out_loss_db", 10 * np.log10((pout_w + p_coil_out) / pout_w)),
        ("p_coil_drv_mw", p_coil_drv * 1e3),
    ]
    for name, value in figs:
        if not np.isfinite(value):
            raise PowerError(f"{name} is not finite ({value})")
    notes.append(f"power.py: {n} whole cycles of {f0 / 1e9:g} GHz from "
                 f"{grid[0] * 1e9:.6g} to {time[-1] * 1e9:.6g} ns, {points} points a cycle, "
                 f"from {time.size} time points")
    return figs, notes


def coil_list(text):
    coils = [c.strip().lower() for c in text.split(",") if c.strip()]
    if len(set(coils)) != len(coils):
        raise argparse.ArgumentTypeError(f"a coil named twice: {text}")
    return coils


def parse_args(argv):
    ap = argparse.ArgumentParser(description="Power, PAE, harmonics and coil losses of the "
                                 "pout bench from whole RF cycles (run as its post script).")
    ap.add_argument("--output-coils", type=coil_list, required=True,
                    help="the output network's coils, comma-separated instance names (xlf1,...)")
    ap.add_argument("--driver-coils", type=coil_list, required=True,
                    help="the driver side's coils, comma-separated instance names")
    ap.add_argument("--raw", default="pout.raw", help="raw file in $SIGNOFF_DIR (pout.raw)")
    ap.add_argument("--f0", type=float, default=2.4e9, help="carrier frequency, Hz (2.4e9)")
    ap.add_argument("--cycles", type=int, default=10, help="whole cycles analysed (10)")
    ap.add_argument("--points", type=int, default=200, help="samples a cycle (200)")
    ap.add_argument("--rload", type=float, default=50.0, help="load at RFOUT, ohm (50)")
    ap.add_argument("--macro", default="x1", help="the macro's instance name in the deck (x1)")
    args = ap.parse_args(argv)
    both = set(args.output_coils) & set(args.driver_coils)
    if both:
        ap.error(f"coil(s) on both sides: {', '.join(sorted(both))}")
    if args.cycles < 1 or args.points < 8 or not args.f0 > 0 or not args.rload > 0:
        ap.error("--cycles >= 1, --points >= 8, --f0 > 0 and --rload > 0")
    return args


def run(run_dir, args):
    raw = os.path.join(run_dir, args.raw)
    if not os.path.isfile(raw):
        raise PowerError(f"no {raw}: the deck must end its transient with `write {args.raw}`")
    plots = read_raw(raw)
    if len(plots) != 1:
        raise PowerError(f"{raw}: {len(plots)} plots; one transient is expected")
    figs, notes = measure(plots[0], args.f0, args.cycles, args.points, args.rload,
                          args.macro.lower(), args.output_coils, args.driver_coils)
    return [f"{name} = {value:.7g}" for name, value in figs] + notes


def main(argv=None):
    args = parse_args(sys.argv[1:] if argv is None else argv)
    run_dir = os.environ.get("SIGNOFF_DIR", "")
    try:
        if not run_dir:
            raise PowerError("SIGNOFF_DIR is not set (run under signoff, or set it to a run "
                             "folder)")
        if not os.path.isdir(run_dir):
            raise PowerError(f"SIGNOFF_DIR {run_dir} is not a folder")
        try:
            lines = run(run_dir, args)
        finally:
            raw = os.path.join(run_dir, args.raw)
            if os.path.exists(raw):
                os.remove(raw)         # waveforms are never kept
    except (PowerError, RawError) as e:
        print(f"power.py: error: {e}", file=sys.stderr)
        print(f"power.py: error: {e}".splitlines()[0])
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
