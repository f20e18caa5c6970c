"""Reading and writing Liberty text."""

import re
from dataclasses import dataclass, field


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: list
    line: int
    attributes: dict = field(default_factory=dict)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def children(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.args[:1] == [name])]

    def complex_values(self, name):
        found = [args for key, args in self.complex if key == name]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {' '.join(self.args)} (line {self.line}): {len(found)} {name}, not one")
        return found[0]

    def attribute(self, name):
        if name not in self.attributes:
            raise LibertyError(f"{self.kind} {' '.join(self.args)} (line {self.line}) has no {name}")
        return self.attributes[name]


_TOKEN = re.compile(r'/\*.*?\*/|//[^\n]*|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"\\]+|\\|\s+', re.S)


def _tokens(text):
    position = 0
    line = 1
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"line {line}: cannot read {text[position:position + 20]!r}")
        token = match.group()
        if token.startswith("/*") or token.startswith("//") or token.isspace() or token == "\\":
            pass
        elif token.startswith('"'):
            yield line, "string", token[1:-1].replace("\\\n", "").replace("\\", "")
        elif token in "(){}:;,":
            yield line, token, token
        else:
            yield line, "word", token
        line += token.count("\n")
        position = match.end()


def _unquote_list(value):
    return value.replace("\n", " ")


class _Parser:
    def __init__(self, text):
        self.tokens = list(_tokens(text))
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None, None)

    def take(self, *kinds):
        token = self.peek()
        if token[0] is None:
            raise LibertyError("the text ends inside a group")
        if kinds and token[1] not in kinds:
            raise LibertyError(f"line {token[0]}: expected {' or '.join(kinds)}, found {token[2]!r}")
        self.position += 1
        return token

    def arguments(self):
        self.take("(")
        args = []
        while self.peek()[1] != ")":
            line, kind, value = self.take("word", "string")
            args.append(_unquote_list(value))
            if self.peek()[1] == ",":
                self.take(",")
        self.take(")")
        return args

    def group_body(self, group):
        self.take("{")
        while self.peek()[1] != "}":
            self.statement(group)
        self.take("}")

    def statement(self, group):
        line, kind, name = self.take("word")
        if self.peek()[1] == ":":
            self.take(":")
            words = []
            while self.peek()[1] in ("word", "string"):
                words.append(self.take()[2])
            if not words:
                raise LibertyError(f"line {line}: {name} has no value")
            self.take(";")
            if name in group.attributes:
                raise LibertyError(f"line {line}: {name} is given twice in {group.kind} {' '.join(group.args)}")
            group.attributes[name] = " ".join(words)
            return
        args = self.arguments()
        if self.peek()[1] == "{":
            child = Group(name, args, line)
            self.group_body(child)
            group.groups.append(child)
        else:
            self.take(";")
            group.complex.append((name, args))


def parse(text):
    parser = _Parser(text)
    top = Group("file", [], 1)
    while parser.peek()[0] is not None:
        parser.statement(top)
    if len(top.groups) != 1 or top.groups[0].kind != "library":
        raise LibertyError("the text holds no single library group")
    return top.groups[0]


def numbers(text, what):
    try:
        values = [float(v) for v in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"{what}: {text!r} is not a list of numbers") from None
    if not values:
        raise LibertyError(f"{what}: no numbers")
    return values


def table(group, rows, columns):
    """The values of a table group as a list of rows, checked against its index lengths."""
    values = [numbers(row, f"{group.kind} values") for row in group.complex_values("values")]
    if len(values) != rows or any(len(row) != columns for row in values):
        raise LibertyError(f"{group.kind} (line {group.line}): values are not {rows} x {columns}")
    return values


def number(value):
    return f"{value:.6g}"


def quoted_list(values):
    return '"' + ", ".join(number(v) for v in values) + '"'


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def attribute(self, name, value):
        self.line(f"{name} : {value};")

    def open(self, kind, *args):
        self.line(f"{kind} ({', '.join(args)}) {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def table(self, kind, template, index_1, values, index_2=None):
        self.open(kind, template)
        self.line(f"index_1 ({quoted_list(index_1)});")
        if index_2 is not None:
            self.line(f"index_2 ({quoted_list(index_2)});")
        rows = [quoted_list(row) for row in values]
        self.line("values ( \\")
        for i, row in enumerate(rows):
            self.line(f"  {row}{', ' if i < len(rows) - 1 else ' '}\\")
        self.line(");")
        self.close()

    def text(self):
        return "\n".join(self.lines) + "\n"
