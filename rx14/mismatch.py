# ---------------------------------------------------------------------------
# mismatch.py  Seeded threshold mismatch for flattened netlists
# ---------------------------------------------------------------------------

import hashlib
import math
import re
from dataclasses import dataclass

import numpy as np

SIGMA_ONE_FIN = 0.020         # V, threshold sigma of a one-fin device


class MismatchError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str                 # as ngspice names it after flattening, lower case
    model: str
    fins: float               # nfin x nf x m


# ---------------------------------------------------------------------------
# Netlist reading
# ---------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MismatchError(f"continuation with nothing before it: {raw.strip()!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_netlist(text):
    """Subcircuit bodies by name, and the lines outside every subcircuit."""
    subckts = {}
    top = []
    current = None
    control = False
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if control:
            control = word != ".endc"
            continue
        if word == ".control":
            control = True
        elif word == ".subckt":
            if current is not None:
                raise MismatchError(f"nested subcircuit in {current}: {line!r}")
            parts = line.split()
            if len(parts) < 2:
                raise MismatchError(f"subcircuit without a name: {line!r}")
            current = parts[1].lower()
            if current in subckts:
                raise MismatchError(f"subcircuit {current} defined twice")
            subckts[current] = []
        elif word == ".ends":
            if current is None:
                raise MismatchError(f".ends outside a subcircuit: {line!r}")
            current = None
        elif current is not None:
            subckts[current].append(line)
        else:
            top.append(line)
    if current is not None:
        raise MismatchError(f"subcircuit {current} has no .ends")
    return subckts, top


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
          "g": 1e9, "t": 1e12}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*$")


def spice_number(text):
    """A plain SPICE number with an optional scale suffix."""
    match = _NUMBER.match(text.strip().lower())
    if not match:
        raise MismatchError(f"not a plain number: {text!r}")
    return float(match.group(1)) * _SCALE.get(match.group(2), 1.0)


def _parameters(words, line):
    values = {}
    for word in words:
        key, sign, value = word.partition("=")
        if not sign or not key or not value:
            raise MismatchError(f"garbled parameter {word!r} in {line!r}")
        values[key.lower()] = value
    return values


def _transistor(line, path):
    words = line.split()
    if len(words) < 6 or "=" in words[5] or any("=" in word for word in words[1:5]):
        raise MismatchError(f"transistor line without four nodes and a model: {line!r}")
    parameters = _parameters(words[6:], line)
    if "nfin" not in parameters:
        raise MismatchError(f"transistor without nfin: {line!r}")
    fins = 1.0
    for key in ("nfin", "nf", "m"):
        if key in parameters:
            fins *= spice_number(parameters[key])
    if not math.isfinite(fins) or fins <= 0:
        raise MismatchError(f"transistor with {fins} fins: {line!r}")
    own = words[0].lower()
    name = "n." + ".".join(path + (own,)) if path else own
    return Device(name, words[5].lower(), fins)


def _subckt_of(line):
    words = line.split()
    names = []
    for word in words[1:]:
        if word.lower() == "params:" or "=" in word:
            break
        names.append(word)
    if not names:
        raise MismatchError(f"instance without a subcircuit: {line!r}")
    return names[-1].lower()


def devices(top_text, library_texts=()):
    """Every transistor that the top level instantiates, in netlist order.

    top_text holds the instances of the bench; library_texts hold the
    subcircuits that it includes. A transistor is an OSDI N device, named
    n.<instance path>.<device> as ngspice names it after flattening.
    """
    subckts = {}
    for text in library_texts:
        found, _ = split_netlist(text)
        for name, body in found.items():
            if name in subckts:
                raise MismatchError(f"subcircuit {name} defined twice")
            subckts[name] = body
    own, top = split_netlist(top_text)
    for name, body in own.items():
        if name in subckts:
            raise MismatchError(f"subcircuit {name} defined twice")
        subckts[name] = body

    found = []

    def walk(lines, path, stack):
        for line in lines:
            kind = line[0].lower()
            if kind == "x":
                cell = _subckt_of(line)
                if cell not in subckts:
                    raise MismatchError(f"instance of unknown subcircuit {cell}: {line!r}")
                if cell in stack:
                    raise MismatchError(f"subcircuit {cell} instantiates itself")
                walk(subckts[cell], path + (line.split()[0].lower(),), stack + (cell,))
            elif kind == "n":
                found.append(_transistor(line, path))
            elif kind == "m":
                raise MismatchError(f"built-in MOSFET has no delvtrand: {line!r}")

    walk(top, (), ())
    names = [device.name for device in found]
    if len(set(names)) != len(names):
        raise MismatchError("two transistors flatten to the same name")
    return found


# ---------------------------------------------------------------------------
# Draws
# ---------------------------------------------------------------------------
# Each device takes one standard normal draw from default_rng([seed, key]),
# where key is the first 8 bytes of the SHA-256 of its flattened name. A
# device's draw therefore depends on the seed and its own name only, so two
# decks that place the same device under the same path give it the same
# threshold.

def sigma(fins):
    return SIGMA_ONE_FIN / math.sqrt(fins)


def name_key(name):
    return int.from_bytes(hashlib.sha256(name.encode()).digest()[:8], "little")


def draws(found, seed):
    """delvtrand of each device, in volts, by flattened name."""
    if not isinstance(seed, (int, np.integer)) or seed < 0:
        raise MismatchError(f"seed must be a non-negative integer, got {seed!r}")
    values = {}
    for device in found:
        normal = np.random.default_rng([int(seed), name_key(device.name)]).standard_normal()
        values[device.name] = sigma(device.fins) * float(normal)
    return values


def alter_lines(values):
    return [f"alter @{name}[delvtrand] = {value:.6e}" for name, value in values.items()]


def one_fin_sigma(found, seeds):
    """Sample sigma of the draws scaled back to one fin, over devices and seeds."""
    scaled = []
    for seed in seeds:
        values = draws(found, seed)
        scaled += [values[device.name] * math.sqrt(device.fins) for device in found]
    if len(scaled) < 2:
        raise MismatchError("too few draws for a sigma")
    return float(np.std(scaled, ddof=1))
