"""WAKE window scoring of the benches."""

import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "wake_windows.sp"
INCLUDE = ROOT / "benches" / "wake_windows.inc"


def score(tmp_path, deck_text):
    """Run a deck in ngspice and return the four vectors the include leaves."""
    deck = tmp_path / "deck.sp"
    deck.write_text(deck_text)
    print(f"ngspice -b {deck}")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=120)
    vectors = {}
    for line in result.stdout.splitlines():
        line = line.strip().strip('"')
        name, _, values = line.partition(" ")
        if name in ("rises", "high", "wakes", "woke"):
            vectors[name] = [float(value) for value in values.split()]

    return result, vectors


def test_known_pattern(tmp_path):
    deck = DECK.read_text().replace("INCLUDE", str(INCLUDE))
    result, vectors = score(tmp_path, deck)
    assert result.returncode == 0, result.stdout + result.stderr
    assert vectors["rises"] == [0, 1, 2, 1, 0, 0]
    assert vectors["high"] == [0, 0, 0, 1, 0, 0]
    # a quiet window counts rises and a WAKE still high at its end
    assert vectors["wakes"] == [0, 1, 2, 2, 0, 0]
    # a window that must wake needs one rise and WAKE low at its end
    assert vectors["woke"] == [0, 1, 0, 0, 0, 0]


def test_stuck_high_from_the_start(tmp_path):
    deck = DECK.read_text().replace("INCLUDE", str(INCLUDE))
    deck = deck.replace("vwake wake 0 pwl(0 0 1.5 0", "vwake wake 0 pwl(0 1.2 1.5 1.2", 1)
    deck = deck.replace("+ 2.6 1.2 2.601 0 3.5 0 3.501 1.2 4.5 1.2 4.501 0 5.5 0 5.501 0.5 5.6 0.5 5.601 0)",
                        "+ 2.6 1.2 2.601 1.2)")
    deck = deck.replace("1.6 1.2 1.601 0 2.2 0 2.201 1.2 2.3 1.2 2.301 0 2.5 0 2.501 1.2",
                        "1.6 1.2 1.601 1.2 2.2 1.2 2.201 1.2 2.3 1.2 2.301 1.2 2.5 1.2 2.501 1.2")
    result, vectors = score(tmp_path, deck)
    assert result.returncode == 0, result.stdout + result.stderr
    assert vectors["rises"] == [0, 0, 0, 0, 0, 0]
    assert vectors["wakes"] == [1, 1, 1, 1, 1, 1]
    assert vectors["woke"] == [0, 0, 0, 0, 0, 0]


def test_missing_windows_fail(tmp_path):
    deck = DECK.read_text().replace("INCLUDE", str(INCLUDE))
    deck = deck.replace("compose windowends values 1 2 3 4 5 6\n", "")
    result, vectors = score(tmp_path, deck)
    assert "woke" not in vectors or "rror" in result.stdout + result.stderr
    assert "rror" in result.stdout + result.stderr


def test_include_exists():
    if not INCLUDE.is_file():
        pytest.fail(f"no {INCLUDE}")
