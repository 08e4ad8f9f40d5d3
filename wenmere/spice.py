"""ngspice runs for command benches."""
import contextlib
import math
import os
import random
import re
import subprocess
import sys
from pathlib import Path

from wenmere import run_cache

ROOT = Path(__file__).resolve().parent.parent

LOG_ERRORS = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                        r"timestep too small|no such vector|^undefined parameter|unable to open input file|"
                        r"too (few|many) parameters for subcircuit|could not find|measure .* failed", re.I | re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$", re.M)
# Match every threshold flavour of the kit, so that an rvt or sram device gets its offset and does
# not shift the draws of the devices after it
DEVICE = re.compile(r"^(N\S*)\s+((?:\S+\s+){4})([np]mos_(?:lvt|rvt|slvt|sram))\b(.*)$", re.I)
FINS = re.compile(r"\bnfin\s*=\s*(\d+)", re.I)


class SimulationFailed(RuntimeError):
    """An ngspice run that did not finish cleanly, or a deck that cannot be built."""


def kit_files(pdk_root=None):
    """The ASAP7 model card and BSIM-CMG build under PDK_ROOT, raising before anything is written."""
    pdk = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationFailed("PDK_ROOT is not set")
    models = Path(pdk) / "asap7" / "models"
    wanted = [models / "ngspice" / "7nm_TT.pm", models / "osdi" / "bsimcmg.osdi"]
    missing = [str(path) for path in wanted if not path.is_file()]
    if missing:
        raise SimulationFailed(f"PDK_ROOT={pdk} is not the ASAP7 kit: no {', '.join(missing)}")
    return wanted


def figures(text):
    """Every 'name = number' line of a log, the last value of each name kept."""
    found = {}
    for name, value in FIGURE.findall(text):
        found[name] = float(value)
    return found


def with_mismatch(netlist, seed, sigma_mv=30.0, only=None):
    """The netlist with a threshold offset on every transistor, drawn with sigma = sigma_mv/sqrt(nfin).

    only, when given, is a set of subcircuit names; devices outside them are left alone. Devices are
    visited in file order, so one seed always gives the same offsets to the same devices.
    """
    generator = random.Random(seed)
    lines, current, count = [], None, 0
    for raw in netlist.splitlines():
        words = raw.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            current = words[1].lower()
        elif keyword == ".ends":
            current = None
        match = DEVICE.match(raw)
        if match and (only is None or current in only):
            body = re.split(r"\s[$;]", raw, maxsplit=1)
            fins = FINS.search(body[0])
            if not fins:
                raise SimulationFailed(f"device without nfin: {raw.strip()}")
            sigma = sigma_mv * 1e-3 / math.sqrt(int(fins[1]))
            offset = generator.gauss(0.0, sigma)
            raw = f"{body[0].rstrip()} delvtrand={offset:.6e}" + (raw[len(body[0]):] if len(body) > 1 else "")
            count += 1
        lines.append(raw)
    if count == 0:
        raise SimulationFailed("with_mismatch: no transistor matched")
    return "\n".join(lines) + "\n"


class Session:
    """A run folder with the corner's header and cells, from signoff or from a hand-picked corner."""

    def __init__(self, corner="tt", folder=None, wscale=None, say=print):
        self.say = say
        self.environment = dict(os.environ)
        if os.environ.get("SIGNOFF_HEADER"):
            netlist = os.environ.get("SIGNOFF_NETLIST")
            if not netlist:
                raise SimulationFailed("SIGNOFF_HEADER is set but SIGNOFF_NETLIST is not")
            self.folder = Path(os.environ.get("SIGNOFF_DIR") or folder or ".").resolve()
            self.corner = os.environ.get("SIGNOFF_CORNER", "signoff")
            self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
            self.netlist = Path(netlist).resolve()
        else:
            kit_files()
            self.folder = Path(folder or ROOT / "build" / "run" / corner).resolve()
            self.folder.mkdir(parents=True, exist_ok=True)
            self.corner = corner
            command = [sys.executable, str(ROOT / "tools" / "corner_header.py"), corner, "--spiceinit", str(self.folder)]
            if wscale is not None:
                command += ["--wscale", str(wscale)]
            made = subprocess.run(command, capture_output=True, text=True)
            if made.returncode != 0:
                raise SimulationFailed(f"corner_header failed: {made.stderr.strip() or made.stdout.strip()}")
            self.header = self.folder / "header.spice"
            self.header.write_text(made.stdout)
            self.environment["SPICE_USERINIT_DIR"] = str(self.folder)
            files = sorted(path for path in (ROOT / "analog").glob("*.sp") if path.name != "pll.sp")
            self.netlist = self.folder / "cells.spice"
            self.netlist.write_text("".join(path.read_text() + "\n" for path in files))
        self.folder.mkdir(parents=True, exist_ok=True)
        header = self.header.read_text()
        match = re.search(r"(?im)^\.param\s+vdd\s*=\s*\{?([0-9.eE+-]+)", header)
        if os.environ.get("SIGNOFF_VDD"):
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        elif match:
            self.vdd = float(match[1])
        else:
            raise SimulationFailed(f"no .param vdd in {self.header}")
        self.runs = 0

    def includes(self, netlist=None):
        """The .include lines of a deck: the corner header, then the cells (or another netlist file)."""
        return [f".include {self.header}", f".include {netlist or self.netlist}"]

    def run(self, name, deck):
        """Run one deck in the run folder and return its log, raising on any error in it.

        Where the session has a run cache, a deck whose key was run before in this sign-off run takes
        that run's log and outputs, and one that another bench is running waits for it.
        """
        path = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        path.write_text(deck)
        names = run_cache.outputs(deck)
        for output in names:
            (self.folder / output).unlink(missing_ok=True)
        cache = run_cache.root_for(self.folder, self.environment)
        digest = run_cache.key(deck, self.folder, self.environment) if cache else None
        with run_cache.Entry(cache, digest) if digest else contextlib.nullcontext() as entry:
            if entry is not None and entry.hit:
                returncode, text, source = entry.load(self.folder)
                log.write_text(text)
                self.say(f"ngspice run {name}: the same deck and inputs ran in {source}, whose log and outputs "
                         "are taken")
            else:
                with open(log, "w") as handle:
                    done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, env=self.environment,
                                          stdout=handle, stderr=subprocess.STDOUT)
                returncode = done.returncode
                text = log.read_text(errors="replace")
                if entry is not None:
                    entry.store(self.folder, names, returncode, text)
        self.runs += 1
        problems = [match.group(0).strip() for match in LOG_ERRORS.finditer(text)]
        if returncode != 0 or problems:
            tail = "\n".join(text.splitlines()[-12:])
            raise SimulationFailed(f"ngspice run {name} failed (exit {returncode}"
                                   f"{', ' + problems[0] if problems else ''}); see {log}\n{tail}")
        return text
