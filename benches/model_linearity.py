import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from characterise import CharacterisationError, characterise, environment, report  # noqa: E402
from convert import ConversionError, convert  # noqa: E402

# RAMP
# 260 LSB over the record, from 2 LSB below zero to 2 above full scale, gives 79 hits a code.
CONVERSIONS = 20480
FROM_LSB = -2.0
TO_LSB = 258.0


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vref = float(environment("SIGNOFF_VREF"))
    parameters, summary = characterise(folder / "characterisation")
    lsb = vref / 256
    step = (TO_LSB - FROM_LSB) / CONVERSIONS
    inputs = [lsb * (FROM_LSB + step * (index + 0.5)) for index in range(CONVERSIONS)]
    codes = convert(parameters, inputs, vref, folder / "ramp")

    # LINEARITY
    done = subprocess.run([sys.executable, str(ROOT / "scripts/linearity.py"), str(folder / "ramp/codes.txt")],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ConversionError(f"linearity: {done.stderr.strip() or done.stdout.strip()}")
    report(summary)
    print(f"conversions = {len(codes)}")
    print(done.stdout.strip())


if __name__ == "__main__":
    try:
        main()
    except (CharacterisationError, ConversionError) as error:
        sys.exit(f"model_linearity: {error}")
