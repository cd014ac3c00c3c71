# ------------------------------------------------------------------------------
# tests/test_band_model.py    band model of the logic and its tables
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

from bbpll import band_model

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "logic"))

import dco_tables  # noqa: E402

ROWS = band_model.read_dco_table((ROOT / "logic/tb/dco_table.svh").read_text())
TABLES = band_model.make_tables(ROWS[0])
TT, SS_HOT, FF_COLD = 0, 1, 2


def landed_error_pct(rows, band, word, moved_band, moved_word):
    """Frequency after a map against the frequency before, in %."""
    return 100.0 * (band_model.frequency(rows, moved_band, moved_word / 4.0)
                    / band_model.frequency(rows, band, word / 4.0) - 1.0)


def exact_kappa(rows, band, modulus):
    """kappa learned from the exact codes of the band and the band above at N."""
    target = 0.25 * modulus
    low = band_model.code_at(rows, band, target)
    high = band_model.code_at(rows, band + 1, target)
    return band_model.learn(TABLES, band, round(4 * low), round(4 * high))


# ==============================================================================
# Tables
# ==============================================================================

def test_committed_tables_are_the_generators():
    assert (ROOT / "logic/rtl/bbpll_dco_tables.sv").read_text() == dco_tables.generated()


def test_dco_table_needs_every_band():
    text = (ROOT / "logic/tb/dco_table.svh").read_text()
    cut = "\n".join(line for line in text.splitlines() if not line.strip().startswith("17:"))
    with pytest.raises(band_model.BandModelError):
        band_model.read_dco_table(cut)


def test_reset_step_is_the_tt_step_at_band_16():
    target = band_model.frequency(ROWS[TT], 16, 128.0)
    step = 128.0 - band_model.code_at(ROWS[TT], 17, target)
    assert TABLES["step_reset"] == pytest.approx(step, abs=1.0)


# ==============================================================================
# Maps and learning at tt, where the model is the table's own shape
# ==============================================================================

@pytest.mark.parametrize("band, code, move", [
    (3, 224, band_model.BAND_UP), (3, 31, band_model.BAND_DOWN),
    (16, 224, band_model.BAND_UP), (16, 31, band_model.BAND_DOWN),
    (28, 224, band_model.BAND_UP), (28, 31, band_model.BAND_DOWN),
])
def test_band_map_holds_the_frequency_at_tt(band, code, move):
    moved_band, moved_word, beyond = band_model.map_word(TABLES, band_model.KAPPA_ONE, band, 4 * code, move)
    assert not beyond
    assert moved_band == (band + 1 if move == band_model.BAND_UP else band - 1)
    assert abs(landed_error_pct(ROWS[TT], band, 4 * code, moved_band, moved_word)) < 0.05


def test_band_up_lowers_the_code_and_down_raises_it():
    _, up_word, _ = band_model.map_word(TABLES, band_model.KAPPA_ONE, 10, 512, band_model.BAND_UP)
    _, down_word, _ = band_model.map_word(TABLES, band_model.KAPPA_ONE, 10, 512, band_model.BAND_DOWN)
    assert up_word < 512 < down_word


def test_modulus_map_moves_the_frequency_by_the_ratio():
    band, word, _ = band_model.map_word(TABLES, band_model.KAPPA_ONE, 10, 400, band_model.MODULUS_UP, modulus=20)
    ratio = band_model.frequency(ROWS[TT], band, word / 4.0) / band_model.frequency(ROWS[TT], 10, 100.0)
    assert ratio == pytest.approx(21.0 / 20.0, abs=0.0005)


def test_map_beyond_the_fine_range_is_flagged():
    _, word, beyond = band_model.map_word(TABLES, band_model.KAPPA_ONE, 3, 4 * 40, band_model.BAND_UP)
    assert beyond and word == 0


def test_learning_at_tt_gives_kappa_one():
    assert exact_kappa(ROWS[TT], 10, 20) == pytest.approx(band_model.KAPPA_ONE, abs=8)


def test_learning_follows_the_corner():
    # The fine range is widest at ff_cold and narrowest at ss_hot
    assert exact_kappa(ROWS[FF_COLD], 5, 20) < band_model.KAPPA_ONE - 40
    assert exact_kappa(ROWS[SS_HOT], 19, 20) > band_model.KAPPA_ONE + 20


def test_learned_kappa_maps_the_corner_within_its_limit():
    kappa = exact_kappa(ROWS[FF_COLD], 9, 26)
    for band, code, move in ((9, 224, band_model.BAND_UP), (9, 31, band_model.BAND_DOWN)):
        moved_band, moved_word, _ = band_model.map_word(TABLES, kappa, band, 4 * code, move)
        assert abs(landed_error_pct(ROWS[FF_COLD], band, 4 * code, moved_band, moved_word)) < 0.2


def test_pair_in_the_wrong_order_is_refused():
    target = 5.0
    low = band_model.code_at(ROWS[TT], 10, target)
    high = band_model.code_at(ROWS[TT], 11, target)
    assert band_model.learn(TABLES, 10, round(4 * high), round(4 * low)) is None


