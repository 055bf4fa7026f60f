"""Transistor count of a subcircuit hierarchy, read from the project's SPICE files."""

import sys
from pathlib import Path

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")


def read_subcircuits(folder):
    """Each subcircuit's instance lines, as lists of words, from every .sp file of a folder."""
    subcircuits = {}
    for path in sorted(Path(folder).glob("*.sp")):
        current = None
        lines = []
        for raw in path.read_text().splitlines():
            line = raw.split(";")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                subcircuits[current] = []
            elif head.startswith(".ends"):
                current = None
            elif current and head.startswith("x"):
                positional = [word for word in words[1:] if "=" not in word]
                subcircuits[current].append(positional[-1].lower())
    return subcircuits


def count(subcircuits, name, memo=None):
    memo = {} if memo is None else memo
    if name in DEVICES:
        return 1
    if name not in subcircuits:
        raise KeyError(f"unknown subcircuit {name}")
    if name not in memo:
        memo[name] = sum(count(subcircuits, child, memo) for child in subcircuits[name])
    return memo[name]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder, names = argv[0], argv[1:]
    subcircuits = read_subcircuits(folder)
    for name in names:
        print(f"{name} = {count(subcircuits, name.lower())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
