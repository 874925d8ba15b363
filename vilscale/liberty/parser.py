"""Liberty reader.

One master pattern splits the text into strings, words, punctuation and
comments, and a recursive-descent parser builds the tree from that token
stream. When the caller names the cells it wants, every other cell group of
the library is passed over by brace matching on the raw text (strings and
comments still respected), which is what makes reading the header and a few
cells of a 13 MB kit file quick.
"""

from __future__ import annotations

import bisect
import gzip
import os
import re
import zlib
from collections.abc import Collection

from .tree import Attribute, Comment, ComplexAttribute, Define, Group, LibertyError, is_quoted, unquote

__all__ = ["LibertyError", "parse", "parse_file", "parse_text", "read_text"]

_TOKEN = re.compile(
    r"""
    (?:[ \t\r\n\f\v]+ | \\[ \t]*\r?\n)*
    (?:
        (?P<string> "[^"\\]*(?:\\.[^"\\]*)*" )
      | (?P<word> [A-Za-z0-9_.+\-!&|'$%~^@?=\#<>\[\]]+ )
      | (?P<punct> [{}();:,] )
      | (?P<comment> /\*.*?\*/ )
      | (?P<bad> [^ \t\r\n\f\v] )
    )
    """,
    re.S | re.X,
)

_SKIP = re.compile(r'"[^"\\]*(?:\\.[^"\\]*)*"|/\*.*?\*/|[{}]', re.S)

_EOF = "end of file"


