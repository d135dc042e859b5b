import math


def is_number(value):
    """A finite int or float; bools and NaN are not numbers here."""
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def number(error, path, key, value):
    """value as a float, or error naming the file and the key."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise error(f"{path}: {key} is {value!r}, not a number")
    if not math.isfinite(value):
        raise error(f"{path}: {key} is {value!r}, not a finite number")
    return float(value)
