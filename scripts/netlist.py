"""Reader for the flat SPICE netlists that Magic extracts from the drawn channel."""

import dataclasses
import re

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*")
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")


class NetlistError(Exception):
    pass


@dataclasses.dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    params: dict = dataclasses.field(default_factory=dict)
    value: float = 0.0
    line: str = ""

    def number(self, key, default=None):
        if key not in self.params:
            if default is None:
                raise NetlistError(f"{self.name} has no {key}")
            return default
        return number(self.params[key], f"{key} of {self.name}")

    @property
    def mos(self):
        return bool(MOS.fullmatch(self.model))


@dataclasses.dataclass
class Netlist:
    name: str
    ports: list
    elements: list


def number(text, what="value"):
    found = NUMBER.fullmatch(text.lower())
    if not found:
        raise NetlistError(f"cannot read the {what}: '{text}'")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s\$.*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("the netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def element(line):
    words = line.split()
    name = words[0]
    if name[0] in "Xx":
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 2 or any(not value for value in params.values()):
            raise NetlistError(f"cannot read '{line}'")
        found = Element(name, positional[:-1], positional[-1], {key.lower(): value for key, value in params.items()}, line=line)
        for key in found.params:
            found.number(key)
        return found
    if name[0] in "Cc":
        if len(words) != 4:
            raise NetlistError(f"cannot read '{line}'")
        return Element(name, words[1:3], value=number(words[3], f"value of {name}"), line=line)
    raise NetlistError(f"unexpected element '{line}'")


def read(path):
    try:
        lines = logical_lines(open(path).read())
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    heads = [line for line in lines if line.lower().startswith(".subckt")]
    if len(heads) != 1 or lines[-1].lower().split()[0] != ".ends":
        raise NetlistError(f"{path} does not hold exactly one complete .subckt")
    start = lines.index(heads[0])
    if start != 0:
        raise NetlistError(f"{path} has lines outside its .subckt")
    words = heads[0].split()
    if len(words) < 3:
        raise NetlistError(f"{path} has a .subckt with no ports")
    return Netlist(words[1], words[2:], [element(line) for line in lines[1:-1]])
