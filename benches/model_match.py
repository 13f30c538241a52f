import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from characterise import BENCHES, CharacterisationError, characterise, deck_body, environment, need, simulate  # noqa: E402
from convert import ConversionError, convert  # noqa: E402

CODES = [16, 50, 85, 127, 128, 171, 205, 240]


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vref = float(environment("SIGNOFF_VREF"))
    parameters, summary = characterise(folder / "characterisation")

    # MODEL
    lsb = vref / 256
    model = convert(parameters, [lsb * (code + 0.5) for code in CODES], vref, folder / "model")

    # TRANSISTORS
    # The adc_dc deck itself, so both see the same inputs, source impedances and clock.
    figures = simulate("adc_dc", deck_body(BENCHES / "adc_dc.sp", folder / "transistors"), folder / "transistors")
    need(figures, "adc_dc", "codes_wrong")
    transistors = [round(value) for value in need(figures, "adc_dc", *(f"code_{index}" for index in range(len(CODES))))]

    for name, value in summary.items():
        print(f"{name} = {value:.6g}")
    for code, from_model, from_transistors in zip(CODES, model, transistors):
        print(f"input {code}.5 LSB: model {from_model}, transistors {from_transistors}")
    print(f"code_diff_lsb = {max(abs(a - b) for a, b in zip(model, transistors))}")


if __name__ == "__main__":
    try:
        main()
    except (CharacterisationError, ConversionError) as error:
        sys.exit(f"model_match: {error}")
