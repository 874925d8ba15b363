"""Liberty reader.

We read a statement at a time with one regular expression that matches the
usual shapes whole (`name : value ;`, `name (args) ;`, `name (args) {`, `}`
and comments) and falls back to a careful token-by-token parser for anything
else, such as a comment inside a statement or a string continued over lines.
Both paths accept exactly the same grammar, open groups are kept on a stack
instead of in recursion, and every byte of the file goes through the grammar,
including cells the caller did not ask for, which are read and then dropped.

Beyond the usual shapes we read what OpenSTA reads: extra semicolons after a
statement or a closing brace (dropped), arguments without commas between them,
a simple attribute whose value is an arithmetic expression such as
`0.3 * VDD`, kept as its source text, names with a colon inside
(`ccs_input_ccb_colon:a`) and `include_file`, whose statements are read in its
place into the open group. The library's cells are checked as they open, and a
cell without a name or with the name of an earlier cell is an error.
"""

from __future__ import annotations

import gc
import gzip
import os
import re
import sys
import zlib
from collections.abc import Collection

from .conditions import CheckedStack
from .tree import NUMBER, Attribute, Comment, ComplexAttribute, Define, Group, LibertyError, number_problem, unquote

__all__ = ["LibertyError", "parse", "parse_file", "parse_text", "read_text"]

_WORD = r"A-Za-z0-9_.+\-!&|'$%~^@?=#<>\[\]"

# OpenSTA reads a word, a colon and a word with nothing between them as one
# word (ccs_input_ccb_colon:a) when a blank or a punctuation mark follows.
_TOKEN_END = r"[,:;|(){}+*&!'= \t\n]"
_COLON_WORD = rf"[A-Za-z0-9_][A-Za-z0-9._\-]*:[A-Za-z0-9_]+(?={_TOKEN_END})"

# Careful path, one token at a time
_TOKEN = re.compile(
    rf"""
    (?:[ \t\n\f\v]+ | \\[ \t]*\n)*
    (?:
        (?P<string> "(?:[^"\\\n]|\\.)*" )
      | (?P<word> {_COLON_WORD} | [{_WORD}]+ )
      | (?P<punct> [{{}}();:,*] | /(?!\*) )
      | (?P<comment> /\*.*?\*/ )
      | (?P<bad> [^ \t\n\f\v] )
    )
    """,
    re.S | re.X,
)

# Fast path values. A bare number has at most 200 digits on either side of the
# point and a two-digit exponent, so it can neither overflow nor underflow, and
# a bare word that is not such a number must not start like one. Anything else
# goes to the careful path, which checks the number. Every value ends where its
# word ends, because a word cut short before a letter would pass the check for
# a following statement and split one token in two.
_STRING = r'"[^"\\\n]*(?:\\[^\n][^"\\\n]*)*"'
_SAFE_NUMBER = rf"[-+]?(?:[0-9]{{1,200}}(?:\.[0-9]{{0,200}})?|\.[0-9]{{1,200}})(?:[eE][-+]?[0-9]{{1,2}})?(?![{_WORD}])"
_PLAIN_WORD = rf"(?![-+.0-9])[{_WORD}]+(?![{_WORD}])"
_VALUE = rf"(?:{_STRING}|{_SAFE_NUMBER}|{_PLAIN_WORD})"
_PLAIN_STRING = r'"[^"\\\n]*"'
_SEPARATOR = r"[ \t]*,[ \t]*(?:\\?\n[ \t]*)*"

# Expression values on one line without parentheses. '+' and '-' are word
# characters as well, so they count as operators only when they stand alone.
_NAME = rf"[A-Za-z_][A-Za-z0-9_]*(?![{_WORD}])"
_OPERATOR = rf"(?:\*|/(?!\*)|[-+](?![{_WORD}]))"
_OPERAND = rf"(?:{_SAFE_NUMBER}|{_NAME})"
_SIMPLE_VALUE = rf"(?:{_STRING}|{_OPERAND}(?:[ \t]*{_OPERATOR}[ \t]*{_OPERAND})*|{_PLAIN_WORD})"

