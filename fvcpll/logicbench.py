"""Control logic bench"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from fvcpll import senses

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "rtl" / "pll_ctrl.sv"
CASES = ROOT / "tests" / "logic"
RESET_TB = CASES / "reset_tb.sv"
TEST_MODULE = "pll_ctrl_cases"
START_PREFIX = "start_"


def case_names():
    text = (CASES / f"{TEST_MODULE}.py").read_text()
    return re.findall(r"@cocotb\.test\(\)\s*\nasync def (\w+)", text)


def need(tool):
    path = shutil.which(tool)
    if path is None:
        raise SystemExit(f"logicbench: {tool} not found")
    return path


def reset_test(folder):
    """Icarus with the reference held off; returns the unknown output bits."""
    need("iverilog")
    need("vvp")
    image = folder / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RESET_TB), str(SOURCE)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    for line in run.stdout.splitlines():
        if line.startswith("reset check"):
            print(line, flush=True)
    found = re.search(r"^reset_unknowns = (\d+)$", run.stdout, re.M)
    if found is None:
        raise SystemExit("logicbench: the reset test printed no reset_unknowns")
    return int(found.group(1))


def synthesis(folder):
    """Yosys through read_slang; returns the failures (errors or latches)."""
    need("yosys")
    script = (f"read_slang {SOURCE}; synth -top pll_ctrl; "
              "select -assert-none t:$dlatch t:$adlatch t:$_DLATCH_* t:$_DLATCHSR_*; stat")
    log = folder.resolve() / "yosys.log"
    run = subprocess.run(["yosys", "-q", "-l", str(log), "-p", script],
                         capture_output=True, text=True, cwd=folder)
    cells = re.search(r"^\s+(\d+) cells$", log.read_text(), re.M) if log.exists() else None
    passed = run.returncode == 0 and cells is not None
    detail = f"{cells.group(1)} cells, no latch" if passed else "errors or latches, see yosys.log"
    print(f"case synthesis: {'pass' if passed else 'FAIL'} ({detail})", flush=True)
    return 0 if passed else 1


def transistor_senses():
    """The comparator's and itrim's senses from the core's cells at the corner that signoff gives."""
    found = senses.measure("typ")
    for select, sense in enumerate(found["cmp_senses"]):
        print(f"cmp_sense_select{select} = {sense}")
    print(f"itrim_sign = {found['itrim_sign']}")
    print(f"itrim_plus256_ua = {found['itrim_current_a'] * 1e6:.4f}")
    wrong = senses.mismatches(found)
    print(f"model senses unlike the transistors: {', '.join(wrong) or 'none'}", flush=True)
    print(f"sense_mismatches = {len(wrong)}")
    return dict(cmp_senses=senses.model_senses(found), itrim_sign=found["itrim_sign"])


def build_and_run(folder, sensed, testcase=None):
    """Cocotb on Icarus in a child process, so that a crash ends in a non-zero code."""
    need("iverilog")
    results = folder / "results.jsonl"
    results.unlink(missing_ok=True)
    child = [sys.executable, "-m", "fvcpll.logicbench", "--child", str(folder)]
    if testcase:
        child += ["--case", testcase]
    env = dict(os.environ, LOGIC_RESULTS=str(results), LOGIC_SENSES=json.dumps(sensed), OMP_NUM_THREADS="1",
               PYTHONPATH=os.pathsep.join([str(ROOT), str(CASES), os.environ.get("PYTHONPATH", "")]))
    log = folder / "cocotb.log"
    with open(log, "w") as handle:
        process = subprocess.Popen(child, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=env)
        for line in process.stdout:
            handle.write(line)
            if line.startswith("case "):
                print(line.rstrip(), flush=True)
        code = process.wait()
    records = []
    if results.exists():
        records = [json.loads(line) for line in results.read_text().splitlines() if line.strip()]
    return code, records


def child(folder, testcase):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=[SOURCE], hdl_toplevel="pll_ctrl", build_dir=folder / "sim",
                 timescale=("1ns", "1ps"), build_args=["-g2012"], always=True)
    runner.test(hdl_toplevel="pll_ctrl", test_module=TEST_MODULE, build_dir=folder / "sim",
                test_dir=folder, testcase=testcase, seed=1)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "logic" / "bench"))
    parser.add_argument("--case", help="run one case only")
    parser.add_argument("--child", help=argparse.SUPPRESS)
    args = parser.parse_args()
    if args.child:
        child(Path(args.child), args.case)
        return

    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    os.environ.setdefault("SIGNOFF_DIR", str(folder))
    started = time.process_time()

    print("reset test, reference held off for 1 us", flush=True)
    unknowns = reset_test(folder)

    print("comparator and trim senses on transistors", flush=True)
    try:
        sensed = transistor_senses()
    except senses.SenseError as err:
        raise SystemExit(f"logicbench: {err}")

    print("synthesis in Yosys", flush=True)
    synthesis_failures = synthesis(folder)

    names = [args.case] if args.case else case_names()
    print(f"cases around the model: {len(names)}", flush=True)
    code, records = build_and_run(folder, sensed, args.case)
    done = {record["case"] for record in records}
    failures = synthesis_failures + sum(not record["passed"] for record in records)
    # a case that printed nothing crashed or never ran
    missing = len(names) - len(records)
    if missing > 0:
        print(f"{missing} case(s) left no result; see {folder / 'cocotb.log'}", flush=True)
        failures += missing

    starts = [name for name in names if name.startswith(START_PREFIX)]
    start_failures = sum(not record["passed"] for record in records if record["case"].startswith(START_PREFIX))
    start_failures += max(0, len(starts) - sum(record["case"].startswith(START_PREFIX) for record in records))

    own = time.process_time() - started
    usage = os.times()
    print(f"cases = {1 + max(len(names), len(records))}")
    print(f"failures = {failures}")
    print(f"start_cases = {len(starts)}")
    print(f"start_failures = {start_failures}")
    print(f"reset_unknowns = {unknowns}")
    print(f"cpu_s = {usage.children_user + usage.children_system + own:.1f}")
    if code != 0 or missing > 0 or not done:
        sys.exit(1)


if __name__ == "__main__":
    main()