def read_text(path: str | os.PathLike) -> str:
    """Text of a plain or gzipped Liberty file, told apart by the gzip magic bytes."""
    filename = os.fspath(path)
    try:
        with open(filename, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise LibertyError(f"cannot read file: {error.strerror}", filename) from None
    return _decode(data, filename)


def _decode(data: bytes, filename: str) -> str:
    if data[:2] == b"\x1f\x8b":
        try:
            data = gzip.decompress(data)
        except (OSError, EOFError, zlib.error) as error:
            raise LibertyError(f"broken gzip data: {error}", filename) from None
    # surrogateescape keeps stray non-UTF-8 bytes, so the writer can put them back unchanged
    return data.decode("utf-8", "surrogateescape")


def parse_file(path: str | os.PathLike, cells: Collection[str] | None = None) -> Group:
    return _Parser(read_text(path), os.fspath(path), cells).parse()


def parse_text(text: str, cells: Collection[str] | None = None, filename: str | None = None) -> Group:
    return _Parser(text, filename or "<text>", cells).parse()


def parse(source, cells: Collection[str] | None = None) -> Group:
    """Parse a Liberty file or text and return its library group.

    `source` is a path (str or PathLike) or the Liberty text itself; a string
    counts as text when it contains a newline or a brace. With `cells` given,
    only cell groups named in it are built.
    """
    if isinstance(source, os.PathLike):
        return parse_file(source, cells)
    if isinstance(source, bytes):
        return parse_text(_decode(source, "<bytes>"), cells, "<bytes>")
    if isinstance(source, str):
        if source.strip() and "\n" not in source and "{" not in source:
            return parse_file(source, cells)
        return parse_text(source, cells)
    raise TypeError(f"cannot parse Liberty from {type(source).__name__}")


class _Parser:
    def __init__(self, text: str, filename: str, cells: Collection[str] | None):
        self.source = text
        self.filename = filename
        self.cells = None if cells is None else frozenset(cells)
        self.newlines: list[int] | None = None
        self.pending: list[Comment] = []
        self.kind = _EOF
        self.text = ""
        self.pos = 0
        self.stream = _TOKEN.finditer(text)

    # Positions and errors

    def line_at(self, pos: int) -> int:
        if self.newlines is None:
            source = self.source
            newlines = []
            index = source.find("\n")
            while index >= 0:
                newlines.append(index)
                index = source.find("\n", index + 1)
            self.newlines = newlines
        return bisect.bisect_left(self.newlines, pos) + 1

    def error(self, message: str, pos: int | None = None) -> LibertyError:
        return LibertyError(message, self.filename, self.line_at(self.pos if pos is None else pos))

    def describe(self) -> str:
        if self.kind == _EOF:
            return "the end of the file"
        if self.kind == "string":
            text = self.text if len(self.text) <= 40 else self.text[:37] + '..."'
            return f"string {text}"
        return f"'{self.text}'"

    # Tokens

    def advance(self) -> None:
        for match in self.stream:
            kind = match.lastgroup
            if kind == "comment":
                start = match.start(kind)
                self.pending.append(Comment(match.group(kind)[2:-2], self.line_at(start)))
                continue
            if kind == "bad":
                self.pos = match.start(kind)
                self.unknown(match.group(kind))
            self.kind = kind
            self.text = match.group(kind)
            self.pos = match.start(kind)
            return
        self.kind = _EOF
        self.text = ""
        self.pos = len(self.source)

    def unknown(self, char: str) -> None:
        rest = self.source[self.pos:self.pos + 2]
        if char == '"':
            raise self.error("unterminated string")
        if rest == "/*":
            raise self.error("unterminated comment")
        if char == "\\":
            raise self.error("backslash not followed by a line end")
        raise self.error(f"unexpected character {char!r}")

    def seek(self, pos: int) -> None:
        self.stream = _TOKEN.finditer(self.source, pos)
        self.advance()

    def is_punct(self, char: str) -> bool:
        return self.kind == "punct" and self.text == char

    # Grammar

    def parse(self) -> Group:
        if not self.source.strip():
            raise LibertyError("empty file", self.filename, 1)
        self.advance()
        leading = self.pending
        self.pending = []
        if self.kind == _EOF:
            raise self.error("no library group, the file holds only comments")
        if self.kind != "word":
            raise self.error(f"expected a library group, found {self.describe()}")

        start = self.pos
        top: list = []
        self.statement(top, 0)
        library = top[0]
        if type(library) is not Group:
            raise self.error(f"expected a library group, found attribute {library.name}", start)

        # Comments outside the library group are kept inside it, at the front and back.
        library.children[:0] = leading
        library.children.extend(self.pending)
        self.pending = []
        if self.kind != _EOF:
            if self.is_punct("}"):
                raise self.error("unbalanced '}' after the end of the library group")
            raise self.error(f"unexpected {self.describe()} after the end of the library group")
        return library

    def body(self, group: Group, depth: int, open_pos: int) -> None:
        children = group.children
        while True:
            if self.pending:
                children.extend(self.pending)
                self.pending = []
            kind = self.kind
            if kind == "word":
                self.statement(children, depth)
            elif kind == "punct" and self.text == "}":
                self.advance()
                return
            elif kind == _EOF:
                label = f"{group.kind} ({', '.join(group.args)})"
                raise self.error(
                    f"file ends inside group {label} opened at line {self.line_at(open_pos)}"
                    " (truncated file or unbalanced brace)")
            else:
                raise self.error(f"unexpected {self.describe()}, expected an attribute, a group or '}}'")

    def statement(self, children: list, depth: int) -> None:
        name = self.text
        start = self.pos
        self.advance()

        if self.kind == "punct" and self.text == ":":
            self.advance()
            if self.kind != "word" and self.kind != "string":
                raise self.error(f"attribute {name} has no value, found {self.describe()}")
            children.append(Attribute(name, self.text, self.line_at(start)))
            self.advance()
            if self.kind == "punct" and self.text == ";":
                self.advance()
            return

        if self.kind == "punct" and self.text == "(":
            args = self.arguments(name)
            if self.kind == "punct" and self.text == "{":
                open_pos = self.pos
                if (depth == 1 and name == "cell" and self.cells is not None
                        and (not args or unquote(args[0]) not in self.cells)):
                    self.skip_group(open_pos)
                    return
                group = Group(name, [unquote(arg) for arg in args], (), self.line_at(start),
                              [is_quoted(arg) for arg in args])
                self.advance()
                self.body(group, depth + 1, open_pos)
                children.append(group)
                return
            if name == "define":
                children.append(Define(args, self.line_at(start)))
            else:
                children.append(ComplexAttribute(name, args, self.line_at(start)))
            if self.kind == "punct" and self.text == ";":
                self.advance()
            return

        raise self.error(f"garbled statement: expected ':' or '(' after '{name}', found {self.describe()}")

    def arguments(self, name: str) -> list[str]:
        self.advance()
        args: list[str] = []
        if self.kind == "punct" and self.text == ")":
            self.advance()
            return args
        while True:
            if self.kind != "word" and self.kind != "string":
                raise self.error(f"expected a value in the arguments of {name}, found {self.describe()}")
            args.append(self.text)
            self.advance()
            if self.kind == "punct":
                if self.text == ",":
                    self.advance()
                    continue
                if self.text == ")":
                    self.advance()
                    return args
            raise self.error(f"expected ',' or ')' in the arguments of {name}, found {self.describe()}")

    def skip_group(self, open_pos: int) -> None:
        depth = 0
        for match in _SKIP.finditer(self.source, open_pos):
            char = match.group()
            if char == "{":
                depth += 1
            elif char == "}":
                depth -= 1
                if depth == 0:
                    self.seek(match.end())
                    return
        raise self.error("file ends inside a cell group (truncated file or unbalanced brace)", open_pos)
