"""ngspice's binary raw file reader, shared by the bench scripts benches/stress.py and
benches/power.py. Real data only (a transient's); a complex plot is an error."""
import numpy as np


class RawError(Exception):
    """A raw file that cannot be read: the calling script exits non-zero with this message."""


def read_raw(path):
    """All plots of an ngspice binary raw file.

    Each plot is a header of `Key: value` lines (Title, Date, Plotname, Flags, No. Variables,
    No. Points), a `Variables:` list (index, name, type per line), then `Binary:` and
    No. Points rows of No. Variables float64 values in the writing host's byte order.
    Returns a list of dicts: plotname, names (lower case), types, data (points x variables).
    """
    try:
        with open(path, "rb") as f:
            buf = f.read()
    except OSError as e:
        raise RawError(f"cannot read {path}: {e}")
    plots, pos = [], 0
    while True:
        plot, pos = _read_plot(buf, pos, path)
        plots.append(plot)
        rest = buf[pos:].lstrip()
        if not rest:
            return plots
        if not rest.startswith(b"Title:"):
            raise RawError(f"{path}: {len(buf) - pos} bytes after the data of plot "
                           f"{len(plots)} that are not another plot")
        pos = len(buf) - len(rest)


def _read_plot(buf, pos, path):
    end = buf.find(b"Binary:", pos)
    if end < 0:
        if buf.find(b"Values:", pos) >= 0:
            raise RawError(f"{path}: ASCII raw file; write it binary "
                           "(no `set filetype=ascii`)")
        raise RawError(f"{path}: no 'Binary:' line; not an ngspice binary raw file, "
                       "or truncated in its header")
    nl = buf.find(b"\n", end)
    if nl < 0:
        raise RawError(f"{path}: truncated after 'Binary:'")
    try:
        lines = buf[pos:end].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise RawError(f"{path}: header is not text")
    head, var_lines, in_vars = {}, [], False
    for line in lines:
        if in_vars:
            if line.strip():
                var_lines.append(line)
            continue
        key, sep, value = line.partition(":")
        if not sep:
            if line.strip():
                raise RawError(f"{path}: header line without a key: {line!r}")
            continue
        key = key.strip().lower()
        if key == "variables":
            in_vars = True
            if value.strip():
                var_lines.append(value)
        else:
            head[key] = value.strip()
    for key in ("flags", "no. variables", "no. points"):
        if key not in head:
            raise RawError(f"{path}: header lacks '{key}'")
    flags = head["flags"].lower().split()
    if "complex" in flags:
        raise RawError(f"{path}: complex data (an AC or noise plot?); a transient is needed")
    if "real" not in flags:
        raise RawError(f"{path}: unknown flags {head['flags']!r}")
    try:
        nvars, npoints = int(head["no. variables"]), int(head["no. points"])
    except ValueError:
        raise RawError(f"{path}: bad variable or point count")
    if nvars < 1 or npoints < 1:
        raise RawError(f"{path}: {nvars} variables, {npoints} points"
                       + (": an empty waveform" if npoints < 1 else ""))
    if len(var_lines) != nvars:
        raise RawError(f"{path}: {len(var_lines)} variable lines for {nvars} variables")
    names, types = [], []
    for i, line in enumerate(var_lines):
        f = line.split()
        if len(f) < 3 or f[0] != str(i):
            raise RawError(f"{path}: bad variable line {line!r}")
        names.append(f[1].lower())
        types.append(f[2].lower())
    start = nl + 1
    nbytes = 8 * nvars * npoints
    if start + nbytes > len(buf):
        raise RawError(f"{path}: truncated: {len(buf) - start} data bytes for {npoints} "
                       f"points of {nvars} variables ({nbytes} bytes)")
    data = np.frombuffer(buf, dtype=np.float64, count=nvars * npoints, offset=start)
    return ({"plotname": head.get("plotname", ""), "names": names, "types": types,
             "data": data.reshape(npoints, nvars)}, start + nbytes)
