"""Icarus runs of the controller around the real-number model, for the records."""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "tramp_ctrl.sv", ROOT / "rtl" / "tramp_model.sv", ROOT / "benches" / "tramp_system.sv"]


class RecordError(Exception):
    pass


def run_bench(top, params, work, overrides, plusargs):
    """Compiles benches/TOP.sv with the system, runs it on the parameter file and returns its output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RecordError(f"{tool} is not installed")
    params = Path(params).resolve()
    if not params.is_file():
        raise RecordError(f"no parameter file at {params}")

    build = work / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(build), "-s", top]
    command += [f"-P{top}.{name}={value}" for name, value in overrides.items()]
    command += [str(path) for path in SOURCES + [ROOT / "benches" / f"{top}.sv"]]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (work / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise RecordError(f"the record bench did not compile, see {work / 'compile.log'}")

    result = subprocess.run(["vvp", "-n", str(build), f"+tramp_params={params}"]
                            + [f"+{name}={value}" for name, value in plusargs.items()],
                            cwd=work, capture_output=True, text=True)
    (work / "run.log").write_text(result.stdout + result.stderr)
    print(result.stdout, end="")
    if result.returncode != 0 or "summary:" not in result.stdout:
        raise RecordError(f"the record bench failed, see {work / 'run.log'}")
    return result.stdout
