"""Operating points that ngspice could not solve by plain Newton, read from its log"""

import re
from dataclasses import dataclass, field
from pathlib import Path

CASE_MARK = "op case: "
END_CASE = "end"

# Every fallback that ngspice takes after plain Newton fails announces itself with one of these
FALLBACKS = (
    ("gmin stepping", re.compile(r"gmin stepping", re.IGNORECASE)),
    ("source stepping", re.compile(r"source stepping", re.IGNORECASE)),
    ("transient operating point", re.compile(r"transient op|optran", re.IGNORECASE)),
)


class OpLogError(ValueError):
    """A log that the stepping count cannot be read from."""


@dataclass
class OpCase:
    """One operating point of the bench and the fallbacks it needed."""

    name: str
    fallbacks: list = field(default_factory=list)


def read_cases(path, expected):
    """Split the log at the bench's case marks and list the fallbacks of each case.

    The cases must stand in the expected order and be followed by the end mark, so a deck that stopped part way
    through can't pass as one that needed no stepping.
    """
    path = Path(path)
    if not path.is_file():
        raise OpLogError(f"{path} is missing")
    cases, current, ended = [], None, False
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith(CASE_MARK):
            name = line[len(CASE_MARK):].strip()
            if ended:
                raise OpLogError(f"case '{name}' after the end mark")
            if name == END_CASE:
                ended = True
                current = None
                continue
            current = OpCase(name)
            cases.append(current)
            continue
        for label, pattern in FALLBACKS:
            if pattern.search(line):
                if current is None:
                    raise OpLogError(f"'{line.strip()}' stands outside every case")
                if label not in current.fallbacks:
                    current.fallbacks.append(label)
    names = [case.name for case in cases]
    if names != list(expected):
        raise OpLogError(f"cases {names} in the log, expected {list(expected)}")
    if not ended:
        raise OpLogError("the log has no end mark, so the deck stopped before its last case")
    return cases


def stepped(cases):
    """Number of cases that needed any fallback."""
    return sum(1 for case in cases if case.fallbacks)
