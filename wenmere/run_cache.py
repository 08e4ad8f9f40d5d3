"""ngspice run cache."""
import contextlib
import fcntl
import hashlib
import json
import os
import re
import shutil
import tempfile
from pathlib import Path

# Bump when the key's make-up or the stored entry changes
VERSION = 1

INCLUDE = re.compile(r"""(?i)^\s*\.(?:include|inc|lib)\s+["']?([^"'\s]+)["']?""")
OUTPUT = re.compile(r"(?m)^\s*(?:wrdata|write)\s+(\S+)")
SUBCKT = re.compile(r"(?i)^\s*\.subckt\s+(\S+)")
ENDS = re.compile(r"(?i)^\s*\.ends\b")
# ngspice ends an element line at a '$' that follows white space
INLINE_COMMENT = re.compile(r"\s\$.*$")

# File digests of this process, by path, size and modification time
_DIGESTS = {}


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


def logical_lines(text):
    """Lines with continuations joined and blank and comment lines dropped, as ngspice reads a netlist."""
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line)
    return lines


def instance_master(line):
    """The subcircuit an X line places: the last word before its parameters."""
    words = line.split()
    if not words or not words[0].lower().startswith("x"):
        return None
    names = []
    for index, word in enumerate(words[1:], 1):
        if "=" in word or (index + 1 < len(words) and words[index + 1].startswith("=")):
            break
        names.append(word)
    return names[-1].lower() if names else None


class _Netlist:
    """Every included file's lines outside subcircuits, in order, and its subcircuits by name."""

    def __init__(self):
        self.top, self.subckts, self.open = [], {}, True

    def add(self, path, seen, folder):
        path = Path(path)
        if not path.is_absolute():
            path = folder / path
        if not path.is_file():
            # ngspice would look along its sourcepath, which the key does not follow
            self.open = False
            return
        resolved = path.resolve()
        if resolved in seen:
            return
        seen = seen | {resolved}
        current = None
        for line in logical_lines(path.read_text(errors="replace")):
            if (match := INCLUDE.match(line)):
                if current is not None:
                    self.open = False
                    return
                self.add(match[1], seen, resolved.parent)
                continue
            if (match := SUBCKT.match(line)):
                if current is not None:
                    # A subcircuit inside another one: keep the key whole rather than follow it
                    self.open = False
                    return
                current = match[1].lower()
                if current in self.subckts:
                    self.open = False
                    return
                self.subckts[current] = [line]
                continue
            if current is not None:
                if not line.lstrip().startswith("."):
                    line = INLINE_COMMENT.sub("", line)
                self.subckts[current].append(line)
                if ENDS.match(line):
                    current = None
                continue
            self.top.append(line if line.lstrip().startswith(".") else INLINE_COMMENT.sub("", line))
        if current is not None:
            self.open = False


def _spiceinit(environment, folder):
    """The start-up files ngspice reads, less the source path, which reaches only relative includes."""
    texts = []
    for place in (environment.get("SPICE_USERINIT_DIR"), folder):
        if place and (Path(place) / ".spiceinit").is_file():
            lines = (Path(place) / ".spiceinit").read_text(errors="replace").splitlines()
            texts.append("\n".join(line for line in lines if not re.match(r"(?i)\s*setcs\s+sourcepath\b", line)))
    return texts


def key(deck, folder, environment, ngspice="ngspice"):
    """The digest of all that a deck's run reads, or None where the deck reaches a file the key cannot follow.

    That is the deck's own text with its include lines taken out, the included files' lines outside
    subcircuits, the subcircuits that the deck's instances reach, the start-up files and the ngspice
    binary. Comments and subcircuits that nothing places do not change a run, so they stay out.
    """
    folder = Path(folder)
    netlist, body = _Netlist(), []
    for line in deck.splitlines():
        if (match := INCLUDE.match(line)):
            netlist.add(match[1], frozenset(), folder)
            body.append(".include")
        else:
            body.append(line)
    if not netlist.open:
        return None

    # Follow the instances from the deck through the included subcircuits
    wanted, reached = [], set()
    for line in logical_lines("\n".join(body)):
        if (master := instance_master(line)):
            wanted.append(master)
    while wanted:
        name = wanted.pop()
        if name in reached or name not in netlist.subckts:
            continue
        reached.add(name)
        wanted += [master for line in netlist.subckts[name] if (master := instance_master(line))]

    binary = shutil.which(ngspice, path=environment.get("PATH"))
    if not binary:
        return None
    stat = Path(binary).stat()
    digest = hashlib.sha256()
    for part in [f"wenmere run cache {VERSION}", f"{binary} {stat.st_size} {stat.st_mtime_ns}", *_spiceinit(environment, folder),
                 "\n".join(body), "\n".join(netlist.top)] + ["\n".join(netlist.subckts[name]) for name in sorted(reached)]:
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
        with contextlib.suppress(FileNotFoundError):
            shutil.rmtree(self.folder)
        staging.rename(self.folder)
