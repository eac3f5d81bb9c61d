#!/usr/bin/env python3
"""rhotank crossing runs"""

import concurrent.futures
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CONFIG = "crossings/rhotank_crossings.toml"
OUT = Path("build/crossings")
WORKERS = 4

SKEWED = [f"{process}_{supply}_{temp}" for process in ("sf", "fs")
          for supply in ("low", "high") for temp in ("cold", "hot")]
LOW_SUPPLY = ["slow_cold", "slow_cold_bcs", "freq_low", "fast_hot_low_bcs"]
PASSIVES = [f"{process}_{pair}" for process in ("tt", "ss", "ff")
            for pair in ("res_wcs_cap_bcs", "res_bcs_cap_wcs")]
LOCKED = ["tt", "slow_cold", "fast_hot", "freq_high", "freq_low"]

# Figures that each bench must print
FIGURES = {
    "osc": ["freq_ghz", "swing_pct", "divider_ratio"],
    "coverage": ["freq_low_ghz", "freq_high_ghz"],
    "startup": ["iref_pin_v_en0", "startup_ns"],
    "duty": ["duty_min_pct", "duty_max_pct"],
    "startup_again": ["first_startup_ns", "off_pp_mv", "startup_ns"],
    "startup_iref": ["iref45_ua", "startup_iref45_ns", "iref40_ua", "startup_iref40_ns"],
    "settling": ["final_freq_ghz", "record_after_enable_ns", "tail_deviation_mhz",
                 "tail_drift_mhz", "freq_settle_ns"],
}
FIGURES["osc_long"] = FIGURES["osc"]
FIGURES["startup_long"] = ["startup_ns"]

# Longer record of a bench, run again where the short one refuses its window
LONGER = {"osc": "osc_long", "startup": "startup_long"}
REFUSALS = ("not steady", "not settled")

# Limits of the specification, by figure
LIMITS = {
    "duty_min_pct": ("min", 45.0, "%"),
    "duty_max_pct": ("max", 55.0, "%"),
    "swing_pct": ("min", 90.0, "%"),
    "startup_ns": ("max", 50.0, "ns"),
    "first_startup_ns": ("max", 50.0, "ns"),
    "startup_iref45_ns": ("max", 50.0, "ns"),
    "startup_iref40_ns": ("max", 50.0, "ns"),
    "freq_low_ghz": ("max", 2.38, "GHz"),
    "freq_high_ghz": ("min", 2.50, "GHz"),
}

NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][+-]?\d+)?"
FIGURE = re.compile(rf"(\w+)=({NUMBER})(?:\.\.({NUMBER}))?(?:\(sigma ({NUMBER})\))?")
LOG_FIGURE = re.compile(rf"^(\w+)\s*=\s*({NUMBER})(?:\s|$)")


@dataclass
class Case:
    name: str
    bench: str
    corners: list
    samples: int = 0


CASES = [
    Case("skewed", "duty", SKEWED, 10),
    Case("skewed", "osc", SKEWED),
    Case("skewed", "startup", SKEWED),
    Case("low_supply", "duty", LOW_SUPPLY, 10),
    Case("low_supply", "osc", LOW_SUPPLY),
    Case("low_supply", "startup", LOW_SUPPLY),
    Case("passives", "osc", PASSIVES),
    Case("passives", "coverage", PASSIVES),
    Case("passives", "startup", PASSIVES),
    Case("enable_again", "startup_again", LOCKED),
    Case("iref_low", "startup_iref", ["slow_cold", "freq_low"]),
    Case("startup_mismatch", "startup", ["freq_low"], 10),
    Case("freq_settling", "settling", LOCKED),
]

# Rough CPU seconds of one run, to start the longest first
COST = {"osc": 50, "coverage": 50, "startup": 35, "duty": 45, "startup_again": 180,
        "startup_iref": 70, "settling": 400, "osc_long": 150, "startup_long": 80}


@dataclass
class Run:
    case: Case
    corner: str
    folder: Path = None
    code: int = None
    cpu: float = 0.0
    wall: float = 0.0
    figures: dict = field(default_factory=dict)
    failure: str = ""
    unparsed: list = field(default_factory=list)
    errors: list = field(default_factory=list)
    counts: dict = field(default_factory=dict)

    @property
    def label(self):
        samples = f" with {self.case.samples} samples" if self.case.samples else ""
        return f"{self.case.bench} at {self.corner}{samples}"


