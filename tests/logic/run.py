"""Logic bench and reset test under Icarus"""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "rtl" / f"{m}.sv" for m in ("fbcount", "regs", "bandcal", "trimcal", "lockdet", "seq", "fcpll_ctrl")]


def out_dir():
    d = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    d.mkdir(parents=True, exist_ok=True)
    return d


def bench():
    from cocotb_tools.runner import get_runner
    d = out_dir()
    env = {"HOME": str(d), "XDG_CACHE_HOME": str(d / "cache"), "PYTHONPYCACHEPREFIX": str(d / "pycache"),
           "LOGIC_RESULTS": str(d / "logic_results.txt")}
    env["PYTHONPATH"] = os.pathsep.join([str(ROOT), str(Path(__file__).parent), os.environ.get("PYTHONPATH", "")])
    os.environ.update(env)
    results = d / "logic_results.txt"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel="fcpll_ctrl", build_dir=d / "sim", timescale=("1ps", "1ps"),
                 build_args=["-g2012"], always=True)
    runner.test(hdl_toplevel="fcpll_ctrl", test_module="test_fcpll_ctrl", build_dir=d / "sim",
                test_dir=d, extra_env=env)
    if not results.exists():
        sys.exit("logic bench: the simulation wrote no results")
    print(results.read_text().strip())


def reset():
    d = out_dir() / "reset"
    d.mkdir(parents=True, exist_ok=True)
    vvp = d / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "reset_test",
                    str(Path(__file__).parent / "reset_test.sv"), *map(str, SOURCES)], check=True)
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=d)
    (d / "reset.log").write_text(run.stdout + run.stderr)
    lines = [l for l in run.stdout.splitlines() if l.startswith("unknown_outputs = ")]
    if run.returncode != 0 or not lines:
        sys.exit(f"reset test did not run:\n{run.stdout}{run.stderr}")
    print(run.stdout.strip())


if __name__ == "__main__":
    {"bench": bench, "reset": reset}[sys.argv[1] if len(sys.argv) > 1 else "bench"]()