# After a statement without ';' the next thing must be a statement, '}' or the
# end, so the careful path would not have taken a later ';' into it either.
# include_file and a name with a colon after it go to the careful path.
_NEXT = r"(?=[ \t\n]*(?:[A-Za-z_}]|\Z))"

_STATEMENT = re.compile(
    rf"""
    (?P<space> [ \t\n]* )
    (?:
        (?P<name> (?!include_file(?![A-Za-z0-9_])) [A-Za-z_][A-Za-z0-9_]* (?!:[A-Za-z0-9_]+{_TOKEN_END}) )
        [ \t]*
        (?: : [ \t]* (?P<value> {_SIMPLE_VALUE} ) [ \t]* (?: ; | {_NEXT} )
          | \( [ \t]*
            (?: (?P<first> {_VALUE} )
                (?: (?P<rows> (?: {_SEPARATOR} {_PLAIN_STRING} )+ ) (?= [ \t]* \) ) | (?P<more> (?: {_SEPARATOR} {_VALUE} )* ) )
                [ \t]* )?
            \) [ \t]* (?: (?P<open> \{{ ) | ; | {_NEXT} ) )
      | (?P<close> \}} )
      | /\* (?P<comment> .*? ) \*/
      | (?P<stray> ; )
      | (?P<end> \Z )
      | (?P<careful> [^ \t\n] )
    )
    """,
    re.S | re.X,
)

_VALUES = re.compile(_VALUE)
_PLAIN_STRINGS = re.compile(r'"[^"]*"')
_NAMES = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

# include_file(NAME); up to the last ')' of its line, as OpenSTA's scanner takes it
_INCLUDE = re.compile(r"include_file(?P<gap>[ \t]*)\((?P<inside>[^\n]*)\)(?P<after>[ \t]*;?)")

# Blanks and comments only, as the careful path skips them between tokens
_BLANK = re.compile(r"(?:[ \t\n\f\v]|\\[ \t]*\n|/\*(?:[^*]|\*(?!/))*\*/)*")

_EOF = "end of file"


def read_text(path: str | os.PathLike) -> str:
    """Text of a plain or gzipped Liberty file, told apart by the gzip magic bytes."""
    filename = os.fspath(path)
    try:
        data = _read_bytes(filename)
    except OSError as error:
        raise LibertyError(f"cannot read file: {error.strerror}", filename) from None
    return _decode(data, filename)


def _read_bytes(filename: str) -> bytes:
    with open(filename, "rb") as handle:
        return handle.read()


def _decode(data: bytes, filename: str) -> str:
    if data[:2] == b"\x1f\x8b":
        try:
            data = gzip.decompress(data)
        except (OSError, EOFError, zlib.error) as error:
            raise LibertyError(f"broken gzip data: {error}", filename) from None
    # surrogateescape keeps stray non-UTF-8 bytes, so the writer can put them back unchanged
    return data.decode("utf-8", "surrogateescape")


def parse_file(path: str | os.PathLike, cells: Collection[str] | None = None) -> Group:
    filename = os.fspath(path)
    return _Parser(read_text(filename), filename, cells).parse()


def parse_text(text: str, cells: Collection[str] | None = None, filename: str | None = None) -> Group:
    return _Parser(text, filename or "<text>", cells).parse()


