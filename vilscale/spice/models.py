"""The cut-down copy of the kit's device models.

Loading the combined section `tt` of libs.tech/combined/sky130.lib.spice costs
about 7 s a process (run 20261221-model-load), because it reads every device
of the kit. The generator here follows the section's `.include` and `.lib`
statements as ngspice does, and writes one file, build/models/sky130.lib.spice, whose section of the same
name keeps every `.param` and `.option` statement in file order and only the
subcircuits and models that the given devices reach. Decks load the copy with
the same `.lib` line as the kit's file.

The copy is a generated file: it is written at set-up and never committed. Its
content hash, with each netlist's, goes into every result, so points made with
another copy or another kit can't be mixed with them.
"""

import functools
import hashlib
import re
from dataclasses import dataclass, field
from pathlib import Path

from vilscale.files import FileError, read_text, write_text
from vilscale.kit import pdk_root

COPY_NAME = "sky130.lib.spice"
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_.]*")
BINNED = re.compile(r"^(.*)\.\d+$")


class ModelError(Exception):
    pass


def kit_models():
    """The kit's combined model library."""
    path = pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise ModelError(f"device models not found: {path}")
    return path


def content_hash(path):
    """First 16 hex digits of the SHA-256 of a file's bytes."""
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]
    except OSError as error:
        raise ModelError(f"can't hash {path}: {error.strerror}") from None


@dataclass
class Statement:
    """One SPICE statement: its first line and continuation lines, with where it came from."""
    lines: list
    source: str

    @property
    def words(self):
        return self.lines[0].split()

    @property
    def keyword(self):
        words = self.words
        return words[0].lower() if words and words[0].startswith(".") else ""

    @property
    def text(self):
        return "\n".join(self.lines)


@dataclass
class Block:
    """A `.subckt` block, or one top-level `.model`, by the name it defines."""
    name: str
    statements: list
    references: set = field(default_factory=set)


def _unquote(word):
    return word.strip("'\"")


def _statements(path, seen):
    """Statements of a file, in order, with continuation lines joined to their first line."""
    path = Path(path)
    if path in seen:
        raise ModelError(f"{path}: included again from inside itself")
    try:
        text = path.read_text(errors="strict")
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: can't read: {error}") from None
    statements = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise ModelError(f"{path}:{number}: continuation line with nothing to continue")
            statements[-1].lines.append(line)
            continue
        statements.append(Statement([line], f"{path}:{number}"))
    return statements


def expand(path, section=None, seen=()):
    """The statements ngspice reads for `.lib path section` (or `.include path` when section is None)."""
    path = Path(path).resolve()
    statements = _statements(path, seen)
    if section is not None:
        inside, found, chosen = False, False, []
        for statement in statements:
            words = statement.words
            if statement.keyword == ".lib" and len(words) == 2 and not inside:
                inside = words[1].lower() == section.lower()
                found = found or inside
                continue
            if statement.keyword == ".endl":
                if inside:
                    break
                continue
            if inside:
                chosen.append(statement)
        if not found:
            raise ModelError(f"{path}: no section {section}")
        statements = chosen
    seen = (*seen, path)
    out = []
    for statement in statements:
        words = statement.words
        if statement.keyword == ".include":
            if len(words) != 2:
                raise ModelError(f"{statement.source}: unreadable include: {statement.lines[0].strip()}")
            out += expand(path.parent / _unquote(words[1]), None, seen)
        elif statement.keyword == ".lib" and len(words) == 3:
            out += expand(path.parent / _unquote(words[1]), words[2], seen)
        else:
            out.append(statement)
    return out


def _references(statements, skip_first=True):
    found = set()
    for number, statement in enumerate(statements):
        for index, line in enumerate(statement.lines):
            body = line.split("$")[0]
            words = IDENTIFIER.findall(body)
            if skip_first and number == 0 and index == 0:
                words = words[2:]
            found.update(_base(word.lower()) for word in words)
    return found


def _base(name):
    match = BINNED.match(name)
    return match.group(1) if match else name


