"""A strict reader of Liberty text: groups, simple attributes and complex attributes.

The kit comparison needs only the timing tables, but it must refuse a file that it cannot read whole, so every
statement is parsed and anything unexpected raises LibertyError with its line number.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+')


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: list
    line: int
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def value(self, name, default=None):
        """A simple or complex attribute given once; several values are an error."""
        values = self.attributes.get(name)
        if values is None:
            if default is not None:
                return default
            raise LibertyError(f"line {self.line}: {self.kind} {self.name} has no attribute {name}")
        if len(values) != 1:
            raise LibertyError(f"line {self.line}: {self.kind} {self.name} gives {name} {len(values)} times")
        return values[0]

    @property
    def name(self):
        return self.args[0] if self.args else ""


def _tokens(text):
    """(token, line) pairs, after comments and line continuations are removed."""
    if text.count("/*") != text.count("*/"):
        raise LibertyError("a comment is not closed")
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match[0].count("\n"), text, flags=re.S)
    text = re.sub(r"\\\r?\n", " \n", text)
    found = []
    for number, line in enumerate(text.split("\n"), start=1):
        position = 0
        for match in TOKEN.finditer(line):
            if line[position:match.start()].strip():
                raise LibertyError(f"line {number}: cannot read {line[position:match.start()].strip()!r}")
            found.append((match[0], number))
            position = match.end()
        if line[position:].strip():
            raise LibertyError(f"line {number}: cannot read {line[position:].strip()!r}")
    return found


def _unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse(text):
    """The top group of a Liberty text, normally library (NAME)."""
    tokens = _tokens(text)
    at = 0

    def peek():
        return tokens[at] if at < len(tokens) else (None, tokens[-1][1] if tokens else 0)

    def take(expected=None):
        nonlocal at
        token, line = peek()
        if token is None:
            raise LibertyError(f"line {line}: the text ends inside a statement")
        if expected is not None and token != expected:
            raise LibertyError(f"line {line}: expected {expected!r}, found {token!r}")
        at += 1
        return token, line

    def arguments():
        take("(")
        args, current = [], []
        while peek()[0] != ")":
            token, line = take()
            if token in ("{", "}", ";", ":", "("):
                raise LibertyError(f"line {line}: {token!r} inside an argument list")
            if token == ",":
                args.append(" ".join(current))
                current = []
            else:
                current.append(_unquote(token))
        take(")")
        if current or args:
            args.append(" ".join(current))
        return args

    def body(group):
        while True:
            token, line = peek()
            if token is None:
                raise LibertyError(f"line {group.line}: group {group.kind} is not closed")
            if token == "}":
                take()
                return
            name, line = take()
            if not re.fullmatch(r"[A-Za-z_][\w.]*", name):
                raise LibertyError(f"line {line}: {name!r} cannot start a statement")
            following = peek()[0]
            if following == ":":
                take()
                words = []
                while peek()[0] != ";":
                    word, where = take()
                    if where != line or word in ("{", "}", ":"):
                        raise LibertyError(f"line {line}: attribute {name} does not end with ';' on its line")
                    words.append(_unquote(word))
                take(";")
                if not words:
                    raise LibertyError(f"line {line}: attribute {name} has no value")
                group.attributes.setdefault(name, []).append(" ".join(words))
            elif following == "(":
                args = arguments()
                if peek()[0] == "{":
                    take()
                    child = Group(name, args, line)
                    body(child)
                    group.groups.append(child)
                else:
                    take(";")
                    group.attributes.setdefault(name, []).append(args)
            else:
                raise LibertyError(f"line {line}: {name} is followed by {following!r}")

    kind, line = take()
    args = arguments()
    take("{")
    top = Group(kind, args, line)
    body(top)
    if at != len(tokens):
        raise LibertyError(f"line {tokens[at][1]}: text after the end of {kind} {top.name}")
    return top


def read(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"cannot read {path}: {kit.unreadable(error)}") from error
    try:
        return parse(text)
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from error


def numbers(text, where):
    """The floats of a comma-separated index or values row."""
    try:
        return [float(word) for word in text.split(",")]
    except ValueError as error:
        raise LibertyError(f"{where}: {text!r} is not a list of numbers") from error
