import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import characterise  # noqa: E402
from convert import ConversionError, convert  # noqa: E402
from model_match import DeckError, conversion_deck  # noqa: E402
from residues import ResidueError, largest_difference, same_trials, slope, strobe_residues, trip_bracket  # noqa: E402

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


# RESIDUES
def test_model_residues_follow_the_charge_equation(tmp_path):
    path, values = parameters(tmp_path)
    array = sum(values[f"weight_ff_{bit}"] for bit in range(9))
    total = array + values["c_parasitic_ff"]
    level = LSB * 16.5
    codes, residues = convert(path, [level], VREF, tmp_path / "run", residues=True)
    assert codes == [16]
    assert len(residues) == 8
    # MSB trial, then bit 6 trial with the MSB cleared
    assert residues[0] == pytest.approx((values["weight_ff_8"] * VREF - level * array) / total, abs=1e-9)
    assert residues[1] == pytest.approx((values["weight_ff_7"] * VREF - level * array) / total, abs=1e-9)
    # the LSB trial of code 16 tries 17, half an LSB above the input
    assert residues[7] == pytest.approx(0.5 * LSB * array / total, abs=1e-9)


def test_replayed_decisions_give_the_replayed_codes_and_their_residues(tmp_path):
    path, values = parameters(tmp_path)
    array = sum(values[f"weight_ff_{bit}"] for bit in range(9))
    total = array + values["c_parasitic_ff"]
    level = LSB * 16.5
    # 17 keeps the LSB that an ideal comparator drops, so only the last decision differs from code 16
    codes, residues = convert(path, [level], VREF, tmp_path / "run", residues=True, decisions=[17])
    assert codes == [17]
    assert residues[7] == pytest.approx(0.5 * LSB * array / total, abs=1e-9)
    # 144 keeps the MSB, so the bit 6 trial starts from 128 + 64
    codes, residues = convert(path, [level], VREF, tmp_path / "msb", residues=True, decisions=[144])
    assert codes == [144]
    trial = (values["weight_ff_8"] + values["weight_ff_7"]) * VREF - level * array
    assert residues[1] == pytest.approx(trial / total, abs=1e-9)


def test_replay_of_the_wrong_count_fails(tmp_path):
    path, _ = parameters(tmp_path)
    with pytest.raises(ConversionError):
        convert(path, code_centres(), VREF, tmp_path / "run", residues=True, decisions=CODES[:-1])
    with pytest.raises(ConversionError):
        convert(path, [LSB], VREF, tmp_path / "range", residues=True, decisions=[256])


def wave(path, rows, names=("time", "residue_diff", "residue_strobe", "residue_vdd")):
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{v:.9g}" for v in row) + "\n" for row in rows))
    return path


def square_strobe(time):
    # rises at 30.5 us and 70.5 us
    return 1.2 if 30.5e-6 <= time < 50.5e-6 or 70.5e-6 <= time < 90.5e-6 else 0.0


def test_strobe_residues_read_before_each_rise(tmp_path):
    rows = [(t * 1e-6, 1e-3 * t, square_strobe(t * 1e-6), 1.2) for t in range(0, 101)]
    levels = strobe_residues(wave(tmp_path / "wave.txt", rows))
    assert levels == pytest.approx([1e-3 * (30.5 - 2), 1e-3 * (70.5 - 2)], abs=2e-4)


def test_strobe_residues_refuse_bad_waveforms(tmp_path):
    rows = [(t * 1e-6, 0.0, square_strobe(t * 1e-6), 1.2) for t in range(0, 101)]
    with pytest.raises(ResidueError):
        strobe_residues(tmp_path / "absent.txt")
    with pytest.raises(ResidueError):
        strobe_residues(wave(tmp_path / "names.txt", rows, names=("time", "residue_diff", "strobe", "residue_vdd")))
    garbled = wave(tmp_path / "garbled.txt", rows)
    garbled.write_text(garbled.read_text().replace("1.2\n", "1.2 0.5\n", 1))
    with pytest.raises(ResidueError):
        strobe_residues(garbled)
    with pytest.raises(ResidueError):
        strobe_residues(wave(tmp_path / "flat.txt", [(t * 1e-6, 0.0, 0.0, 1.2) for t in range(0, 101)]))


def test_largest_difference_in_both_orders():
    assert largest_difference([0.0, 0.3, 0.1], [0.0, 0.0, 0.0], 0.1) == (pytest.approx(3.0), 1)
    assert largest_difference([0.1, 0.0, 0.0], [0.0, 0.0, 0.3], 0.1) == (pytest.approx(3.0), 2)
    with pytest.raises(ResidueError):
        largest_difference([0.0, 0.1], [0.0], 0.1)


