# =============================================================================
# mismatch.py: seeded threshold mismatch for ASAP7 netlists
# =============================================================================
"""Seeded delvtrand on every BSIM-CMG device, and the mismatch statistic.

A device line inside a .subckt is shared by every instance, so a value
written there would be the same on each copy of the block. Every instance
of a subcircuit that holds devices therefore gets its own renamed copy of
the definition with its own draws. Instance names are kept, so hierarchical
node names such as v(xcomparator.fire) read as before. A parameter per
instance (delvtrand={dv} with dv on the instance line) also works in
ngspice 45 with the OSDI model, but needs one parameter per device on
every instance line.

On this kit a positive delvtrand raises the drain current of both nmos and
pmos devices (2 fins at 0.35 V gate drive: +0.05 V takes the nmos from 13.2
to 22.3 uA).
"""

import math
import re

import numpy as np

DEVICE   = re.compile(r"^[Nn]\S*")
INSTANCE = re.compile(r"^[Xx]\S*")
ASSIGN   = re.compile(r"\s*=\s*")
NUMBER   = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
COPY     = "{name}__mm{index}"


class MismatchError(ValueError):
    """A netlist that cannot take a per-device draw."""


# -----------------------------------------------------------------------------
# Netlist parsing
# -----------------------------------------------------------------------------

def _strip_comment(line):
    """A physical line without its $ or ; comment."""
    return re.split(r"(?:^|\s)[$;]", line, maxsplit=1)[0].rstrip()


