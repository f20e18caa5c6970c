"""Liberty Boolean expressions."""

import itertools
import re


class ExpressionError(ValueError):
    pass


_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")
_BINARY = {"&": "and", "*": "and", "^": "xor", "|": "or", "+": "or"}
_PRECEDENCE = {"or": 1, "xor": 2, "and": 3}


def _tokens(text):
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        name, constant, symbol = match.groups()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", constant == "1"))
        elif symbol in "!'()" or symbol in _BINARY:
            tokens.append(("symbol", symbol))
        else:
            raise ExpressionError(f"unexpected {symbol!r} in {text!r}")
        position = match.end()
    return tokens


class _Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise ExpressionError(f"expression ends too early: {self.text!r}")
        self.position += 1
        return token

    def binary(self, least):
        left = self.unary()
        while True:
            token = self.peek()
            if token is None or token[0] != "symbol" or token[1] not in _BINARY:
                return left
            operator = _BINARY[token[1]]
            if _PRECEDENCE[operator] < least:
                return left
            self.take()
            right = self.binary(_PRECEDENCE[operator] + 1)
            left = (operator, left, right)

    def unary(self):
        kind, value = self.take()
        if kind == "symbol" and value == "!":
            node = ("not", self.unary())
        elif kind == "symbol" and value == "(":
            node = self.binary(1)
            if self.take() != ("symbol", ")"):
                raise ExpressionError(f"unbalanced parentheses in {self.text!r}")
        elif kind == "name":
            node = ("var", value)
        elif kind == "const":
            node = ("const", value)
        else:
            raise ExpressionError(f"unexpected {value!r} in {self.text!r}")
        while self.peek() == ("symbol", "'"):
            self.take()
            node = ("not", node)
        return node


def parse(text):
    if not isinstance(text, str) or not text.strip():
        raise ExpressionError(f"empty expression: {text!r}")
    parser = _Parser(text)
    node = parser.binary(1)
    if parser.peek() is not None:
        raise ExpressionError(f"unexpected {parser.peek()[1]!r} in {text!r}")
    return node


def variables(node):
    if node[0] == "var":
        return {node[1]}
    if node[0] == "const":
        return set()
    return set().union(*(variables(child) for child in node[1:]))


def evaluate(node, values):
    kind = node[0]
    if kind == "var":
        if node[1] not in values:
            raise ExpressionError(f"no value for {node[1]}")
        return bool(values[node[1]])
    if kind == "const":
        return node[1]
    if kind == "not":
        return not evaluate(node[1], values)
    left, right = evaluate(node[1], values), evaluate(node[2], values)
    if kind == "and":
        return left and right
    if kind == "or":
        return left or right
    return left != right


def to_verilog(node):
    kind = node[0]
    if kind == "var":
        return node[1]
    if kind == "const":
        return "1'b1" if node[1] else "1'b0"
    if kind == "not":
        return "~" + to_verilog(node[1])
    symbol = {"and": "&", "or": "|", "xor": "^"}[kind]
    return f"({to_verilog(node[1])} {symbol} {to_verilog(node[2])})"


def all_states(pins):
    return [dict(zip(pins, values)) for values in itertools.product((False, True), repeat=len(pins))]
