"""Figures from the controller's Icarus benches."""

import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class LogicReportError(ValueError):
    pass


def figures(text, names, complete):
    """Each named figure, exactly once, from a run that reached its last line."""
    lines = [line.strip() for line in text.splitlines()]
    for line in lines:
        if re.search(r"error|limit reached", line, re.IGNORECASE):
            raise LogicReportError(f"simulator reported: {line!r}")
    if complete not in lines:
        raise LogicReportError(f"the run ended before {complete!r}")
    found = {}
    for line in lines[: lines.index(complete)]:
        match = re.fullmatch(r"(\w+)\s*=\s*(.*)", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if not re.fullmatch(NUMBER, value):
            raise LogicReportError(f"garbled figure: {line!r}")
        if name in found:
            raise LogicReportError(f"{name} printed twice")
        found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicReportError(f"no {', '.join(missing)} in the run")
    return found


def count(value, name):
    if value < 0 or value != int(value):
        raise LogicReportError(f"{name} = {value} is not a count")
    return int(value)
