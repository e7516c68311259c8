#!/usr/bin/env python3
"""Trim controller bench in cocotb"""

import contextlib
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "controller"
sys.path.insert(0, str(BENCH))

from trim_codes import CodeError, case_outcomes  # noqa: E402

SOURCES = [ROOT / "rtl" / "trim_ctrl.sv", ROOT / "model" / "arksense_model.sv", BENCH / "trim_ctrl_top.sv"]
TOP = "trim_ctrl_top"
CASES_MODULE = "trim_ctrl_cases"
MODEL_SEED = 7
COCOTB_SEED = 11


def log(message):
    print(f"controller_bench: {message}", file=sys.stderr, flush=True)


@contextlib.contextmanager
def output_to_stderr():
    """Send everything written to stdout, the simulator's own lines too, to stderr, so that stdout holds
    nothing but the figures."""
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        yield
    finally:
        sys.stdout.flush()
        os.dup2(saved, 1)
        os.close(saved)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("controller_bench: SIGNOFF_DIR is not set")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.xml"
    results.unlink(missing_ok=True)

    from cocotb_tools.runner import get_runner
    from trim_ctrl_cases import CASES

    # Build and run every case in one simulation
    runner = get_runner("icarus")
    python_path = os.pathsep.join(filter(None, [str(BENCH), os.environ.get("PYTHONPATH")]))
    log(f"building {TOP} in {folder / 'sim_build'}")
    with output_to_stderr():
        runner.build(sources=[str(source) for source in SOURCES], hdl_toplevel=TOP, build_dir=str(folder / "sim_build"),
                     timescale=("1ns", "1ps"), always=True)
        log(f"running {len(CASES)} cases, model seed {MODEL_SEED}")
        runner.test(test_module=CASES_MODULE, hdl_toplevel=TOP, build_dir=str(folder / "sim_build"), test_dir=str(folder),
                    results_xml=str(results), plusargs=[f"+seed={MODEL_SEED}"], seed=COCOTB_SEED,
                    extra_env={"PYTHONPATH": python_path})

    # Count the failed cases
    if not results.is_file():
        raise SystemExit(f"controller_bench: the simulation wrote no {results.name}")
    try:
        outcomes = case_outcomes(results.read_text(), CASES)
    except CodeError as error:
        raise SystemExit(f"controller_bench: {error}") from error
    failed = [name for name in CASES if outcomes[name] != "passed"]
    for name in failed:
        log(f"{outcomes[name]}: {name}")
    log(f"{len(CASES) - len(failed)} of {len(CASES)} cases passed")
    print(f"failures = {len(failed)}", flush=True)
    missing = [name for name in CASES if outcomes[name] == "did not run"]
    if missing:
        raise SystemExit(f"controller_bench: {len(missing)} cases did not run: {', '.join(missing)}")

if __name__ == "__main__":
    main()