def test_slope_of_a_known_line():
    inputs = [0.0, 0.1, 0.25]
    assert slope(inputs, [0.2 - 0.918 * x for x in inputs]) == pytest.approx(-0.918)
    with pytest.raises(ResidueError):
        slope([0.1, 0.1], [0.0, 1.0])


# TRANSISTOR DECK
def test_conversion_deck_carries_adc_dc_on():
    levels = [16.5, 50.5, 63.75]
    deck = conversion_deck((ROOT / "benches/adc_dc.sp").read_text(), levels)
    assert "{63.75*vref/256}" in deck
    assert re.search(r"^tran 1u 0\.00326$", deck, re.M)
    assert "let expected = vector(3)" in deck and "let expected[2] = 63" in deck
    assert deck.index("let expected[2]") < deck.index(".include codes.inc") < deck.index("wrdata residues_wave.txt")


def test_conversion_deck_refuses_an_unknown_deck():
    text = (ROOT / "benches/adc_dc.sp").read_text()
    with pytest.raises(DeckError):
        conversion_deck(text.replace("vinsrc", "vsource"), [16.5, 50.5])
    with pytest.raises(DeckError):
        conversion_deck(text.replace(".include codes.inc", ""), [16.5, 50.5])


def test_largest_difference_near_the_decision():
    transistors = [0.05, 0.002, -0.003]
    model = [0.04, 0.002, -0.001]
    assert largest_difference(transistors, model, 0.001, within=8) == (pytest.approx(2.0), 2)
    assert largest_difference(transistors, model, 0.001) == (pytest.approx(10.0), 0)
    with pytest.raises(ResidueError):
        largest_difference([0.05], [0.05], 0.001, within=8)


# DROOP RATE
def droop_figures(**changes):
    figures = {"drift_low_lsb": -0.01, "drift_high_lsb": 0.01, "held_low_mv": 100.0, "held_high_mv": -100.0,
               "top_ratio": 0.9, "hold_us": 500.0}
    figures.update(changes)
    return {name: value for name, value in figures.items() if value is not None}


def test_droop_rate_uses_the_printed_hold(monkeypatch, tmp_path):
    monkeypatch.setattr(characterise, "simulate", lambda name, deck, folder: droop_figures())
    monkeypatch.setattr(characterise, "deck_body", lambda path, folder: "")
    rate, drifts = characterise.droop(tmp_path, VREF)
    # 0.01 LSB of 0.9 * 250 mV / 256 lost from 100 mV in 500 us
    assert rate == pytest.approx(0.01 * 0.9 * VREF / 256 / 0.1 / 500e-6)
    assert drifts == [-0.01, 0.01]


def test_droop_without_a_hold_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(characterise, "deck_body", lambda path, folder: "")
    monkeypatch.setattr(characterise, "simulate", lambda name, deck, folder: droop_figures(hold_us=None))
    with pytest.raises(characterise.CharacterisationError):
        characterise.droop(tmp_path, VREF)
    monkeypatch.setattr(characterise, "simulate", lambda name, deck, folder: droop_figures(hold_us=0.0))
    with pytest.raises(characterise.CharacterisationError):
        characterise.droop(tmp_path, VREF)


def test_trip_bracket_from_decisions():
    # code 1 of two strobes: the first clears (comp = 0 at +3 mV), the second keeps (comp = 1 at -1 mV)
    assert trip_bracket([0.003, -0.001], [1], strobes=2) == (pytest.approx(-0.001), pytest.approx(0.003))
    assert trip_bracket([0.003, -0.001, -0.002, 0.0005], [1, 2], strobes=2) == (
        pytest.approx(-0.001), pytest.approx(0.0005))
    # kept at +3 mV but cleared at +1 mV
    with pytest.raises(ResidueError):
        trip_bracket([0.003, 0.001], [2], strobes=2)
    with pytest.raises(ResidueError):
        trip_bracket([0.003], [1], strobes=2)


def test_same_trials_stop_at_the_first_other_decision():
    # 0b10110000 and 0b10100000 part at the fourth decision, so strobes 0 to 3 share their trials
    assert same_trials([0b10110000, 5], [0b10100000, 5]) == [0, 1, 2, 3] + list(range(8, 16))
    assert same_trials([0b10100000], [0b10110000]) == [0, 1, 2, 3]
    assert largest_difference([0.0, 0.5, 0.1], [0.0, 0.0, 0.0], 0.1, only=[0, 2]) == (pytest.approx(1.0), 2)
    with pytest.raises(ResidueError):
        same_trials([1, 2], [1])


