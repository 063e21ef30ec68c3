"""Level 4: Liberty and Verilog views of the sequential cells (plx_cfg_dice_hv, plx_lblc),
from the extracted netlists.

The committed Liberty files (libs.ref/plx/lib/, one per corner holding both cells) are
regenerated from a fresh extraction at every corner, both cells in one pool, and must
agree within 1 % or 0.5 ps (the gate is tried just inside and just past each limit, and
on the DICE's groups: its latch, WL's min_pulse_width_high, Q's two internal_power groups
told apart by related_pin); a halved delay is caught; the files read in OpenSTA
(pulse-width checks of CLK and of WL included), Yosys and Icarus; the Verilog model's
delays come from the typical Liberty; bad command lines are one-line errors.  The
second, independent path is test_32 (plexbit.signoff.libtruth).
"""
import dataclasses
import subprocess
import sys

import pytest

from plexbit import tech
from plexbit.views import libcheck, liberty, verilog

from conftest import BUILD, DICE, ROOT

LIBDIR = ROOT / "libs.ref" / "plx" / "lib"


def committed(corner: str):
    return LIBDIR / f"{liberty.lib_name(corner)}.lib"


@pytest.fixture(scope="module")
def regenerated(extracted, extracted_dice, library):
    """Every corner of both cells characterised afresh from the extractions, in one pool."""
    netlists = {"plx_lblc": extracted, DICE: extracted_dice}
    assert sorted(netlists) == sorted(liberty.sequential_cells())
    jobs = [liberty.prepare(netlists[cell], cell, c) for c in tech.CORNERS for cell in liberty.sequential_cells()]
    res = liberty.characterise_all(jobs)
    area = {cell: round(cv.width * cv.height, 4) for cell, cv in library["canvases"].items()}
    out = {}
    for corner in tech.CORNERS:
        cells = [(j, res[(j.cell, j.corner)], area[j.cell]) for j in jobs if j.corner == corner]
        out[corner] = liberty.write_atomic(BUILD / "libcheck" / f"{liberty.lib_name(corner)}.lib",
                                           liberty.library_text(corner, cells))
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


def test_library_holds_every_sequential_cell_in_order(regenerated):
    for corner, path in regenerated.items():
        got = [c.name for c in liberty.read_liberty(path).find("cell")]
        assert got == [DICE, "plx_lblc"], (corner, got)


def _dice_lib(wl_power: str = "0.17", bl_power: str = "0.15", mpw: str = "1.01",
              order: tuple = ("WL", "BL"), data_in: str = "BL") -> liberty.Group:
    """The DICE's new groups in miniature: a latch, WL's min_pulse_width_high, Q's two
    internal_power groups (related_pin WL and BL) in the given order."""
    power = {"WL": f'internal_power () {{ related_pin : "WL"; rise_power (p) {{ values ("{wl_power}"); }} }}',
             "BL": f'internal_power () {{ related_pin : "BL"; rise_power (p) {{ values ("{bl_power}"); }} }}'}
    return liberty.parse_liberty(f"""library (x) {{ cell ({DICE}) {{
      latch (IQ, IQN) {{ enable : "WL"; data_in : "{data_in}"; }}
      pin (WL) {{ clock : true; min_pulse_width_high : {mpw}; }}
      pin (Q) {{ {power[order[0]]} {power[order[1]]} }} }} }}""")


# The same gate on the DICE's groups: each internal_power group of Q is compared with the
# committed group of the same related_pin (not by position), min_pulse_width_high by 1 %.
@pytest.mark.parametrize("new,ok,where", [
    (dict(bl_power="0.151485"), True, None), (dict(bl_power="0.151515"), False, "related_pin=BL"),
    (dict(bl_power="0.148515"), True, None), (dict(bl_power="0.148485"), False, "related_pin=BL"),
    (dict(wl_power="0.171717"), False, "related_pin=WL"),
    (dict(order=("BL", "WL")), True, None),
    (dict(mpw="1.0201"), True, None), (dict(mpw="1.0202"), False, "min_pulse_width_high"),
    (dict(mpw="0.9999"), True, None), (dict(mpw="0.9998"), False, "min_pulse_width_high"),
    (dict(data_in="BLB"), False, "latch(IQ,IQN).data_in"),
])
def test_regeneration_gate_on_the_dice_groups(new, ok, where):
    misses = libcheck.compare(_dice_lib(**new), _dice_lib())
    assert (not misses) == ok, misses
    if where:
        assert all(where in m for m in misses), misses


