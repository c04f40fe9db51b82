"""Result lines of a characterisation session"""

import math
import re

PREFIX = "RESULT"
LINE = re.compile(r"^RESULT\s")


class ParseError(Exception):
    pass


def result_key(kind, ident, point):
    point = float(point)
    if not point.is_integer():
        raise ValueError(f"point {point} is not a whole number")
    return (kind, int(ident), int(point))


def number_value(number, field, word, error=ParseError):
    """A finite number printed for a field on a given line, or the error"""
    try:
        value = float(word)
    except ValueError:
        raise error(f"line {number}: {field} = {word!r} is not a number") from None
    if not math.isfinite(value):
        raise error(f"line {number}: {field} is {word}")
    return value


def parse(text, expected):
    """Values of every expected result line, keyed by (kind, id, point)

    expected maps each key to its field names. A missing, repeated or unreadable
    line is refused, and so is a line nobody asked for.
    """
    results = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not LINE.match(line):
            continue
        words = line.split()
        if len(words) < 4:
            raise ParseError(f"line {number}: too short: {line!r}")
        try:
            key = result_key(words[1], words[2], words[3])
        except ValueError:
            raise ParseError(f"line {number}: unreadable key: {line!r}") from None
        if key not in expected:
            raise ParseError(f"line {number}: unexpected result {key}")
        if key in results:
            raise ParseError(f"line {number}: repeated result {key}")
        fields = expected[key]
        numbers = words[4:]
        if len(numbers) != len(fields):
            raise ParseError(f"line {number}: {len(numbers)} values for {len(fields)} fields "
                             f"({', '.join(fields)}); a measurement failed: {line!r}")
        results[key] = {field: number_value(number, field, word) for field, word in zip(fields, numbers)}
    missing = [key for key in expected if key not in results]
    if missing:
        shown = ", ".join(str(key) for key in missing[:5])
        raise ParseError(f"{len(missing)} result lines missing, first {shown}")
    return results
