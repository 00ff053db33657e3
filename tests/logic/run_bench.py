#!/usr/bin/env python3
# emelna_sar cocotb bench on Icarus

import json
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
TESTS = [
    "reset_state",
    "search_targets",
    "done_timing",
    "enable_drop",
    "second_search",
    "enable_at_power_up",
    "hold_without_clock",
    "search_over_temperature",
    "track_temperature_ramp",
    "track_code_limits",
    "check_interrupted",
    "track_fall_at_step",
    "track_fall_in_check",
    "enable_rise_in_check",
    "track_before_done",
    "noisy_comparator",
    "power_on_states",
    "strobe_gating",
]
RANDOM_SEED = 2404


def fail(message):
    print(f"logic bench: {message}", flush=True)
    sys.exit(1)


def main():
    # Work under signoff's run folder when there is one
    work_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    build_dir = work_dir / "bench"
    record = build_dir / "checks.jsonl"
    results = build_dir / "results.xml"
    log_file = build_dir / "simulation.log"
    work_dir.mkdir(parents=True, exist_ok=True)

    # Build from scratch every run
    print("logic bench: building emelna_sar with Icarus", flush=True)
    try:
        runner = get_runner("icarus")
        runner.build(
            sources=[ROOT / "rtl" / "emelna_sar.sv"],
            hdl_toplevel="emelna_sar",
            build_dir=build_dir,
            always=True,
            clean=True,
            timescale=("1ns", "1ps"),
            log_file=work_dir / "bench_build.log",
        )
    except (Exception, SystemExit) as error:
        fail(f"build failed ({error})")

    # Run every test, one simulation
    record.unlink(missing_ok=True)
    print(f"logic bench: running {len(TESTS)} tests, seed {RANDOM_SEED}", flush=True)
    try:
        runner.test(
            test_module="test_emelna_sar",
            hdl_toplevel="emelna_sar",
            test_dir=Path(__file__).resolve().parent,
            build_dir=build_dir,
            results_xml=str(results),
            seed=RANDOM_SEED,
            extra_env={"EMELNA_CHECK_RECORD": str(record)},
            log_file=log_file,
        )
    except (Exception, SystemExit) as error:
        fail(f"simulation failed ({error}), see {log_file}")

    # Read the test results
    if not results.is_file():
        fail(f"no results in {results}")
    try:
        cases = ElementTree.parse(results).getroot().iter("testcase")
        outcome = {}
        for case in cases:
            failed = case.find("failure") is not None or case.find("error") is not None
            outcome[case.get("name")] = failed
    except ElementTree.ParseError as error:
        fail(f"unreadable results ({error})")
    missing = [name for name in TESTS if name not in outcome]
    if missing:
        fail(f"tests did not run: {', '.join(missing)}")

    # Count failed checks, and a whole failure for a test that left no record
    entries = {}
    if record.is_file():
        for line in record.read_text().splitlines():
            entry = json.loads(line)
            entries[entry["test"]] = entry
    failures = 0
    checks = 0
    for name in TESTS:
        entry = entries.get(name)
        if entry is None:
            state = "FAILED before its checks ended" if outcome[name] else "left no record"
            print(f"logic bench: {name} {state}", flush=True)
            failures += 1
            continue
        checks += entry["checks"]
        failures += len(entry["failed"])
        for message in entry["failed"]:
            print(f"logic bench: miss: {message}", flush=True)
        print(f"logic bench: {name}: {entry['checks']} checks, {len(entry['failed'])} failed", flush=True)

    print(f"logic bench: {checks} checks in {len(TESTS)} tests", flush=True)
    print(f"failures = {failures}", flush=True)


if __name__ == "__main__":
    main()
