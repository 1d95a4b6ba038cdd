from hyadb import core, lineform
from hyadb.sizing import COMP, SINK_STACK
from hyadb.templating import TEMPLATES, environment, render  # noqa: F401


# CELLS

def render_bias(sizing):
    """vga_bias of a sized bias cell (control.BiasSizing)."""
    return render("vga_bias.spice.j2", taps=len(sizing.taps), string=sizing.string, follower=sizing.follower,
                  resistor=sizing.resistor, diode=sizing.diode, mirror=sizing.mirror, sink=sizing.sink,
                  line=sizing.line, sink_diodes=lineform.SHIFT_DIODES, units=sizing.units,
                  sink_fingers=sizing.sink_fingers)


def render_core(sizes):
    """vga_core of the core's sizes (core.size_core)."""
    missing = [key for key in core.TEMPLATE_KEYS if key not in sizes]
    if missing:
        raise ValueError(f"sizes lack {', '.join(missing)}")
    if sizes["load_count"] * 2 != sizes["diode_count"] * sizes["k"]:
        raise ValueError(f"each load must be k / 2 = {sizes['k'] / 2:g} diodes, "
                         f"got {sizes['load_count']} on {sizes['diode_count']}")
    return render("vga_core.spice.j2", **{key: sizes[key] for key in core.TEMPLATE_KEYS})


# VIEWS OF A SIZED DESIGN

def netlists(design):
    """Cell name -> netlist text of every cell and the top, without the generator line."""
    segments = range(1, design.segment_count + 1)
    texts = {
        "vga_bias": render_bias(design.bias),
        "vga_wta": render("vga_wta.spice.j2", wta=design.wta),
        "vga_comp": render("vga_comp.spice.j2", units=[row["units"] for row in design.compensation], unit=COMP,
                           sinks=[segment["sink_count"] for segment in design.segments], sink=design.bias.sink,
                           stack=SINK_STACK),
        "vga_core": render_core(design.core),
    }
    for k, seg in zip(segments, design.segments):
        texts[f"vga_seg{k}"] = render("vga_seg.spice.j2", seg=seg, name=f"vga_seg{k}")
    texts["vga"] = render("vga.spice.j2", segments=list(segments))
    return texts


def assembled(design):
    """Every subcircuit of the block in one text, for a deck."""
    return "\n".join(text.rstrip() for text in netlists(design).values()) + "\n"