def test_dice_storage_nodes_and_models_from_the_netlist(extracted_dice):
    """The DICE's benches hold the bit on the nodes WL joins to BL (X1, X3) and its
    complement on those joined to BLB (X2, X4), read from the schematic and from the
    extraction alike; a netlist without that path is a one-line error.  Only the hv
    models are loaded (the cell has no lv device)."""
    from plexbit.cells import declare
    from plexbit.sim import spice
    from plexbit.views.char import simulation
    from plexbit.views.char.kinds import latch
    cfg = declare.cell(DICE)
    for path in (cfg.schematic, extracted_dice):
        text = spice.cdl_to_spice(path.read_text())
        assert latch.storage_nodes(text, cfg) == (("X1", "X3"), ("X2", "X4")), path
        assert simulation.model_lines(spice.corner("typ"), text) == ".lib cornerMOShv.lib mos_tt\n"
    cut = "\n".join(ln for ln in spice.cdl_to_spice(cfg.schematic.read_text()).splitlines()
                    if not ln.startswith("XMA_X"))         # the access devices gone
    with pytest.raises(liberty.CharError, match="cannot tell"):
        latch.storage_nodes(cut, cfg)


def test_verilog_model_from_typical_liberty():
    typ = committed("typ")
    text = verilog.library_text(liberty.read_liberty(typ), typ.name)
    assert text == (ROOT / "libs.ref" / "plx" / "verilog" / "plx.v").read_text(), "regenerate with `make update`"


@pytest.mark.parametrize("corner", list(tech.CORNERS))
def test_liberty_reads_in_opensta_and_yosys(corner, tmp_path):
    lib = committed(corner)
    cells = liberty.sequential_cells()
    tcl = f"read_liberty {lib}\n" + "".join(f"report_lib_cell {c}\n" for c in cells) + "exit\n"
    sta = subprocess.run(["sta", "-no_init", "-exit"], input=tcl, capture_output=True, text=True, cwd=tmp_path)
    out = sta.stdout + sta.stderr
    assert "Error" not in out and "Warning" not in out, out[-1500:]
    for c in cells:
        assert f"Cell {c}\n" in out, out[-1500:]
    assert "Latch En to Q" in out and "Latch D to Q" in out, out[-1500:]
    ys = subprocess.run(["yosys", "-p", f"read_liberty -lib {lib}"], capture_output=True, text=True)
    assert ys.returncode == 0, ys.stderr[-1500:]
    assert f"Imported {len(cells)} cell types from liberty file" in ys.stdout, ys.stdout[-1500:]


def _sta(tcl: str, tmp_path) -> str:
    """OpenSTA on a script; its report (an Error in it fails the test)."""
    r = subprocess.run(["sta", "-no_init", "-exit"], input=tcl, capture_output=True, text=True, cwd=tmp_path)
    assert "Error" not in r.stdout + r.stderr, r.stdout[-1500:] + r.stderr[-1500:]
    return r.stdout


def _pulse_report(lib, tmp_path, high: float, period: float) -> str:
    """OpenSTA's pulse-width and period checks on one plx_lblc under a clock (ns)."""
    (tmp_path / "top.v").write_text("module top (input clk, d, output q, qb);\n"
                                    "  plx_lblc u0 (.D(d), .CLK(clk), .Q(q), .QB(qb));\nendmodule\n")
    tcl = (f"read_liberty {lib}\nread_verilog top.v\nlink_design top\n"
           f"create_clock -name clk -period {period:.4f} -waveform {{0 {high:.4f}}} [get_ports clk]\n"
           "report_check_types -min_pulse_width -min_period -violators\nexit\n")
    return _sta(tcl, tmp_path)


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


def _wl_report(lib, tmp_path, high: float, period: float = 30.0) -> str:
    """OpenSTA's pulse-width check on one plx_cfg_dice_hv with WL on a clock (ns)."""
    (tmp_path / "dice.v").write_text("module top (input wl, bl, blb, output q, qb);\n"
                                     f"  {DICE} u0 (.BL(bl), .BLB(blb), .WL(wl), .Q(q), .QB(qb));\nendmodule\n")
    tcl = (f"read_liberty {lib}\nread_verilog dice.v\nlink_design top\n"
           f"create_clock -name wl -period {period:.4f} -waveform {{0 {high:.4f}}} [get_ports wl]\n"
           "report_check_types -min_pulse_width -violators\nreport_check_types -min_pulse_width -verbose\nexit\n")
    return _sta(tcl, tmp_path)


