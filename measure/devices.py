"""MOSFETs in a SPICE deck, counted through its subcircuit hierarchy."""

import re
from pathlib import Path

TRANSISTOR = re.compile(r"^sky130_fd_pr__(special_)?[np]fet", re.I)


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("a continuation line comes first")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def read_deck(path, seen=None):
    """Logical lines of a deck with its .include files spliced in."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"can't read {path}: {error}") from error
    lines = []
    for line in logical_lines(text):
        words = line.split()
        target = words[1].strip("'\"") if len(words) > 1 else ""
        # the kit's own model files are left out, their devices are counted by name
        if words[0].lower() == ".include" and not Path(target).is_absolute():
            lines += read_deck(path.parent / target, seen)
        elif words[0].lower() != ".include":
            lines.append(line)
    return lines


def instance_target(line):
    """Subcircuit or model an X line instantiates: its last word that is no parameter."""
    words = [word for word in re.sub(r"\s*=\s*", "=", line).split()[1:] if "=" not in word]
    if len(words) < 2:
        raise ValueError(f"can't read the instance line '{line}'")
    return words[-1]


def count_mosfets(lines, cell=None):
    """MOSFETs under the top level (or in one subcircuit), each subcircuit counted as often as it is used."""
    bodies, top, current, skipping = {}, [], None, False
    for line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            current = line.split()[1]
            # ngspice keeps the first of two definitions and ignores the second
            skipping = current in bodies
            bodies.setdefault(current, [])
        elif word == ".ends":
            current, skipping = None, False
        elif word.startswith("x") and not skipping:
            (bodies[current] if current else top).append(instance_target(line))

    memo = {}

    def inside(name, trail=()):
        if name in trail:
            raise ValueError(f"subcircuit {name} contains itself")
        if name not in memo:
            memo[name] = sum(expand(target, trail + (name,)) for target in bodies[name])
        return memo[name]

    def expand(target, trail=()):
        if TRANSISTOR.match(target):
            return 1
        if target in bodies:
            return inside(target, trail)
        if target.lower().startswith("sky130_fd_pr__"):
            return 0
        raise ValueError(f"no subcircuit {target}")

    if cell is not None:
        if cell not in bodies:
            raise ValueError(f"no subcircuit {cell}")
        return inside(cell)
    return sum(expand(target) for target in top)
