"""ngspice run cache."""
import fcntl
import hashlib
import json
import os
import re
import shutil
import tempfile
from pathlib import Path

from wenmere.blocks import MeasurementError, instance_target, logical_lines, subcircuits

# Bump when the key's make-up or the stored entry changes
VERSION = 2

INCLUDE = re.compile(r"""(?i)^\s*\.(?:include|inc|lib)\s+["']?([^"'\s]+)["']?""")
OUTPUT = re.compile(r"(?m)^\s*(?:wrdata|write)\s+(\S+)")


class CacheError(RuntimeError):
    """A cache entry that cannot be read back whole."""


def root_for(folder, environment=None):
    """The cache folder for runs in folder, or None where runs are not cached.

    WENMERE_RUN_CACHE names a folder, or 'off'. Without it, a run under signoff shares the folder
    run_cache in its build/signoff/NAME folder, which signoff empties at the start of every run, so
    that the benches of one sign-off run, and the faults planted after them, share their runs.
    """
    environment = os.environ if environment is None else environment
    chosen = environment.get("WENMERE_RUN_CACHE")
    if chosen:
        return None if chosen == "off" else Path(chosen)
    if not environment.get("SIGNOFF_DIR"):
        return None
    for parent in Path(folder).resolve().parents:
        if parent.parent.name == "signoff" and parent.parent.parent.name == "build":
            return parent / "run_cache"
    return None


def _included(path, folder, seen, top, definitions):
    """Add a file's lines outside subcircuits to top and its subcircuits to definitions, following its includes.

    Returns False where the key cannot follow the file: it is missing (ngspice would look along its
    source path), a subcircuit is defined twice or holds an include.
    """
    path = Path(path) if Path(path).is_absolute() else folder / path
    if not path.is_file():
        return False
    resolved = path.resolve()
    if resolved in seen:
        return True
    found, other = subcircuits(path.read_text(errors="replace"))
    if found.keys() & definitions.keys() or any(INCLUDE.match(line) for lines in found.values() for line in lines):
        return False
    definitions.update(found)
    for line in other:
        if (match := INCLUDE.match(line)):
            if not _included(match[1], resolved.parent, seen | {resolved}, top, definitions):
                return False
        else:
            top.append(line)
    return True


def _spiceinit(environment, folder):
    """The start-up files ngspice reads, less the source path, which reaches only relative includes."""
    texts = []
    for place in (environment.get("SPICE_USERINIT_DIR"), folder):
        if place and (Path(place) / ".spiceinit").is_file():
            lines = (Path(place) / ".spiceinit").read_text(errors="replace").splitlines()
            texts.append("\n".join(line for line in lines if not re.match(r"(?i)\s*setcs\s+sourcepath\b", line)))
    return texts


def key(deck, folder, environment, ngspice="ngspice"):
    """The digest of all that a deck's run reads, or None where the deck reaches what the key cannot follow.

    That is the deck's own text with its include lines taken out, the included files' lines outside
    subcircuits, the subcircuits that the deck's instances reach, the start-up files and the ngspice
    binary. Comments and subcircuits that nothing places do not change a run, so they stay out. An
    instance of a subcircuit that neither the deck nor its includes define leaves the deck uncached.
    """
    folder = Path(folder)
    top, definitions, body = [], {}, []
    for line in deck.splitlines():
        if (match := INCLUDE.match(line)):
            if not _included(match[1], folder, frozenset(), top, definitions):
                return None
            body.append(".include")
        else:
            body.append(line)
    # The first line is the title
    netlist = "\n".join(body[1:])
    own, _ = subcircuits(netlist)
    if own.keys() & definitions.keys():
        return None

    # Follow the instances from the deck through the included subcircuits
    try:
        wanted = [instance_target(line) for line in logical_lines(netlist) if line.lstrip()[0] in "xX"]
        reached = set()
        while wanted:
            name = wanted.pop()
            if name in reached or name in own:
                continue
            if name not in definitions:
                return None
            reached.add(name)
            wanted += [instance_target(line) for line in definitions[name] if line.lstrip()[0] in "xX"]
    except MeasurementError:
        return None

    binary = shutil.which(ngspice, path=environment.get("PATH"))
    if not binary:
        return None
    stat = Path(binary).stat()
    digest = hashlib.sha256()
    for part in [f"wenmere run cache {VERSION}", f"{binary} {stat.st_size} {stat.st_mtime_ns}", *_spiceinit(environment, folder),
                 "\n".join(body), "\n".join(top)] + ["\n".join(definitions[name]) for name in sorted(reached)]:
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def outputs(deck):
    """The files that a deck's wrdata and write commands leave in its folder."""
    return sorted(set(OUTPUT.findall(deck)))


class Entry:
    """One key's place in the cache, locked while it is open, so that a second bench waits for the first."""

    def __init__(self, root, digest):
        self.root, self.digest = Path(root), digest
        self.folder = self.root / digest[:2] / digest
        self._lock = None

    def __enter__(self):
        self.folder.parent.mkdir(parents=True, exist_ok=True)
        self._lock = open(self.folder.parent / f"{self.digest}.lock", "w")
        fcntl.flock(self._lock, fcntl.LOCK_EX)
        return self

    def __exit__(self, *_):
        fcntl.flock(self._lock, fcntl.LOCK_UN)
        self._lock.close()

    @property
    def hit(self):
        return (self.folder / "entry.json").is_file()

    def load(self, folder):
        """Copy the stored outputs into folder and return (exit code, log text, source folder)."""
        meta = json.loads((self.folder / "entry.json").read_text())
        for name in meta["outputs"]:
            stored = self.folder / "outputs" / name
            if not stored.is_file():
                raise CacheError(f"run cache entry {self.digest} lacks its output {name}")
            target = Path(folder) / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(stored, target)
        return int(meta["returncode"]), (self.folder / "log").read_text(errors="replace"), meta["source"]

    def store(self, folder, names, returncode, log):
        """Keep the run's log and the outputs it wrote, then mark the entry whole."""
        staging = Path(tempfile.mkdtemp(dir=self.folder.parent, prefix=f".{self.digest[:8]}-"))
        kept = []
        (staging / "outputs").mkdir()
        for name in names:
            made = Path(folder) / name
            if made.is_file():
                (staging / "outputs" / name).parent.mkdir(parents=True, exist_ok=True)
                shutil.copyfile(made, staging / "outputs" / name)
                kept.append(name)
        (staging / "log").write_text(log)
        (staging / "entry.json").write_text(json.dumps({"returncode": returncode, "outputs": kept,
                                                        "source": str(folder)}))
        staging.rename(self.folder)
