"""Boolean functions in Liberty syntax"""

import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(.))")


class FunctionError(Exception):
    pass


def _tokens(text):
    tokens = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise FunctionError(f"cannot read {text!r}")
        name, symbol = match.groups()
        if symbol is not None and symbol not in "!&|^()*+'":
            raise FunctionError(f"unknown symbol {symbol!r} in {text!r}")
        tokens.append(name if name is not None else symbol)
        position = match.end()
    return tokens


class Function:
    """A Liberty function string, evaluated by recursive descent"""

    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.variables = sorted({token for token in self.tokens if token[0].isalpha() or token[0] == "_"})
        self.evaluate({name: False for name in self.variables})

    def evaluate(self, values):
        self._values = values
        self._position = 0
        result = self._or()
        if self._position != len(self.tokens):
            raise FunctionError(f"trailing text in {self.text!r}")
        return result

    def _peek(self):
        return self.tokens[self._position] if self._position < len(self.tokens) else None

    def _take(self):
        token = self._peek()
        self._position += 1
        return token

    def _or(self):
        value = self._xor()
        while self._peek() in ("|", "+"):
            self._take()
            value = self._xor() or value
        return value

    def _xor(self):
        value = self._and()
        while self._peek() == "^":
            self._take()
            value = value != self._and()
        return value

    def _and(self):
        value = self._not()
        while True:
            token = self._peek()
            if token in ("&", "*"):
                self._take()
            elif token is None or token in ("|", "+", "^", ")", "'"):
                break
            value = self._not() and value
        return value

    def _not(self):
        if self._peek() == "!":
            self._take()
            return not self._not()
        value = self._atom()
        while self._peek() == "'":
            self._take()
            value = not value
        return value

    def _atom(self):
        token = self._take()
        if token == "(":
            value = self._or()
            if self._take() != ")":
                raise FunctionError(f"unbalanced parentheses in {self.text!r}")
            return value
        if token is None or not (token[0].isalpha() or token[0] == "_"):
            raise FunctionError(f"unexpected {token!r} in {self.text!r}")
        if token not in self._values:
            raise FunctionError(f"no value for {token}")
        return bool(self._values[token])


def sensitising_states(function, pin, inputs):
    """Side-input states in which a change of pin changes the output, with the sense"""
    others = [name for name in inputs if name != pin]
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        low = function.evaluate({**side, pin: 0})
        high = function.evaluate({**side, pin: 1})
        if low != high:
            states.append((side, "positive" if high else "negative"))
    return states

