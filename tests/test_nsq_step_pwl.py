import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("nsq_step_pwl", ROOT / "scripts" / "nsq_step_pwl.py")
generator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generator)


def test_committed_deck_holds_the_generated_lines():
    deck = generator.DECK.read_text().split("\n")
    start, stop = deck.index(generator.BEGIN), deck.index(generator.END)
    assert deck[start + 1:stop] == generator.lines()


def test_codes_follow_the_sums_with_the_residue():
    assert generator.expected_codes(generator.SUMS) == [11, 5, 12, 9, 0]
    # a single conversion carries no residue: +-0.45 FS of sum
    assert generator.expected_codes([(0.3, 0.0, 0.0)]) == [11]
    assert generator.expected_codes([(-0.3, 0.0, 0.0)]) == [4]


def test_bits_walk_the_search_and_return_to_mid_code():
    changes = {bit: generator.bit_changes([5], bit) for bit in range(4)}
    assert changes[3] == [(8, False), (19, True)]
    assert (8, True) in changes[2] and (10, True) in changes[2] and (19, False) in changes[2]
    assert (10, True) in changes[1] and (12, False) in changes[1]
    assert (12, True) in changes[0] and (14, True) in changes[0]
