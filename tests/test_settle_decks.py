import importlib.util
from pathlib import Path

from haclin import lerner

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("settle_decks", ROOT / "benches" / "settle_decks.py")
decks = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(decks)


def test_committed_decks_are_the_generator_output():
    for k, name in enumerate(lerner.NAMES):
        assert decks.path(name).read_text() == decks.deck(k), f"rerun benches/settle_decks.py for {name}"


def test_each_deck_drives_its_own_sum_sh_input():
    for k, name in enumerate(lerner.NAMES):
        text = decks.deck(k)
        inputs = next(line for line in text.splitlines() if line.startswith("Xsum")).split()[1:7]
        assert inputs == ["out" if j == k else "vcm" for j in range(6)]
        assert f"biquad_{name}\n" in text and "Cwire out 0 40f" in text
        assert ("This is a negative section" in text) == (lerner.SIGNS[k] < 0)
