"""One batch ngspice run for the command benches (detector.py, cmp_offset.py).

run_ngspice(work, deck, who) runs `ngspice -b DECK` in the folder WORK, keeps its output as
DECK's stem + .log there, and returns (log, cpu_s), the CPU seconds of that run. It exits
non-zero, naming WHO, when ngspice exits non-zero or prints an error, a fatal line, a
'timestep too small', an aborted simulation or a singular matrix. With stop=False it returns
(log, cpu_s, the bad lines) instead of exiting, so that a bench can decide what to do.
"""
import re
import resource
import subprocess
import sys
from pathlib import Path

BAD = re.compile(r"(?i)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular")


def run_ngspice(work: Path, deck: str, who: str, stop: bool = True):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run(["ngspice", "-b", deck], cwd=work, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = run.stdout + run.stderr
    logname = Path(deck).stem + ".log"
    (work / logname).write_text(log)
    bad = [line for line in log.splitlines() if BAD.search(line)]
    if run.returncode != 0 and not bad:
        bad = [f"exit {run.returncode}"]
    if not stop:
        return log, cpu_s, bad
    if bad:
        sys.exit(f"{who}: ngspice failed (exit {run.returncode}): {bad[:3]}; see {work}/{logname}")
    return log, cpu_s
