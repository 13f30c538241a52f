import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "coupling.py"
CORE = (ROOT / "tests" / "cases" / "coupling_core.spice").read_text()

sys.path.insert(0, str(ROOT / "scripts"))
from coupling import CouplingError, figures, number  # noqa: E402

UNIT_FF = 2.0 * 2.15 * 2.15  # a 2 x 2 um MIM unit at the typical density


def swap(text, first, second):
    return re.sub(rf"\b({first}|{second})\b", lambda match: second if match[1] == first else first, text)


def run(*args, **settings):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(settings)
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True,
                          env=environment)


# KNOWN ANSWER
def test_known_core():
    result, worst = figures(CORE, 1.2, 0.25)
    bits = 5 * UNIT_FF + 0.5
    assert result["c_bits_ff"] == pytest.approx(bits)
    # comp reaches top in two pieces, and top's own pieces couple to each other
    assert result["c_comp_top_ff"] == pytest.approx(0.3)
    assert result["c_comp_diff_ff"] == pytest.approx(0.05)
    assert result["c_track_diff_ff"] == pytest.approx(-0.01)
    assert result["c_dac0_top_ff"] == pytest.approx(0.01)
    assert result["c_dac5_ref_ff"] == 0
    # top: every digital net (0.92), vss, ref and the pair's drain, not bot8
    assert result["c_top_ff"] == pytest.approx(0.92 + 2.0 + 0.1 + 0.3)
    # ref: every digital net (0.80), top and the pair's drain, not vss
    assert result["c_ref_ff"] == pytest.approx(0.80 + 0.1 + 0.3)
    assert result["c_ref_vss_ff"] == pytest.approx(3.0)
    assert worst == "dac5"
    assert result["coupling_max_diff_ff"] == pytest.approx(0.08)
    assert result["coupling_max_lsb"] == pytest.approx(0.08 * 1.2 * 256 / (0.25 * bits))


def test_lsb_follows_supply_and_reference():
    low, _ = figures(CORE, 1.1, 0.25)
    high, _ = figures(CORE, 1.3, 0.2)
    assert high["coupling_max_lsb"] / low["coupling_max_lsb"] == pytest.approx(1.3 / 0.2 / (1.1 / 0.25))


def test_values_in_every_notation():
    assert number("1.23f") == pytest.approx(1.23e-15)
    assert number("0.5e-15") == pytest.approx(0.5e-15)
    assert number("7.7808e-16") == pytest.approx(7.7808e-16)
    assert number("2fF") == pytest.approx(2e-15)
    assert number("1meg") == pytest.approx(1e6)


# SWAPPED NETS
def test_swapped_pair_is_caught():
    before, _ = figures(CORE, 1.2, 0.25)
    after, worst = figures(swap(CORE, "dac5", "dac4"), 1.2, 0.25)
    assert worst == "dac4"
    assert after["c_dac4_diff_ff"] == pytest.approx(before["c_dac5_diff_ff"])
    assert after["c_dac5_diff_ff"] == pytest.approx(before["c_dac4_diff_ff"])
    assert after["c_dac5_diff_ff"] != pytest.approx(before["c_dac5_diff_ff"])

    # comp's couplings to top and ref exchanged turn its difference round
    crossed = CORE.replace("Cw0 comp top 2e-16\nCw1 comp top__1 0.1f\nCw2 comp ref 0.25f",
                           "Cw0 comp ref 2e-16\nCw1 comp ref 0.1f\nCw2 comp top 0.25f")
    assert crossed != CORE
    after, _ = figures(crossed, 1.2, 0.25)
    assert after["c_comp_diff_ff"] == pytest.approx(-before["c_comp_diff_ff"])


# REFUSALS
def test_garbled_value_fails():
    for garbled in (CORE.replace("0.25f", "0.2.5f"), CORE.replace("0.25f", "f"), CORE.replace("Cw26 top vss 2f", "Cw26 top vss"),
                    CORE.replace("Cw26 top vss 2f", "Cw26 top vss 2f m=2")):
        with pytest.raises(CouplingError):
            figures(garbled, 1.2, 0.25)


def test_missing_net_fails():
    without_dac3 = "\n".join(line for line in CORE.split("\n") if not re.match(r"Cw\d+ dac3 ", line))
    unported = CORE.replace(" dac2 dac1", " dac1")
    without_ref = "\n".join(line for line in CORE.split("\n") if " ref" not in line)
    other_cell = CORE.replace("adc_analog", "capdac")
    for text in (without_dac3, unported, without_ref, other_cell, CORE.replace("top", "plate")):
        with pytest.raises(CouplingError):
            figures(text, 1.2, 0.25)


def test_no_bottom_plates_fails():
    flat = "\n".join(line for line in CORE.split("\n") if "bot" not in line)
    with pytest.raises(CouplingError):
        figures(flat, 1.2, 0.25)


# COMMAND LINE
def test_command_line(tmp_path):
    done = run(ROOT / "tests/cases/coupling_core.spice", SIGNOFF_VDD="1.1")
    assert done.returncode == 0, done.stderr
    assert "vdd_v = 1.1\n" in done.stdout
    assert "coupling_max_diff_ff = 0.08\n" in done.stdout

    done = run(SIGNOFF_NETLIST=str(ROOT / "tests/cases/coupling_core.spice"))
    assert done.returncode == 0, done.stderr

    garbled = tmp_path / "garbled.spice"
    garbled.write_text(CORE.replace("0.25f", "0..25f"))
    for arguments in ((garbled,), (tmp_path / "absent.spice",), ()):
        done = run(*arguments)
        assert done.returncode != 0
        assert "coupling_max" not in done.stdout
    assert run(ROOT / "tests/cases/coupling_core.spice", SIGNOFF_VREF="high").returncode != 0
