import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "linearity.py"

sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))
from linearity import RecordError, code_density, dnl_bound, end_errors, missing_codes  # noqa: E402
from quantizers import IDEAL_WEIGHTS, sar  # noqa: E402

IDEAL_TRANSITIONS = np.arange(1.0, 256.0)


# QUANTIZERS
def ramp(step, start=-1.0, stop=257.0):
    return start + step * np.arange(int((stop - start) / step) + 1)


def flash(vin, transitions):
    return np.searchsorted(transitions, vin, side="right")


def expected(transitions):
    # Straight from the transition levels, without hit counts
    transitions = np.asarray(transitions)
    width = (transitions[-1] - transitions[0]) / 254
    dnl = np.diff(transitions) / width - 1
    inl = (transitions - transitions[0]) / width - np.arange(255)
    return dnl, inl


def with_errors(errors):
    widths = np.ones(254)
    for code, error in errors.items():
        widths[code - 1] += error
    return np.concatenate([[1.0], 1.0 + np.cumsum(widths)])


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def figures(output):
    pairs = (line.split(" = ") for line in output.splitlines())
    return {name: float(value) for name, value in pairs}


# IDEAL QUANTIZER
def test_ideal_fine_ramp_within_bound():
    # 64.37 steps an LSB, so codes take 64 or 65 hits and the reading is not trivially zero.
    # The end codes get a few hits only, and hits_min must not count them.
    result = code_density(sar(ramp(1 / 64.37, 0.9, 255.1), IDEAL_WEIGHTS))
    bound = dnl_bound(result.hits, sigmas=0)

    assert result.hits_min == 64
    assert bound == pytest.approx(1 / 64.37, rel=0.01)
    assert result.dnl_lsb <= bound
    assert 2 * result.dnl_lsb > bound
    assert result.inl_lsb <= bound


def test_ideal_random_input_within_bound():
    vin = np.random.default_rng(20240).uniform(-1.0, 257.0, 258 * 100)
    result = code_density(sar(vin, IDEAL_WEIGHTS))
    bound = dnl_bound(result.hits)

    assert bound == pytest.approx((1 + 4.5 * 10) / 100, rel=0.02)
    assert result.dnl_lsb <= bound
    assert 2 * result.dnl_lsb > bound


def test_sar_and_flash_agree_when_ideal():
    vin = ramp(1 / 8)
    assert np.array_equal(sar(vin, IDEAL_WEIGHTS), flash(vin, IDEAL_TRANSITIONS))


# FAULTS FLAGGED
def test_doubled_msb_weight_flagged():
    weights = IDEAL_WEIGHTS[:7] + [256]
    result = code_density(sar(ramp(1 / 64, stop=385.0), weights))

    # Code 127 spans 127 to 256 and the last transition moves to 383
    width = 382 / 254
    assert result.dnl_code == 127
    assert result.dnl[127] == pytest.approx(129 / width - 1, abs=1e-9)
    assert result.dnl[126] == pytest.approx(1 / width - 1, abs=1e-9)
    assert result.dnl_lsb > 0.5
    assert result.inl_code == 128
    assert result.inl[128] == pytest.approx(255 / width - 127, abs=1e-9)


@pytest.mark.parametrize("high", [5, 7])
def test_swapped_bit_lines_flagged(high):
    weights = list(IDEAL_WEIGHTS)
    weights[high], weights[high - 1] = weights[high - 1], weights[high]
    result = code_density(sar(ramp(1 / 64), weights))

    # Bit high now adds half its weight, so a quarter of each block of 2**(high + 1) codes is never
    # reached and the last code of the third quarter absorbs the gap
    half = 2 ** (high - 1)
    assert result.dnl_lsb > 0.5
    assert result.dnl_code == 3 * half - 1
    assert result.dnl[result.dnl_code] == pytest.approx(half, abs=1e-9)
    assert np.all(result.dnl[half : 2 * half] == -1)
    assert result.hits_min == 0
    assert 2 * half <= result.inl_code < 3 * half
    assert result.inl[result.inl_code] == pytest.approx(-half, abs=1e-9)


# WORST CODE IN BOTH ORDERS
@pytest.mark.parametrize(
    "errors, dnl_code, dnl, inl_code, inl",
    [
        ({60: -0.45, 190: 0.30}, 60, -0.4497, 61, -0.4148),
        ({60: 0.30, 190: -0.45}, 190, -0.4497, 190, 0.4119),
    ],
)
def test_worst_code_in_both_orders(errors, dnl_code, dnl, inl_code, inl):
    transitions = with_errors(errors)
    result = code_density(flash(ramp(1 / 640), transitions))
    expected_dnl, expected_inl = expected(transitions)

    assert result.dnl_code == dnl_code
    assert result.dnl[dnl_code] == pytest.approx(dnl, abs=0.005)
    assert result.dnl_lsb == pytest.approx(abs(dnl), abs=0.005)
    assert result.inl_code == inl_code
    assert result.inl[inl_code] == pytest.approx(inl, abs=0.005)
    assert result.inl_lsb == pytest.approx(abs(inl), abs=0.005)
    assert np.allclose(result.dnl[1:255], expected_dnl, atol=0.005)
    assert np.allclose(result.inl[1:], expected_inl, atol=0.005)


def test_missing_code_reads_minus_one():
    result = code_density(flash(ramp(1 / 64), with_errors({100: -1.0, 101: 1.0})))
    assert result.hits[100] == 0
    assert result.dnl[100] == -1
    assert result.dnl[101] == pytest.approx(1, abs=1e-9)
    assert result.hits_min == 0
    assert result.dnl_code == 100