def test_modulus_pair_gives_the_band_pair_kappa():
    low = band_model.code_at(ROWS[FF_COLD], 1, 3.5)
    high = band_model.code_at(ROWS[FF_COLD], 1, 3.75)
    kappa = band_model.learn_modulus(TABLES, 1, round(4 * low), round(4 * high), 14)
    assert kappa == pytest.approx(exact_kappa(ROWS[FF_COLD], 1, 15), rel=0.03)


def test_reference_step_round_trip():
    for step in (40, 55, 70):
        assert band_model.reference_step(TABLES, band_model.kappa_from_step(TABLES, step)) == step


@pytest.mark.parametrize("band, word", [(32, 100), (5, 1024), (-1, 0)])
def test_shape_outside_the_table_fails(band, word):
    with pytest.raises(band_model.BandModelError):
        band_model.shape(TABLES, band, word)


def test_no_band_below_band_0():
    with pytest.raises(band_model.BandModelError):
        band_model.map_word(TABLES, band_model.KAPPA_ONE, 0, 100, band_model.BAND_DOWN)


# ==============================================================================
# The logic against its Python mirror
# ==============================================================================

COMMANDS = [
    ("map", band_model.BAND_UP, 16, 512, 20), ("map", band_model.BAND_DOWN, 16, 512, 20),
    ("map", band_model.BAND_UP, 3, 896, 13), ("map", band_model.MODULUS_UP, 10, 500, 20),
    ("map", band_model.MODULUS_DOWN, 10, 500, 20), ("map", band_model.BAND_UP, 3, 160, 13),
    ("learn", band_model.BAND_UP, 3, 720, 228, 13), ("map", band_model.BAND_DOWN, 4, 124, 13),
    ("learn", band_model.MODULUS_UP, 1, 596, 880, 14), ("map", band_model.BAND_UP, 1, 896, 14),
    ("learn", band_model.BAND_UP, 10, 228, 720, 20), ("load", 50), ("map", band_model.BAND_UP, 28, 896, 26),
    # a kappa under 0.5, a quotient over 4095, and a write out of range
    ("learn", band_model.BAND_UP, 10, 420, 300, 20), ("learn", band_model.BAND_UP, 30, 1000, 0, 26),
    ("load", 20), ("load", 130),
]


def mirror(commands):
    kappa = band_model.KAPPA_ONE
    step = TABLES["step_reset"]
    lines = [f"reset step {step}"]
    for command in commands:
        if command[0] == "map":
            _, move, band, word, modulus = command
            moved_band, moved_word, beyond = band_model.map_word(TABLES, kappa, band, word, move, modulus)
            lines.append(f"map {move} {band} {word} {modulus} -> {moved_band} {moved_word} {int(beyond)}")
        elif command[0] == "learn":
            _, move, band, word, pair, modulus = command
            if move == band_model.BAND_UP:
                learned = band_model.learn(TABLES, band, word, pair)
            else:
                learned = band_model.learn_modulus(TABLES, band, word, pair, modulus)
            kappa = learned if learned is not None else kappa
            step = band_model.reference_step(TABLES, kappa)
            lines.append(f"learn {move} {band} {word} {pair} {modulus} -> {kappa} {step}")
        else:
            learned = band_model.kappa_from_step(TABLES, command[1]) if 1 <= command[1] <= 128 else None
            kappa = learned if learned is not None else kappa
            step = band_model.reference_step(TABLES, kappa)
            lines.append(f"load {command[1]} -> {kappa} {step}")
    return lines


def test_logic_matches_its_mirror(tmp_path):
    (tmp_path / "commands.txt").write_text("\n".join(" ".join(str(value) for value in command)
                                                    for command in COMMANDS) + "\n")
    sources = [ROOT / "logic/rtl/bbpll_dco_tables.sv", ROOT / "logic/rtl/bbpll_band_model.sv",
               ROOT / "logic/tb/band_model_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "tb.vvp")] + [str(path) for path in sources],
                   check=True, capture_output=True, timeout=60)
    done = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp"), f"+commands={tmp_path / 'commands.txt'}"],
                          capture_output=True, text=True, timeout=60, check=True)
    lines = [line for line in done.stdout.splitlines() if line.startswith(("reset", "map", "learn", "load"))]
    assert lines == mirror(COMMANDS)


def test_mirror_catches_a_swapped_move():
    swapped = [("map", band_model.BAND_DOWN, 16, 512, 20)]
    assert mirror(swapped)[1] != mirror([("map", band_model.BAND_UP, 16, 512, 20)])[1]


def test_band_step_writes_outside_the_kappa_range_are_refused():
    assert band_model.kappa_from_step(TABLES, 26) is None
    assert band_model.kappa_from_step(TABLES, 27) is not None
    assert band_model.kappa_from_step(TABLES, 120) is not None
    assert band_model.kappa_from_step(TABLES, 121) is None