def _logical_lines(text):
    """Physical lines joined at + continuations, comment lines dropped."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        body = _strip_comment(stripped)
        if not body:
            continue
        if body.startswith("+"):
            if not lines:
                raise MismatchError(f"continuation with no line before it: {raw!r}")
            lines[-1] += " " + body[1:].strip()
        else:
            lines.append(body)
    return [ASSIGN.sub("=", line) for line in lines]


def _parameters(tokens):
    values = {}
    for token in tokens:
        if "=" in token:
            key, value = token.split("=", 1)
            values[key.lower()] = value
    return values


def _count(parameters, key, line):
    """A fin or finger count, 1 when the line leaves it out."""
    if key not in parameters:
        return 1
    value = parameters[key]
    if not NUMBER.match(value) or float(value) < 1 or float(value) != int(float(value)):
        raise MismatchError(f"{key}={value} is not a whole count: {line!r}")
    return int(float(value))


def _subckt_name(tokens, line):
    """The subcircuit that an X line calls, the last word before its parameters."""
    words = [token for token in tokens[1:] if "=" not in token and token.lower() != "params:"]
    if len(words) < 2:
        raise MismatchError(f"instance with no subcircuit: {line!r}")
    return words[-1]


def _parse(text):
    """Top-level lines and subcircuit bodies, keyed by lower-case name."""
    top, subckts, current, order = [], {}, None, []
    for line in _logical_lines(text):
        keyword = line.split()[0].lower()
        if keyword in (".include", ".inc", ".lib"):
            raise MismatchError(f"devices behind {line!r} would go unseen; pass their text")
        if keyword == ".control":
            raise MismatchError("pass the circuit alone, without its .control section")
        if keyword == ".subckt":
            if current is not None:
                raise MismatchError(f"nested .subckt in {current}: {line!r}")
            fields = line.split()
            if len(fields) < 2:
                raise MismatchError(f"unnamed .subckt: {line!r}")
            current = fields[1].lower()
            subckts[current] = {"header": line, "body": []}
            order.append(current)
        elif keyword == ".ends":
            if current is None:
                raise MismatchError(f".ends with no .subckt: {line!r}")
            current = None
        elif current is None:
            top.append(line)
        else:
            subckts[current]["body"].append(line)
    if current is not None:
        raise MismatchError(f".subckt {current} has no .ends")
    return top, subckts, order


# -----------------------------------------------------------------------------
# Draws
# -----------------------------------------------------------------------------

def device_sigma(line, sigma_vt):
    """Threshold sigma of one device line, sigma_vt / sqrt(nfin * nf)."""
    parameters = _parameters(line.split())
    if "delvtrand" in parameters:
        raise MismatchError(f"device already carries delvtrand: {line!r}")
    if "m" in parameters:
        raise MismatchError(f"m= on a device hides its parallel draws: {line!r}")
    area = _count(parameters, "nfin", line) * _count(parameters, "nf", line)
    return sigma_vt / math.sqrt(area)


def apply(netlist, seed, sigma_vt):
    """The netlist with a seeded delvtrand on every N device line.

    netlist holds the subcircuits and the lines that instantiate them. Each
    instance of a subcircuit with devices, at any depth, is pointed at its
    own copy of the definition. A definition with devices that no line
    instantiates is left out, so a deck that calls it from elsewhere fails
    as an unknown subcircuit instead of running without mismatch. Draws are
    taken from numpy's default generator in netlist order, so one seed gives
    the same netlist in every run.
    """
    if not sigma_vt > 0 or not math.isfinite(sigma_vt):
        raise MismatchError(f"sigma_vt must be positive, got {sigma_vt!r}")
    generator = np.random.default_rng(seed)
    top, subckts, order = _parse(netlist)

    # subcircuits that hold devices at some depth
    holds = {}

    def has_devices(name, trail=()):
        if name in trail:
            raise MismatchError(f"subcircuit {name} calls itself")
        if name not in holds:
            found = False
            for line in subckts[name]["body"]:
                tokens = line.split()
                if DEVICE.match(tokens[0]):
                    found = True
                elif INSTANCE.match(tokens[0]):
                    child = _subckt_name(tokens, line).lower()
                    if child not in subckts:
                        raise MismatchError(f"{line!r} calls {child}, which is not in the netlist")
                    found = has_devices(child, trail + (name,)) or found
            holds[name] = found
        return holds[name]

    for name in order:
        has_devices(name)

    copies, counts = [], {"copies": 0, "draws": 0}

    def rewrite(lines):
        out = []
        for line in lines:
            tokens = line.split()
            if DEVICE.match(tokens[0]):
                value = generator.standard_normal() * device_sigma(line, sigma_vt)
                out.append(f"{line} delvtrand={value:.6e}")
                counts["draws"] += 1
            elif INSTANCE.match(tokens[0]):
                child = _subckt_name(tokens, line)
                key = child.lower()
                if key not in subckts:
                    raise MismatchError(f"{line!r} calls {child}, which is not in the netlist")
                if holds[key]:
                    counts["copies"] += 1
                    copy = COPY.format(name=key, index=counts["copies"])
                    header = subckts[key]["header"].split()
                    header[1] = copy
                    body = rewrite(subckts[key]["body"])
                    copies.append("\n".join([" ".join(header), *body, f".ends {copy}"]))
                    position = len(tokens) - 1 - tokens[::-1].index(child)
                    tokens[position] = copy
                    line = " ".join(tokens)
                out.append(line)
            else:
                out.append(line)
        return out

    body = rewrite(top)
    if counts["draws"] == 0:
        raise MismatchError("no BSIM-CMG device reached from the top level")
    shared = ["\n".join([subckts[name]["header"], *subckts[name]["body"], f".ends {name}"])
              for name in order if not holds[name]]
    return "\n".join(shared + copies + body) + "\n"


def draws(netlist):
    """delvtrand values of a mismatched netlist, by hierarchical device name."""
    top, subckts, _ = _parse(netlist)
    values = {}

    def walk(lines, prefix):
        for line in lines:
            tokens = line.split()
            if DEVICE.match(tokens[0]):
                parameters = _parameters(tokens)
                if "delvtrand" not in parameters:
                    raise MismatchError(f"device with no delvtrand: {line!r}")
                values[prefix + tokens[0].lower()] = float(parameters["delvtrand"])
            elif INSTANCE.match(tokens[0]):
                child = _subckt_name(tokens, line).lower()
                if child not in subckts:
                    raise MismatchError(f"{line!r} calls {child}, which is not in the netlist")
                walk(subckts[child]["body"], prefix + tokens[0].lower() + ".")

    walk(top, "")
    return values


# -----------------------------------------------------------------------------
# Statistic over seeds
# -----------------------------------------------------------------------------

def statistic(values, direction):
    """The larger of the worst seed and the mean plus three standard deviations.

    direction "max" is a row with an upper limit, where larger is worse, and
    "min" a row with a lower limit, where the figure is the smaller of the
    worst seed and the mean less three standard deviations. The standard
    deviation is the sample one (ddof=1), so two seeds at least are needed.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MismatchError(f"need two seeds or more, got {values!r}")
    if not np.isfinite(values).all():
        raise MismatchError(f"a seed gave no finite figure: {values!r}")
    spread = 3 * values.std(ddof=1)
    if direction == "max":
        return float(max(values.max(), values.mean() + spread))
    if direction == "min":
        return float(min(values.min(), values.mean() - spread))
    raise MismatchError(f"direction must be 'max' or 'min', got {direction!r}")
