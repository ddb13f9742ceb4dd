"""Shared simulator runs"""

import fcntl
import hashlib
import os
import re
import shutil
import stat
import threading
from contextlib import contextmanager
from pathlib import Path

# A sign-off run names the folder; with none set every deck runs
VARIABLE = "BUSTAR_SIMCACHE"

# Absolute paths and bare file names in a deck or an included file
ABSOLUTE = re.compile(r"(?<![\w.~-])/[\w./+-]+")
WORD = re.compile(r"[\w.+-]+")
TEXT_LIMIT = 20 * 1024 * 1024
NETLISTS = {".spice", ".sp", ".cir", ".inc", ".pm", ".lib"}

_digests = {}
_digests_lock = threading.Lock()


class Entry:
    """One deck's place in the shared folder: its key, and whether a finished run stands there."""

    def __init__(self, root, key):
        self.folder = Path(root) / key
        self.key = key

    @property
    def ready(self):
        return (self.folder / "done").is_file()

    @property
    def origin(self):
        return (self.folder / "origin").read_text().strip()


def root():
    """The shared folder that this run names, or None."""
    value = os.environ.get(VARIABLE, "").strip()
    return Path(value) if value else None


def file_digest(path, depth=0):
    """Digest of a file's contents and, for a text file, of every file it names by absolute path."""
    path = Path(path)
    status = path.stat()
    stamp = (str(path), status.st_size, status.st_mtime_ns)
    with _digests_lock:
        if stamp in _digests:
            return _digests[stamp]
    data = path.read_bytes()
    digest = hashlib.sha256(data)
    if depth < 4 and len(data) < TEXT_LIMIT:
        try:
            text = data.decode("utf-8")
        except UnicodeDecodeError:
            text = None
        if text is not None:
            # An included netlist's comment lines, such as the bench name that signoff puts at the
            # top of the cells, change no simulation
            if path.suffix.lower() in NETLISTS:
                digest = hashlib.sha256("".join(line for line in text.splitlines(keepends=True)
                                                if not line.lstrip().startswith("*")).encode())
            for named in sorted(set(ABSOLUTE.findall(text))):
                if named != str(path) and Path(named).is_file():
                    digest.update(f"\n{named}:{file_digest(named, depth + 1)}".encode())
    value = digest.hexdigest()
    with _digests_lock:
        _digests[stamp] = value
    return value


def deck_key(deck):
    """Key of a deck run in its folder: its text with the folder taken out, and every file it reads.

    Each absolute path that names a file, and each bare word that names a file beside the deck, is
    replaced by its digest, so two benches that write the same deck into their own folders, over the
    same header, cells and start-up file, share a key. The deck's folder and its bench folder are
    taken out of the text, so output names stay as the deck gives them. The deck's own name, which
    names its log, is part of the key.
    """
    deck = Path(deck).resolve()
    folder = deck.parent
    text = deck.read_text()
    digest = hashlib.sha256()
    for named in sorted(set(ABSOLUTE.findall(text)), key=len, reverse=True):
        if named != str(deck) and Path(named).is_file():
            text = text.replace(named, f"<file {file_digest(named)}>")
    bench = os.environ.get("SIGNOFF_DIR")
    for prefix, label in ((str(folder), "<run>"), (bench, "<bench>")):
        if prefix:
            text = text.replace(str(Path(prefix).resolve()), label)
    digest.update(f"{deck.name}\n{text}".encode())
    # Files named after the deck are its own outputs, perhaps from a stalled try at a coarser step
    for word in sorted(set(WORD.findall(text))):
        beside = folder / word
        if word not in (".", "..") and not word.startswith(deck.stem + ".") and beside.is_file():
            digest.update(f"\n{word}:{file_digest(beside)}".encode())
    start_up = folder / ".spiceinit"
    if start_up.is_file():
        digest.update(f"\n.spiceinit:{file_digest(start_up)}".encode())
    return digest.hexdigest()


def snapshot(folder):
    """Size and time of every file in a folder, not below it."""
    stamps = {}
    for path in Path(folder).iterdir():
        status = path.stat()
        if stat.S_ISREG(status.st_mode):
            stamps[path.name] = (status.st_size, status.st_mtime_ns)
    return stamps


@contextmanager
def claimed(deck):
    """Hold the deck's entry while it is read or run; yields None where no shared folder is named.

    A second bench that needs the same run waits here until the first has stored it.
    """
    shared = root()
    if shared is None:
        yield None
        return
    shared.mkdir(parents=True, exist_ok=True)
    entry = Entry(shared, deck_key(deck))
    with open(shared / f"{entry.key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            yield entry
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


def store(entry, deck, before):
    """Keep the files that the run wrote beside its deck, with the deck's path as their origin.

    Only files named after the deck or named in its text count as its own, so that nothing another
    thread writes into the folder meanwhile is taken along.
    """
    deck = Path(deck).resolve()
    after = snapshot(deck.parent)
    named = set(WORD.findall(deck.read_text()))
    written = sorted(name for name, stamp in after.items()
                     if before.get(name) != stamp and name not in (deck.name, ".spiceinit")
                     and (name.startswith(deck.stem + ".") or name in named))
    staging = entry.folder.with_name(entry.key + ".partial")
    if staging.exists():
        shutil.rmtree(staging)
    staging.mkdir()
    for name in written:
        shutil.copy2(deck.parent / name, staging / name)
    (staging / "origin").write_text(f"{deck}\n")
    (staging / "files").write_text("".join(f"{name}\n" for name in written))
    (staging / "done").write_text("")
    if entry.folder.exists():
        shutil.rmtree(entry.folder)
    staging.rename(entry.folder)


def restore(entry, deck):
    """Copy a stored run's files beside the deck, and return the names copied."""
    deck = Path(deck).resolve()
    names = [name for name in (entry.folder / "files").read_text().splitlines() if name]
    for name in names:
        shutil.copy2(entry.folder / name, deck.parent / name)
    return names
