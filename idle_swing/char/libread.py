"""Liberty reader."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

_TOKEN = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))')


class LibertyReadError(RuntimeError):
    """A Liberty file that cannot be read."""


@dataclass
class Table:
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]


@dataclass
class Group:
    kind: str
    name: str
    attributes: dict[str, str] = field(default_factory=dict)
    complex: dict[str, list[str]] = field(default_factory=dict)     # a repeated one, as voltage_map, adds its arguments
    children: list["Group"] = field(default_factory=list)

    def groups(self, kind: str) -> list["Group"]:
        return [child for child in self.children if child.kind == kind]

    def group(self, kind: str, name: str | None = None) -> "Group":
        found = [child for child in self.groups(kind) if name is None or child.name == name]
        if len(found) != 1:
            raise LibertyReadError(f"{self.kind} {self.name}: {len(found)} groups {kind} {name or ''}")
        return found[0]

    def attribute(self, name: str) -> str:
        if name not in self.attributes:
            raise LibertyReadError(f"{self.kind} {self.name}: no attribute {name}")
        return self.attributes[name]

    def floats(self, name: str) -> list[float]:
        """A complex attribute such as index_1 ("0.1, 0.2") as numbers."""
        if name not in self.complex:
            raise LibertyReadError(f"{self.kind} {self.name}: no {name}")
        return _numbers(self.complex[name], f"{self.kind} {self.name} {name}")

    def table(self, kind: str) -> Table:
        """A lookup table; its indices come from the group or from its template."""
        group = self.group(kind)
        rows = [_numbers([row], f"{kind} values") for row in group.complex.get("values", [])]
        index_1 = group.floats("index_1") if "index_1" in group.complex else self._template(group.name, "index_1")
        index_2 = group.floats("index_2") if "index_2" in group.complex else self._template(group.name, "index_2")
        if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
            raise LibertyReadError(f"{self.kind} {self.name} {kind}: values do not fill {len(index_1)} x {len(index_2)}")
        return Table(index_1, index_2, rows)

    def _template(self, template: str, index: str) -> list[float]:
        root = self
        while getattr(root, "parent", None) is not None:
            root = root.parent
        for kind in ("lu_table_template", "power_lut_template"):
            for group in root.groups(kind):
                if group.name == template:
                    return group.floats(index)
        raise LibertyReadError(f"no template {template}")


def _numbers(parts: list[str], where: str) -> list[float]:
    try:
        return [float(word) for part in parts for word in part.replace(",", " ").split()]
    except ValueError:
        raise LibertyReadError(f"{where}: not a list of numbers: {parts}") from None


def _tokens(text: str, path: Path) -> list[str]:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"\\\r?\n", " ", text)
    tokens, position = [], 0
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                raise LibertyReadError(f"{path}: cannot read at character {position}")
            break
        tokens.append(next(group for group in match.groups() if group is not None))
        position = match.end()
    return tokens


def read(path: Path) -> Group:
    """The library group of a Liberty file."""
    if not path.is_file():
        raise LibertyReadError(f"{path}: no Liberty file")
    tokens = _tokens(path.read_text(), path)
    position = 0

    def take() -> str:
        nonlocal position
        if position >= len(tokens):
            raise LibertyReadError(f"{path}: ends inside a group")
        position += 1
        return tokens[position - 1]

    def parse_group(kind: str, name: str, parent) -> Group:
        group = Group(kind, name)
        group.parent = parent
        while True:
            word = take()
            if word == "}":
                return group
            following = take()
            if following == ":":
                value = take().strip('"')
                if take() != ";":
                    raise LibertyReadError(f"{path}: attribute {word} lacks its ';'")
                group.attributes[word] = value
            elif following == "(":
                arguments = []
                while (token := take()) != ")":
                    if token in (";", "(", "{", "}"):
                        raise LibertyReadError(f"{path}: {word}(...) lacks its ')'")
                    if token != ",":
                        arguments.append(token.strip('"'))
                after = take()
                if after == "{":
                    group.children.append(parse_group(word, ",".join(arguments), group))
                elif after == ";":
                    group.complex.setdefault(word, []).extend(arguments)
                else:
                    raise LibertyReadError(f"{path}: {word}(...) is followed by {after!r}")
            else:
                raise LibertyReadError(f"{path}: {word} is followed by {following!r}")

    if take() != "library" or take() != "(":
        raise LibertyReadError(f"{path}: does not start with library (")
    name = take().strip('"')
    if take() != ")" or take() != "{":
        raise LibertyReadError(f"{path}: bad library header")
    library = parse_group("library", name, None)
    if position != len(tokens):
        raise LibertyReadError(f"{path}: text after the library group")
    return library
