"""Figures that the benches print as name = value lines."""

import re

# a name may carry its ngspice plot (const.), and a value may be followed by more, as by a meas's at=
FIGURE = re.compile(r"^\s*(?:[a-z]\w*\.)?([a-z][a-z0-9_]*)\s*=\s*(\S*)")


class LogError(ValueError):
    def __init__(self, line, name, text):
        super().__init__(f"{line!r} holds no number")
        self.line = line
        self.name = name
        self.text = text


def figures(text):
    """Every value of every name, in the order printed."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            name, value = match.groups()
            try:
                number = float(value)
            except ValueError:
                raise LogError(line.strip(), name, value) from None
            found.setdefault(name, []).append(number)
    return found