@pytest.mark.parametrize("corner", list(tech.CORNERS))
def test_wl_pulse_limit_read_by_opensta(corner, tmp_path):
    """The DICE's min_pulse_width_high on WL: 10 ps inside passes in OpenSTA, 10 ps short
    is a violation."""
    lib = committed(corner)
    wl = liberty.read_liberty(lib).find("cell", DICE)[0].find("pin", "WL")[0]
    high = float(wl.attr("min_pulse_width_high"))
    ok = _wl_report(lib, tmp_path, high + 0.01)
    assert "VIOLATED" not in ok and "required pulse width (high)" in ok, ok[-1500:]
    short = _wl_report(lib, tmp_path, high - 0.01)
    assert "VIOLATED" in short and "(high)" in short, short[-1500:]


def _cli(*args) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "plexbit.views.liberty", *args], capture_output=True,
                          text=True, cwd=ROOT)


@pytest.mark.parametrize("args,says", [
    (["--netlist", "plx_nosuch=cells/plx_lblc/plx_lblc.cdl"], "unknown cell 'plx_nosuch'"),
    (["--netlist", f"{DICE}=build/nosuch/{DICE}.spice"], "netlist not found"),
    (["--netlist", f"{DICE}=cells/plx_lblc/plx_lblc.cdl"], f"no .SUBCKT {DICE}"),
    (["--netlist", f"{DICE}={{tmp}}/no_qb.cdl"], "ports ['BL', 'BLB', 'WL', 'Q', 'VDD', 'VDDH', 'VSS'] are not"),
    (["--netlist", "plx_fill_1=cells/plx_lblc/plx_lblc.cdl"], "only flop, latch, combinational cells have Liberty benches"),
    (["--netlist", f"{DICE}=a", "--netlist", f"{DICE}=b"], f"{DICE} given twice"),
    (["--netlist", "plx_lblc=cells/plx_lblc/plx_lblc.cdl", "--corner", "nosuch"], "unknown corner 'nosuch'"),
])
def test_cli_bad_input_is_one_line(args, says, tmp_path):
    (tmp_path / "no_qb.cdl").write_text(f".SUBCKT {DICE} BL BLB WL Q VDD VDDH VSS\n.ENDS\n")   # QB missing
    r = _cli(*[a.replace("{tmp}", str(tmp_path)) for a in args], "--out", f"{tmp_path}/")
    assert r.returncode != 0 and r.stderr.startswith("error: ") and r.stderr.count("\n") == 1, r.stderr
    assert says in r.stderr, r.stderr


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


def _tables_largest(cell: liberty.Group) -> tuple[float, float]:
    """(largest input transition, largest load) that any table of the cell is indexed by."""
    slew = load = 0.0
    for pin in cell.find("pin"):
        for g in pin.groups:
            for t in g.groups:
                i1, i2, _ = liberty.table(t)
                template = t.args[0] if t.args else ""
                slew = max([slew] + i1 + (i2 if template.startswith("CONSTRAINT") else []))
                if not template.startswith("CONSTRAINT"):
                    load = max([load] + i2)
    return slew, load


@pytest.mark.parametrize("corner", list(tech.CORNERS))
def test_every_pin_states_the_limits_of_its_tables(corner):
    """Every signal pin has max_transition = the largest transition the tables hold, every
    output max_capacitance = their largest load (OpenSTA checks nets against these)."""
    for cell in liberty.read_liberty(committed(corner)).find("cell"):
        slew, load = _tables_largest(cell)
        for pin in cell.find("pin"):
            assert pin.attr("max_transition") is not None, (cell.name, pin.name)
            assert float(pin.attr("max_transition")) == pytest.approx(slew), (cell.name, pin.name)
            if pin.attr("direction") == "output":
                assert float(pin.attr("max_capacitance")) == pytest.approx(load), (cell.name, pin.name)


def _limit_report(lib, tmp_path, wl_slew: float, q_load: float, check: str) -> str:
    """OpenSTA's `check` (-max_slew or -max_capacitance) on a plx_lblc whose Q drives a
    port with q_load pF, and a DICE whose WL comes from a port with transition wl_slew ns."""
    (tmp_path / "lim.v").write_text(
        "module top (input clk, d, wl, bl, blb, output q, qb, dq, dqb);\n"
        "  plx_lblc u0 (.D(d), .CLK(clk), .Q(q), .QB(qb));\n"
        f"  {DICE} u1 (.BL(bl), .BLB(blb), .WL(wl), .Q(dq), .QB(dqb));\nendmodule\n")
    tcl = (f"read_liberty {lib}\nread_verilog lim.v\nlink_design top\n"
           "create_clock -name clk -period 30 -waveform {0 15} [get_ports clk]\n"
           "set_input_transition 0.02 [all_inputs]\n"
           f"set_input_transition {wl_slew:.4f} [get_ports wl]\n"
           f"set_load {q_load:.4f} [get_ports q]\n"
           f"report_check_types {check} -violators\nexit\n")
    return _sta(tcl, tmp_path)


