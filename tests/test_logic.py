"""Liberty function strings"""

from types import SimpleNamespace

import pytest

from edpal.char import deck, logic


@pytest.mark.parametrize(
    "text, values, result",
    [
        ("!A", {"A": 0}, True),
        ("A'", {"A": 1}, False),
        ("(S&A1)|(!S&A0)", {"S": 1, "A0": 0, "A1": 1}, True),
        ("(S&A1)|(!S&A0)", {"S": 1, "A0": 1, "A1": 0}, False),
        ("A B", {"A": 1, "B": 1}, True),
        ("A * B + C", {"A": 0, "B": 1, "C": 1}, True),
        ("A ^ B", {"A": 1, "B": 1}, False),
        ("!(A | B)", {"A": 0, "B": 0}, True),
    ],
    ids=["not", "postfix not", "mux picks A1", "mux refuses A0", "space is and", "star and plus", "xor", "nor"],
)
def test_function(text, values, result):
    assert logic.Function(text).evaluate(values) is result


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "unexpected None"),
        ("A &", "unexpected None"),
        ("| A", r"unexpected '\|'"),
        ("!", "unexpected None"),
        ("(A & B", "unbalanced parentheses"),
        ("A & B)", "trailing text"),
        ("A $ B", r"unknown symbol '\$'"),
        ("A = B", "unknown symbol '='"),
        ("()", r"unexpected '\)'"),
    ],
    ids=["empty", "dangling and", "leading or", "lone not", "open", "close", "dollar", "equals", "empty group"],
)
def test_garbled_function_refused(text, message):
    with pytest.raises(logic.FunctionError, match=message):
        logic.Function(text)


def test_missing_value_refused():
    function = logic.Function("A & B")
    with pytest.raises(logic.FunctionError, match="no value for B"):
        function.evaluate({"A": 1})


def test_mux_states():
    function = logic.Function("(S&A1)|(!S&A0)")
    states = logic.sensitising_states(function, "S", ["A0", "A1", "S"])
    print(f"S sensitising states: {states}")
    assert states == [({"A0": 0, "A1": 1}, "positive"), ({"A0": 1, "A1": 0}, "negative")]
    assert logic.sensitising_states(function, "A0", ["A0", "A1", "S"]) == [({"A1": 0, "S": 0}, "positive"),
                                                                        ({"A1": 1, "S": 0}, "positive")]
    assert logic.sensitising_states(logic.Function("!A"), "A", ["A"]) == [({}, "negative")]


def _cell(function, inputs):
    return SimpleNamespace(name="edpal_test_1", inputs=inputs, outputs=["Y"], function={"Y": function}, through=[],
                           levels={}, weak_from={}, drive=1, settle_ns=None, settle_kohm=None)


def test_every_input_planned():
    plan = deck.plan(_cell("A&!B", ["A", "B"]), corner=None)
    print(f"{len(plan.arcs)} arcs planned")
    assert sorted({arc.pin for arc in plan.arcs}) == ["A", "B"]


def test_input_without_effect_refused():
    assert logic.sensitising_states(logic.Function("A"), "B", ["A", "B"]) == []
    with pytest.raises(deck.DeckError, match="no output depends on B"):
        deck.plan(_cell("A", ["A", "B"]), corner=None)
