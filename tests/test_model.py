import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from convert import ConversionError, convert  # noqa: E402

VREF = 0.25
LSB = VREF / 256
CODES = [0, 16, 50, 85, 127, 128, 171, 205, 240, 254]
IDEAL = ROOT / "model/ideal.params"


def parameters(folder, **changes):
    values = dict(line.split() for line in IDEAL.read_text().splitlines())
    values.update({name: f"{value:.12g}" for name, value in changes.items()})
    path = folder / "model.params"
    path.write_text("".join(f"{name} {value}\n" for name, value in values.items()))
    return path, {name: float(value) for name, value in values.items()}


def code_centres():
    return [LSB * (code + 0.5) for code in CODES]


def test_ideal_model_converts_code_centres(tmp_path):
    path, _ = parameters(tmp_path)
    assert convert(path, code_centres(), VREF, tmp_path / "run") == CODES


def test_trip_point_of_one_lsb_moves_every_code_up(tmp_path):
    # comp = 1 while top - ref is below the trip point, so a positive trip point keeps bits that an ideal comparator drops
    _, values = parameters(tmp_path)
    array = sum(values[f"weight_ff_{bit}"] for bit in range(9))
    top_lsb = LSB * array / (array + values["c_parasitic_ff"])
    path, _ = parameters(tmp_path, offset_v=top_lsb)
    assert convert(path, code_centres(), VREF, tmp_path / "up") == [code + 1 for code in CODES]
    path, _ = parameters(tmp_path, offset_v=-top_lsb)
    assert convert(path, code_centres(), VREF, tmp_path / "down") == [max(code - 1, 0) for code in CODES]


def test_missing_parameter_fails(tmp_path):
    path, _ = parameters(tmp_path)
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("noise_v")))
    with pytest.raises(ConversionError):
        convert(path, code_centres(), VREF, tmp_path / "run")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ConversionError):
        convert(tmp_path / "absent.params", code_centres(), VREF, tmp_path / "run")
