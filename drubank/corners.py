import tomllib
from dataclasses import dataclass
from pathlib import Path

from drubank import kit
from drubank.liberty.header import read_header

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "drubank.limits.toml"

# KIT HEADERS
# The kit ships no 27 C or 87 C Liberty, so each corner reads the nearest
# header of its process; only tt_025C_1v80 lies within 2 C for comparison.
KIT_HEADER = {
    "tt_027C_1v80": "tt_025C_1v80",
    "tt_087C_1v80": "tt_100C_1v80",
    "ss_027C_1v60": "ss_100C_1v60",
    "ss_087C_1v60": "ss_100C_1v60",
    "ff_027C_1v95": "ff_100C_1v95",
    "ff_087C_1v95": "ff_100C_1v95",
}
KIT_TABLES = {"tt_027C_1v80": "tt_025C_1v80"}


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def kit_header(self):
        return KIT_HEADER[self.name]

    @property
    def kit_tables(self):
        return KIT_TABLES.get(self.name)


def _corner(entry, limits):
    try:
        corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
    except (KeyError, TypeError, ValueError) as error:
        raise CornerError(f"limits file {limits}: corner entry {entry!r} is incomplete ({error})") from None
    if corner.name not in KIT_HEADER:
        raise CornerError(f"corner {corner.name} has no kit header in drubank.corners")

    # name against values
    expected = f"{corner.process}_{corner.temp:03.0f}C_{corner.vdd:.2f}".replace(".", "v")
    if corner.name != expected:
        raise CornerError(f"limits file {limits}: corner {corner.name} gives process {corner.process}, "
                          f"vdd {corner.vdd} and temp {corner.temp}, which name {expected}")
    return corner


def corners(limits=LIMITS):
    try:
        data = tomllib.loads(Path(limits).read_text())
    except FileNotFoundError:
        raise CornerError(f"limits file {limits} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"limits file {limits} is not valid TOML ({error})") from None
    entries = data.get("corner", [])
    if not isinstance(entries, list):
        raise CornerError(f"limits file {limits}: corner must be an array of tables")
    table = {}
    for entry in entries:
        corner = _corner(entry, limits)
        if corner.name in table:
            raise CornerError(f"limits file {limits} lists corner {corner.name} twice")
        table[corner.name] = corner
    if not table:
        raise CornerError(f"limits file {limits} lists no corner")
    return table


def corner(name, limits=LIMITS):
    table = corners(limits)
    if name not in table:
        raise CornerError(f"unknown corner {name!r}; the specification has {', '.join(table)}")
    return table[name]


# KIT HEADER VALUES

def kit_header(corner):
    return read_header(kit.liberty(corner.kit_header), corner.name, corner.vdd, corner.temp)


def thresholds(header):
    return {
        "input_rise": header["input_threshold_pct_rise"] / 100,
        "input_fall": header["input_threshold_pct_fall"] / 100,
        "output_rise": header["output_threshold_pct_rise"] / 100,
        "output_fall": header["output_threshold_pct_fall"] / 100,
        "slew_lower_rise": header["slew_lower_threshold_pct_rise"] / 100,
        "slew_upper_rise": header["slew_upper_threshold_pct_rise"] / 100,
        "slew_lower_fall": header["slew_lower_threshold_pct_fall"] / 100,
        "slew_upper_fall": header["slew_upper_threshold_pct_fall"] / 100,
        "slew_derate": header["slew_derate_from_library"],
    }
