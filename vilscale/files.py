"""Input text read with its file named, and output files written whole or not at all.

A text that is missing, unreadable or not UTF-8 fails with its file and line.
Each output is first written to a temporary file beside its target, and the
targets are renamed into place only after every one of them is complete. A
failed write removes its temporary files, so a bad --out leaves nothing behind
and a library is never seen without its report or list.
"""

import os
import tempfile
from pathlib import Path


class FileError(Exception):
    pass


def read_text(path):
    """The text of a file, or a FileError naming the file and, for bytes that are not UTF-8, the line."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise FileError(f"{path}: can't read: {error.strerror}") from None
    try:
        return data.decode()
    except UnicodeDecodeError as error:
        line = data[:error.start].count(b"\n") + 1
        raise FileError(f"{path}:{line}: not UTF-8 text") from None


def _blocker(path):
    """The nearest ancestor of path that exists and is not a folder, or None."""
    for folder in reversed(Path(path).parents):
        if folder.exists() and not folder.is_dir():
            return folder
    return None


def check_folder(folder):
    """Fail unless folder is a folder or can be made as one."""
    folder = Path(folder)
    if folder.exists() and not folder.is_dir():
        raise FileError(f"{folder}: is a file, not a folder")
    blocker = _blocker(folder)
    if blocker is not None:
        raise FileError(f"{folder}: {blocker} is a file, not a folder")
    existing = next(candidate for candidate in (folder, *folder.parents) if candidate.exists())
    if not os.access(existing, os.W_OK | os.X_OK):
        raise FileError(f"{folder}: {existing} is not writable")


def _umask():
    mask = os.umask(0)
    os.umask(mask)
    return mask


def _check_target(path):
    if path.is_dir():
        raise FileError(f"{path}: is a folder, not a file")
    blocker = _blocker(path)
    if blocker is not None:
        raise FileError(f"{path}: {blocker} is a file, not a folder")


def _prepare(path):
    """A new temporary file beside path, with the mode a plain open would give it."""
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, name = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".partial", dir=path.parent)
    except OSError as error:
        raise FileError(f"{path}: can't write: {error.strerror}") from None
    os.close(handle)
    partial = Path(name)
    os.chmod(partial, 0o666 & ~_umask())
    return partial


def write_files(outputs):
    """Write each (path, write) pair, where write(partial) writes the output to the path it is given."""
    outputs = [(Path(path), write) for path, write in outputs]
    seen = set()
    for path, _ in outputs:
        _check_target(path)
        if path.resolve() in seen:
            raise FileError(f"{path}: given for two outputs")
        seen.add(path.resolve())

    placed = []
    try:
        for path, write in outputs:
            partial = _prepare(path)
            placed.append((path, partial))
            try:
                write(partial)
            except OSError as error:
                raise FileError(f"{path}: can't write: {error.strerror}") from None

        for path, partial in placed:
            try:
                os.replace(partial, path)
            except OSError as error:
                raise FileError(f"{path}: can't write: {error.strerror}") from None
    finally:
        for _, partial in placed:
            partial.unlink(missing_ok=True)
    return [path for path, _ in placed]


def write_text(path, text):
    """Write text to path through a temporary file beside it."""
    [written] = write_files([(path, lambda partial: Path(partial).write_text(text))])
    return written
