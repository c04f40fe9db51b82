"""Reader of the pending list"""

import pytest

from types import SimpleNamespace

from edpal.pending import PendingError, judge, listed, rows


def test_committed_list_is_read():
    found = rows()
    assert found and all(reason for reason in found.values())


def test_rows_under_a_prefix(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\n\nratio:a/b  first reason\nratio:a/c  second\nother:x  third\n")
    assert listed("ratio:a/", path) == {"b": "first reason", "c": "second"}


@pytest.mark.parametrize("text, message", [
    ("ratio:a/b\n", "has no reason"),
    ("ratio:a/b  one\nratio:a/b  two\n", "listed twice"),
])
def test_garbled_list_fails(tmp_path, text, message):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(PendingError, match=message):
        rows(path)


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError, match="no pending list"):
        rows(tmp_path / "pending")


# misses judged against the list

def _records(*pairs):
    return [SimpleNamespace(key=key, holds=holds) for key, holds in pairs]


def test_judge_sorts_misses_and_problems(tmp_path):
    path = tmp_path / "pending"
    path.write_text("bench:a  listed miss\nbench:b  listed hold\nbench:z  stale\nother:c  not ours\n")
    misses, problems = judge(_records(("a", False), ("b", True), ("c", False), ("d", True)), "bench:", path)
    assert [(record.key, reason) for record, reason in misses] == [("a", "listed miss")]
    print("\n".join(problems))
    assert len(problems) == 3
    assert "b holds but is listed" in problems[0]
    assert "bench:c misses and is not listed" in problems[1]
    assert "bench:z" in problems[2] and "names no record" in problems[2]


def test_judge_refuses_a_repeated_key(tmp_path):
    path = tmp_path / "pending"
    path.write_text("bench:a  listed miss\n")
    _, problems = judge(_records(("a", False), ("a", False)), "bench:", path)
    assert problems == ["a is judged twice"]


def test_judge_fails_without_a_list(tmp_path):
    with pytest.raises(PendingError):
        judge(_records(("a", True)), "bench:", tmp_path / "none")

