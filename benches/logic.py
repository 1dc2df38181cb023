"""Logic bench: pll_ctrl through Verilator and yosys lint, then its cocotb cases against the loop model."""

import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bowriq.ngspice import cpu_seconds  # noqa: E402

RTL = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "pll_ctrl"

# ABC echoes its script's notes into the yosys log; only yosys's and slang's own warnings count.
YOSYS_WARNING = re.compile(r"^(?!ABC:).*\b[Ww]arning:", re.M)
SLANG_SUMMARY = re.compile(r"Build succeeded: (\d+) errors?, (\d+) warnings?")


def verilator():
    """Verilator's lint with every warning on. Returns a list of problems, empty when clean."""
    done = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", TOP, *map(str, RTL)],
                          cwd=ROOT, capture_output=True, text=True)
    found = [line for line in (done.stdout + done.stderr).splitlines() if line.startswith("%")]
    if done.returncode != 0 and not found:
        found = [f"verilator exited with {done.returncode}"]
    return found


def yosys(folder):
    """read_slang and synth. Returns a list of problems, empty when clean."""
    log = Path(folder) / "yosys.log"
    script = f"read_slang {' '.join(map(str, RTL))} --top {TOP}; synth -top {TOP}"

    # abc hangs where TERM is unset and TMPDIR is long
    environment = dict(os.environ, TMPDIR="/tmp")
    done = subprocess.run(["yosys", "-q", "-l", str(log), "-p", script], cwd=ROOT, capture_output=True,
                          text=True, env=environment)
    text = log.read_text() if log.exists() else ""
    found = [match.group(0).strip() for match in YOSYS_WARNING.finditer(text)]
    summary = SLANG_SUMMARY.search(text)
    if summary is None:
        found.append("no slang build summary in the log")
    elif summary.group(1) != "0" or summary.group(2) != "0":
        found.append(summary.group(0))
    if done.returncode != 0:
        found.append(f"yosys exited with {done.returncode}: {done.stderr.strip()[-300:]}")
    return found


def describe(figures):
    parts = []
    if figures.get("lock_time_us") is not None:
        parts.append(f"lock time {figures['lock_time_us']:.3f} us")
    if figures.get("lock_flag_us") is not None:
        parts.append(f"lock flag at {figures['lock_flag_us']:.3f} us")
    if "band" in figures:
        parts.append(f"band {figures['band']}, icp {figures['icp']}, tap {figures['tap']}")
    if figures.get("counts"):
        parts.append("counts " + ", ".join(map(str, figures["counts"])))
    if figures.get("vtune") is not None and figures.get("lock_time_us") is not None:
        parts.append(f"vtune {figures['vtune']:.3f} V")
    if figures.get("cal_fail_us") is not None:
        parts.append(f"cal_fail at {figures['cal_fail_us']:.3f} us")
    return ", ".join(parts)


def one_line(text):
    return " ".join(str(text).split())[:300]


def lint(folder):
    """Both lint checks. Prints one line each and returns the number that failed."""
    failed = 0
    for name, check in (("lint_verilator", verilator), ("lint_yosys", lambda: yosys(folder))):
        try:
            problems = check()
        except FileNotFoundError as missing:
            problems = [f"tool missing: {missing.filename}"]
        failed += bool(problems)
        print(f"case {name}: " + (f"fail, {one_line('; '.join(problems[:3]))}" if problems else "pass"))
    return failed


def main():
    began = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    if sys.argv[1:] == ["--lint"]:
        sys.exit(1 if lint(folder) else 0)

    failures = lint(folder)
    try:
        from bowriq.cosim import TESTBENCH, CosimError, simulate
        sys.path.insert(0, str(TESTBENCH))
        from pll_ctrl_tb import ALONE, CASE_NAMES
    except ImportError as missing:
        print(f"logic bench could not run: {missing}", file=sys.stderr)
        sys.exit(1)

    summary = folder / "summary.jsonl"
    summary.unlink(missing_ok=True)
    # The shared run takes every case but the alone ones, which run one a process.
    others = "|".join(re.escape(name) for name in ALONE)
    runs = [(folder, rf"\.(?!(?:{others})$)\w+$")] + [(folder / name, rf"\.{re.escape(name)}$") for name in ALONE]
    outcome = {}
    try:
        for where, pattern in runs:
            outcome |= simulate(where, "pll_ctrl_tb", test_filter=pattern, extra_env={"LOGIC_SUMMARY": str(summary)})
    except CosimError as failure:
        print(f"logic bench could not run: {failure}", file=sys.stderr)
        sys.exit(1)
    figures = {}
    if summary.exists():
        for line in summary.read_text().splitlines():
            entry = json.loads(line)
            figures[entry.pop("case")] = entry

    for name in CASE_NAMES:
        result = outcome.get(name, "did not run")
        failures += result is not None
        detail = describe(figures.get(name, {}))
        verdict = "pass" if result is None else f"fail, {one_line(result)}"
        print(f"case {name}: {verdict}" + (f" ({detail})" if detail else ""))
    for name in sorted(set(outcome) - set(CASE_NAMES)):
        print(f"case {name}: not a listed case, {one_line(outcome[name] or 'pass')}")

    print(f"failures = {failures}")
    print(f"bench_seconds = {time.monotonic() - began:.1f}")
    print(f"cpu_seconds = {cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
