import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORE_DECKS = sorted(path for path in (ROOT / "bench").glob("*.sp") if "hulvar_core\n" in path.read_text())


def test_every_core_deck_is_found():
    names = {path.stem for path in CORE_DECKS}
    assert {"top", "sweep", "wake", "fall", "pd", "system", "system_full", "sweepdown_high", "sweepdown_low"} <= names


@pytest.mark.parametrize("deck", CORE_DECKS, ids=lambda path: path.stem)
def test_core_deck_drives_rfin_through_the_buffer(deck):
    lines = deck.read_text().splitlines()
    assert ".include bench/lib/carrier.inc" in lines
    feeds = [line.split() for line in lines if line.startswith("Rrf ")]
    assert len(feeds) == 1 and feeds[0][2] == "rfin_a"
