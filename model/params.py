"""Loop model parameters."""
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

DIVIDE_RATIOS = (12, 16, 20)
BANDS = 16
NOISE_SOURCES = ("detector", "filter", "bias", "divider", "window", "latch")
OUTPUT_NOISE_SOURCES = ("buffer", "corrector")


class ParameterError(ValueError):
    """A parameter file that is missing, incomplete or garbled."""


@dataclass(frozen=True)
class Edge:
    """A phase edge placed `delay_s` after the ring edge numbered `cycles` after the divider edge."""
    cycles: int
    delay_s: float


@dataclass(frozen=True)
class Ring:
    vc_v: np.ndarray
    gain_codes: np.ndarray
    f_hz: np.ndarray            # [band, gain index, vc index]


@dataclass(frozen=True)
class Detector:
    vs_v: np.ndarray
    ipd_a: np.ndarray
    c1_f: float
    open_delay_s: float
    close: dict                 # N -> Edge
    latch_delay_s: float


@dataclass(frozen=True)
class Filter:
    c2_f: float
    share: float
    transfer: dict              # N -> Edge
    offset_v: float
    leak_v_per_s: float         # rate of change of vc in hold, negative for a droop


@dataclass(frozen=True)
class Noise:
    freq_hz: np.ndarray
    ring_rad2_per_hz: np.ndarray
    ring_current_rad2_per_hz: np.ndarray
    input_s2_per_hz: dict       # source -> array, timing noise at the loop's input
    output_s2_per_hz: dict      # source -> array, timing noise after the loop


@dataclass(frozen=True)
class Parameters:
    corner: str
    source: str
    vdd: float
    fref_hz: float
    presets_v: dict             # vlo, vpivot, vhi
    ring: Ring
    detector: Detector
    filter: Filter
    divider_delay_s: float
    bias_settle_s: float
    noise: Noise | None = None

    @property
    def tref_s(self):
        return 1.0 / self.fref_hz

    def preset(self, calsel):
        """The control voltage that cal holds for a calsel code, as the filter decodes it.

        calsel[0] selects vpivot whatever calsel[1] is, so 0b11 also gives vpivot.
        """
        names = {0b00: "vlo", 0b01: "vpivot", 0b10: "vhi", 0b11: "vpivot"}
        if calsel not in names:
            raise ValueError(f"calsel {calsel!r} selects no preset")
        return self.presets_v[names[calsel]]


class _Reader:
    def __init__(self, origin):
        self.origin = origin
        self.span = 4e-9

    def fail(self, key, message):
        raise ParameterError(f"{self.origin}: {key}: {message}")

    def table(self, data, key, path):
        if not isinstance(data, dict):
            self.fail(path, f"expected an object, found {type(data).__name__}")
        if key not in data:
            self.fail(f"{path}.{key}" if path else key, "missing")
        return data[key]

    def number(self, data, key, path, positive=False, low=None, high=None):
        name = f"{path}.{key}" if path else key
        value = self.table(data, key, path)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            self.fail(name, f"expected a finite number, found {value!r}")
        value = float(value)
        if positive and value <= 0:
            self.fail(name, f"must be positive, found {value!r}")
        if low is not None and value < low:
            self.fail(name, f"must be at least {low}, found {value!r}")
        if high is not None and value > high:
            self.fail(name, f"must be at most {high}, found {value!r}")
        return value

    def text(self, data, key, path):
        value = self.table(data, key, path)
        if not isinstance(value, str) or not value.strip():
            self.fail(f"{path}.{key}" if path else key, f"expected a non-empty string, found {value!r}")
        return value

    def array(self, data, key, path, increasing=False, positive=False, nonnegative=False, length=None):
        name = f"{path}.{key}" if path else key
        value = self.table(data, key, path)
        if not isinstance(value, list) or any(isinstance(item, bool) for item in _flatten(value)):
            self.fail(name, f"expected a list of numbers, found {type(value).__name__}")
        try:
            values = np.array(value, dtype=float)
        except (TypeError, ValueError):
            self.fail(name, "holds a value that is not a number or rows of unequal length")
        if values.size == 0:
            self.fail(name, "is empty")
        if not np.all(np.isfinite(values)):
            self.fail(name, "holds nan or inf")
        if length is not None and values.shape != (length,):
            self.fail(name, f"expected {length} values, found shape {values.shape}")
        if increasing:
            if values.ndim != 1 or len(values) < 2:
                self.fail(name, "expected an axis of at least two values")
            if np.any(np.diff(values) <= 0):
                self.fail(name, "axis is not strictly increasing")
        if positive and np.any(values <= 0):
            self.fail(name, "holds a value that is not positive")
        if nonnegative and np.any(values < 0):
            self.fail(name, "holds a negative value")
        return values

    def edges(self, data, key, path):
        section = self.table(data, key, path)
        name = f"{path}.{key}"
        result = {}
        for n in DIVIDE_RATIOS:
            entry = self.table(section, str(n), name)
            cycles = self.table(entry, "cycles", f"{name}.{n}")
            whole = isinstance(cycles, (int, float)) and not isinstance(cycles, bool) and float(cycles).is_integer()
            if not whole or not 0 <= cycles < n:
                self.fail(f"{name}.{n}.cycles", f"expected a whole number of ring cycles below {n}, found {cycles!r}")
            result[n] = Edge(int(cycles), self.number(entry, "delay_s", f"{name}.{n}", low=-self.span, high=self.span))
        return result


