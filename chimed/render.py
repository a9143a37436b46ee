"""Jinja2 rendering of SPICE decks and Magic Tcl scripts from chimed/templates/."""
from __future__ import annotations

import jinja2

from .paths import SKY130_LIB, TEMPLATES

_env = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(TEMPLATES)),
    undefined=jinja2.StrictUndefined,  # a missing parameter is an error, never an empty string
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
)
_env.globals["SKY130_LIB"] = str(SKY130_LIB)
_env.filters["eng"] = lambda x, d=6: f"{x:.{d}g}"


def render(template: str, **params) -> str:
    return _env.get_template(template).render(**params)


def render_string(text: str, **params) -> str:
    return _env.from_string(text).render(**params)
