"""The locked specification of the chopper amplifier, checked as it is read."""

from dataclasses import dataclass
from pathlib import Path

from titrello.checks import number, read_toml

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "chopper_amp.limits.toml"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
EXTRACTIONS = ("typical", "high", "low")
CORNER_KEYS = ("name", "process", "vdd", "temp", "res", "cap")


class SpecError(ValueError):
    """A specification file that can't be used for sign-off."""


# the limits file gives these only in its header comment, so the benches take them from here
@dataclass(frozen=True)
class BenchConditions:
    input_common_mode_v: float = 0.2
    source_resistance_ohm: float = 1e3
    load_capacitance_f: float = 2e-12
    reference_current_a: float = 1e-6
    clock_duty_cycle: float = 0.5


BENCH = BenchConditions()


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float | None = None
    max: float | None = None
    unit: str = ""
    about: str = ""
    samples: int | None = None
    statistic: str | None = None
    corners: tuple[str, ...] | None = None
    stretch: bool = False


@dataclass(frozen=True)
class Specification:
    path: Path
    kind: str
    kit: str
    corners: tuple[Corner, ...]
    rows: tuple[Row, ...]

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SpecError(f"{self.path}: corner {name!r} is not defined")

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise SpecError(f"{self.path}: spec row {name!r} is not defined")


def _number(path, key, value):
    return number(SpecError, path, key, value)


def _text(path, key, value):
    if not isinstance(value, str) or not value:
        raise SpecError(f"{path}: {key} is {value!r}, not a non-empty string")
    return value


def _tables(path, document, key):
    tables = document.get(key, [])
    if not isinstance(tables, list) or not all(isinstance(table, dict) for table in tables):
        raise SpecError(f"{path}: {key} is not an array of tables")
    return tables


def _corner(path, index, entry):
    if "name" not in entry:
        raise SpecError(f"{path}: corner #{index} has no name")
    where = f"corner.{_text(path, f'corner #{index}.name', entry['name'])}"

    unknown = sorted(set(entry) - set(CORNER_KEYS))
    if unknown:
        raise SpecError(f"{path}: {where}.{unknown[0]} is not a known field")
    for key in ("process", "vdd", "temp"):
        if key not in entry:
            raise SpecError(f"{path}: {where}.{key} is missing")

    if entry["process"] not in PROCESSES:
        raise SpecError(f"{path}: {where}.process is {entry['process']!r}, not one of {', '.join(PROCESSES)}")
    for key in ("res", "cap"):
        if entry.get(key, "typical") not in EXTRACTIONS:
            raise SpecError(f"{path}: {where}.{key} is {entry[key]!r}, not one of {', '.join(EXTRACTIONS)}")

    return Corner(
        name=entry["name"],
        process=entry["process"],
        vdd=_number(path, f"{where}.vdd", entry["vdd"]),
        temp=_number(path, f"{where}.temp", entry["temp"]),
        res=entry.get("res", "typical"),
        cap=entry.get("cap", "typical"),
    )


def _row(path, index, entry, corner_names):
    if "name" not in entry:
        raise SpecError(f"{path}: spec row #{index} has no name")
    name = _text(path, f"spec row #{index}.name", entry["name"])
    where = f"spec.{name}"
    if "figure" not in entry:
        raise SpecError(f"{path}: {where}.figure is missing")

    # limits
    if "min" not in entry and "max" not in entry:
        raise SpecError(f"{path}: {where} has neither min nor max")
    low = _number(path, f"{where}.min", entry["min"]) if "min" in entry else None
    high = _number(path, f"{where}.max", entry["max"]) if "max" in entry else None
    if low is not None and high is not None and low > high:
        raise SpecError(f"{path}: {where}.min is {low}, above its max of {high}")

    # corners of its own
    corners = entry.get("corners")
    if corners is not None:
        if not isinstance(corners, list) or not corners or not all(isinstance(item, str) for item in corners):
            raise SpecError(f"{path}: {where}.corners is {corners!r}, not a list of corner names")
        for corner in corners:
            if corner not in corner_names:
                raise SpecError(f"{path}: {where}.corners names {corner!r}, which is not a defined corner")
        corners = tuple(corners)

    # mismatch and stretch
    samples = entry.get("samples")
    if samples is not None and (isinstance(samples, bool) or not isinstance(samples, int) or samples < 1):
        raise SpecError(f"{path}: {where}.samples is {samples!r}, not a whole number of at least 1")
    stretch = entry.get("stretch", False)
    if not isinstance(stretch, bool):
        raise SpecError(f"{path}: {where}.stretch is {stretch!r}, not true or false")
    statistic = entry.get("statistic")
    if statistic is not None:
        _text(path, f"{where}.statistic", statistic)

    return Row(
        name=name,
        figure=_text(path, f"{where}.figure", entry["figure"]),
        min=low,
        max=high,
        unit=_text(path, f"{where}.unit", entry["unit"]) if "unit" in entry else "",
        about=_text(path, f"{where}.about", entry["about"]) if "about" in entry else "",
        samples=samples,
        statistic=statistic,
        corners=corners,
        stretch=stretch,
    )


def _unique(path, table, names):
    seen = set()
    for name in names:
        if name in seen:
            raise SpecError(f"{path}: {table} {name!r} is defined twice")
        seen.add(name)


def load_spec(path=LIMITS):
    path = Path(path)
    document = read_toml(SpecError, path)

    corners = tuple(_corner(path, index, entry)
                    for index, entry in enumerate(_tables(path, document, "corner"), start=1))
    if not corners:
        raise SpecError(f"{path}: no corner is defined")
    _unique(path, "corner", (corner.name for corner in corners))

    names = {corner.name for corner in corners}
    rows = tuple(_row(path, index, entry, names)
                 for index, entry in enumerate(_tables(path, document, "spec"), start=1))
    _unique(path, "spec row", (row.name for row in rows))

    for key in ("kind", "kit"):
        if key not in document:
            raise SpecError(f"{path}: {key} is missing")

    return Specification(
        path=path,
        kind=_text(path, "kind", document["kind"]),
        kit=_text(path, "kit", document["kit"]),
        corners=corners,
        rows=rows,
    )


def own_rows(config_path, prefix=""):
    """The [[spec]] rows of a sign-off configuration whose names start with prefix, checked as the
    specification's are; the configuration's other keys are left to signoff."""
    config_path = Path(config_path)
    document = read_toml(SpecError, config_path)
    corner_names = {corner.name for corner in load_spec().corners}
    rows = [_row(config_path, index, entry, corner_names)
            for index, entry in enumerate(_tables(config_path, document, "spec"), start=1)
            if isinstance(entry.get("name"), str) and entry["name"].startswith(prefix)]
    if not rows:
        raise SpecError(f"{config_path}: no spec row starts with {prefix!r}")
    _unique(config_path, "spec row", [row.name for row in rows])
    return tuple(rows)
