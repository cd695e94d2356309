#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
WORK = ROOT / "build" / "monitor" / "check"
LIBRARY = ROOT / "build" / "monitor" / "wooshift_monitor.so"

VLOGIC = 1.8
PERIOD = 100.0  # ns
TOLERANCE = 3.0  # ns, edge and buffer delay

# Clock rising edges (ns) at which an rch pulse must start
EXPECTED = [
    (650, "wake after reset release at 400 ns"),
    (1150, "idle"),
    (1950, "idle"),
    (2750, "idle"),
    (9150, "period while in toggles"),
    (11550, "idle after the last in edge at 10500 ns"),
    (12350, "idle"),
    (12850, "wake after pd pulse ending at 12630 ns"),
    (13150, "idle"),
    (13950, "idle"),
    (14750, "idle while pd is asserted"),
    (15250, "wake after pd release at 15030 ns"),
    (15550, "idle"),
    (16350, "idle"),
]


def crossings(times, values, threshold):
    rises, falls = [], []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < threshold) == (after < threshold):
            continue
        fraction = (threshold - before) / (after - before)
        crossing = times[index - 1] + fraction * (times[index] - times[index - 1])
        (rises if after > before else falls).append(crossing * 1e9)
    return rises, falls


def simulate():
    if shutil.which("ngspice") is None:
        return "ngspice is not on PATH"
    if "PDK_ROOT" not in os.environ:
        return "PDK_ROOT is not set"
    if not LIBRARY.exists():
        return f"{LIBRARY.relative_to(ROOT)} is missing (make monitor)"

    # WORK FOLDER
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    include = (ROOT / "benches" / "monitor.inc").read_text()
    (WORK / "monitor.inc").write_text(include.replace("$ROOT", str(ROOT)))
    deck = (HERE / "monitor_check.sp").read_text()
    deck = deck.replace("$ROOT/benches/monitor.inc", str(WORK / "monitor.inc"))
    (WORK / "monitor_check.sp").write_text(deck.replace("$ROOT", str(ROOT)))
    (WORK / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
    )

    # RUN
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(WORK), OMP_NUM_THREADS="1")
    with open(WORK / "ngspice.log", "w") as log:
        result = subprocess.run(
            ["ngspice", "-b", "monitor_check.sp"],
            cwd=WORK, env=environment, stdout=log, stderr=subprocess.STDOUT,
        )
    if result.returncode != 0 or not (WORK / "monitor_check.txt").exists():
        return f"ngspice failed, see {(WORK / 'ngspice.log').relative_to(ROOT)}"
    return None


def main():
    problem = simulate()
    if problem:
        print(f"FAIL: {problem}")
        return 1

    # RCH PULSES
    times, values = [], []
    for line in (WORK / "monitor_check.txt").read_text().splitlines():
        fields = line.split()
        if len(fields) < 2 or not fields[0][0].isdigit():
            continue
        times.append(float(fields[0]))
        values.append(float(fields[1]))
    rises, falls = crossings(times, values, VLOGIC / 2)
    pulses = list(zip(rises, falls))

    # COMPARISON
    failures = 0
    print(f"{'expected ns':>12} {'start ns':>10} {'width ns':>9}  event")
    for count, (edge, event) in enumerate(EXPECTED):
        if count < len(pulses):
            start, end = pulses[count]
            good = (
                edge <= start <= edge + TOLERANCE
                and abs(end - start - PERIOD) <= TOLERANCE
            )
            print(f"{edge:12.1f} {start:10.2f} {end - start:9.2f}  {event}"
                  f"{'' if good else '  <-- wrong'}")
        else:
            good = False
            print(f"{edge:12.1f} {'missing':>10} {'':>9}  {event}  <-- wrong")
        failures += not good
    for start, end in pulses[len(EXPECTED):]:
        print(f"{'none':>12} {start:10.2f} {end - start:9.2f}  unexpected pulse  <-- wrong")
        failures += 1
    if len(rises) != len(falls):
        print("rch does not return low at the end of the run")
        failures += 1

    print("PASS" if failures == 0 else f"FAIL: {failures} pulse(s) wrong")
    return 0 if failures == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
