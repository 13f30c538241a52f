import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "spectrum.py"
GATHER = ROOT / "scripts" / "sine_record.py"

sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))
from sine_record import gather  # noqa: E402
from spectrum import RecordError, sinad, sine_levels  # noqa: E402
from quantizers import IDEAL_WEIGHTS, sar  # noqa: E402

RECORDS = [(4096, 397), (1024, 101), (128, 13)]


# QUANTIZERS
def quantise(levels, bits=8):
    return np.clip(np.floor(levels / 2 ** (8 - bits)), 0, 2**bits - 1).astype(np.int64)


def record(samples=4096, cycles=397, amplitude=122.0):
    return sine_levels(samples, cycles, 128.0, amplitude)


def reversed_bits(codes):
    return np.array([int(f"{code:08b}"[::-1], 2) for code in codes], dtype=np.int64)


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def figures(output):
    pairs = (line.split(" = ") for line in output.splitlines() if " = " in line)
    return {name: float(value) for name, value in pairs}


# IDEAL QUANTISER
@pytest.mark.parametrize("samples, cycles", RECORDS)
def test_ideal_quantiser_reads_eight_bits(samples, cycles):
    result = sinad(quantise(record(samples, cycles)), cycles)
    assert 7.85 <= result.enob <= 8.1
    assert result.signal_dbfs == pytest.approx(20 * np.log10(122 / 128), abs=0.05)


@pytest.mark.parametrize("samples, cycles", RECORDS)
def test_seven_bits_read_one_bit_less(samples, cycles):
    eight = sinad(quantise(record(samples, cycles)), cycles).enob
    seven = sinad(quantise(record(samples, cycles), bits=7), cycles, bits=7).enob
    assert 0.8 <= eight - seven <= 1.3


def test_sar_and_quantiser_agree_when_ideal():
    levels = record()
    assert np.array_equal(sar(levels, IDEAL_WEIGHTS), quantise(levels))


def test_small_signal_loses_its_own_decibels():
    full = sinad(quantise(record()), 397)
    small = sinad(quantise(record(amplitude=122 / 8)), 397)
    assert full.signal_dbfs - small.signal_dbfs == pytest.approx(20 * np.log10(8), abs=0.05)
    assert full.enob - small.enob == pytest.approx(3, abs=0.3)


def test_noise_lowers_enob_as_expected():
    # 0.5 LSB rms of input noise against 0.289 LSB of quantisation gives 0.58 LSB rms in all
    levels = record() + np.random.default_rng(7).normal(0, 0.5, 4096)
    expected = (20 * np.log10(122 / np.sqrt(2) / np.hypot(0.5, 1 / np.sqrt(12))) - 1.76) / 6.02
    assert sinad(quantise(levels), 397).enob == pytest.approx(expected, abs=0.1)


# FAULTS LOWER ENOB
@pytest.mark.parametrize("samples, cycles", RECORDS)
def test_reversed_bit_order_lowers_enob(samples, cycles):
    codes = reversed_bits(quantise(record(samples, cycles)))
    assert sinad(codes, cycles).enob < 2


@pytest.mark.parametrize("samples, cycles", RECORDS)
def test_doubled_msb_weight_lowers_enob(samples, cycles):
    # The MSB trial now asks for 256 LSB, so the MSB never sets and the top half clips at code 127
    codes = sar(record(samples, cycles), IDEAL_WEIGHTS[:7] + [256])
    assert codes.max() == 127
    assert sinad(codes, cycles).enob < 3


@pytest.mark.parametrize("high", [5, 7])
def test_swapped_bit_lines_lower_enob(high):
    weights = list(IDEAL_WEIGHTS)
    weights[high], weights[high - 1] = weights[high - 1], weights[high]
    assert sinad(sar(record(), weights), 397).enob < 6


def test_msb_read_twice_lowers_enob():
    codes = quantise(record())
    doubled = np.clip(codes + (codes & 128), 0, 255)
    assert sinad(doubled, 397).enob < 4


def test_wrong_cycles_read_no_signal():
    assert sinad(quantise(record(128, 13)), 11).enob < 0


# RECORDS REFUSED
@pytest.mark.parametrize("offset", [0.01, 0.1, 0.5])
@pytest.mark.parametrize("samples, cycles", RECORDS)
def test_non_coherent_record_fails(samples, cycles, offset):
    levels = sine_levels(samples, cycles + offset, 128.0, 122.0)
    with pytest.raises(RecordError, match="not coherent"):
        sinad(quantise(levels), cycles)


@pytest.mark.parametrize("keep", [4095, 4000, 2048])
def test_truncated_record_fails_on_its_length(keep):
    with pytest.raises(RecordError, match="not the 4096"):
        sinad(quantise(record())[:keep], 397, samples=4096)


# Without its length, a record cut far short moves its tone away from bin 397 (198.5 cycles in half the record),
# so bin 397 holds only the floor and the record reads a negative ENOB rather than an error.
def far_short(keep):
    return pytest.param(keep, marks=pytest.mark.xfail(strict=True, reason="reads ENOB < 0 instead of an error"))


