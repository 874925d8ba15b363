"""Liberty writer: two spaces a level, values written from their source text."""

from __future__ import annotations

import gzip
import os

from .conditions import check_tree
from .tree import Attribute, Comment, ComplexAttribute, Define, Group

__all__ = ["write", "write_file"]

INDENT = "  "


def write(group: Group) -> str:
    check_tree(group)
    lines: list[str] = []
    _group(group, 0, lines)
    lines.append("")
    return "\n".join(lines)


def write_file(group: Group, path: str | os.PathLike) -> None:
    """Write the library to `path`, gzipped when the name ends in .gz."""
    data = write(group).encode("utf-8", "surrogateescape")
    filename = os.fspath(path)
    if filename.endswith(".gz"):
        # mtime 0 keeps the output identical from run to run
        data = gzip.compress(data, mtime=0)
    with open(filename, "wb") as handle:
        handle.write(data)


def _group(root: Group, level: int, lines: list[str]) -> None:
    # An explicit stack of open groups, so nesting depth is not bounded by recursion
    lines.append(f"{INDENT * level}{root.kind} ({', '.join(root.arg_texts())}) {{")
    stack = [(iter(root.children), INDENT * level)]
    while stack:
        children, pad = stack[-1]
        inner = pad + INDENT
        for child in children:
            kind = type(child)
            if kind is Attribute:
                if not child.value:
                    raise ValueError(f"attribute {child.name} has an empty value")
                lines.append(f"{inner}{child.name} : {child.value};")
            elif kind is ComplexAttribute:
                _complex(child, inner, lines)
            elif kind is Group:
                if child.kind == "cell" and lines[-1] and not lines[-1].endswith("{"):
                    lines.append("")
                lines.append(f"{inner}{child.kind} ({', '.join(child.arg_texts())}) {{")
                stack.append((iter(child.children), inner))
                break
            elif kind is Define:
                lines.append(f"{inner}define({', '.join(child.args)});")
            elif kind is Comment:
                if "*/" in child.text:
                    raise ValueError(f"comment text {child.text!r} would end the comment early")
                lines.append(f"{inner}/*{child.text}*/")
            else:
                raise TypeError(f"cannot write {child!r} inside a Liberty group")
        else:
            lines.append(f"{pad}}}")
            stack.pop()


def _complex(node: ComplexAttribute, pad: str, lines: list[str]) -> None:
    args = node.args
    if node.name == "values" and len(args) > 1:
        # One table row a line, joined by backslash continuations as in the kits
        rows = pad + INDENT
        lines.append(f"{pad}values({args[0]}, \\")
        for arg in args[1:-1]:
            lines.append(f"{rows}{arg}, \\")
        lines.append(f"{rows}{args[-1]});")
        return
    lines.append(f"{pad}{node.name}({', '.join(args)});")
