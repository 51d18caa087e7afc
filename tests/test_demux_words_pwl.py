import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("demux_words_pwl", ROOT / "tools" / "demux_words_pwl.py")
pwl = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pwl)


def test_deck_holds_the_generated_sources():
    _, inside, _ = pwl.split(pwl.DECK.read_text())
    assert inside == pwl.block()


def test_four_levels_and_a_level_pattern_of_its_own():
    values = pwl.symbols()
    assert sorted(set(values)) == [-0.225, -0.075, 0.075, 0.225]
    data = [value > 0 for value in values]
    level = [value > 0.15 for value in values]
    assert any(bit and not high for bit, high in zip(data, level))
    assert sum(level) > 0.15 * len(values)
