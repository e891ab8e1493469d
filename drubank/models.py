import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from drubank import kit

# KEPT AND DROPPED CARDS
# Paths are as the kit writes them, relative to the file that names them.
SECTION_PARAMETERS = ["mc_mm_switch", "mc_pr_switch", "corner_factor", "process_mc_factor", "mismatch_factor"]
SECTION_KEEP = [
    "continuous/parameters_fet_{process}.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
]
CORNER = "corners/{process}.spice"  # dropped, but its special-fet includes are kept
SECTION_DROP = [
    CORNER,
    "corners/{process}/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]
SPECIAL_FETS = "../../../libs.ref/sky130_fd_pr/spice/sky130_fd_pr__"
CORNER_KEEP = [
    SPECIAL_FETS + "special_nfet_01v8__{process}.pm3.spice",
    SPECIAL_FETS + "special_nfet_01v8__mismatch.corner.spice",
    SPECIAL_FETS + "special_pfet_01v8_hvt__{process}.pm3.spice",
    SPECIAL_FETS + "special_pfet_01v8_hvt__mismatch.corner.spice",
]
CORNER_DROP = ["all.spice", "{process}/legacy.spice", "{process}/nonfet.spice", "{process}/rf.spice"]

# The cell netlists give sizes in microns, so the scale cards of the dropped
# corners/all.spice may only go if the kept models_global.spice repeats them.
SCALE_CARDS = [re.compile(r"^\.option\s+scale\s*=\s*(\S+)$", re.I),
               re.compile(r"^\.options\s+parser\s+scale\s*=\s*(\S+)$", re.I)]

# CARD SYNTAX
INCLUDE = re.compile(r"^\.(?:include|inc)\s+(\"[^\"]*\"|'[^']*'|\S+)$", re.I)
SECTION_START = re.compile(r"^\.lib\s+(\S+)$", re.I)
SECTION_END = re.compile(r"^\.endl\b", re.I)
ASSIGNMENT = re.compile(r"([a-z_][\w.]*)\s*=(?!=)", re.I)
QUOTED = re.compile(r"'[^']*'|\"[^\"]*\"")
INLINE_COMMENT = re.compile(r"\s*(?:;|\s\$).*$")


class ModelError(kit.KitError):
    pass


@dataclass(frozen=True)
class Card:
    text: str
    path: Path
    line: int  # first line of the card in its file

    def __str__(self):
        text = self.text if len(self.text) <= 80 else self.text[:77] + "..."
        return f"{text!r} ({self.path}:{self.line})"


@dataclass(frozen=True)
class Kept:
    cards: tuple  # header lines in load order
    files: tuple  # the included files among them


def _read(path):
    if not path.is_file():
        raise ModelError(f"kit file {path} is missing")
    return path.read_text(errors="replace")


def cards(path):
    """Cards of a SPICE file with continuation lines joined and comments removed."""
    text = _read(path)
    starts, parts = [], []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if ";" in stripped or "$" in stripped:
            stripped = INLINE_COMMENT.sub("", stripped)
        if stripped.startswith("+"):
            if not parts:
                raise ModelError(f"{path}:{number}: continuation line without a card")
            parts[-1].append(stripped[1:].strip())
        elif stripped:
            starts.append(number)
            parts.append([stripped])
    return [Card(" ".join(part for part in card if part), path, number) for number, card in zip(starts, parts)]


def _included(card):
    match = INCLUDE.match(card.text)
    if not match:
        return None
    return match.group(1).strip("'\"")


def _absolute(card, relative):
    return (card.path.parent / relative).resolve()


def _values_removed(text):
    text = QUOTED.sub("''", text)
    depth, kept = 0, []
    for character in text:
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
        elif depth == 0:
            kept.append(character)
    return "".join(kept)


# SECTION

def _section(library, process):
    found, inside = [], False
    for card in cards(library):
        start = SECTION_START.match(card.text)
        if start and not inside:
            inside = start.group(1).lower() == process.lower()
            continue
        if inside and SECTION_END.match(card.text):
            return found
        if inside:
            found.append(card)
    if inside:
        raise ModelError(f"{library}: section {process} has no .endl")
    raise ModelError(f"{library}: no .lib section {process}")


def _sort(file_cards, keep, drop, process, parameters=()):
    """Each card of file_cards as ('keep' or 'drop', card, absolute path or None)."""
    keep = [entry.format(process=process) for entry in keep]
    drop = [entry.format(process=process) for entry in drop]
    expected = {name: 0 for name in keep + drop}
    seen_parameters = {name: 0 for name in parameters}
    sorted_cards = []
    for card in file_cards:
        relative = _included(card)
        if relative is not None and relative in expected:
            expected[relative] += 1
            verdict = "keep" if relative in keep else "drop"
            sorted_cards.append((verdict, card, _absolute(card, relative)))
            continue
        if parameters and re.match(r"^\.param\s", card.text, re.I):
            names = [name.lower() for name in ASSIGNMENT.findall(_values_removed(card.text[len(".param"):]))]
            if names and all(name in seen_parameters for name in names):
                for name in names:
                    seen_parameters[name] += 1
                sorted_cards.append(("keep", card, None))
                continue
        raise ModelError(f"card {card} is on neither the keep list nor the drop list of drubank.models")
    for name, count in list(expected.items()) + list(seen_parameters.items()):
        if count != 1:
            where = file_cards[0].path if file_cards else "the section"
            raise ModelError(f"{where}: {name} appears {count} times in process {process}, expected once")
    return sorted_cards


def _derive(library, process):
    section = _sort(_section(library, process), SECTION_KEEP, SECTION_DROP, process, SECTION_PARAMETERS)
    corner_path = (library.parent / CORNER.format(process=process)).resolve()
    corner = _sort(cards(corner_path), CORNER_KEEP, CORNER_DROP, process)

    kept_cards, kept_files, dropped_files = [], [], []
    for verdict, card, path in section + corner:
        if verdict == "drop":
            dropped_files.append(path)
        elif path is None:
            kept_cards.append(card)
        else:
            kept_files.append(path)
            kept_cards.append(Card(f".include {path}", card.path, card.line))
    for path in kept_files:
        _read(path)
    return kept_cards, kept_files, dropped_files


# OVERLAP GUARD

def _definitions(card):
    """Names a top-level card defines, as (kind, name) pairs."""
    words = card.text.split()
    keyword = words[0].lower()
    rest = card.text[len(words[0]):]
    if keyword == ".param":
        return [(".param", name.lower()) for name in ASSIGNMENT.findall(_values_removed(rest))]
    if keyword in (".subckt", ".model") and len(words) > 1:
        return [(keyword, words[1].lower())]
    if keyword == ".func" and len(words) > 1:
        return [(".func", re.split(r"[({\s]", rest.strip(), 1)[0].lower())]
    if keyword in (".option", ".options"):
        settings = re.sub(r"\s*=\s*", "=", rest).split()
        return [(".option", setting.split("=", 1)[0].lower()) for setting in settings]
    if keyword == ".global":
        return [(".global", node.lower()) for node in words[1:]]
    if keyword == ".temp":
        return [(".temp", "")]
    return None


def _walk(path, visited, found):
    """Top-level definitions of path and of every file it includes, in load order."""
    if path in visited:
        return
    visited.add(path)
    depth = 0
    for card in cards(path):
        keyword = card.text.split()[0].lower()
        if not keyword.startswith("."):
            continue
        if keyword in (".include", ".inc"):
            relative = _included(card)
            if relative is None:
                raise ModelError(f"unreadable include card {card}")
            _walk(_absolute(card, relative), visited, found)
        elif keyword == ".subckt":
            if depth == 0:
                found.extend((definition, card) for definition in _definitions(card))
            depth += 1
        elif keyword == ".ends":
            depth -= 1
            if depth < 0:
                raise ModelError(f".ends without .subckt at {card}")
        elif keyword in (".param", ".model", ".func", ".option", ".options", ".global", ".temp"):
            if depth == 0:
                found.extend((definition, card) for definition in _definitions(card))
        else:
            raise ModelError(f"card {card} is not one the overlap guard of drubank.models can read")


def _scale_shape(card):
    if not card.text.lower().startswith(".option"):
        return None
    for shape, pattern in enumerate(SCALE_CARDS):
        match = pattern.match(re.sub(r"\s+", " ", card.text))
        if match:
            return shape, match.group(1).lower()
    return None


def _guard(kept_cards, kept_files, dropped_files):
    kept_visited, kept = set(), []
    for card in kept_cards:
        if _included(card) is None:
            kept.extend((definition, card) for definition in _definitions(card))
    for path in kept_files:
        _walk(path, kept_visited, kept)

    # a file both sides load is kept
    dropped_visited, dropped = set(kept_visited), []
    for path in dropped_files:
        _walk(path, dropped_visited, dropped)

    kept_by_name = {}
    for definition, card in kept:
        kept_by_name.setdefault(definition, card)
    kept_scales = {}
    for _, card in kept:
        scale = _scale_shape(card)
        if scale is not None:
            kept_scales.setdefault(scale[0], (scale[1], card))

    for definition, card in dropped:
        scale = _scale_shape(card)
        if scale is not None:
            shape, value = scale
            if shape not in kept_scales:
                raise ModelError(f"dropped scale card {card} is not repeated in the kept models")
            if kept_scales[shape][0] != value:
                raise ModelError(f"dropped scale card {card} differs from kept card {kept_scales[shape][1]}")
            continue
        if definition in kept_by_name:
            raise ModelError(f"{definition[0]} {definition[1]} is defined by dropped card {card} "
                             f"and by kept card {kept_by_name[definition]}")


# INTERFACE

@lru_cache(maxsize=None)
def _kept(library, process):
    kept_cards, kept_files, dropped_files = _derive(library, process)
    _guard(kept_cards, kept_files, dropped_files)
    return Kept(tuple(card.text for card in kept_cards), tuple(kept_files))


def kept(process, library=None):
    """Model cards a deck loads for a process in place of the kit's .lib section."""
    library = Path(library) if library is not None else kit.models()
    return _kept(library.resolve(), process)
