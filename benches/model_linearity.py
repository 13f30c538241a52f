import math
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

# SINE
# 397 cycles, a prime, in 4096 samples, so every sample falls on its own phase. The sine spans 6 to 250 LSB.
SAMPLES = 4096
CYCLES = 397
CENTRE_LSB = 128.0
AMPLITUDE_LSB = 122.0


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vref = float(environment("SIGNOFF_VREF"))
    parameters, summary = characterise(folder / "characterisation")
    lsb = vref / 256
    step = (TO_LSB - FROM_LSB) / CONVERSIONS
    inputs = [lsb * (FROM_LSB + step * (index + 0.5)) for index in range(CONVERSIONS)]
    codes = convert(parameters, inputs, vref, folder / "ramp")
    phases = [2 * math.pi * CYCLES * index / SAMPLES for index in range(SAMPLES)]
    sine = convert(parameters, [lsb * (CENTRE_LSB + AMPLITUDE_LSB * math.sin(phase)) for phase in phases],
                   vref, folder / "sine")

    # LINEARITY AND SPECTRUM
    linearity = script("linearity.py", folder / "ramp/codes.txt", "--ramp", FROM_LSB, step)
    spectrum = script("spectrum.py", folder / "sine/codes.txt", "--cycles", CYCLES, "--samples", SAMPLES)
    report(summary)
    print(f"conversions = {len(codes)}")
    print(linearity)
    print(f"sine_conversions = {len(sine)}")
    print(spectrum)


def script(name, *arguments):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / name), *map(str, arguments)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ConversionError(f"{name}: {done.stderr.strip() or done.stdout.strip()}")
    return done.stdout.strip()


if __name__ == "__main__":
    try:
        main()
    except (CharacterisationError, ConversionError) as error:
        sys.exit(f"model_linearity: {error}")
