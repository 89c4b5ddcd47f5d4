# SPICE netlist reader

import re
from dataclasses import dataclass, field
from pathlib import Path

PRIMITIVES = {
    "mos_n", "mos_p",
    "current_mirror_n", "current_mirror_p",
    "differential_pair_n", "differential_pair_p",
    "mim_array",
    "guard_ring_p", "guard_ring_n",
}

# Primitives with a dummy device, and the suffix of their variant without it
DUMMY_PRIMITIVES = {"current_mirror_n", "current_mirror_p", "differential_pair_n", "differential_pair_p"}
NO_DUMMIES = "_no_dummies"

# Whole-number parameters and their least value
COUNTS = {"fingers": 1, "ratio": 1, "rows": 1, "dummies": 0}

SCALE = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?", re.IGNORECASE)
NAME = re.compile(r"[A-Za-z_][\w.]*")


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    nets: list
    cell: str
    params: dict
    line: int = field(default=0, compare=False)


@dataclass
class Subckt:
    name: str
    ports: list
    params: dict
    instances: list = field(default_factory=list)
    line: int = field(default=0, compare=False)


@dataclass
class Netlist:
    path: str
    subckts: dict = field(default_factory=dict)

    def error(self, line, text):
        where = f"{self.path}:{line}" if line else self.path
        return NetlistError(f"{where}: {text}")

    def subckt(self, name, line=0):
        found = self.subckts.get(name.lower())
        if found is None:
            raise self.error(line, f"no .subckt {name}")
        return found

    def instances_of(self, top, cell):
        wanted = cell.lower()
        return [inst for inst in self.subckt(top).instances
                if wanted in (inst.cell.lower(), primitive_of(inst.cell))]


def primitive_of(cell):
    """The primitive that a subcircuit name stands for, its no_dummies variant included, else None."""
    name = cell.lower()
    if name in PRIMITIVES:
        return name
    if name.endswith(NO_DUMMIES) and name[:-len(NO_DUMMIES)] in DUMMY_PRIMITIVES:
        return name[:-len(NO_DUMMIES)]
    return None


def number(text):
    value = text.strip()
    if len(value) > 1 and value[0] + value[-1] in ("{}", "''"):
        value = value[1:-1].strip()
    match = NUMBER.fullmatch(value)
    if match is None:
        raise ValueError(f"{text!r} is not a plain number")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def strip_comment(text):
    depth, quote = 0, False
    for k, char in enumerate(text):
        if quote:
            quote = char != "'"
        elif char == "'":
            quote = True
        elif char in "{}":
            depth += 1 if char == "{" else -1
        elif depth <= 0 and (char == ";" or (char == "$" and (k == 0 or text[k - 1].isspace()))):
            return text[:k].rstrip()
    return text


def split_card(text):
    # Keep brace and quote groups whole and glue key = value into one token
    tokens, word, depth, quote = [], "", 0, False
    for char in text:
        if quote:
            word += char
            quote = char != "'"
        elif depth:
            word += char
            depth += {"{": 1, "}": -1}.get(char, 0)
        elif char.isspace():
            if word:
                tokens.append(word)
            word = ""
        elif char == "}":
            raise ValueError("'}' without '{'")
        else:
            word += char
            depth = 1 if char == "{" else 0
            quote = char == "'"
    if depth or quote:
        raise ValueError("unclosed '{' or quote")
    if word:
        tokens.append(word)

    glued = []
    for token in tokens:
        if glued and (token.startswith("=") or glued[-1].endswith("=")):
            glued[-1] += token
        else:
            glued.append(token)
    return glued


def split_params(tokens):
    words, params = [], {}
    for token in tokens:
        if token.lower() == "params:":
            continue
        if "=" not in token:
            if params:
                raise ValueError(f"{token!r} follows the parameters")
            words.append(token)
            continue
        key, value = token.split("=", 1)
        if not NAME.fullmatch(key) or not value:
            raise ValueError(f"bad parameter {token!r}")
        if key.lower() in (name.lower() for name in params):
            raise ValueError(f"parameter {key} given twice")
        params[key] = value
    return words, params


def read_cards(path, lines):
    # Join '+' lines onto their card, skipping comments and blank lines
    card, start = None, 0
    for line, raw in enumerate(lines, 1):
        text = raw.strip()
        if text.startswith("*"):
            continue
        text = strip_comment(text)
        if not text:
            continue
        if text.startswith("+"):
            if card is None:
                raise NetlistError(f"{path}:{line}: '+' line continues nothing")
            card += " " + text[1:]
            continue
        if card is not None:
            yield start, card
        card, start = text, line
    if card is not None:
        yield start, card