def test_missing_codes_counted():
    assert missing_codes(code_density(flash(ramp(1 / 64), IDEAL_TRANSITIONS)).hits) == 0
    assert missing_codes(code_density(flash(ramp(1 / 64), with_errors({100: -1.0, 101: 1.0}))).hits) == 1
    assert missing_codes(code_density(sar(ramp(1 / 64), [1, 2, 4, 8, 32, 16, 64, 128])).hits) == 64


# OFFSET AND FULL-SCALE ERROR
# ramp() puts input i at start + step * i, which end_errors reads as a ramp from start - step / 2.
def end_errors_of(transitions, step=1 / 64, start=-1.0, stop=257.0):
    result = code_density(flash(ramp(step, start, stop), transitions))
    return end_errors(result.hits, start - step / 2, step)


def test_ideal_end_errors_within_a_step():
    offset_error, full_scale_error = end_errors_of(IDEAL_TRANSITIONS, step=1 / 64.37)
    assert abs(offset_error) <= 1 / 64.37
    assert abs(full_scale_error) <= 1 / 64.37


@pytest.mark.parametrize(
    "first, last",
    [
        (1.3, 255.3),  # offset alone
        (1.0, 255.5),  # gain alone
        (1 - 0.01626, 255.664),  # the published design's pair
        (0.6, 254.2),
    ],
)
def test_end_errors_follow_the_end_transitions(first, last):
    transitions = np.linspace(first, last, 255)
    offset_error, full_scale_error = end_errors_of(transitions, step=1 / 256, stop=258.0)
    assert offset_error == pytest.approx(first - 1, abs=1 / 256)
    assert full_scale_error == pytest.approx(last - 255, abs=1 / 256)


def test_end_errors_need_a_rising_ramp():
    hits = code_density(flash(ramp(1 / 64), IDEAL_TRANSITIONS)).hits
    with pytest.raises(RecordError, match="positive"):
        end_errors(hits, -1.0, 0.0)


def test_command_line_prints_end_errors(tmp_path):
    record = tmp_path / "record.txt"
    np.savetxt(record, flash(ramp(1 / 100), np.linspace(1.25, 254.5, 255)), fmt="%d")

    done = run(record, "--ramp", -1.0 - 1 / 200, 1 / 100)
    assert done.returncode == 0, done.stderr
    printed = figures(done.stdout)
    assert printed["offset_error_lsb"] == pytest.approx(0.25, abs=0.01)
    assert printed["full_scale_error_lsb"] == pytest.approx(-0.5, abs=0.01)
    assert printed["missing_codes"] == 0


# RECORDS REFUSED
@pytest.mark.parametrize("start, stop", [(-1.0, 200.0), (50.0, 257.0), (1.5, 254.5)])
def test_truncated_record_fails(start, stop):
    codes = flash(ramp(1 / 256, start, stop), IDEAL_TRANSITIONS)
    with pytest.raises(RecordError, match="truncated"):
        code_density(codes)


def test_too_few_hits_fail():
    assert code_density(flash(ramp(1 / 64), IDEAL_TRANSITIONS)).hits_min == 64
    with pytest.raises(RecordError, match="fewer than the 64"):
        code_density(flash(ramp(1 / 63), IDEAL_TRANSITIONS))


@pytest.mark.parametrize(
    "codes, message",
    [
        ([], "empty"),
        (np.arange(256) + 0.0, "integers"),
        (np.arange(256) > 7, "integers"),
        ([0, 12, 256, 255], "outside"),
        ([-1, 12, 255], "outside"),
        (np.zeros((2, 256), dtype=int), "shape"),
    ],
)
def test_bad_record_fails(codes, message):
    with pytest.raises(RecordError, match=message):
        code_density(codes)


# COMMAND LINE
def test_command_line_prints_figures(tmp_path):
    transitions = with_errors({60: 0.30, 190: -0.45})
    record = tmp_path / "record.txt"
    np.savetxt(record, flash(ramp(1 / 640), transitions), fmt="%d")

    done = run(record)
    assert done.returncode == 0, done.stderr
    printed = figures(done.stdout)
    assert list(printed) == ["dnl_lsb", "inl_lsb", "dnl_code", "inl_code", "hits_min", "missing_codes"]
    assert printed["dnl_lsb"] == pytest.approx(0.4497, abs=0.005)
    assert printed["inl_lsb"] == pytest.approx(0.4119, abs=0.005)
    assert printed["dnl_code"] == 190
    assert printed["inl_code"] == 190
    assert 350 <= printed["hits_min"] <= 353


def test_garbled_case_file_fails():
    done = run(CASES / "linearity_garbled.txt")
    assert done.returncode != 0
    assert done.stdout == ""
    assert ":7:" in done.stderr and "not an integer" in done.stderr


@pytest.mark.parametrize("garble", ["12.5", "0x1f", "seven", "3 4"])
def test_garbled_line_fails(tmp_path, garble):
    lines = [str(code) for code in flash(ramp(1 / 64), IDEAL_TRANSITIONS)]
    lines[5000] = garble
    record = tmp_path / "record.txt"
    record.write_text("\n".join(lines) + "\n")

    done = run(record)
    assert done.returncode != 0
    assert done.stdout == ""
    assert ":5001:" in done.stderr


def test_cut_file_fails(tmp_path):
    lines = [str(code) for code in flash(ramp(1 / 64), IDEAL_TRANSITIONS)]
    record = tmp_path / "record.txt"
    record.write_text("\n".join(lines[: len(lines) // 2]))

    done = run(record)
    assert done.returncode != 0
    assert "truncated" in done.stderr


def test_unreadable_file_fails(tmp_path):
    binary = tmp_path / "record.bin"
    binary.write_bytes(bytes(range(128, 256)))
    for path in (binary, tmp_path / "absent.txt"):
        done = run(path)
        assert done.returncode != 0
        assert done.stdout == ""
        assert "cannot read" in done.stderr
