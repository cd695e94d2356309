import re
from dataclasses import dataclass, field
from pathlib import Path

from . import MeasureError

GROUND = {"0", "gnd"}
PASSIVE = set("rclvifeghbka")  # element letters that are not devices for the voltage figure
KIT_FET = re.compile(r"sky130_fd_pr__\w*[np]fet\w*")
KIT_MIM = re.compile(r"sky130_fd_pr__cap_mim\w*")
SUFFIX = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)")


def spice_number(text):
    """Value of a plain SPICE number such as 1.5, 6n or 2meg, else None."""
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        return None
    value, unit = float(match.group(1)), match.group(2)
    if unit.startswith("meg"):
        return value * 1e6
    if unit.startswith("mil"):
        return value * 25.4e-6
    if unit and unit[0] in SUFFIX:
        return value * SUFFIX[unit[0]]
    return value


def tokens(text):
    text = re.sub(r"\s*=\s*", "=", text)
    return re.findall(r"(?:\{[^}]*\}|'[^']*'|[^\s{}']+)+", text)


def is_parameter(token):
    return "=" in token or token == "params:"


def strip_comment(line):
    match = re.search(r";|(^|\s)(\$|//)", line)
    return line[:match.start()] if match else line


def logical_lines(text, source, skip_title):
    """Lower-cased (line number, text) pairs with comments removed and continuations joined."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if skip_title and number == 1:
            continue
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = strip_comment(stripped).strip().lower()
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError(f"{source}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        elif stripped:
            lines.append((number, stripped))
    return lines


@dataclass
class Subcircuit:
    name: str
    ports: list
    body: list = field(default_factory=list)
    source: str = ""


@dataclass
class Device:
    name: str
    model: str
    terminals: list  # (label, net) pairs


class Deck:
    def __init__(self):
        self.params = {}
        self.subcircuits = {}
        self.globals = set()
        self.top = []
        self.source = ""

    def read(self, path, main):
        """Add a file. The main deck has a title line and top-level elements."""
        path = Path(path)
        try:
            text = path.read_text(encoding="latin-1")
        except OSError as error:
            raise MeasureError(f"cannot read {path}: {error.strerror}") from None
        if main:
            self.source = path.name

        stack = []
        in_control = False
        for number, line in logical_lines(text, path.name, skip_title=main):
            words = tokens(line)
            keyword = words[0]
            where = f"{path.name}:{number}"
            if in_control:
                in_control = keyword != ".endc"
                continue
            if keyword == ".control":
                in_control = True
            elif keyword == ".end":
                break
            elif keyword == ".subckt":
                if len(words) < 2 or is_parameter(words[1]):
                    raise MeasureError(f"{where}: unparsable .subckt line")
                ports = []
                for word in words[2:]:
                    if is_parameter(word):
                        break
                    ports.append(word)
                stack.append(Subcircuit(words[1], ports, source=path.name))
            elif keyword == ".ends":
                if not stack:
                    raise MeasureError(f"{where}: .ends without .subckt")
                subcircuit = stack.pop()
                # The main deck is read first, so its own definitions win over cells.spice.
                self.subcircuits.setdefault(subcircuit.name, subcircuit)
            elif stack:
                if not keyword.startswith("."):
                    stack[-1].body.append((where, line))
            elif keyword == ".param":
                self.read_params(words[1:], where)
            elif keyword == ".global":
                self.globals.update(words[1:])
            elif main and not keyword.startswith("."):
                self.top.append((where, line))
        if stack:
            raise MeasureError(f"{path.name}: .subckt {stack[-1].name} has no .ends")

    def read_params(self, words, where):
        if not words:
            raise MeasureError(f"{where}: empty .param line")
        for word in words:
            name, equals, value = word.partition("=")
            if not equals or not name or not value:
                raise MeasureError(f"{where}: unparsable .param entry '{word}'")
            self.params[name] = value

    def param(self, name, required=True):
        """Numeric value of a top-level .param, the last definition winning."""
        name = name.lower()
        if name not in self.params:
            if required:
                raise MeasureError(f"{self.source}: no .param {name}")
            return None
        value = spice_number(self.params[name])
        if value is None:
            raise MeasureError(f"{self.source}: .param {name}={self.params[name]} is not a plain number")
        return value

    # FLATTENING
    def devices(self, instance):
        """Leaf devices below the top-level instance, with nets named as ngspice names them."""
        instance = instance.lower()
        lines = [(where, line) for where, line in self.top if tokens(line)[0] == instance]
        if not lines:
            raise MeasureError(f"{self.source}: no top-level instance {instance}")
        if len(lines) > 1:
            raise MeasureError(f"{self.source}: instance {instance} appears {len(lines)} times")
        where, line = lines[0]
        nodes, model = self.split_instance(line, where)
        if model not in self.subcircuits:
            raise MeasureError(f"{where}: subcircuit {model} of {instance} is not defined")
        nets = ["0" if node in GROUND else node for node in nodes]
        devices = []
        self.expand(model, nets, instance, where, [], devices)
        if not devices:
            raise MeasureError(f"{where}: instance {instance} contains no devices")
        return devices

    def split_instance(self, line, where):
        words = tokens(line)
        positional = []
        for word in words[1:]:
            if is_parameter(word):
                break
            positional.append(word)
        if len(positional) < 2:
            raise MeasureError(f"{where}: unparsable instance line '{line}'")
        return positional[:-1], positional[-1]

    def expand(self, name, nets, path, where, stack, devices):
        if name in stack:
            raise MeasureError(f"{where}: subcircuit {name} instantiates itself")
        subcircuit = self.subcircuits[name]
        if len(nets) != len(subcircuit.ports):
            raise MeasureError(
                f"{where}: {len(nets)} nodes given to subcircuit {name}, which has {len(subcircuit.ports)} ports")
        mapping = dict(zip(subcircuit.ports, nets))

        def net(node):
            if node in GROUND:
                return "0"
            if node in mapping:
                return mapping[node]
            if node in self.globals:
                return node
            return f"{path}.{node}"

        for line_where, line in subcircuit.body:
            words = tokens(line)
            element, letter = words[0], words[0][0]
            full_name = f"{path}.{element}"
            if letter == "x":
                nodes, model = self.split_instance(line, line_where)
                if model in self.subcircuits:
                    self.expand(model, [net(node) for node in nodes], full_name, line_where,
                                stack + [name], devices)
                    continue
                labels = kit_terminals(model, len(nodes), line_where)
                devices.append(Device(full_name, model, [(label, net(node)) for label, node in zip(labels, nodes)]))
            elif letter in "md":
                labels = ["d", "g", "s", "b"] if letter == "m" else ["a", "k"]
                if len(words) < len(labels) + 2 or is_parameter(words[len(labels) + 1]):
                    raise MeasureError(f"{line_where}: unparsable device line '{line}'")
                nodes = words[1:len(labels) + 1]
                devices.append(Device(full_name, words[len(labels) + 1],
                                      [(label, net(node)) for label, node in zip(labels, nodes)]))
            elif letter not in PASSIVE:
                raise MeasureError(f"{line_where}: unsupported element '{element}'")


def kit_terminals(model, count, where):
    """Terminal labels of a kit device, checking the count where the kit fixes it."""
    if KIT_FET.fullmatch(model):
        expected, labels = 4, ["d", "g", "s", "b"]
    elif KIT_MIM.fullmatch(model):
        expected, labels = 2, ["c0", "c1"]
    else:
        return [str(number) for number in range(1, count + 1)]
    if count != expected:
        raise MeasureError(f"{where}: {model} has {expected} terminals, {count} given")
    return labels
