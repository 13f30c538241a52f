#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from convert import ConversionError, compile_bench  # noqa: E402

FIGURES = ("failures", "reset_unknown")
SOURCES = [ROOT / "benches/logic_bench.sv", ROOT / "rtl/sar_logic.sv", ROOT / "model/adc_model.sv"]


def fail(message):
    print(f"logic_bench: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic_bench").resolve()
    out.mkdir(parents=True, exist_ok=True)
    log = out / "logic_bench.log"

    # COMPILE
    try:
        program = compile_bench("logic_bench", SOURCES, out)
    except (ConversionError, OSError) as error:
        fail(str(error))

    # RUN
    with open(log, "w") as stream:
        ran = subprocess.run(["vvp", "-n", str(program), f"+model={ROOT / 'model/ideal.params'}"],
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