# DECKS ON THE RUN'S NETLIST
LEAVES_NETLIST = ROOT / "tests/cases/model_cells_leaves.spice"
CORE_NETLIST = ROOT / "tests/cases/model_cells_core.spice"
BENCHES = ROOT / "benches"


def defined(text):
    return re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)


def test_leaves_netlist_keeps_the_hand_written_core(tmp_path):
    for deck in ("weights.sp", "droop.sp", "adc_dc.sp"):
        body = characterise.deck_body(BENCHES / deck, tmp_path, netlist=LEAVES_NETLIST)
        assert "adc_analog" in defined(body)
        assert not set(defined(body)) & set(characterise.LEAVES)
    assert "xsw8 bot8 vin vref sample dac7 vdd vss bpswitch" in body


def test_core_netlist_takes_the_core_from_the_netlist(tmp_path):
    assert defined(characterise.deck_body(BENCHES / "weights.sp", tmp_path, netlist=CORE_NETLIST)) == []
    body = characterise.deck_body(BENCHES / "droop.sp", tmp_path, netlist=CORE_NETLIST)
    assert "adc_analog" not in defined(body) and "capdac" not in defined(body)
    assert "xsw8 bot8" not in body
    body = characterise.deck_body(BENCHES / "adc_dc.sp", tmp_path, netlist=CORE_NETLIST)
    assert "adc" in defined(body) and "adc_analog" not in defined(body)


def test_included_by_the_netlist_it_runs_on():
    core = ROOT / "spice/adc_analog.spice"
    assert characterise.included(core, {"capdac", "bpswitch", "tpswitch", "comparator", "bias"})
    assert not characterise.included(core, {"adc_analog", "capdac"})
    assert not characterise.included(ROOT / "build/xschem/capdac.spice", {"adc_analog", "capdac"})
    assert characterise.included(ROOT / "build/xschem/comparator.spice", {"adc_analog", "capdac"})
    assert characterise.included(BENCHES / "codes.inc", {"adc_analog"})


def test_missing_include_fails(tmp_path):
    deck = "lastbit missing\n.include ../spice/absent.spice\nxdut a b absent\n.end\n"
    with pytest.raises(characterise.CharacterisationError):
        characterise.deck_body(BENCHES / "weights.sp", tmp_path, text=deck, netlist=LEAVES_NETLIST)
    with pytest.raises(characterise.CharacterisationError):
        characterise.deck_body(BENCHES / "weights.sp", tmp_path, netlist=tmp_path / "absent.spice")


def test_file_redefining_part_of_the_netlist_fails(tmp_path):
    both = tmp_path / "both.spice"
    both.write_text(".subckt capdac top vss\n.ends capdac\n.subckt extra a b\n.ends extra\n")
    with pytest.raises(characterise.CharacterisationError):
        characterise.included(both, {"capdac"})


# NOISE NETLIST
def test_noise_netlist_is_the_schematic_core(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CORE_NETLIST))
    text = characterise.schematic_core(tmp_path / "noise").read_text()
    assert sorted(defined(text)) == sorted(("adc_analog",) + characterise.LEAVES)
    assert "XM1 d1 inp t vss sky130_fd_pr__nfet_01v8_lvt" in text
    assert "xcmp_d1" not in text
    body = characterise.deck_body(BENCHES / "comp_noise.sp", tmp_path, netlist=tmp_path / "noise/schematic_core.spice")
    assert defined(body) == []
    assert "onoise.m.xdut.xcmp.xm1.msky130_fd_pr__nfet_01v8_lvt" in body


def test_noise_netlist_without_a_leaf_fails(monkeypatch, tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice/adc_analog.spice").write_text((ROOT / "spice/adc_analog.spice").read_text())
    (tmp_path / "build/xschem").mkdir(parents=True)
    for leaf in characterise.LEAVES[:-1]:
        (tmp_path / f"build/xschem/{leaf}.spice").write_text((ROOT / f"build/xschem/{leaf}.spice").read_text())
    monkeypatch.setattr(characterise, "ROOT", tmp_path)
    with pytest.raises(characterise.CharacterisationError, match="bias.spice"):
        characterise.schematic_core(tmp_path / "noise")
