"""Figures that a post script printed."""

import re

LINE = re.compile(r"^(\w+) = (\S+)$")


def figures(text):
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        assert match, line
        found[match[1]] = float(match[2])
    return found
