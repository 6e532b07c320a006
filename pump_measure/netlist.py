# -----------------------------------------------------------------------------
# netlist.py  SPICE deck reader and hierarchy flattener
# -----------------------------------------------------------------------------

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import MeasureError
from .units import number

GROUND = ("0", "gnd")
DEEP_NWELL_PORT = "dnw"
KIT = "sky130_fd_pr__"
KIT_MOS = re.compile(rf"{KIT}\w*[np]fet\w*")

RATINGS = {
    "sky130_fd_pr__nfet_01v8":       2.1,
    "sky130_fd_pr__nfet_01v8_lvt":   2.1,
    "sky130_fd_pr__pfet_01v8":       2.1,
    "sky130_fd_pr__pfet_01v8_lvt":   2.1,
    "sky130_fd_pr__pfet_01v8_hvt":   2.1,
    "sky130_fd_pr__nfet_g5v0d10v5":  5.5,
    "sky130_fd_pr__pfet_g5v0d10v5":  5.5,
}


@dataclass(eq=False)
class Subcircuit:
    name: str
    ports: list
    parent: "Subcircuit | None" = None
    cards: list = field(default_factory=list)
    children: dict = field(default_factory=dict)

    def find(self, name):
        scope = self
        while scope is not None:
            if name in scope.children:
                return scope.children[name]
            scope = scope.parent
        return None


@dataclass
class Device:
    name: str
    model: str
    nodes: tuple
    rating: float
    deep_nwell: bool = False


@dataclass
class Netlist:
    top: Subcircuit
    parameters: dict
    globals: set
    missing: list


# =============================================================================
# Cards
# =============================================================================

def cards(path, missing, seen=()):
    """Lower-case token lists of every card of a file, with includes expanded."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as reason:
        raise MeasureError(f"cannot read {path}: {reason.strerror}") from None

    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0]
        line = re.sub(r"(^|\s)\$(\s.*)?$", "", line).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasureError(f"{path.name} begins with a continuation line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())

    control = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif control:
            continue
        elif keyword == ".end":
            return
        elif keyword in (".include", ".inc") and len(words) > 1:
            yield from _include(path, line.split(None, 1)[1].strip().strip("\"'"), missing, seen)
        else:
            yield tokens(line.lower())


def _include(path, name, missing, seen):
    """The cards of an included file. Kit model files are left out, since their devices count as leaves."""
    name = os.path.expandvars(name)
    candidates = [Path(name)] if os.path.isabs(name) else [path.parent / name, Path.cwd() / name]
    found = next((candidate.resolve() for candidate in candidates if candidate.is_file()), None)
    if found is None:
        missing.append(name)
        return
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()
    if found.is_relative_to(kit) or found in seen:
        return
    yield from cards(found, missing, (*seen, found))


def tokens(line):
    """Words of a card, with name=value pairs joined and braces or quotes kept whole."""
    line = re.sub(r"\s*=\s*", "=", line)
    words, current, depth, quote = [], "", 0, None
    for character in line:
        if quote:
            quote = None if character == quote else quote
        elif character in "'\"":
            quote = character
        elif character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
        elif character.isspace() and depth <= 0:
            if current:
                words.append(current)
            current = ""
            continue
        current += character
    if current:
        words.append(current)
    return words


def _plain(words):
    return [word for word in words if "=" not in word and word != "params:"]


# =============================================================================
# Deck
# =============================================================================

def read_deck(path):
    missing = []
    top = Subcircuit("", [])
    scope = top
    parameters, globals_ = {}, set()
    for words in cards(path, missing, (Path(path).resolve(),)):
        keyword = words[0]
        if keyword == ".subckt":
            plain = _plain(words)
            if len(plain) < 2:
                raise MeasureError("a .subckt card has no name")
            child = Subcircuit(plain[1], plain[2:], scope)
            # ngspice keeps the first definition of a name.
            scope.children.setdefault(child.name, child)
            scope = child
        elif keyword == ".ends":
            if scope is top:
                raise MeasureError(".ends without a .subckt")
            scope = scope.parent
        elif keyword == ".global":
            globals_.update(words[1:])
        elif keyword == ".param" and scope is top:
            for word in words[1:]:
                name, _, value = word.partition("=")
                parameters[name] = value
        elif not keyword.startswith("."):
            scope.cards.append(words)
    if scope is not top:
        raise MeasureError(f"the subcircuit {scope.name} has no .ends")
    return Netlist(top, parameters, globals_, missing)


def parameter(path, name):
    """The last top-level value of a .param in the deck, as a number."""
    netlist = read_deck(path)
    if name not in netlist.parameters:
        raise MeasureError(f"{Path(path).name} sets no .param {name}")
    text = netlist.parameters[name].strip("{}'\" ")
    return number(text)


# =============================================================================
# Flattening
# =============================================================================

def mos_devices(path):
    """Every kit MOS instance of the deck, with ngspice's hierarchical names for it and its nodes.

    A net wired to a subcircuit port named DNW is declared a deep n-well, and
    a device whose body is on such a net is marked so.
    """
    netlist = read_deck(path)
    devices, declared = [], set()
    _flatten(netlist, netlist.top, "", {}, devices, declared, ())
    for device in devices:
        device.deep_nwell = device.nodes[3] in declared
    return devices


def _flatten(netlist, definition, prefix, ports, devices, declared, stack):
    def node(name):
        if name in GROUND:
            return "0"
        if name in netlist.globals:
            return name
        return ports.get(name, prefix + name)

    for words in definition.cards:
        kind = words[0][0]
        if kind not in "xm":
            continue
        plain = _plain(words)
        if len(plain) < 3:
            raise MeasureError(f"the instance {prefix}{words[0]} has no nodes")
        name, nodes, model = prefix + plain[0], plain[1:-1], plain[-1]
        if kind == "m" or KIT_MOS.fullmatch(model):
            if model not in RATINGS:
                raise MeasureError(f"no voltage rating for {model} (instance {name})")
            if len(nodes) != 4:
                raise MeasureError(f"the MOS instance {name} has {len(nodes)} nodes, not d g s b")
            devices.append(Device(name, model, tuple(map(node, nodes)), RATINGS[model]))
            continue
        if model.startswith(KIT):
            continue

        child = definition.find(model)
        if child is None:
            note = f" (not found: {', '.join(netlist.missing)})" if netlist.missing else ""
            raise MeasureError(f"no subcircuit {model} for the instance {name}{note}")
        if child in stack:
            raise MeasureError(f"the subcircuit {model} contains itself")
        if len(nodes) != len(child.ports):
            raise MeasureError(f"the instance {name} has {len(nodes)} nodes, but {model} has {len(child.ports)} ports")
        mapping = {port: node(outer) for port, outer in zip(child.ports, nodes)}
        if DEEP_NWELL_PORT in mapping:
            declared.add(mapping[DEEP_NWELL_PORT])
        _flatten(netlist, child, name + ".", mapping, devices, declared, (*stack, child))