def _flatten(value):
    if isinstance(value, list):
        for item in value:
            yield from _flatten(item)
    else:
        yield value


def from_dict(data, origin="parameters"):
    """Build and check Parameters from the decoded JSON of a parameter file."""
    read = _Reader(origin)

    # Read top level
    corner = read.text(data, "corner", "")
    source = read.text(data, "source", "")
    vdd = read.number(data, "vdd", "", positive=True)
    fref = read.number(data, "fref_hz", "", positive=True)
    read.span = 1.0 / fref
    presets_data = read.table(data, "presets_v", "")
    presets = {name: read.number(presets_data, name, "presets_v", positive=True) for name in ("vlo", "vpivot", "vhi")}
    if not presets["vlo"] < presets["vpivot"] < presets["vhi"] <= vdd:
        read.fail("presets_v", f"expected vlo < vpivot < vhi <= vdd, found {presets}")

    # Read ring table
    ring_data = read.table(data, "ring", "")
    vc = read.array(ring_data, "vc_v", "ring", increasing=True)
    codes = read.array(ring_data, "gain_codes", "ring", increasing=True)
    if np.any(codes != np.round(codes)) or codes[0] != 0 or codes[-1] != 15:
        read.fail("ring.gain_codes", f"expected whole codes from 0 to 15, found {codes.tolist()}")
    frequency = read.array(ring_data, "f_hz", "ring", positive=True)
    shape = (BANDS, len(codes), len(vc))
    if frequency.shape != shape:
        read.fail("ring.f_hz", f"expected shape [band][gain][vc] = {list(shape)}, found {list(frequency.shape)}")
    ring = Ring(vc, codes.astype(int), frequency)

    # Read detector
    detector_data = read.table(data, "detector", "")
    vs = read.array(detector_data, "vs_v", "detector", increasing=True)
    ipd = read.array(detector_data, "ipd_a", "detector", positive=True, length=len(vs))
    close = read.edges(detector_data, "close", "detector")
    detector = Detector(vs, ipd, read.number(detector_data, "c1_f", "detector", positive=True),
                        read.number(detector_data, "open_delay_s", "detector", low=-read.span, high=read.span), close,
                        read.number(detector_data, "latch_delay_s", "detector", low=-read.span, high=read.span))

    # Read filter
    filter_data = read.table(data, "filter", "")
    transfer = read.edges(filter_data, "transfer", "filter")
    for n in DIVIDE_RATIOS:
        if transfer[n].cycles < close[n].cycles:
            read.fail(f"filter.transfer.{n}.cycles", "the transfer comes before the window closes")
    loop_filter = Filter(read.number(filter_data, "c2_f", "filter", positive=True),
                         read.number(filter_data, "share", "filter", positive=True, high=1.0), transfer,
                         read.number(filter_data, "offset_v", "filter", low=-vdd, high=vdd),
                         read.number(filter_data, "leak_v_per_s", "filter"))

    # Read divider and bias
    divider_delay = read.number(read.table(data, "divider", ""), "delay_s", "divider", low=-read.span, high=read.span)
    settle = read.number(read.table(data, "bias", ""), "settle_s", "bias", positive=True)

    # Read noise when present
    noise = None
    if "noise" in data:
        noise_data = data["noise"]
        freq = read.array(noise_data, "freq_hz", "noise", increasing=True, positive=True)
        if freq[0] > 1e4 or freq[-1] < 1.25e8:
            read.fail("noise.freq_hz", f"must span 1e4 to 1.25e8 Hz, spans {freq[0]:.3g} to {freq[-1]:.3g}")
        ring_noise = read.array(noise_data, "ring_rad2_per_hz", "noise", nonnegative=True, length=len(freq))
        inputs_data = read.table(noise_data, "input_s2_per_hz", "noise")
        inputs = {name: read.array(inputs_data, name, "noise.input_s2_per_hz", nonnegative=True, length=len(freq))
                  for name in NOISE_SOURCES}
        current_noise = read.array(noise_data, "ring_current_rad2_per_hz", "noise", nonnegative=True, length=len(freq))
        outputs_data = read.table(noise_data, "output_s2_per_hz", "noise")
        outputs = {name: read.array(outputs_data, name, "noise.output_s2_per_hz", nonnegative=True, length=len(freq))
                   for name in OUTPUT_NOISE_SOURCES}
        noise = Noise(freq, ring_noise, current_noise, inputs, outputs)

    return Parameters(corner, source, vdd, fref, presets, ring, detector, loop_filter, divider_delay, settle, noise)


def load(path):
    """Read a parameter file and refuse it with ParameterError if anything is missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such parameter file")
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ParameterError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(data, dict):
        raise ParameterError(f"{path}: expected a JSON object at the top level")
    return from_dict(data, str(path))
