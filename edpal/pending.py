"""Rows of signoff/pending"""

from pathlib import Path

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"


class PendingError(Exception):
    pass


def rows(path=PENDING):
    """Key and reason of every row, refusing a row without a reason or a key listed twice"""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no pending list")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        words = text.split(None, 1)
        if len(words) != 2:
            raise PendingError(f"{path}:{number}: {words[0]} has no reason")
        if words[0] in found:
            raise PendingError(f"{path}:{number}: {words[0]} is listed twice")
        found[words[0]] = words[1]
    return found


def listed(prefix, path=PENDING):
    """Keys of the rows under one prefix, with the prefix cut off"""
    return {key[len(prefix):]: reason for key, reason in rows(path).items() if key.startswith(prefix)}


def judge(records, prefix, path=PENDING, unlisted=None, listed_hold="holds but is listed",
          stale="names no record"):
    """Listed misses of records that carry key and holds, and the problems found

    A problem is a key judged twice, a miss that is not listed, a listed record that
    holds, and a listing under the prefix that names no record.
    """
    rows_found = listed(prefix, path)
    problems, misses, keys = [], [], set()
    for record in records:
        if record.key in keys:
            problems.append(f"{record.key} is judged twice")
        keys.add(record.key)
        reason = rows_found.get(record.key)
        if record.holds and reason is not None:
            problems.append(f"{record.key} {listed_hold} in {path}")
        elif not record.holds and reason is None:
            problems.append(unlisted(record) if unlisted else f"{prefix}{record.key} misses and is not listed in {path}")
        elif not record.holds:
            misses.append((record, reason))
    problems += [f"{prefix}{key} in {path} {stale}" for key in rows_found if key not in keys]
    return misses, problems

