import math
import tomllib
from pathlib import Path


def is_number(value):
    """A finite int or float; bools and NaN are not numbers here."""
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def read_text(error, path):
    """The file's text, or error naming it when it can't be read."""
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as failure:
        raise error(f"{path}: can't be read ({getattr(failure, 'strerror', None) or failure})") from failure


def read_toml(error, path):
    """The parsed file, or error naming it when it can't be read or parsed."""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as failure:
        raise error(f"{path}: can't be read ({failure.strerror or failure})") from failure
    except UnicodeDecodeError as failure:
        raise error(f"{path}: not valid TOML, can't be read as UTF-8 ({failure.reason})") from failure
    except tomllib.TOMLDecodeError as failure:
        raise error(f"{path}: not valid TOML ({failure})") from failure


def number(error, path, key, value):
    """value as a float, or error naming the file and the key."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise error(f"{path}: {key} is {value!r}, not a number")
    if not math.isfinite(value):
        raise error(f"{path}: {key} is {value!r}, not a finite number")
    return float(value)


def finite(error, name, value):
    """value as a float, or error naming it."""
    if not is_number(value):
        raise error(f"{name} must be a finite number, not {value!r}")
    return float(value)


def positive(error, name, value):
    """value as a float above zero, or error naming it."""
    if not is_number(value) or value <= 0:
        raise error(f"{name} must be a positive finite number, not {value!r}")
    return float(value)
