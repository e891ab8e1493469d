from collections import OrderedDict
from pathlib import Path

import pytest

from drubank.sequences import SequenceError, bits, read

CASES = Path(__file__).parent / "cases" / "sequences"


def test_shipped_file_reads_as_three_words():
    words = read()
    assert isinstance(words, OrderedDict)
    assert list(words.items()) == [("zeros", "00000000"), ("ones", "11111111"), ("mixed", "11110101")]


def test_bits_are_gate_per_cycle_from_the_left():
    assert bits("11110101") == [1, 1, 1, 1, 0, 1, 0, 1]


@pytest.mark.parametrize("word", ["1111010", "111101010", "1111010x", "11110121"])
def test_bits_rejects_a_bad_word(word):
    with pytest.raises(SequenceError):
        bits(word)


@pytest.mark.parametrize(
    "case, line, phrase",
    [
        ("long_word", 2, "has 9 bits"),
        ("short_word", 2, "has 7 bits"),
        ("bad_character", 2, "'x'"),
        ("duplicate", 3, "given twice"),
        ("three_fields", 2, "found 3"),
        ("one_field", 2, "found 1"),
    ],
)
def test_rejected_line(case, line, phrase):
    path = CASES / f"{case}.txt"
    with pytest.raises(SequenceError, match=phrase) as raised:
        read(path)
    assert f"{path}:{line}:" in str(raised.value)


@pytest.mark.parametrize("case", ["empty", "comments_only"])
def test_file_without_words(case):
    path = CASES / f"{case}.txt"
    with pytest.raises(SequenceError, match="holds no words") as raised:
        read(path)
    assert str(path) in str(raised.value)


def test_missing_file(tmp_path):
    path = tmp_path / "sequences.txt"
    with pytest.raises(SequenceError, match="is missing") as raised:
        read(path)
    assert str(path) in str(raised.value)


def test_sequence_error_is_a_value_error():
    assert issubclass(SequenceError, ValueError)