@pytest.mark.parametrize("corner", list(tech.CORNERS))
def test_opensta_flags_a_net_past_the_tables(corner, tmp_path):
    """A word line 10 ps slower than the tables' largest transition is a max_transition
    violation at WL, 10 ps faster is none; a load 1 fF over the tables' largest on Q is a
    max_capacitance violation, 1 fF under is none."""
    lib = committed(corner)
    cell = liberty.read_liberty(lib).find("cell", DICE)[0]
    slew, load = _tables_largest(cell)
    ok = _limit_report(lib, tmp_path, slew - 0.01, 0.001, "-max_slew")
    assert "VIOLATED" not in ok, ok[-1500:]
    slow = _limit_report(lib, tmp_path, slew + 0.01, 0.001, "-max_slew")
    assert "VIOLATED" in slow and "u1/WL" in slow and "max slew" in slow.lower(), slow[-1500:]
    light = _limit_report(lib, tmp_path, slew - 0.01, load - 0.001, "-max_capacitance")
    assert "VIOLATED" not in light, light[-1500:]
    heavy = _limit_report(lib, tmp_path, slew - 0.01, load + 0.001, "-max_capacitance")
    assert "VIOLATED" in heavy and "max capacitance" in heavy.lower() and "u0/Q" in heavy, heavy[-1500:]


def slew_at_max_load(cell: liberty.Group) -> dict[str, float]:
    """output pin -> its largest rise/fall transition at the tables' largest load (ns)."""
    out = {}
    for pin in cell.find("pin"):
        for t in pin.find("timing"):
            for g in ("rise_transition", "fall_transition"):
                for tab in t.find(g):
                    _, i2, rows = liberty.table(tab)
                    col = i2.index(max(i2))
                    out[pin.name] = max([out.get(pin.name, 0.0)] + [r[col] for r in rows])
    return out


def over_limit(slews: dict[str, float], limit: float) -> dict[str, float]:
    """The outputs whose transition at their largest load is past the limit."""
    return {p: v for p, v in slews.items() if v > limit}


@pytest.mark.parametrize("slews,limit,over", [
    ({"Q": 0.5999}, 0.6, {}), ({"Q": 0.6001}, 0.6, {"Q": 0.6001}),            # just inside, just past
    ({"Q": 0.6001, "QB": 0.4}, 0.6, {"Q": 0.6001}), ({"Q": 0.4, "QB": 0.6001}, 0.6, {"QB": 0.6001}),
])
def test_over_limit_gate(slews, limit, over):
    assert over_limit(slews, limit) == over


UNMET_SLEW_ROW = "| output transition at max_capacitance"


def test_output_slew_at_max_load_within_max_transition_or_unmet():
    """An output that, loaded with its max_capacitance, moves slower than max_transition
    drives a net past the tables: every such (cell, output, corner) with its worst
    transition stands in UNMET.md's row, and the row goes once none is left."""
    misses = []
    for corner in tech.CORNERS:
        for cell in liberty.read_liberty(committed(corner)).find("cell"):
            limit = float(cell.find("pin")[0].attr("max_transition"))
            for pin, v in over_limit(slew_at_max_load(cell), limit).items():
                misses.append(f"{cell.name} {pin} {corner} {v:.3f} ns")
    row = next((ln for ln in (ROOT / "UNMET.md").read_text().splitlines() if ln.startswith(UNMET_SLEW_ROW)), None)
    if misses:
        assert row is not None, f"UNMET.md needs the row for {misses}"
        absent = [m for m in misses if m not in row]
        assert not absent, f"UNMET.md's row lacks {absent}"
    else:
        assert row is None, "every output stays within max_transition: drop the UNMET.md row"


# --- the characteriser's own pieces, without a cell -------------------------------------------
def _bisect(ok, lo: float, hi: float, steps: int) -> float:
    for _ in range(steps):
        mid = (lo + hi) / 2
        lo, hi = (lo, mid) if ok(mid) else (mid, hi)
    return hi


