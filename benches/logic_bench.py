#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

FIGURES = ("failures", "reset_unknown")


def fail(message):
    print(f"logic_bench: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or "build/logic_bench")
    kit = Path(os.environ.get("PDK_ROOT") or fail("PDK_ROOT is not set")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    out.mkdir(parents=True, exist_ok=True)
    program = out / "logic_bench.vvp"
    log = out / "logic_bench.log"

    # COMPILE
    # The same kit cell models and defines as the Makefile's Icarus runs.
    compile_command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1",
                       "-l", str(kit / "primitives.v"), "-l", str(kit / "sky130_fd_sc_hd.v"),
                       "-s", "logic_bench", "-o", str(program),
                       "benches/logic_bench.sv", "rtl/sar_logic.sv", "model/adc_model.sv"]
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    sys.stderr.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not program.is_file():
        fail(f"iverilog exited with {compiled.returncode}")

    # RUN
    with open(log, "w") as stream:
        ran = subprocess.run(["vvp", "-n", str(program), "+model=model/ideal.params"],
                             stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text()
    for line in [line for line in text.splitlines() if line.startswith(("FAIL", "FATAL"))][:40]:
        print(line, file=sys.stderr)
    if ran.returncode != 0:
        fail(f"vvp exited with {ran.returncode}, see {log}")

    # FIGURES
    # A run that stopped early prints nothing, so a missing figure can never read as a pass.
    if not re.search(r"^logic_bench finished$", text, re.M):
        fail(f"the bench did not finish, see {log}")
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", text, re.M)
        if len(found) != 1:
            fail(f"expected one {name} line in {log}, found {len(found)}")
        values[name] = int(found[0])
    conversions = re.findall(r"^conversions = (\d+)$", text, re.M)
    if len(conversions) != 1 or int(conversions[0]) == 0:
        fail(f"no conversion was checked, see {log}")
    print(f"conversions = {conversions[0]}")
    for name in FIGURES:
        print(f"{name} = {values[name]}")


if __name__ == "__main__":
    main()
