#!/usr/bin/env python3
"""CPU time of each process below a command, sampled from /proc, and summed by signoff's run folders.

    python3 scripts/cpu_sample.py watch PID OUT.tsv      sample every process below PID until it ends
    python3 scripts/cpu_sample.py report OUT.tsv ROOT    CPU seconds and span of each bench under ROOT

A process's user and system time is read every two seconds while it lives, so a process shorter than
that, or the last two seconds of one, is missed; the report prints the sampled total, to be set
against the total that /usr/bin/time gives for the whole command. The report groups the runs under
ROOT/build/signoff/CONFIG/spec/BENCH/ by bench, those under ROOT/build/signoff/CONFIG/faults/FAULT/ by
fault, and every other process by command name.
"""

import collections
import os
import sys
import time

PERIOD_S = 2.0


def tree(root):
    """The pid root and every process below it."""
    children = collections.defaultdict(list)
    for name in os.listdir("/proc"):
        if not name.isdigit():
            continue
        try:
            stat = open(f"/proc/{name}/stat").read()
        except OSError:
            continue
        parent = int(stat.rsplit(")", 1)[1].split()[1])
        children[parent].append(int(name))
    found, stack = [], [root]
    while stack:
        pid = stack.pop()
        found.append(pid)
        stack.extend(children[pid])
    return found


def read(pid):
    """Command name, working folder and CPU seconds (user and system) of one process."""
    stat = open(f"/proc/{pid}/stat").read()
    command = stat[stat.index("(") + 1:stat.rindex(")")]
    fields = stat.rsplit(")", 1)[1].split()
    seconds = (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
    return command, os.readlink(f"/proc/{pid}/cwd"), seconds


def write(seen, path):
    with open(path, "w") as out:
        for pid, (command, folder, seconds, first, last) in sorted(seen.items(), key=lambda item: item[1][3]):
            out.write(f"{pid}\t{command}\t{seconds:.1f}\t{first:.0f}\t{last:.0f}\t{folder}\n")


def watch(root, path):
    seen, start = {}, time.time()
    while os.path.exists(f"/proc/{root}"):
        for pid in tree(root):
            try:
                command, folder, seconds = read(pid)
            except OSError:
                continue
            now = time.time() - start
            first = seen[pid][3] if pid in seen else now
            seen[pid] = (command, folder, seconds, first, now)
        write(seen, path)
        time.sleep(PERIOD_S)
    write(seen, path)


def bench_of(folder, root):
    """CONFIG/BENCH for a run folder of signoff's spec group, CONFIG fault FAULT for a fault's, else None."""
    prefix = os.path.join(root, "build", "signoff") + os.sep
    if not folder.startswith(prefix):
        return None
    parts = folder[len(prefix):].split(os.sep)
    if len(parts) >= 3 and parts[1] == "spec":
        return f"{parts[0]}/{parts[2]}"
    if len(parts) >= 3 and parts[1] == "faults":
        return f"{parts[0]} fault {parts[2]}"
    return None


def report(path, root):
    groups = collections.defaultdict(lambda: [0.0, 0, float("inf"), 0.0])
    total = 0.0
    for line in open(path):
        pid, command, seconds, first, last, folder = line.rstrip("\n").split("\t")
        seconds, first, last = float(seconds), float(first), float(last)
        total += seconds
        group = groups[bench_of(folder, root) or f"other: {command}"]
        group[0] += seconds
        group[1] += 1
        group[2] = min(group[2], first)
        group[3] = max(group[3], last)
    print(f"sampled CPU time: {total:.0f} s")
    print("| bench | CPU s | processes | from s | to s |")
    print("|---|---|---|---|---|")
    for name, (seconds, count, first, last) in sorted(groups.items(), key=lambda item: -item[1][0]):
        if seconds >= 1:
            print(f"| {name} | {seconds:.0f} | {count} | {first:.0f} | {last:.0f} |")


def main(argv):
    if len(argv) == 3 and argv[0] == "watch":
        watch(int(argv[1]), argv[2])
    elif len(argv) == 3 and argv[0] == "report":
        report(argv[1], os.path.abspath(argv[2]))
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    main(sys.argv[1:])
