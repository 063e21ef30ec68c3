"""Level 4: Liberty and Verilog views of plx_lblc, from the extracted netlist.

The committed Liberty files (libs.ref/plx/lib/) are regenerated from a fresh
extraction at every corner and must agree within 1 % or 0.5 ps (the gate is tried just
inside and just past each limit); a halved delay is caught; the files read in OpenSTA
(pulse-width checks included), Yosys and Icarus; the Verilog model's delays come from the
typical Liberty.  The second, independent path is test_32 (plexbit.signoff.libtruth).
"""
import re
import subprocess

import pytest

from plexbit import tech
from plexbit.views import libcheck, liberty, verilog

from conftest import BUILD, ROOT

LIBDIR = ROOT / "libs.ref" / "plx" / "lib"


def committed(corner: str):
    return LIBDIR / f"{liberty.lib_name(corner)}.lib"


@pytest.fixture(scope="module")
def regenerated(extracted, library):
    """Every corner characterised afresh from the extraction, in one pool."""
    jobs = [liberty.prepare(extracted, "plx_lblc", c) for c in tech.CORNERS]
    res = liberty.characterise_all(jobs)
    cv = library["canvases"]["plx_lblc"]
    out = {}
    for job in jobs:
        text = liberty.liberty_text(job, res[job.corner], round(cv.width * cv.height, 4))
        out[job.corner] = liberty.write_atomic(BUILD / "libcheck" / f"{liberty.lib_name(job.corner)}.lib", text)
    return out


@pytest.mark.parametrize("corner", list(tech.CORNERS))
def test_liberty_regenerates_within_1pct(regenerated, corner):
    misses = libcheck.compare(liberty.read_liberty(regenerated[corner]), liberty.read_liberty(committed(corner)))
    assert not misses, misses[:5]


def _one_number_lib(attr: str, value: str, group: str = "cell_rise") -> liberty.Group:
    return liberty.parse_liberty(f"""library (x) {{ time_unit : "1ns";
      cell (c) {{ leakage_power () {{ value : {value if attr == 'value' else '100'}; }}
        pin (Q) {{ timing () {{ {group} (t) {{ values ("{value if attr == 'table' else '1'}"); }} }} }} }} }}""")


# The regeneration gate: numbers within REL_TOL (1 %) of the committed value, time values
# also within TIME_ABS_TOL (0.5 ps); each side of each branch, just inside and just past.
@pytest.mark.parametrize("attr,ref,new,ok", [
    ("value", "100", "100.99", True), ("value", "100", "101.01", False),     # relative, above
    ("value", "100", "99.01", True), ("value", "100", "98.99", False),       # relative, below
    ("table", "1", "1.0099", True), ("table", "1", "1.0101", False),         # time, 1 % wins
    ("table", "1", "0.9901", True), ("table", "1", "0.9899", False),
    ("table", "0.02", "0.0204", True), ("table", "0.02", "0.0206", False),   # time, 0.5 ps wins
    ("table", "0.02", "0.0196", True), ("table", "0.02", "0.0194", False),
])
def test_regeneration_gate_limits(attr, ref, new, ok):
    misses = libcheck.compare(_one_number_lib(attr, new), _one_number_lib(attr, ref))
    assert (not misses) == ok, misses


def test_regeneration_gate_text_and_groups():
    ref = _one_number_lib("table", "1")
    assert libcheck.compare(_one_number_lib("table", "1", "cell_fall"), ref), "a renamed table passed"
    text = liberty.parse_liberty('library (x) { cell (c) { pin (Q) { direction : output; } } }')
    other = liberty.parse_liberty('library (x) { cell (c) { pin (Q) { direction : input; } } }')
    assert libcheck.compare(text, other), "a changed text attribute passed"


def test_verilog_model_from_typical_liberty():
    typ = committed("typ")
    text = verilog.model_text(liberty.read_liberty(typ), "plx_lblc", typ.name)
    assert text == (ROOT / "libs.ref" / "plx" / "verilog" / "plx.v").read_text(), "regenerate with `make update`"


@pytest.mark.parametrize("corner", list(tech.CORNERS))
def test_liberty_reads_in_opensta_and_yosys(corner, tmp_path):
    lib = committed(corner)
    sta = subprocess.run(["sta", "-no_init", "-exit"], input=f"read_liberty {lib}\nreport_lib_cell plx_lblc\nexit\n",
                         capture_output=True, text=True, cwd=tmp_path)
    out = sta.stdout + sta.stderr
    assert "Error" not in out and "plx_lblc" in out, out[-1500:]
    ys = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {lib}"], capture_output=True, text=True)
    assert ys.returncode == 0, ys.stderr[-1500:]


def _pulse_report(lib, tmp_path, high: float, period: float) -> str:
    """OpenSTA's pulse-width and period checks on one plx_lblc under a clock (ns)."""
    (tmp_path / "top.v").write_text("module top (input clk, d, output q, qb);\n"
                                    "  plx_lblc u0 (.D(d), .CLK(clk), .Q(q), .QB(qb));\nendmodule\n")
    tcl = (f"read_liberty {lib}\nread_verilog top.v\nlink_design top\n"
           f"create_clock -name clk -period {period:.4f} -waveform {{0 {high:.4f}}} [get_ports clk]\n"
           "report_check_types -min_pulse_width -min_period -violators\nexit\n")
    r = subprocess.run(["sta", "-no_init", "-exit"], input=tcl, capture_output=True, text=True, cwd=tmp_path)
    assert "Error" not in r.stdout + r.stderr, r.stdout[-1500:] + r.stderr[-1500:]
    return r.stdout


@pytest.mark.parametrize("corner", list(tech.CORNERS))
def test_pulse_limits_read_by_opensta(corner, tmp_path):
    """min_pulse_width_high / _low and min_period on CLK: 10 ps inside each passes in
    OpenSTA, 10 ps past each is a violation."""
    lib = committed(corner)
    clk = liberty.read_liberty(lib).find("cell", "plx_lblc")[0].find("pin", "CLK")[0]
    high, low = float(clk.attr("min_pulse_width_high")), float(clk.attr("min_pulse_width_low"))
    assert float(clk.attr("min_period")) >= high + low
    d = 0.01
    assert "VIOLATED" not in _pulse_report(lib, tmp_path, high + d, high + low + 2 * d)
    assert "(low)" in _pulse_report(lib, tmp_path, high + d, high + low)           # low 10 ps short
    assert "(high)" in _pulse_report(lib, tmp_path, high - d, high + low + 2 * d)  # high 10 ps short


def test_readme_quotes_the_pulse_limits():
    from plexbit.files import replace_block
    readme = (ROOT / "README.md").read_text()
    table = liberty.pulse_limits_markdown({c: committed(c) for c in tech.CORNERS})
    assert replace_block(readme, "pulse-limits", table) == readme, "README pulse limits: run `make update`"


def test_verilog_model_compiles_in_icarus(tmp_path):
    model = ROOT / "libs.ref" / "plx" / "verilog" / "plx.v"
    r = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "m.vvp"), str(model)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
