import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

RCFILE = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/magic/sky130A.magicrc"


def draw(tmp_path, cell, edit=None):
    """Run the cell's script on a copy of layout/ with params.tcl edited; returns (log, whether a view came out)."""
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    params = tmp_path / "layout/params.tcl"
    if edit:
        params.write_text(edit(params.read_text()))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", RCFILE, f"layout/{cell}.tcl"],
                            cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return result.stdout + result.stderr, (tmp_path / f"build/layout/{cell}.mag").exists()


def drop(key):
    return lambda text: re.sub(rf"^set {re.escape(key)} .*\n", "", text, flags=re.M)


def change(key, value):
    return lambda text: re.sub(rf"^set {re.escape(key)} .*$", f"set {key} {value}", text, flags=re.M)


@pytest.mark.parametrize("cell", ["vga_core", "vga_bias"])
def test_cell_is_drawn_from_the_committed_sizes(tmp_path, cell):
    log, drawn = draw(tmp_path, cell)
    assert drawn and "Error" not in log, log[-2000:]


@pytest.mark.parametrize("cell, edit, says", [
    ("vga_core", drop("core(trim_count)"), "gives no core(trim_count)"),
    ("vga_core", change("core(pair_count)", "16x"), "must be a positive number"),
    ("vga_core", change("core(pair_count)", "15.5"), "must be a whole number"),
    ("vga_core", change("core(pair_l)", "4.0025"), "off the grid"),
    ("vga_core", change("core(res_segments)", "3"), "res_segments must be even"),
    ("vga_bias", drop("bias(ref_sections)"), "gives no bias(ref_sections)"),
    ("vga_bias", change("bias(ibn_count)", "many"), "ibn_count must be a whole number"),
    ("vga_bias", lambda text: text.replace("{vref t6 ", "{vref t9 "), "t9"),
], ids=["core-missing", "core-garbled", "core-fraction", "core-off-grid", "core-odd-string",
        "bias-missing", "bias-garbled", "bias-broken-string"])
def test_bad_sizes_stop_the_script(tmp_path, cell, edit, says):
    log, drawn = draw(tmp_path, cell, edit)
    assert not drawn
    assert re.search(r"^Error", log, flags=re.M) and says in log, log[-2000:]
