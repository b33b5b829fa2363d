"""MIM area of the IP's cells, counted from the hand-written netlists."""

import re
import sys
from pathlib import Path

# The kit's KLayout deck flags a layout with more MIM than this (rule MIM.gR, recommended total per chip)
RECOMMENDED_UM2 = 174800.0
CAPACITOR = "cap_cmim"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
# Names whose instances carry no MIM: kit devices and the XSPICE or kit cells of the benches
LEAVES = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rhigh", "rsil"}


class NetlistError(Exception):
    pass


def number(text, params):
    """A SPICE value: a number with an optional scale suffix, a parameter name, or {expression}."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        scaled = re.sub(r"(\d+\.?\d*(?:e[+-]?\d+)?)(meg|[tgkmunpf])\b",
                        lambda match: f"({match.group(1)}*{SUFFIXES[match.group(2).lower()]})", text[1:-1],
                        flags=re.IGNORECASE)
        for word in set(re.findall(r"\b[A-Za-z_]\w*", scaled)):
            if word not in params:
                raise NetlistError(f"'{word}' in {text} is no parameter")
        if not re.fullmatch(r"[\w\s.+\-*/()]*", scaled):
            raise NetlistError(f"cannot read {text}")
        try:
            return float(eval(scaled, {"__builtins__": {}}, dict(params)))
        except (SyntaxError, ZeroDivisionError, TypeError, NameError) as error:
            raise NetlistError(f"cannot read {text} ({error})") from None
    if text in params:
        return params[text]
    found = NUMBER.match(text)
    if not found:
        raise NetlistError(f"cannot read the value '{text}'")
    return float(found.group(1)) * SUFFIXES.get((found.group(2) or "").lower(), 1.0)


def logical_lines(text):
    """Netlist lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse(texts):
    """Subcircuits by name: their default parameters and their X instances (model, parameter texts)."""
    cells, current = {}, None
    for text in texts:
        for line in logical_lines(text):
            words = re.sub(r"\s*=\s*", "=", line).split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f"subcircuit {current['name']} has no .ends")
                current = {"name": words[1].lower(), "defaults": assignments(words[2:]), "instances": []}
                cells[current["name"]] = current
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(".ends outside a subcircuit")
                current = None
            elif keyword.startswith("x") and current is not None:
                positional = [word for word in words[1:] if "=" not in word]
                if not positional:
                    raise NetlistError(f"instance without a model: {line}")
                given = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                current["instances"].append((words[0], positional[-1].lower(), given))
    if current is not None:
        raise NetlistError(f"subcircuit {current['name']} has no .ends")
    return cells


def assignments(words):
    """Default parameters of a .subckt line, with or without the 'params:' keyword."""
    pairs = [word.split("=", 1) for word in words if "=" in word]
    if any(not name or not value for name, value in pairs):
        raise NetlistError(f"cannot read the parameters {' '.join(words)}")
    return {name.lower(): number(value, {}) for name, value in pairs}


def mim_area(cells, name, overrides=None):
    """MIM area of one subcircuit and everything below it, in um2."""
    cell = cells.get(name.lower())
    if cell is None:
        raise NetlistError(f"no subcircuit {name}")
    params = dict(cell["defaults"])
    params.update(overrides or {})
    total = 0.0
    for instance, model, given in cell["instances"]:
        if model == CAPACITOR:
            if "w" not in given or "l" not in given:
                raise NetlistError(f"{instance} in {name} has no w or l")
            total += number(given["w"], params) * number(given["l"], params) * 1e12
        elif model in cells:
            total += mim_area(cells, model, {key: number(value, params) for key, value in given.items()})
        elif model not in LEAVES and not model.startswith("sg13g2_"):
            raise NetlistError(f"{instance} in {name} uses {model}, which is neither a subcircuit nor a kit device")
    return total


def main(arguments):
    if len(arguments) < 2:
        print("usage: python3 -m mounch.mim_area CELL[,CELL] NETLIST...", file=sys.stderr)
        return 2
    try:
        texts = []
        for path in arguments[1:]:
            if not Path(path).is_file():
                raise NetlistError(f"{path}: no such netlist")
            texts.append(Path(path).read_text())
        cells = parse(texts)
        for name in arguments[0].split(","):
            area = mim_area(cells, name)
            print(f"{name}_mim_um2 = {area:.0f}")
            print(f"{name}_mim_share_of_recommended = {area / RECOMMENDED_UM2:.4g}")
    except NetlistError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
