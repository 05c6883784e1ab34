"""Store of measured block parts."""

import contextlib
import fcntl
import hashlib
import os
import pickle
import re
import sys
import tempfile
from pathlib import Path

from molinj import ngspice

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build/blocks"
SOURCES = ("spice/*.spice", "molinj/*.py", "benches/injection.py", "benches/loop.py", "benches/lib/*", "model/*")
CORNER_VARIABLES = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
# signoff titles the header and the netlist with the bench's name and adds .param ratio to a ratio's
# runs; no block deck reads either, so both stay out of the key and the benches share their entries
UNREAD_LINE = re.compile(r"^\s*(\*|\.param\s+ratio\s*=)", re.IGNORECASE)


class EntryError(ValueError):
    """A stored entry that cannot be read back."""


def say(text):
    print(f"store: {text}", file=sys.stderr, flush=True)


def deciding_text(text):
    return "\n".join(line for line in text.splitlines() if not UNREAD_LINE.match(line))


def inputs_digest(root=ROOT):
    """Hash of the corner's header and netlist, its variables and every source a block measurement reads.

    The project's root is hashed too, so that a patched copy of the project and its build never reads
    the tree's entries, whichever files the patch touches."""
    digest = hashlib.sha256()

    def add(name, text):
        digest.update(f"{name}\0{len(text)}\0{text}\0".encode())

    add("root", str(root))
    for name, path in zip(("header", "netlist"), ngspice.signoff_paths()):
        add(name, deciding_text(path.read_text()))
    for name in CORNER_VARIABLES:
        add(name, os.environ.get(name, ""))
    for pattern in SOURCES:
        for path in sorted(root.glob(pattern)):
            if path.is_file():
                add(str(path.relative_to(root)), path.read_text())
    return digest.hexdigest()


class Store:
    """Parts of one corner's block measurements, each under a hash of what decides it."""

    def __init__(self, folder=FOLDER, inputs=None):
        self.folder = Path(folder)
        self.inputs = inputs_digest() if inputs is None else inputs

    def key(self, part, arguments):
        return hashlib.sha256(f"{self.inputs}\0{part}\0{arguments!r}".encode()).hexdigest()

    def read(self, path, part, arguments):
        try:
            entry = pickle.loads(path.read_bytes())
            if (entry["part"], entry["arguments"]) != (part, repr(arguments)):
                raise ValueError(f"it holds {entry['part']} of {entry['arguments']}")
            return entry["value"], float(entry["minutes"])
        except Exception as failure:
            raise EntryError(f"the stored {part} entry {path} cannot be read: {failure}") from failure

    def write(self, path, part, arguments, value, minutes):
        entry = pickle.dumps({"part": part, "arguments": repr(arguments), "value": value, "minutes": minutes})
        # write a temporary file and rename it, so that a reader never sees half an entry
        handle, temporary = tempfile.mkstemp(dir=self.folder, prefix=".partial-")
        try:
            with os.fdopen(handle, "wb") as file:
                file.write(entry)
            os.replace(temporary, path)
        except BaseException:
            os.unlink(temporary)
            raise

    @contextlib.contextmanager
    def held(self, part, arguments, label, wait=True):
        """The entry's path while its lock is held, or None when another run holds it and wait is false."""
        self.folder.mkdir(parents=True, exist_ok=True)
        key = self.key(part, arguments)
        with open(self.folder / f"{key}.lock", "w") as lock:
            try:
                fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                if not wait:
                    yield None
                    return
                say(f"{part}, {label}: waiting for the run that measures it")
                fcntl.flock(lock, fcntl.LOCK_EX)
            yield self.folder / f"{key}.entry"

    def fetch(self, part, arguments, measure, label=None):
        """A part's value, the producing run's CPU minutes and whether it was read.

        measure returns the value and its CPU minutes. The run that measures holds the key's lock, so
        another run that asks for the same part waits and then reads it. A measuring run that fails
        leaves no entry, and the waiting run then measures the part itself."""
        label = label or repr(arguments)
        with self.held(part, arguments, label) as path:
            if path.exists():
                value, minutes = self.read(path, part, arguments)
                say(f"{part}, {label}: read from {path.name[:12]}, measured in {minutes:.2f} CPU minutes")
                return value, minutes, True
            say(f"{part}, {label}: measuring here")
            value, minutes = measure()
            self.write(path, part, arguments, value, minutes)
            return value, minutes, False

    def offer(self, part, arguments, value, minutes, label=None):
        """Store a part found on the way to another, unless it is stored or being measured."""
        label = label or repr(arguments)
        with self.held(part, arguments, label, wait=False) as path:
            if path is not None and not path.exists():
                self.write(path, part, arguments, value, minutes)
                say(f"{part}, {label}: stored on the way")