@pytest.mark.parametrize("keep", [4095, 4000, far_short(3000), far_short(2048)])
def test_truncated_record_fails_on_its_phase(keep):
    with pytest.raises(RecordError, match="coherent"):
        sinad(quantise(record())[:keep], 397)


@pytest.mark.parametrize("keep", [3000, 2048])
def test_record_cut_far_short_reads_no_signal(keep):
    assert sinad(quantise(record())[:keep], 397).enob < 0


@pytest.mark.parametrize(
    "codes, cycles, message",
    [
        ([], 13, "empty"),
        (np.arange(128) + 0.0, 13, "integers"),
        (np.arange(128) > 7, 13, "integers"),
        (np.r_[quantise(record(128, 13))[:-1], 256], 13, "outside"),
        (np.r_[-1, quantise(record(128, 13))[1:]], 13, "outside"),
        (np.zeros((2, 128), dtype=int), 13, "shape"),
        (quantise(record(32, 5)), 5, "fewer than"),
        (quantise(record(4096, 396)), 396, "coprime"),
        (quantise(record(128, 13)), 64, "coprime"),
        (np.full(128, 77), 13, "nothing in bin 13"),
    ],
)
def test_bad_record_fails(codes, cycles, message):
    with pytest.raises(RecordError, match=message):
        sinad(codes, cycles)


# COMMAND LINE
def test_command_line_prints_figures(tmp_path):
    path = tmp_path / "record.txt"
    np.savetxt(path, quantise(record()), fmt="%d")

    done = run(path, "--cycles", 397, "--samples", 4096)
    assert done.returncode == 0, done.stderr
    printed = figures(done.stdout)
    assert list(printed) == ["sinad_db", "enob", "signal_dbfs", "spur_bin", "spur_dbc"]
    assert 7.85 <= printed["enob"] <= 8.05
    assert printed["sinad_db"] == pytest.approx(6.02 * printed["enob"] + 1.76, abs=0.01)


@pytest.mark.parametrize("garble", ["12.5", "0x1f", "seven", "3 4"])
def test_garbled_line_fails(tmp_path, garble):
    lines = [str(code) for code in quantise(record())]
    lines[1000] = garble
    path = tmp_path / "record.txt"
    path.write_text("\n".join(lines) + "\n")

    done = run(path, "--cycles", 397, "--samples", 4096)
    assert done.returncode != 0
    assert done.stdout == ""
    assert ":1001:" in done.stderr


def test_cut_and_absent_files_fail(tmp_path):
    lines = [str(code) for code in quantise(record())]
    path = tmp_path / "record.txt"
    path.write_text("\n".join(lines[:3000]))
    binary = tmp_path / "record.bin"
    binary.write_bytes(bytes(range(128, 256)))

    for target, message in [(path, "not the 4096"), (binary, "cannot read"), (tmp_path / "absent.txt", "cannot read")]:
        done = run(target, "--cycles", 397, "--samples", 4096)
        assert done.returncode != 0
        assert done.stdout == ""
        assert message in done.stderr


# RECORD IN PARTS
def write_parts(folder, codes, parts=16, skip=(), extra=""):
    size = codes.size // parts
    for part in range(parts):
        run_folder = folder / f"tt_part_{part}.0"
        run_folder.mkdir(parents=True)
        lines = [f"const.part = {part}", f"const.samples = {codes.size}", "const.cycles = 13", "trackpeak = 1.2"]
        if part not in skip:
            lines += [f"sample_{part * size + index} = {codes[part * size + index]}" for index in range(size)]
        else:
            lines.append("track or ready missing: no code")
        (run_folder / "run.log").write_text("\n".join(lines) + "\n" + (extra if part == 3 else ""))


def test_parts_gather_in_order(tmp_path):
    codes = quantise(record(128, 13))
    write_parts(tmp_path, codes)
    gathered, cycles = gather(tmp_path)
    assert cycles == 13
    assert np.array_equal(gathered, codes)

    done = subprocess.run([sys.executable, str(GATHER), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert 7.8 <= figures(done.stdout)["enob"] <= 8.1


@pytest.mark.parametrize(
    "skip, extra, message",
    [
        ((5,), "", "tt_part_5.0 printed no codes"),
        ((), "sample_40 = 12\n", "another part"),
        ((), "sample_25 = 12\n", "printed twice"),
        ((), "sample_200 = 12\n", "outside"),
    ],
)
def test_parts_with_a_fault_fail(tmp_path, skip, extra, message):
    write_parts(tmp_path, quantise(record(128, 13)), skip=skip, extra=extra)
    with pytest.raises(RecordError, match=message):
        gather(tmp_path)

    done = subprocess.run([sys.executable, str(GATHER), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""


def test_no_runs_fail(tmp_path):
    with pytest.raises(RecordError, match="no run.log"):
        gather(tmp_path)
