import ast
import re
from pathlib import Path

MODELS = {"sky130_fd_pr__nfet_g5v0d10v5": "n", "sky130_fd_pr__pfet_g5v0d10v5": "p",
          "sky130_fd_pr__res_generic_po": "link", "sky130_fd_pr__res_high_po": "high"}
SCALE = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class Element:
    """One kit device of the flattened column: nets by terminal (d g s b, or a b for a resistor), sizes in um."""

    def __init__(self, path, kind, nets, width, length, fingers):
        self.path, self.kind, self.nets = path, kind, nets
        self.width, self.length, self.fingers = width, length, fingers


def _lines(text):
    joined = []
    for raw in text.split("\n"):
        line = raw.split(";")[0].strip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append(line)
    return joined


def _value(text, scope):
    text = text.strip("'\"")
    if text.startswith("{"):
        expression = re.sub(r"[A-Za-z_]\w*", lambda match: repr(scope[match[0].lower()]), text.strip("{}"))
        return float(eval(compile(ast.parse(expression, mode="eval"), "size", "eval"), {"__builtins__": {}}))
    match = re.fullmatch(r"([-+.\d]+(?:e[-+]?\d+)?)([a-z]*)", text.lower())
    if not match:
        raise ValueError(f"cannot read the size {text}")
    return float(match[1]) * SCALE.get(match[2][:1], 1)


def read(paths):
    """{lower-case name: (ports, defaults, body lines)} of every .subckt in the files."""
    found = {}
    for path in paths:
        current = None
        for line in _lines(Path(path).read_text()):
            words = re.sub(r"\s*=\s*", "=", line).split()
            if words[0].lower() == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                defaults = dict(word.lower().split("=", 1) for word in words[2:] if "=" in word)
                current = found.setdefault(words[1].lower(), (ports, defaults, []))[2]
                del current[:]
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None:
                current.append(words)
    return found


def flatten(circuits, top):
    """The kit devices under top, and the column's nets after its plain resistors are shorted."""
    elements, shorts = [], []

    def walk(name, prefix, nets, scope):
        ports, defaults, body = circuits[name]
        local = dict(zip((port.upper() for port in ports), nets))
        scope = {key: _value(value, scope) for key, value in defaults.items()} | scope

        def net(word):
            return local.get(word.upper()) or prefix + word.upper()

        for words in body:
            letter = words[0][0].lower()
            plain = [word for word in words[1:] if "=" not in word]
            values = {key.lower(): value for key, value in (word.split("=", 1) for word in words[1:] if "=" in word)}
            if letter == "r" and len(plain) == 3:
                shorts.append((net(plain[0]), net(plain[1])))
            elif letter == "c" and len(plain) == 3:
                continue
            elif letter != "x":
                raise ValueError(f"{prefix}{words[0]} is neither a kit device nor a subcircuit")
            elif plain[-1].lower() in MODELS:
                kind = MODELS[plain[-1].lower()]
                terminals = "dgsb" if kind in "np" else "ab"
                sizes = {key: _value(values[key], scope) for key in ("w", "l") if key in values}
                fingers = int(_value(values.get("nf", "1"), scope))
                if "m" in values:
                    raise ValueError(f"{prefix}{words[0]} has m=; repeat the instance instead")
                elements.append(Element(prefix.replace("/", ".") + words[0].lower(), kind,
                                        dict(zip(terminals, map(net, plain[:-1]))), sizes["w"], sizes["l"], fingers))
            else:
                child = plain[-1].lower()
                given = {key: _value(value, scope) for key, value in values.items()}
                walk(child, prefix + words[0].lower() + "/", [net(word) for word in plain[:-1]], given)

    ports = circuits[top][0]
    walk(top, "", [port.upper() for port in ports], {})
    parent = {}

    def find(node):
        while node in parent:
            node = parent[node]
        return node

    for a, b in shorts:
        a, b = find(a), find(b)
        if a != b:
            keep, drop = sorted((a, b), key=lambda node: (node not in ports, len(node), node))
            parent[drop] = keep
    for element in elements:
        element.nets = {terminal: find(node) for terminal, node in element.nets.items()}
    return elements, [port.upper() for port in ports]