@pytest.mark.parametrize("seed", range(4))
def test_search_finds_the_bisections_grid_point(seed):
    """smallest_passing returns what a bisection of the same steps returns, with or without
    a guess, a slope and a far margin, on monotone trials whose margins are straight,
    exponential or missing on the failing side (fixed seeds)."""
    import math
    import random
    from plexbit.views.char.search import smallest_passing
    rng = random.Random(seed)
    for _ in range(50):
        root, tau, dead = rng.uniform(-1.4, 2.4), rng.choice([0.02, 0.1, 1.0]), rng.uniform(0, 0.2)
        shape = rng.choice(["line", "exp"])

        def trial(x, root=root, tau=tau, dead=dead, shape=shape):
            if x < root - dead:
                return False, None
            m = (root - x) / tau if shape == "line" else math.log(max(1e-6, math.exp((root - x) / tau)))
            return x >= root, m

        ref = _bisect(lambda x: trial(x)[0], -1.5, 2.5, 11)
        guess = root + rng.uniform(-0.2, 0.2)
        for kw in ({}, {"guess": guess}, {"guess": guess, "slope": -1 / tau, "far": -0.7}):
            assert smallest_passing(trial, -1.5, 2.5, 11, "t", **kw).value == pytest.approx(ref, abs=1e-12)


def test_search_window_ends_are_errors_or_the_floor():
    from plexbit.views.char.search import smallest_passing
    with pytest.raises(liberty.CharError, match="passes at"):
        smallest_passing(lambda x: (True, None), 0.0, 1.0, 4, "t")
    with pytest.raises(liberty.CharError, match="fails at"):
        smallest_passing(lambda x: (False, None), 0.0, 1.0, 4, "t")
    found = smallest_passing(lambda x: (True, None), 0.5, 1.0, 4, "t", floor_passes_is_answer=True)
    assert found.value == 0.5 and found.trials == 1
    calls = []
    found = smallest_passing(lambda x: (calls.append(x) or x >= 0.3, None), 0.0, 1.0, 5, "t")
    assert found.trials == len(calls) == len(set(calls)), "every trial counted once"


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_of_the_conditional_arcs_is_the_largest(order):
    """The combinational kind's arc without `when` holds each entry's largest value, in
    either order of the conditional arcs."""
    from plexbit.views.char.kinds import comb
    a, b = ({(0.02, 0.001): {"d_xr": v}} for v in order)
    assert comb._worst([a, b], ["d_xr"])[(0.02, 0.001)]["d_xr"] == 2.0


@pytest.mark.parametrize("loads", [("0.001, 0.025", '"0.1, 0.9"'), ("0.025, 0.001", '"0.9, 0.1"')])
def test_slew_at_max_load_reads_the_largest_load_in_either_index_order(loads):
    index_2, row = loads
    cell = liberty.parse_liberty(f"""library (x) {{ cell (c) {{ pin (Q) {{ direction : output;
      timing () {{ rise_transition (t) {{ index_1 ("0.02"); index_2 ("{index_2}"); values ({row}); }} }} }} }} }}""")
    assert slew_at_max_load(cell.find("cell")[0]) == {"Q": 0.9}


def test_a_session_that_cannot_load_fails_in_one_line(extracted_dice, tmp_path):
    """An ngspice session on a deck ngspice refuses is a CharError, not a silent zero."""
    from plexbit.views.char import simulation
    from plexbit.views.char.stimuli import Deck, Inst, Numerics, wave
    job = liberty.prepare(extracted_dice, DICE, "typ", root=tmp_path / "job")
    cfg = job.cfg
    waves = {p: wave(0.0) for p in cfg.inputs}
    broken = dataclasses.replace(job, models=".lib cornerMOShv.lib mos_nosuch\n")
    with pytest.raises(liberty.CharError, match="ngspice"):
        with simulation.Session(Deck(broken, [Inst(waves, 0.001, {})], pwl=True), tmp_path / "s",
                                Numerics(0.005, 0.1)) as s:
            s.trial({}, ["meas tran x FIND v(q_0) AT=1n"], 2.0)


@pytest.mark.parametrize("module", ["plexbit.views.verilog", "plexbit.views.libcheck"])
def test_a_missing_liberty_file_is_one_line(module, tmp_path):
    """The reader's errors and the characteriser's are one class: a command that reads a
    Liberty file says one line for a missing one, never a traceback."""
    args = ["--lib", str(tmp_path / "nosuch.lib")] if module.endswith("verilog") else \
        ["--new", str(tmp_path / "nosuch.lib"), "--ref", str(committed("typ"))]
    r = subprocess.run([sys.executable, "-m", module, *args], capture_output=True, text=True, cwd=ROOT)
    assert r.returncode != 0 and r.stderr.startswith("error: ") and r.stderr.count("\n") == 1, r.stderr
    assert "not found" in r.stderr, r.stderr
