# ==============================================================================
# mismatch.py         Seeded threshold mismatch on every device instance
# ==============================================================================
import math
import pathlib
import re
import zlib

import numpy as np

DEVICE   = re.compile(r"^[Nn]\S*$")
NFIN     = re.compile(r"^nfin=(\S+)$", re.IGNORECASE)
INCLUDE  = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
COMMENT  = re.compile(r"\s\$.*$")


class Subckt:
    def __init__(self, name, ports, lines):
        self.name = name
        self.ports = ports
        self.lines = lines


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------
def logical_lines(text, base=None):
    """Lines with comments dropped and continuations joined.

    An .include of a file is read in place when base is given, so the cells
    file of a standalone run and the inline netlist of signoff read the same.
    """
    joined = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = COMMENT.sub("", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"line {number}: continuation with nothing before it")
            joined[-1] += " " + line[1:].strip()
            continue
        found = INCLUDE.match(line.strip())
        if found and base is not None:
            path = pathlib.Path(base) / found.group(1)
            joined += logical_lines(path.read_text(), path.parent)
            continue
        joined.append(line.strip())
    return joined


def parse(text, base=None):
    """Subcircuits of a netlist, keyed by lower-case name."""
    library, current = {}, None
    for line in logical_lines(text, base):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f".subckt {words[1]} opens inside {current.name}")
            if len(words) < 2:
                raise ValueError("a .subckt line without a name")
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = Subckt(words[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends without a .subckt")
            library[current.name] = current
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise ValueError(f".subckt {current.name} has no .ends")
    return library


# ------------------------------------------------------------------------------
# Draws
# ------------------------------------------------------------------------------
def fins(words, where):
    counts = [NFIN.match(word) for word in words[6:]]
    counts = [found.group(1) for found in counts if found]
    if len(counts) != 1:
        raise ValueError(f"{where}: device needs exactly one nfin=, found {len(counts)}")
    try:
        value = float(counts[0])
    except ValueError:
        raise ValueError(f"{where}: nfin={counts[0]} is not a number") from None
    if value < 1 or value != int(value):
        raise ValueError(f"{where}: nfin={counts[0]} is not a whole number of fins")
    return int(value)


def draw(seed, path, nfin, sigma_1fin):
    """Threshold offset of one device, fixed by the seed and its instance path.

    Each device has its own generator, so a device added elsewhere in the
    netlist leaves every other draw unchanged.
    """
    key = zlib.crc32(path.lower().encode())
    normal = np.random.default_rng([int(seed), key]).standard_normal()
    return sigma_1fin / math.sqrt(nfin) * float(normal)


# ------------------------------------------------------------------------------
# Per-instance copies
# ------------------------------------------------------------------------------
def instance_parts(words, library, where):
    """Nodes and subcircuit name of an X line."""
    plain = [word for word in words[1:] if "=" not in word]
    if not plain:
        raise ValueError(f"{where}: instance without a subcircuit")
    name = plain[-1].lower()
    if name not in library:
        raise ValueError(f"{where}: subcircuit {plain[-1]} is not in the netlist")
    nodes = plain[:-1]
    if len(nodes) != len(library[name].ports):
        raise ValueError(f"{where}: {len(nodes)} nodes for {name}, which has "
                         f"{len(library[name].ports)} ports")
    return nodes, name


def apply(top_lines, library, seed, sigma_1fin, keys=None):
    """Top-level lines and subcircuits with a drawn delvtrand on every device.

    Every instance below a top-level X line gets its own copy of its
    subcircuit, so no two instances share a draw. keys maps a top-level
    instance name to the path its draws are keyed on; two instances with the
    same key carry the same mismatch.
    Returns the new top lines, the subcircuit text and the draws by path.
    """
    if sigma_1fin < 0 or not math.isfinite(sigma_1fin):
        raise ValueError(f"mismatch sigma {sigma_1fin} must be finite and not negative")
    keys = {name.lower(): key for name, key in (keys or {}).items()}
    copies, draws = [], {}

    def expand(name, path, key):
        copy = f"{name}__{path.replace('.', '_')}".lower()
        body = []
        for line in library[name].lines:
            words = line.split()
            where = f"{name}: {words[0]}"
            first = words[0][0].lower()
            if DEVICE.match(words[0]):
                if any(word.lower().startswith("delvtrand=") for word in words):
                    raise ValueError(f"{where}: device already carries delvtrand")
                if len(words) < 7:
                    raise ValueError(f"{where}: device line has too few fields")
                count = fins(words, where)
                value = draw(seed, f"{key}.{words[0]}", count, sigma_1fin)
                draws[f"{path}.{words[0]}".lower()] = (count, value)
                body.append(f"{line} delvtrand={value:.6e}")
            elif first == "x":
                nodes, child = instance_parts(words, library, where)
                child_copy = expand(child, f"{path}.{words[0]}", f"{key}.{words[0]}")
                body.append(" ".join([words[0]] + nodes + [child_copy]))
            elif first in "rcvile":
                body.append(line)
            elif first == ".":
                raise ValueError(f"{where}: control line inside a subcircuit")
            else:
                raise ValueError(f"{where}: element with no mismatch model")
        ports = " ".join(library[name].ports)
        copies.append(f".subckt {copy} {ports}\n" + "\n".join(body) + f"\n.ends {copy}\n")
        return copy

    lines = []
    for line in top_lines:
        words = line.split()
        if not words or words[0][0].lower() != "x":
            lines.append(line)
            continue
        nodes, name = instance_parts(words, library, f"top: {words[0]}")
        path = words[0].lower()
        copy = expand(name, path, keys.get(path, path))
        lines.append(" ".join([words[0]] + nodes + [copy]))
    return lines, "\n".join(copies), draws


def sigma_from_header(header_text):
    """vt_sigma_1fin of the corner, from the header's .param lines."""
    found = re.findall(r"(?im)^\.param\s+vt_sigma_1fin\s*=\s*(\S+)\s*$", header_text)
    if len(found) != 1:
        raise ValueError(f"header holds {len(found)} vt_sigma_1fin parameters, expected one")
    return float(found[0])
