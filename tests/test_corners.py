import pytest

from drubank import corners
from drubank.corners import KIT_HEADER, Corner, CornerError, corner

SIGNOFF = {
    "tt_027C_1v80": ("tt", 1.80, 27.0),
    "tt_087C_1v80": ("tt", 1.80, 87.0),
    "ss_027C_1v60": ("ss", 1.60, 27.0),
    "ss_087C_1v60": ("ss", 1.60, 87.0),
    "ff_027C_1v95": ("ff", 1.95, 27.0),
    "ff_087C_1v95": ("ff", 1.95, 87.0),
}


def limits_file(folder, *entries):
    text = 'kind = "models"\n'
    for name, process, vdd, temp in entries:
        text += f'\n[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
    path = folder / "limits.toml"
    path.write_text(text)
    return path


# SIGNOFF CORNERS

def test_signoff_corners_load():
    table = corners.corners()
    assert list(table) == list(SIGNOFF)
    for name, (process, vdd, temp) in SIGNOFF.items():
        assert table[name] == Corner(name, process, vdd, temp)


@pytest.mark.parametrize("name", list(SIGNOFF))
def test_each_corner_by_name(name):
    found = corner(name)
    assert (found.process, found.vdd, found.temp) == SIGNOFF[name]
    assert found.kit_header == KIT_HEADER[name]
    assert found.kit_header.startswith(found.process + "_")


def test_kit_tables_only_at_typical():
    assert corner("tt_027C_1v80").kit_tables == "tt_025C_1v80"
    assert [name for name in SIGNOFF if corner(name).kit_tables] == ["tt_027C_1v80"]


def test_unknown_corner_names_the_known_ones():
    with pytest.raises(CornerError, match="nokit_corner") as error:
        corner("nokit_corner")
    for name in SIGNOFF:
        assert name in str(error.value)


# BAD LIMITS FILES

def test_missing_limits_file(tmp_path):
    with pytest.raises(CornerError, match="is missing"):
        corners.corners(tmp_path / "absent.toml")
    with pytest.raises(CornerError, match="is missing"):
        corner("tt_027C_1v80", tmp_path / "absent.toml")


def test_corner_without_kit_header(tmp_path):
    path = limits_file(tmp_path, ("tt_027C_1v80", "tt", 1.80, 27), ("tt_050C_1v80", "tt", 1.80, 50))
    with pytest.raises(CornerError, match="tt_050C_1v80 has no kit header"):
        corners.corners(path)


def test_limits_file_without_corners(tmp_path):
    with pytest.raises(CornerError, match="lists no corner"):
        corners.corners(limits_file(tmp_path))


def test_limits_file_not_toml(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt_027C_1v80\n')
    with pytest.raises(CornerError, match="not valid TOML"):
        corners.corners(path)


@pytest.mark.parametrize("body", [
    'name = "tt_027C_1v80"\nprocess = "tt"\ntemp = 27\n',
    'name = "tt_027C_1v80"\nprocess = "tt"\nvdd = "high"\ntemp = 27\n',
])
def test_incomplete_corner_entry(tmp_path, body):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]]\n" + body)
    with pytest.raises(CornerError, match="is incomplete"):
        corners.corners(path)


def test_corner_listed_twice(tmp_path):
    path = limits_file(tmp_path, ("tt_027C_1v80", "tt", 1.80, 27), ("tt_027C_1v80", "tt", 1.80, 27))
    with pytest.raises(CornerError, match="tt_027C_1v80 twice"):
        corners.corners(path)


@pytest.mark.parametrize("entry", [
    ("tt_027C_1v80", "ss", 1.80, 27),
    ("tt_027C_1v80", "tt", 1.60, 27),
    ("tt_027C_1v80", "tt", 1.80, 87),
    ("ss_087C_1v60", "ss", 1.60, 27),
])
def test_values_disagree_with_name(tmp_path, entry):
    with pytest.raises(CornerError, match="which name"):
        corners.corners(limits_file(tmp_path, entry))