def simulate(run, jobs=1):
    """Run one bench at one corner through signoff sim and read what it printed."""
    suffix = f"-{run.case.samples}" if run.case.samples else ""
    run.folder = OUT / "runs" / f"{run.case.bench}-{run.corner}{suffix}"
    command = ["signoff", "sim", CONFIG, run.case.bench, "--corner", run.corner, "-j", str(jobs),
               "--out", str(run.folder)]
    if run.case.samples:
        command += ["--samples", str(run.case.samples)]
    log = OUT / "logs" / f"{run.folder.name}.log"

    # Run it and take the CPU time of the whole process tree
    start = time.monotonic()
    try:
        with open(log, "w") as stream:
            process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    except OSError as error:
        run.wall = time.monotonic() - start
        run.failure = f"could not run signoff sim: {error}"
        return run
    run.wall = time.monotonic() - start
    run.cpu = usage.ru_utime + usage.ru_stime
    run.code = process.returncode
    parse(run, log.read_text(errors="replace"))
    return run


def parse(run, text):
    head = f"{run.case.bench} {run.corner}" + (" mismatch" if run.case.samples else "") + ": "
    for line in text.splitlines():
        if not line.strip() or line.startswith("Not a sign-off."):
            continue
        if not line.startswith(head):
            run.unparsed.append(line)
            continue
        body = line[len(head):]
        items = [item.strip() for item in body.split(", ")]
        matches = [FIGURE.fullmatch(item) for item in items]
        if all(matches):
            for match in matches:
                name, low, high, sigma = match.groups()
                run.figures[name] = (float(low), float(high if high else low),
                                     float(sigma) if sigma else None)
        else:
            run.failure = (run.failure + " " + body).strip()

    # Recover the figures of the runs that ended cleanly
    # signoff prints only the failure when one run of a bench fails, so the
    # figures of the others are read back from their own logs.
    if run.failure and not run.figures:
        recover(run)
    if run.code not in (0, None) and not run.failure:
        run.failure = f"signoff sim exited with {run.code}"
    if run.unparsed:
        run.failure = (run.failure + " unparsed output: " + " | ".join(run.unparsed)).strip()


def recover(run):
    """Figures of each run folder of a failed bench, and the errors of the others."""
    folders = [run.folder / "spec" / run.case.bench / run.corner]
    if run.case.samples:
        folders = [run.folder / "spec" / run.case.bench / f"{run.corner}_sample_{sample}"
                   for sample in range(1, run.case.samples + 1)]
    values = {}
    for folder in folders:
        figures, errors = {}, []
        for log in ("run.log", "post.log"):
            path = folder / log
            if not path.is_file():
                continue
            for line in path.read_text(errors="replace").splitlines():
                match = LOG_FIGURE.match(line.strip())
                if match and match.group(1) in FIGURES[run.case.bench]:
                    figures[match.group(1)] = float(match.group(2))
                elif log == "post.log" and line.startswith("error:"):
                    errors.append(line[len("error:"):].strip())
        for name, value in figures.items():
            values.setdefault(name, []).append(value)
        if errors:
            run.errors.append(f"{folder.name}: {' '.join(errors)}")
    for name, samples in values.items():
        run.figures[name] = (min(samples), max(samples), None)
        run.counts[name] = len(samples)


def judge(name, low, high):
    """Status of a figure against its limit, as text, and whether it was met."""
    if name not in LIMITS:
        return "no limit", True
    side, limit, unit = LIMITS[name]
    if side == "min":
        short = limit - low
    else:
        short = high - limit
    if short <= 0:
        return "met", True
    return f"missed by {short:.3g} {unit}", False


def shown(value):
    low, high, sigma = value
    if low == high:
        return f"{low:.5g}"
    text = f"{low:.5g} to {high:.5g}"
    return text + (f" (sigma {sigma:.3g})" if sigma is not None else "")


def limit_text(name):
    if name not in LIMITS:
        return ""
    side, limit, unit = LIMITS[name]
    return f"{'at least' if side == 'min' else 'at most'} {limit:g} {unit}"


