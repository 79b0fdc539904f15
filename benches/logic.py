#!/usr/bin/env python3
"""Logic bench and reset test"""

import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "tests/cases/model_nominal.params"
WORKERS = 4

CASES = [("cold_24", []), ("cold_28", []), ("cold_32", []), ("ratio_change", []),
         ("reference_loss", []), ("dead_ring", []), ("gain_clamp_high", []),
         ("gain_clamp_low", []), ("band_edge", []), ("wrong_modulus", []), ("registers", []),
         ("loss_of_lock", []), ("gain_half", []), ("gain_double", []), ("phase_lead", []),
         ("phase_lag", []), ("band_drift_slow", []), ("band_drift_fast", [])]
CASES += [(f"monitor_phase_{k}", ["+case=monitor_phase", f"+phase={k}"]) for k in range(8)]
CASES += [(f"{kind}_{n}", []) for kind in ("reset_locked", "runt", "ref_50", "ref_200", "missing_2")
          for n in (24, 28, 32)]
CASES += [("reset_holdover", []), ("ratio_3_over_2", []), ("bias_settling", [])]


class BenchError(Exception):
    pass


def log(text):
    print(f"logic: {text}", flush=True)


def run(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def compile_bench(work):
    """Build the case testbench and the reset test; a build error stops the bench."""
    builds = {
        "logic_tb": ["iverilog", "-g2012", "-s", "logic_tb", "-o", str(work / "logic_tb.vvp"),
                     "-f", "model/model.f", "benches/logic/logic_tb.sv"],
        "reset_tb": ["iverilog", "-g2012", "-s", "reset_tb", "-o", str(work / "reset_tb.vvp")]
                    + sorted(str(p.relative_to(ROOT)) for p in (ROOT / "rtl").glob("*.sv"))
                    + ["benches/logic/reset_tb.sv"],
    }
    for name, command in builds.items():
        log(f"building {name}")
        code, output = run(command, ROOT)
        if code != 0:
            raise BenchError(f"iverilog failed on {name}:\n{output}")


def case_verdict(name, output):
    """Return True for a passing case, False for a failing one; a run with no verdict is an error."""
    match = re.search(r"^case (\S+) (pass|fail) \((\d+) failed checks\)$", output, re.M)
    if not match:
        raise BenchError(f"case {name} printed no verdict:\n{output}")
    return match.group(2) == "pass" and int(match.group(3)) == 0


def run_case(work, name, plusargs):
    args = plusargs or [f"+case={name}"]
    code, output = run(["vvp", "-n", str(work / "logic_tb.vvp"), f"+params={PARAMS}"] + args, work)
    if code != 0:
        raise BenchError(f"case {name}: vvp exited with {code}:\n{output}")
    return name, case_verdict(name, output), output


def reset_test(work):
    """Return the number of unknown outputs after reset."""
    code, output = run(["vvp", "-n", str(work / "reset_tb.vvp")], work)
    if code != 0:
        raise BenchError(f"reset test: vvp exited with {code}:\n{output}")
    match = re.search(r"^unknown_outputs = (\d+)$", output, re.M)
    if not match:
        raise BenchError(f"reset test printed no count:\n{output}")
    return int(match.group(1))


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    started = time.time()
    try:
        compile_bench(work)
        log(f"running {len(CASES)} cases, {WORKERS} at a time")
        failures = 0
        with ThreadPoolExecutor(WORKERS) as pool:
            jobs = [pool.submit(run_case, work, name, plusargs) for name, plusargs in CASES]
            for job in jobs:
                name, passed, output = job.result()
                for line in output.splitlines():
                    if line.startswith(("check failed", f"{name}:", "monitor_phase:")):
                        log(f"  {line}")
                log(f"case {name}: {'pass' if passed else 'FAIL'}")
                failures += 0 if passed else 1
        log("running the reset test")
        unknown = reset_test(work)
    except BenchError as error:
        log(f"error: {error}")
        return 1
    log(f"done in {time.time() - started:.0f} s")
    print(f"failures = {failures}")
    print(f"cases = {len(CASES)}")
    print(f"unknown_outputs = {unknown}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
