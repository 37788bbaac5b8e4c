#!/usr/bin/env python3
"""CPU minutes of each bench of a sign-off run, for CI's record (.ci/run starts it beside `signoff
run` and stops it with SIGTERM). It only observes: once a second it reads, for every process whose
working folder lies under the project's build/signoff/ (each ngspice, vvp or bench command runs in
its run's own folder, .../spec/BENCH/CORNER[...]), the process's user + system time from /proc, and
keeps each process's last reading. On SIGTERM it prints one line a bench, most first, and the total.
A process that lives less than a second between two readings is missed (a lower bound, said so).
"""
import os
import re
import signal
import sys
import time
from pathlib import Path

ROOT = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff").resolve()
TICK = os.sysconf("SC_CLK_TCK")
seen = {}          # (pid, start time) -> (bench, seconds)


def bench_of(cwd: str) -> str:
    rel = cwd[len(str(ROOT)) + 1:]
    m = re.search(r"(?:^|/)spec/([^/]+)/", rel + "/")
    if m:
        return m[1] + (" (faults)" if "fault" in rel else "")
    return rel.split("/")[1] if "/" in rel else (rel or "signoff")


def sample():
    for pid in os.listdir("/proc"):
        if not pid.isdigit():
            continue
        try:
            cwd = os.readlink(f"/proc/{pid}/cwd")
            if not cwd.startswith(str(ROOT) + "/"):
                continue
            fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            continue
        utime, stime, start = int(fields[11]), int(fields[12]), fields[19]
        seen[(pid, start)] = (bench_of(cwd), (utime + stime) / TICK)


def report(*_):
    totals = {}
    for bench, sec in seen.values():
        totals[bench] = totals.get(bench, 0.0) + sec
    print("CPU minutes by bench (processes in build/signoff, sampled each second: a lower bound):")
    for bench, sec in sorted(totals.items(), key=lambda kv: -kv[1]):
        print(f"  {bench}: {sec / 60:.1f}")
    print(f"  all benches: {sum(totals.values()) / 60:.1f}")
    sys.stdout.flush()
    sys.exit(0)


signal.signal(signal.SIGTERM, report)
while True:
    sample()
    time.sleep(1.0)