def conditions(corner):
    parts = [corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    return ", ".join(parts + [f"res {corner.get('res', 'typ')}", f"cap {corner.get('cap', 'typ')}"])


def summary(runs, corners, cpu, wall):
    lines = ["# rhotank crossing runs", "",
             f"Made by crossings/run.py from {CONFIG}, one `signoff sim` a bench and corner, "
             f"{WORKERS} at a time.", "",
             "| Case | Bench | Corner | Conditions | Figure | Value | Limit | Status |",
             "|---|---|---|---|---|---|---|---|"]
    counts = {"met": 0, "missed": 0, "failed": 0}
    for run in runs:
        names = list(FIGURES[run.case.bench])
        names += [name for name in run.figures if name not in names]
        bench = run.case.bench + (f", {run.case.samples} samples" if run.case.samples else "")
        for name in names:
            if name in run.figures:
                status, met = judge(name, *run.figures[name][:2])
                value = shown(run.figures[name])
                measured = run.counts.get(name, run.case.samples)
                if run.case.samples and name in run.counts:
                    value += f" ({measured} of {run.case.samples} samples)"
                if measured < run.case.samples:
                    lost = run.case.samples - measured
                    status = (f"failed in {lost} of {run.case.samples} samples, "
                              f"the others {status}")
                    counts["failed"] += 1
                elif name in LIMITS:
                    counts["met" if met else "missed"] += 1
            else:
                status = "failed: " + (run.failure or "not printed")
                value = "none"
                counts["failed"] += 1
            status = status.replace("|", "/")
            lines.append(f"| {run.case.name} | {bench} | {run.corner} | "
                         f"{conditions(corners[run.corner])} | {name} | {value} | "
                         f"{limit_text(name)} | {status} |")
    lines += ["", f"{len(runs)} runs, {counts['met']} limits met, {counts['missed']} missed, "
              f"{counts['failed']} figures failed.",
              f"CPU time {cpu:.0f} s (user and system of every signoff sim), wall time {wall:.0f} s.",
              ""]

    # List the time of every run
    lines += ["| Run | Wall s | CPU s |", "|---|---|---|"]
    lines += [f"| {run.label} | {run.wall:.0f} | {run.cpu:.0f} |" for run in runs]
    lines.append("")

    # List the runs that did not end cleanly
    troubled = [run for run in runs if run.failure]
    if troubled:
        lines += ["Failed runs:", ""]
        for run in troubled:
            lines.append(f"- {run.label}: {run.failure.replace(chr(10), ' ')}")
            lines += [f"  - {error}" for error in run.errors]
        lines.append("")
    return "\n".join(lines), counts


def run_all(runs, workers):
    """Run the longest first, at most workers at a time.

    When there are fewer runs than workers, as in the second pass, each run
    takes a share of the workers for its mismatch samples.
    """
    jobs = max(1, workers // len(runs))
    order = sorted(runs, key=lambda run: -COST[run.case.bench] * max(run.case.samples, 1))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(simulate, run, jobs) for run in order]
        for done, future in enumerate(concurrent.futures.as_completed(futures), start=1):
            run = future.result()
            outcome = f"failed: {run.failure}" if run.failure else "done"
            print(f"crossings: [{done}/{len(runs)}] {run.label}: {outcome} "
                  f"({run.wall:.0f} s wall, {run.cpu:.0f} s CPU)", flush=True)


def refused(run):
    """Whether a run's window was refused as still drifting or unsettled."""
    text = " ".join([run.failure] + run.errors)
    return run.case.bench in LONGER and any(reason in text for reason in REFUSALS)


def main():
    global WORKERS
    os.chdir(Path(__file__).resolve().parent.parent)
    if len(sys.argv) > 1:
        WORKERS = int(sys.argv[1])
    with open(CONFIG, "rb") as stream:
        corners = {corner["name"]: corner for corner in tomllib.load(stream)["corner"]}
    runs = [Run(case, corner) for case in CASES for corner in case.corners]

    # Check every corner before starting
    unknown = sorted({run.corner for run in runs} - set(corners))
    if unknown:
        print(f"crossings: corners not in {CONFIG}: {', '.join(unknown)}", file=sys.stderr)
        return 1
    (OUT / "logs").mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    print(f"crossings: {len(runs)} runs, {WORKERS} at a time", flush=True)
    run_all(runs, WORKERS)

    # Measure a refused window again on the longer record, and keep both
    again = [Run(Case(run.case.name, LONGER[run.case.bench], [run.corner], run.case.samples),
                 run.corner) for run in runs if refused(run)]
    if again:
        print(f"crossings: {len(again)} refused windows run again on longer records", flush=True)
        run_all(again, WORKERS)
        runs += again
    wall = time.monotonic() - start
    cpu = sum(run.cpu for run in runs)
    text, counts = summary(runs, corners, cpu, wall)
    (OUT / "summary.md").write_text(text)
    print(text)
    print(f"crossings: wrote {OUT / 'summary.md'}")
    return 1 if counts["failed"] else 0


if __name__ == "__main__":
    sys.exit(main())
