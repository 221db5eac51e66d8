"""The Jinja environment of the templates and the deck that a rendered deck template becomes."""

from dataclasses import dataclass, field
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"
NO_POINT = ["operating_point"]


def environment(root=TEMPLATES):
    env = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(root)),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )
    env.filters["num"] = lambda value: f"{value:.6g}"
    return env


@dataclass
class Deck:
    """One deck: its text, the files it includes by base name, and the measures it must give.

    start names the steady state that the runner puts in place of the deck's start marks.
    A deck with op_may_fail gives "no operating point" as a result (failed holds only
    "operating_point"), where any other deck would be an error.
    """

    name: str
    text: str
    includes: list
    measures: list
    may_fail: list = field(default_factory=list)
    facts: dict = field(default_factory=dict)
    smaller_steps: tuple = ()
    start: object = None
    op_may_fail: bool = False