def parse(source, cells: Collection[str] | None = None) -> Group:
    """Parse a Liberty file or text and return its library group.

    `source` is a path (str or PathLike) or the Liberty text itself; a string
    counts as text when it contains a newline or a brace. With `cells` given,
    only cell groups named in it are kept, and the others are still read in
    full, so an error anywhere in the file is found.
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
        # Line ends are read as LF, so CR and CRLF files count lines the same way
        if "\r" in text:
            text = text.replace("\r\n", "\n").replace("\r", "\n")
        self.source = text
        self.filename = filename
        self.cells = None if cells is None else frozenset(cells)
        self.stack: list[Group] = CheckedStack()
        self.top: list = []
        self.library: Group | None = None
        self.brace: int | None = None
        self.mark = (0, 1)

        # An included file reads into the groups open at its include_file, so
        # its own statements start from that depth and never close below it.
        self.floor = 0
        self.cell_places: dict[str, tuple[str, int]] = {}

    # Positions and errors

    def line_at(self, pos: int) -> int:
        start, line = self.mark
        if pos < start:
            start, line = 0, 1
        line += self.source.count("\n", start, pos)
        self.mark = (pos, line)
        return line

    def error(self, message: str, pos: int) -> LibertyError:
        return LibertyError(message, self.filename, self.line_at(pos))

    # Fast path

    def parse(self) -> Group:
        text = self.source
        if not text or text.isspace():
            raise LibertyError("empty file", self.filename, 1)

        # Collection is paused while the tree is built, because the many new
        # nodes would start it over and over without ever finding garbage.
        collecting = gc.isenabled()
        gc.disable()
        try:
            self.scan()
        finally:
            if collecting:
                gc.enable()

        library = self.library
        if library is None:
            raise LibertyError("no library group, the file holds only comments", self.filename,
                               self.line_at(len(text)))
        # Comments outside the library group are kept inside it, at the front and back.
        position = self.top.index(library)
        library.children[:0] = self.top[:position]
        library.children.extend(self.top[position + 1:])
        return library

    def scan(self) -> None:
        text = self.source
        filename = self.filename
        intern = sys.intern
        stack = self.stack
        wanted = self.cells
        values_of = _VALUES.findall
        strings_of = _PLAIN_STRINGS.findall
        floor = self.floor
        children = stack[-1].children if stack else self.top
        pos = 0
        line = 1
        while True:
            for match in _STATEMENT.finditer(text, pos):
                space, name, value, first, rows, more, opened, close, comment, stray, end, careful = match.groups()
                line += space.count("\n")

                if value is not None:
                    if not stack:
                        break
                    children.append(Attribute(intern(name), value, line, filename))

                elif name is not None:
                    if first is None:
                        args = []
                    elif rows:
                        args = strings_of(rows)
                        args.insert(0, first)
                        more = rows
                    elif more:
                        args = values_of(first + more)
                    else:
                        args = [first]
                    if opened is not None:
                        # The library group itself is opened on the careful path
                        if not stack:
                            break
                        if len(args) == 1 and args[0][0] == '"' and "\\" not in args[0]:
                            group = Group(intern(name), [args[0][1:-1]], (), line, None, filename)
                        else:
                            group = Group(intern(name), [unquote(arg) for arg in args], (), line, args, filename)
                        if name != "cell" or len(stack) != 1:
                            children.append(group)
                        else:
                            self.new_cell(group)
                            if wanted is None or group.args[0] in wanted:
                                children.append(group)
                        stack.append(group)
                        children = group.children
                        self.brace = match.end()
                    elif not stack:
                        break
                    elif name == "define":
                        children.append(Define(args, line, filename))
                    else:
                        children.append(ComplexAttribute(intern(name), args, line, filename))
                    if more:
                        line += more.count("\n")

                elif close is not None:
                    if len(stack) <= floor:
                        break
                    stack.pop()
                    children = stack[-1].children if stack else self.top

                elif comment is not None:
                    children.append(Comment(comment, line, filename))
                    line += comment.count("\n")

                elif stray is not None:
                    # A semicolon may follow a statement or a '}' but not a '{'
                    if self.library is None or self.after_brace(match.start("stray")):
                        break

                elif end is not None:
                    self.mark = (len(text), line)
                    if len(stack) > floor:
                        self.ends_inside(len(text))
                    return

                else:
                    break

            # Careful path for one statement
            start = match.start() + len(space)
            self.mark = (start, line)
            pos = self.statement(start)
            line = self.line_at(pos)
            children = stack[-1].children if stack else self.top

    def ends_inside(self, pos: int):
        group = self.stack[-1]
        label = f"{group.kind} ({', '.join(group.args)})"
        raise self.error(f"file ends inside group {label} opened at line {group.line}"
                         " (truncated file or unbalanced brace)", pos)

    # Careful path

    def token(self, pos: int) -> tuple[str, str, int, int]:
        """Kind, text, start and end of the next token from `pos`, comments included."""
        match = _TOKEN.match(self.source, pos)
        if match is None:
            return _EOF, "", len(self.source), len(self.source)
        kind = match.lastgroup
        start = match.start(kind)
        text = match.group(kind)
        if kind == "bad":
            self.unknown(text, start)
        if kind == "word" and text[0] in "+-.0123456789" and NUMBER.fullmatch(text):
            problem = number_problem(text)
            if problem is not None:
                raise self.error(problem, start)
        return kind, text, start, match.end()

    def significant(self, pos: int, comments: list) -> tuple[str, str, int, int]:
        """The next token that is not a comment; comments passed are added to `comments`."""
        while True:
            kind, text, start, end = self.token(pos)
            if kind != "comment":
                return kind, text, start, end
            comments.append((text, start))
            pos = end

    def unknown(self, char: str, pos: int) -> None:
        if char == '"':
            raise self.error("unterminated string (a string continues on the next line only after a backslash)",
                             pos)
        if self.source.startswith("/*", pos):
            raise self.error("unterminated comment", pos)
        if char == "\\":
            raise self.error("backslash not followed by a line end", pos)
        raise self.error(f"unexpected character {char!r}", pos)

    @staticmethod
    def describe(kind: str, text: str) -> str:
        if kind == _EOF:
            return "the end of the file"
        if kind == "string":
            text = text if len(text) <= 40 else text[:37] + '..."'
            return f"string {text}"
        return f"'{text}'"

    def statement(self, pos: int) -> int:
        """Read one statement, '}' or comment at `pos` and return where it ends."""
        stack = self.stack
        children = stack[-1].children if stack else self.top
        kind, text, start, end = self.token(pos)

        if kind == "comment":
            children.append(Comment(text[2:-2], self.line_at(start), self.filename))
            return end
        if kind == _EOF:
            if len(stack) > self.floor:
                self.ends_inside(start)
            return end
        if kind == "punct" and text == "}":
            if self.floor and len(stack) <= self.floor:
                raise self.error("unbalanced '}' in an included file, which must close every group it opens", start)
            if not stack:
                self.after_library(kind, text, start)
            stack.pop()
            return end
        if kind == "punct" and text == ";" and self.library is not None and not self.after_brace(start):
            return end
        if kind != "word":
            if not stack:
                self.after_library(kind, text, start)
            raise self.error(f"unexpected {self.describe(kind, text)}, expected an attribute, a group or '}}'", start)

        name = text
        if name == "include_file":
            return self.include(start)
        if ":" in name:
            raise self.error(f"garbled statement: OpenSTA reads {name} as one word, so a ':' after a name "
                             "needs a blank before the value", start)
        line = self.line_at(start)
        inner: list = []
        kind, text, at, end = self.significant(end, inner)

        if kind == "punct" and text == ":":
            kind, value, at, end = self.significant(end, inner)
            value, end = self.simple_value(name, kind, value, at, end, inner, line)
            self.inside_library(name, start)
            node = Attribute(sys.intern(name), value, line, self.filename)
        elif kind == "punct" and text == "(":
            args, end = self.arguments(name, end, inner)
            kind, text, _, after = self.significant(end, inner)
            if kind == "punct" and text == "{":
                self.open_group(name, args, line, start)
                self.brace = after
                self.keep(stack[-1].children, inner)
                return after
            self.inside_library(name, start)
            if name == "define":
                node = Define(args, line, self.filename)
            else:
                node = ComplexAttribute(sys.intern(name), args, line, self.filename)
        else:
            raise self.error(f"garbled statement: expected ':' or '(' after '{name}', "
                             f"found {self.describe(kind, text)}", at)

        # Optional ';'. Comments read while looking for it are kept only when it is there.
        children.append(node)
        passed: list = []
        kind, text, _, after = self.significant(end, passed)
        if kind == "punct" and text == ";":
            inner.extend(passed)
            end = after
        self.keep(children, inner)
        return end

    def keep(self, children: list, comments: list) -> None:
        for text, start in comments:
            children.append(Comment(text[2:-2], self.line_at(start), self.filename))

    def open_group(self, name: str, args: list[str], line: int, start: int) -> None:
        stack = self.stack
        if not stack and self.library is not None:
            self.after_library("word", name, start)
        group = Group(sys.intern(name), [unquote(arg) for arg in args], (), line, args, self.filename)
        if not stack and name != "library":
            label = f"{name} ({', '.join(group.args)})"
            raise self.error(f"expected a library group, found group {label}", start)
        wanted = self.cells
        if name != "cell" or len(stack) != 1:
            (stack[-1].children if stack else self.top).append(group)
        else:
            self.new_cell(group)
            if wanted is None or group.args[0] in wanted:
                stack[-1].children.append(group)
        if not stack:
            self.library = group
        stack.append(group)

    def new_cell(self, group: Group) -> None:
        """Refuse a cell of the library without a name, or with the name of an earlier cell."""
        if not group.args or not group.args[0]:
            raise group.error("cell has no name (OpenSTA warns and leaves such a cell out)")
        name = group.args[0]
        first = self.cell_places.get(name)
        if first is not None:
            where = f"line {first[1]}" if first[0] == group.file else f"{first[0]}:{first[1]}"
            raise group.error(f"second cell {name} (the first at {where}); a library holds one cell of a name")
        self.cell_places[name] = (group.file, group.line)

    # include_file

    def include(self, start: int) -> int:
        """Read the file an include_file statement at `start` names into the open group, and return where it ends."""
        match = _INCLUDE.match(self.source, start)
        if (match is None or match["gap"].strip(" ") or ")" in match["inside"] or not match["inside"].strip(" ")
                or match["after"].strip(" ;")):
            raise self.error("garbled include_file: OpenSTA reads include_file (NAME); with blanks but no tabs, "
                             "and takes the name up to the last ')' of the line", start)
        if not self.stack:
            raise self.error("include_file outside the library group", start)
        if self.floor:
            raise self.error("nested include_file, which OpenSTA does not read", start)

        # OpenSTA opens the name as written, relative to the working directory
        name = match["inside"].lstrip(" ")
        shown = name if name.strip(' "\t') == name else repr(name)
        try:
            data = _read_bytes(name)
        except OSError as error:
            hint = "" if shown == name else (" (OpenSTA takes the name as written between the parentheses, "
                                             "quotes and trailing blanks included)")
            raise self.error(f"cannot open include_file {shown}{hint}: {error.strerror}", start) from None
        try:
            itself = os.path.samefile(name, self.filename)
        except OSError:
            itself = False
        if itself:
            raise self.error(f"{self.filename} includes itself", start)

        inner = _Parser(_decode(data, name), name, self.cells)
        inner.stack.extend(self.stack)
        inner.stack.check = self.stack.check
        inner.floor = len(self.stack)
        inner.library = self.library
        inner.cell_places = self.cell_places
        inner.scan()

        # conditions gathered inside a cell that the including file closes
        self.stack.found.extend(inner.stack.found)
        return match.end()

    def inside_library(self, name: str, start: int) -> None:
        if self.stack:
            return
        if self.library is None:
            raise self.error(f"expected a library group, found attribute {name}", start)
        raise self.error(f"unexpected attribute {name} after the end of the library group", start)

    def after_library(self, kind: str, text: str, start: int):
        if self.library is None:
            raise self.error(f"expected a library group, found {self.describe(kind, text)}", start)
        if kind == "punct" and text == "}":
            raise self.error("unbalanced '}' after the end of the library group", start)
        raise self.error(f"unexpected {self.describe(kind, text)} after the end of the library group", start)

    def arguments(self, name: str, pos: int, comments: list) -> tuple[list[str], int]:
        args: list[str] = []
        kind, text, start, end = self.significant(pos, comments)
        if kind == "punct" and text == ")":
            return args, end
        while True:
            if kind != "word" and kind != "string":
                raise self.error(f"expected a value in the arguments of {name}, found {self.describe(kind, text)}",
                                 start)
            args.append(text)
            kind, text, start, end = self.significant(end, comments)
            if kind == "punct":
                if text == ",":
                    kind, text, start, end = self.significant(end, comments)
                    continue
                if text == ")":
                    return args, end
            elif kind == "word" or kind == "string":
                continue
            raise self.error(f"expected ',' or ')' in the arguments of {name}, found {self.describe(kind, text)}",
                             start)

    def after_brace(self, pos: int) -> bool:
        """Whether only blanks and comments stand between the last '{' and `pos`."""
        return self.brace is not None and _BLANK.fullmatch(self.source, self.brace, pos) is not None

    # Expression values

    @staticmethod
    def operator(kind: str, text: str) -> bool:
        if kind == "punct":
            return text == "*" or text == "/"
        return kind == "word" and (text == "+" or text == "-")

    def simple_value(self, name: str, kind: str, text: str, start: int, end: int, comments: list,
                     line: int) -> tuple[str, int]:
        """Source text and end of a simple attribute's value, a string, a word or an expression."""
        if kind == "string":
            return text, end
        if kind == "word":
            next_kind, next_text, _, _ = self.significant(end, [])
            if not self.operator(next_kind, next_text):
                return text, end
        elif kind != "punct" or text != "(":
            raise self.error(f"attribute {name} has no value, found {self.describe(kind, text)}", start)
        return self.expression(name, kind, text, start, end, comments, line)

    def expression(self, name: str, kind: str, text: str, start: int, end: int, comments: list,
                   line: int) -> tuple[str, int]:
        # Numbers and names joined by + - * / with parentheses. A gap between
        # two tokens is kept as written when it holds only spaces and tabs, and
        # becomes one space when it holds a line end or a comment, so the value
        # stays on one line and matches what the fast path takes whole.
        pieces: list[str] = []
        last = start
        depth = 0
        while True:
            # Operand, after any opening parentheses
            while True:
                if kind == _EOF:
                    raise self.error(f"file ends inside the value of attribute {name}, which starts at line {line}",
                                     start)
                if kind == "punct" and text == "(":
                    depth += 1
                elif kind == "word" and (NUMBER.fullmatch(text) or _NAMES.fullmatch(text)):
                    break
                else:
                    raise self.error(f"expected a number, a name or '(' in the value of attribute {name}, "
                                     f"found {self.describe(kind, text)}", start)
                pieces += (self.gap(last, start), text)
                last = end
                kind, text, start, end = self.significant(end, comments)
            pieces += (self.gap(last, start), text)
            last = end

            # Operator or closing parenthesis, or the end of the value
            while True:
                passed: list = []
                kind, text, start, after = self.significant(last, passed)
                closing = kind == "punct" and text == ")" and depth > 0
                if not closing and not self.operator(kind, text):
                    if kind == _EOF and depth:
                        raise self.error(f"file ends inside the value of attribute {name}, "
                                         f"which starts at line {line}", start)
                    if depth:
                        raise self.error(f"expected an operator or ')' in the value of attribute {name}, "
                                         f"found {self.describe(kind, text)}", start)
                    return "".join(pieces), last
                comments.extend(passed)
                pieces += (self.gap(last, start), text)
                last = after
                if not closing:
                    break
                depth -= 1
            kind, text, start, end = self.significant(last, comments)

    def gap(self, start: int, end: int) -> str:
        text = self.source[start:end]
        return text if text.strip(" \t") == "" else " "
