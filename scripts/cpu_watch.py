#!/usr/bin/env python3
"""Runs a command and records the user CPU time of every ngspice run under it, from /proc.

A run's last second before it ends is not seen, so each figure is low by at most one second. The
user time of the whole command, every process under it included (the flow's tools, Icarus, the
benches' scripts), comes from the kernel's count for waited-for children.
"""

import csv
import os
import resource
import subprocess
import sys
import time

INTERVAL = 1.0
LONGEST_RUN = 1200.0
TICKS = os.sysconf("SC_CLK_TCK")


def parent(pid):
    with open(f"/proc/{pid}/stat") as handle:
        return int(handle.read().rsplit(")", 1)[1].split()[1])


def descends(pid, root):
    while pid > 1:
        if pid == root:
            return True
        pid = parent(pid)
    return False


def ngspice_times(root):
    """{pid: (user seconds, command line)} of the ngspice processes now running under root."""
    found = {}
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        try:
            with open(f"/proc/{entry}/cmdline", "rb") as handle:
                command = handle.read().split(b"\0")
            if not command or os.path.basename(command[0]) != b"ngspice":
                continue
            with open(f"/proc/{entry}/stat") as handle:
                fields = handle.read().rsplit(")", 1)[1].split()
            if not descends(int(entry), root):
                continue
        except OSError:
            continue
        # utime is field 14 of stat, the 12th after the command's closing parenthesis
        found[int(entry)] = (int(fields[11]) / TICKS, b" ".join(command[1:]).decode(errors="replace"))
    return found


def main(argv):
    if len(argv) < 4 or argv[2] != "--":
        print("usage: cpu_watch.py OUT.csv -- COMMAND ...", file=sys.stderr)
        return 2
    out, command = argv[1], argv[3:]
    seen = {}
    process = subprocess.Popen(command)
    while process.poll() is None:
        for pid, (seconds, deck) in ngspice_times(process.pid).items():
            seen[pid] = (seconds, deck)
        time.sleep(INTERVAL)
    with open(out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pid", "user_s", "deck"])
        for pid, (seconds, deck) in sorted(seen.items()):
            writer.writerow([pid, f"{seconds:.1f}", deck])

    everything = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    runs = sorted(seen.values(), reverse=True)
    total = sum(seconds for seconds, _ in runs)
    print(f"simulator cpu: {len(runs)} ngspice runs, {total:.0f} s of user time in all")
    for seconds, deck in runs[:5]:
        print(f"simulator cpu: {seconds:.0f} s {deck}")
    print(f"all cpu: {everything:.0f} s of user time in all, every process of the command")
    over = [deck for seconds, deck in runs if seconds > LONGEST_RUN]
    if over:
        print(f"simulator cpu: {len(over)} runs over {LONGEST_RUN:.0f} s of CPU, the budget of one run")
    return process.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv))
