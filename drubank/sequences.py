from collections import OrderedDict
from pathlib import Path

DEFAULT = Path(__file__).resolve().parent.parent / "decks" / "sequences.txt"
WIDTH = 8


class SequenceError(ValueError):
    pass


def check_word(word, where):
    if len(word) != WIDTH:
        raise SequenceError(f"{where}: word {word!r} has {len(word)} bits, not {WIDTH}")
    wrong = sorted(set(word) - {"0", "1"})
    if wrong:
        raise SequenceError(f"{where}: word {word!r} holds {''.join(wrong)!r}, only 0 and 1 are allowed")


def read(path=None):
    path = Path(path) if path is not None else DEFAULT
    if not path.is_file():
        raise SequenceError(f"{path}: sequence file is missing")

    words = OrderedDict()
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        where = f"{path}:{number}"
        stripped = line.strip()
        if not stripped or stripped[0] in "*#":
            continue
        fields = stripped.split()
        if len(fields) != 2:
            raise SequenceError(f"{where}: expected two fields (name and word), found {len(fields)}")
        name, word = fields
        check_word(word, where)
        if name in words:
            raise SequenceError(f"{where}: name {name!r} is given twice")
        words[name] = word

    if not words:
        raise SequenceError(f"{path}: sequence file holds no words")
    return words


def bits(word):
    check_word(word, "word")
    return [int(c) for c in word]