def split(statements):
    """Top-level statements to keep, and the blocks by lowercase name (binned models under their base name)."""
    kept, blocks = [], {}
    current = None
    for statement in statements:
        keyword = statement.keyword
        if current is not None:
            current.statements.append(statement)
            if keyword == ".ends":
                current.references = _references(current.statements[1:-1], skip_first=False)
                current = None
            elif keyword == ".subckt":
                raise ModelError(f"{statement.source}: subcircuit inside {current.name}")
            continue
        if keyword == ".subckt":
            if len(statement.words) < 2:
                raise ModelError(f"{statement.source}: subcircuit without a name")
            current = Block(statement.words[1].lower(), [statement])
            blocks.setdefault(current.name, []).append(current)
        elif keyword == ".model":
            if len(statement.words) < 3:
                raise ModelError(f"{statement.source}: model without a name and type")
            block = Block(_base(statement.words[1].lower()), [statement], _references([statement]))
            blocks.setdefault(block.name, []).append(block)
        elif keyword in (".param", ".option", ".options"):
            kept.append(statement)
        elif keyword == ".ends":
            raise ModelError(f"{statement.source}: .ends without a subcircuit")
        else:
            raise ModelError(f"{statement.source}: statement the model copy doesn't know how to keep: "
                             f"{statement.lines[0].strip()[:60]}")
    if current is not None:
        raise ModelError(f"{current.statements[0].source}: subcircuit {current.name} has no .ends")
    return kept, blocks


def reach(blocks, devices):
    """Names of the blocks the devices reach, the devices first; a device with no block is an error."""
    order, todo = [], [device.lower() for device in devices]
    missing = [device for device in todo if device not in blocks]
    if missing:
        raise ModelError(f"the kit's models define no {', '.join(missing)}")
    while todo:
        name = todo.pop(0)
        if name in order:
            continue
        order.append(name)
        for block in blocks[name]:
            todo += sorted(reference for reference in block.references
                           if reference in blocks and reference not in order and reference != name)
    return order


def netlist_devices(path):
    """Subcircuit names that a netlist's X lines instantiate, outside its own subcircuit definitions."""
    path = Path(path)
    try:
        text = read_text(path)
    except FileError as error:
        raise ModelError(str(error)) from None
    defined, used = set(), set()
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            defined.add(words[1].lower())
        elif words[0][0] in "xX":
            cut = next((index for index, word in enumerate(words[1:]) if "=" in word), len(words) - 1)
            names = words[1:1 + cut]
            if not names:
                raise ModelError(f"{path}:{number}: instance without a subcircuit name: {line.strip()}")
            used.add(names[-1].lower())
    return sorted(used - defined)


def generate(devices, out, source=None, sections=("tt",)):
    """Write the cut-down copy of the given sections with the subcircuits the devices reach; returns its path."""
    source = Path(source) if source else kit_models()
    devices = sorted({device.lower() for device in devices})
    if not devices:
        raise ModelError("no devices to keep")
    doubled = sorted({section for section in sections if list(sections).count(section) > 1})
    if doubled:
        raise ModelError(f"section {', '.join(doubled)} given twice")
    out = Path(out)
    parts = [
        f"* Generated by vilscale.spice.models from {source.name} (a cut-down copy; do not edit, do not commit)",
        f"* source: {source}",
        f"* source sha256: {content_hash(source)}",
        f"* devices: {' '.join(devices)}",
    ]
    for section in sections:
        kept, blocks = split(expand(source, section))
        names = reach(blocks, devices)
        parts.append(f".lib {section}")
        parts += [statement.text for statement in kept]
        for name in names:
            for block in blocks[name]:
                parts += [statement.text for statement in block.statements]
        parts.append(f".endl {section}")
    return write_text(out / COPY_NAME, "\n".join(parts) + "\n")


def copy_sections(path):
    """Names of the sections the copy holds, lowercase, in file order."""
    try:
        text = read_text(path)
    except FileError as error:
        raise ModelError(str(error)) from None
    return [words[1].lower() for words in (line.split() for line in text.splitlines())
            if len(words) == 2 and words[0].lower() == ".lib"]


def copy_devices(path):
    """Subcircuit and model names the copy defines, lowercase."""
    path = Path(path)
    stat = path.stat()
    return _copy_devices(str(path), stat.st_mtime_ns, stat.st_size)


@functools.lru_cache(maxsize=4)
def _copy_devices(path, mtime, size):
    names = set()
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() in (".subckt", ".model"):
            names.add(_base(words[1].lower()))
    return names


def check_netlist(netlist, copy):
    """An error naming each device the netlist uses that the copy lacks."""
    missing = [device for device in netlist_devices(netlist) if device not in copy_devices(copy)]
    if missing:
        raise ModelError(f"{netlist} names {', '.join(missing)}, which the model copy {copy} lacks; "
                         f"generate the copy again with `vilscale models` and the netlist")
