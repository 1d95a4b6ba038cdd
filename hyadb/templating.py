from pathlib import Path

import jinja2

from hyadb.rules import res_width, um

TEMPLATES = Path(__file__).resolve().parent / "templates"


def environment():
    env = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )
    env.filters["um"] = um
    env.filters["res_width"] = res_width
    return env


def render(template, **values):
    return environment().get_template(template).render(**values)
