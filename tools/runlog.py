"""Figures that a run printed, and the reStructuredText tables of the pages written from them."""
import os
import re

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def figures(folder):
    """Every name = value line of the deck's log and of the post step's log in a run folder."""
    found = {}
    for name in ("run.log", "post.log"):
        path = os.path.join(folder, name)
        if not os.path.exists(path):
            continue
        with open(path, encoding="utf-8", errors="replace") as log:
            for line in log:
                match = FIGURE.match(line.strip())
                if match:
                    found[match.group(1)] = float(match.group(2))
    return found


def table(header, body):
    widths = [max(len(str(row[index])) for row in [header] + body) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in body]
    lines.append(rule)
    return lines