def read_netlist(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read ({error.strerror})") from None

    netlist = Netlist(str(path))
    current, in_control = None, False
    for line, card in read_cards(path, lines):
        head = card.split(None, 1)[0].lower()
        if in_control:
            in_control = head != ".endc"
            continue
        try:
            tokens = split_card(card)
        except ValueError as error:
            raise netlist.error(line, f"garbled line: {error}") from None
        if not tokens:
            continue

        # Open, close and fill subcircuits
        if head == ".control":
            in_control = True
        elif head == ".subckt":
            if current is not None:
                raise netlist.error(current.line, f".subckt {current.name} has no .ends before line {line}")
            try:
                words, params = split_params(tokens[1:])
            except ValueError as error:
                raise netlist.error(line, f"garbled .subckt: {error}") from None
            if not words:
                raise netlist.error(line, "garbled .subckt: no name")
            if words[0].lower() in netlist.subckts:
                raise netlist.error(line, f".subckt {words[0]} is defined twice")
            current = Subckt(words[0], words[1:], params, line=line)
        elif head in (".ends", ".end"):
            if current is None:
                if head == ".end":
                    break
                raise netlist.error(line, ".ends without .subckt")
            if head == ".end":
                raise netlist.error(current.line, f".subckt {current.name} has no .ends")
            if len(tokens) > 1 and tokens[1].lower() != current.name.lower():
                raise netlist.error(line, f".ends {tokens[1]} closes .subckt {current.name}")
            netlist.subckts[current.name.lower()] = current
            current = None
        elif head.startswith("x") and current is not None:
            try:
                words, params = split_params(tokens[1:])
            except ValueError as error:
                raise netlist.error(line, f"garbled instance {tokens[0]}: {error}") from None
            if not words:
                raise netlist.error(line, f"garbled instance {tokens[0]}: no subcircuit name")
            if any(inst.name.lower() == tokens[0].lower() for inst in current.instances):
                raise netlist.error(line, f"instance {tokens[0]} appears twice in {current.name}")
            current.instances.append(Instance(tokens[0], words[:-1], words[-1], params, line))
    if current is not None:
        raise netlist.error(current.line, f".subckt {current.name} has no .ends")

    # Match each instance of a local subcircuit to its ports
    for cell in netlist.subckts.values():
        for inst in cell.instances:
            target = netlist.subckts.get(inst.cell.lower())
            if target is not None and len(inst.nets) != len(target.ports):
                raise netlist.error(
                    inst.line,
                    f"{inst.name} has {len(inst.nets)} nets but {target.name} has "
                    f"{len(target.ports)} ports ({' '.join(target.ports)})")
    return netlist


def value_of(netlist, line, key, text):
    try:
        value = number(text)
    except ValueError as error:
        raise netlist.error(line, f"{key}: {error}") from None
    least = COUNTS.get(key.lower())
    if least is None:
        if value <= 0:
            raise netlist.error(line, f"{key}={text} must be above 0")
    elif value != round(value) or value < least:
        raise netlist.error(line, f"{key}={text} must be a whole number of at least {least}")
    return value


def primitive_sizes(path, top):
    netlist = read_netlist(path)
    sizes = {}
    for inst in netlist.subckt(top).instances:
        name = primitive_of(inst.cell)
        if name is None:
            continue
        primitive = netlist.subckt(inst.cell, inst.line)
        declared = {key.lower(): key for key in primitive.params}
        values = {key: value_of(netlist, primitive.line, key, text) for key, text in primitive.params.items()}

        # Apply the instance's own values over the defaults
        for key, text in inst.params.items():
            if key.lower() not in declared:
                known = " ".join(primitive.params) or "none"
                raise netlist.error(
                    inst.line, f"{inst.name} sets {key}, which {primitive.name} does not declare (it has: {known})")
            values[declared[key.lower()]] = value_of(netlist, inst.line, key, text)

        # Match the dummies value to the schematic's dummy device
        if name in DUMMY_PRIMITIVES:
            key = declared.get("dummies", "dummies")
            variant = primitive.name.lower() != name
            if variant:
                values.setdefault(key, 0.0)
            dummies = values.get(key)
            if dummies == 0 and not variant:
                raise netlist.error(
                    inst.line, f"{inst.name} sets dummies=0 on {primitive.name}, whose dummy device then has mult=0; "
                               f"give {inst.name} schematic={name}{NO_DUMMIES}.sch")
            if dummies != 0 and variant:
                raise netlist.error(
                    inst.line, f"{inst.name} uses {primitive.name}, which has no dummy device, "
                               f"with dummies={dummies:g}")
        sizes[inst.name] = (name, values)
    return sizes
