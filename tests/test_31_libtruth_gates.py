"""Level 4: libtruth's gates, its Liberty reader and its structure checks (no simulation).

Every tolerance passes just inside and fails just past it, on both sides and on both the
relative and the absolute branch; a value that matches the measured counterpart is
SWAPPED; the structure checks catch a wrong supply, edge, sense, voltage map, operating
point or corner name; bad input is a one-line error and exit code 2.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from plexbit.cells.declare import cell
from plexbit.signoff.libtruth import gates, latch_structure, libreader, library, structure
from plexbit.signoff.libtruth.filecheck import corner_points
from plexbit.signoff.libtruth.latch_power import parked_states
from plexbit.signoff.libtruth.latch_power import when_state as latch_when_state
from plexbit.signoff.libtruth.latch_structure import LatchBehaviour
from plexbit.signoff.libtruth.power import when_state
from plexbit.signoff.libtruth.runner import needed_models
from plexbit.signoff.libtruth.structure import Behaviour

from conftest import DICE, ROOT

TYP = ROOT / "libs.ref" / "plx" / "lib" / "plx_typ_1p20V_3p30V_25C.lib"
FLOP = cell("plx_lblc")
RISING = Behaviour("rising", q_is_d=True, both_ways=True)
LATCH = cell(DICE)
OPEN_HIGH = LatchBehaviour("high", q_is_d=True, both_ways=True,
                           senses={LATCH.q: "positive_unate", LATCH.qb: "negative_unate"})

# (kind, measured, branch): the absolute branch where the kind has a floor
CASES = [("delay", 1e-9, "relative"), ("delay", 20e-12, "absolute"),
         ("transition", 0.3e-9, "relative"), ("transition", 30e-12, "absolute"),
         ("constraint", 0.4e-9, "relative"), ("constraint", 40e-12, "absolute"),
         ("pulse", 2e-9, "relative"), ("pulse", 60e-12, "absolute"),
         ("capacitance", 10e-15, "relative"), ("power", 0.1e-12, "relative"), ("power", -0.01e-12, "relative")]


def _edges(kind, measured):
    """(largest passing deviation, smallest failing deviation) from the measured value."""
    rel, floor = gates.RELATIVE[kind]
    limit = max(rel * abs(measured), floor)
    return limit * 0.999, limit * 1.001


@pytest.mark.parametrize("kind, measured, branch", CASES)
def test_gate_edges(kind, measured, branch):
    inside, past = _edges(kind, measured)
    rel_part = gates.RELATIVE[kind][0] * abs(measured)
    assert (rel_part < gates.RELATIVE[kind][1]) == (branch == "absolute"), f"not on the {branch} branch"
    assert gates.within(kind, measured + inside, measured)
    assert gates.within(kind, measured - inside, measured)
    assert not gates.within(kind, measured + past, measured), "file too high passed"
    assert not gates.within(kind, measured - past, measured), "file too low passed"


def test_gate_negative_hold():
    # hold times are negative: the gate is relative to |measured|, floored at 25 ps
    assert gates.within("constraint", -0.08e-9 + 24.9e-12, -0.08e-9)
    assert not gates.within("constraint", -0.08e-9 + 25.1e-12, -0.08e-9)
    assert not gates.within("constraint", -0.08e-9 - 25.1e-12, -0.08e-9)
    assert gates.within("constraint", -0.4e-9 - 0.0999e-9, -0.4e-9)
    assert not gates.within("constraint", -0.4e-9 - 0.1001e-9, -0.4e-9)


def test_gate_leakage_factor():
    m = 100e-12
    assert gates.within("leakage", m * 1.599, m)
    assert gates.within("leakage", m / 1.599, m)
    assert not gates.within("leakage", m * 1.601, m), "file too high passed"
    assert not gates.within("leakage", m / 1.601, m), "file too low passed"
    assert not gates.within("leakage", -m, m)


def test_swapped_and_miss():
    rise, fall = 0.587e-9, 0.716e-9
    f = gates.judge("delay", "Q cell_rise[0.02,0.001]", fall, rise, {"cell_fall": fall * 1.01}, 1e-9)
    assert f and f.kind == "SWAPPED" and "cell_fall" in f.tolerance
    assert abs(f.file - 0.716) < 1e-9 and abs(f.measured - 0.587) < 1e-9, "values are reported in file units"
    f = gates.judge("delay", "Q cell_rise", 0.5 * rise, rise, {"cell_fall": fall})
    assert f and f.kind == "MISS", "a halved delay matches no counterpart"
    f = gates.judge("delay", "Q cell_rise", fall, rise, {"cell_fall": fall * 1.2})
    assert f and f.kind == "MISS", "a counterpart outside the gate is no swap"
    assert gates.judge("delay", "Q cell_rise", rise * 1.05, rise, {"cell_fall": rise * 1.05}) is None
    f = gates.judge("constraint", "setup", -0.08e-9, 0.1e-9, {"hold": -0.076e-9})
    assert f.kind == "SWAPPED"
    f = gates.judge("power", "CLK rise_power", 0.09e-12, 0.036e-12, {"fall": 0.088e-12})
    assert f.kind == "SWAPPED"


# --- the reader -------------------------------------------------------------------------
SMALL = r"""/* a comment { with braces } */
library (tiny) {
  time_unit : "1ps" ;  // picoseconds
  capacitive_load_unit (1, ff);
  leakage_power_unit : "1nW";
  voltage_unit : "1mV";
  slew_derate_from_library : 0.5;
  lu_table_template (T) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 2");
    index_2 ("10, 20, 30");
  }
  voltage_map (VDD, 1200);
  cell (c) {
    pin (Q) {
      function : "IQ";
      timing () {
        cell_rise (T) {
          index_2 ("15, 25, \
35");
          values ("1, 2, 3", \
                  "4, 5, 6");
        }
      }
    }
  }
}
"""


def test_reader_units_templates_and_continuations():
    lib = library.load(libreader.parse_text(SMALL, "tiny.lib"), Path("tiny.lib"))
    assert lib.time == pytest.approx(1e-12) and lib.cap == pytest.approx(1e-15)
    assert lib.leakage == pytest.approx(1e-9) and lib.voltage == pytest.approx(1e-3)
    assert lib.energy == pytest.approx(1e-21)          # mV^2 x fF
    assert lib.threshold("slew_derate_from_library") == 0.5
    assert lib.threshold("slew_lower_threshold_pct_rise") == 0.2      # Liberty's default
    pin = lib.cells()["c"].sub("pin")[0]
    t = lib.table(pin.sub("timing")[0].sub("cell_rise")[0])
    assert t.axis("input_net_transition") == 1, "variables come from the template"
    assert t.indices == ((1.0, 2.0), (15.0, 25.0, 35.0)), "the table's own index_2 overrides"
    assert t.values[1][2] == 6.0


@pytest.mark.parametrize("text, where", [
    ("library (x) {\n  cell (c) {\n", "not closed"),
    ("library (x) {\n  time_unit : \"1ns\"\n}\n", "one of ';'"),
    ("library (x) {\n  a : \"open\n}\n", "unterminated string"),
    ("library (x) { }\nlibrary (y) { }\n", "exactly one library"),
])
def test_malformed_liberty_is_one_line(text, where):
    with pytest.raises(libreader.LibertyError) as e:
        libreader.parse_text(text, "bad.lib")
    msg = str(e.value)
    assert "\n" not in msg and msg.startswith("bad.lib:") and where in msg


def test_bad_table_is_an_input_error():
    text = SMALL.replace('"4, 5, 6"', '"4, 5"')
    with pytest.raises(libreader.LibertyError, match="do not match"):
        library.load(libreader.parse_text(text, "tiny.lib"), Path("tiny.lib"))


# --- structure ----------------------------------------------------------------------------
def _typ(tmp_path, name=TYP.name, edit=lambda t: t):
    path = tmp_path / name
    path.write_text(edit(TYP.read_text()))
    lib = library.load(libreader.read(path), path)
    return path, lib, lib.cells()["plx_lblc"]


def _structure(tmp_path, name=TYP.name, edit=lambda t: t, behaviour=RISING):
    path, lib, c = _typ(tmp_path, name, edit)
    corner, found = structure.corner_of_file(path)
    if corner is None:
        return found
    return found + structure.library_findings(lib, corner, FLOP) + structure.cell_findings(c, FLOP, behaviour)


def _in_pin(pin, old, new):
    def edit(text):
        head = f"pin ({pin}) {{"
        a = text.index(head, text.index(f"cell ({FLOP.name})"))     # the file holds every cell
        b = text.find("pin (", a + len(head))
        b = len(text) if b < 0 else b
        assert old in text[a:b], f"{old!r} not in pin {pin}"
        return text[:a] + text[a:b].replace(old, new, 1) + text[b:]
    return edit


def _whats(found):
    return {f.what for f in found}


def test_committed_typ_structure_is_clean(tmp_path):
    assert _structure(tmp_path) == []


@pytest.mark.parametrize("edit, what", [
    (_in_pin("D", "related_power_pin : VDD;", "related_power_pin : VDDH;"), "pin D related_power_pin"),
    (_in_pin("Q", "timing_type : rising_edge", "timing_type : falling_edge"), "pin Q timing_type"),
    (_in_pin("Q", "timing_sense : non_unate", "timing_sense : positive_unate"), "pin Q timing_sense"),
    (_in_pin("QB", "timing_sense : non_unate", "timing_sense : negative_unate"), "pin QB timing_sense"),
    (lambda t: t.replace("voltage_map (VDDH, 3.3)", "voltage_map (VDDH, 3)"), "voltage_map VDDH"),
    (lambda t: t.replace("temperature : 25;", "temperature : 125;"), "operating_conditions temperature"),
    (lambda t: t.replace("    voltage : 1.2;", "    voltage : 3.3;"), "operating_conditions voltage"),
    (lambda t: t.replace('clocked_on : "CLK"', 'clocked_on : "!CLK"'), "ff clocked_on"),
    (lambda t: t.replace("timing_type : hold_rising", "timing_type : hold_falling"), "pin D hold_rising"),
    (_in_pin("CLK", "direction : input", "direction : output"), "pin CLK direction"),
    (lambda t: t.replace("pg_pin (VSS)", "pg_pin (GND)"), "pg_pin VSS"),
])
def test_structure_catches(tmp_path, edit, what):
    found = _structure(tmp_path, edit=edit)
    assert what in _whats(found), found
    assert all(f.kind == "MISS" and f.check == "structure" for f in found)


def test_structure_swapped_functions(tmp_path):
    def edit(t):
        return t.replace('function : "IQ";', 'function : "TMP";').replace(
            'function : "IQN";', 'function : "IQ";').replace('function : "TMP";', 'function : "IQN";')
    found = _structure(tmp_path, edit=edit)
    assert [f.kind for f in found] == ["SWAPPED"] and found[0].what == "pins Q/QB function"


def test_structure_follows_the_simulation(tmp_path):
    found = _structure(tmp_path, behaviour=Behaviour(None))
    assert "functional simulation" in _whats(found)
    found = _structure(tmp_path, behaviour=Behaviour("rising", q_is_d=False))
    assert "pins Q/QB function" in _whats(found)


def test_typ_text_under_a_slow_name_misses(tmp_path):
    found = _structure(tmp_path, name="plx_slow_1p08V_3p00V_125C.lib")
    assert {"voltage_map VDD", "voltage_map VDDH", "operating_conditions temperature",
            "operating_conditions voltage", "nom_voltage", "nom_temperature"} <= _whats(found)


@pytest.mark.parametrize("name, what", [
    ("plx_nocorner_1p20V_3p30V_25C.lib", "file name corner"),
    ("plx_typ_1p20V_3p00V_25C.lib", "file name VDDH"),
    ("plx_typ_1p20V_3p30V_m40C.lib", "file name temperature"),
    ("plx_typ.lib", "file name"),
])
def test_corner_from_file_name(tmp_path, name, what):
    assert what in _whats(_structure(tmp_path, name=name))


def test_corner_name_spelling():
    c = library.corner_of_name(Path("plx_fast_1p32V_3p60V_m40C.lib"))
    assert (c.name, c.vdd, c.vddh, c.temp) == ("fast", 1.32, 3.60, -40.0)


def test_when_states_and_points():
    assert when_state(FLOP, "!CLK&D&Q&!QB") == (0, 1, 1)
    assert when_state(FLOP, "CLK * !D * QB") == (1, 0, 0)
    assert when_state(FLOP, "CLK&D&Q&QB") is None
    assert when_state(FLOP, "CLK|D") is None
    assert corner_points(4, 4) == [(0, 0), (3, 3), (0, 3), (3, 0), (2, 2)]
    assert corner_points(1, 3) == [(0, 0), (0, 2), (0, 1)]


# --- bad input: one line, exit code 2 ------------------------------------------------------
def _cli(*args, env=None):
    return subprocess.run([sys.executable, "-m", "plexbit.signoff.libtruth", *args], cwd=ROOT,
                          capture_output=True, text=True, env=env)


@pytest.fixture
def fake_netlist(tmp_path):
    p = tmp_path / "fake.spice"
    p.write_text(".SUBCKT plx_lblc D CLK Q QB VDD VDDH VSS\n.ENDS\n")
    return p


def test_cli_malformed_liberty(tmp_path, fake_netlist):
    bad = tmp_path / "plx_typ_1p20V_3p30V_25C.lib"
    bad.write_text(TYP.read_text().rstrip()[:-1])       # the library's closing brace dropped
    r = _cli("--netlist", str(fake_netlist), "--lib", str(bad), "--out", str(tmp_path / "out"))
    assert r.returncode == 2 and r.stdout == ""
    assert len(r.stderr.strip().splitlines()) == 1 and "not closed" in r.stderr
    assert not (tmp_path / "out").exists(), "nothing is written on bad input"


@pytest.mark.parametrize("args, text", [
    (["--cell", "nocell"], "unknown cell"),
    (["--lib", "missing.lib"], "not found"),
    (["--netlist", "missing.spice"], "netlist not found"),
])
def test_cli_bad_input(tmp_path, fake_netlist, args, text):
    base = {"--netlist": str(fake_netlist), "--lib": str(TYP), "--out": str(tmp_path / "out")}
    for k, v in zip(args[::2], args[1::2]):
        base[k] = v
    r = _cli(*[x for kv in base.items() for x in kv])
    assert r.returncode == 2 and len(r.stderr.strip().splitlines()) == 1 and text in r.stderr


def test_cli_missing_kit(tmp_path, fake_netlist):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    r = _cli("--netlist", str(fake_netlist), "--lib", str(TYP), "--out", str(tmp_path / "out"), env=env)
    assert r.returncode == 2 and len(r.stderr.strip().splitlines()) == 1 and "nokit" in r.stderr


# --- the latch (plx_cfg_dice_hv): reader, states, structure -----------------------------------
LATCH_LIB = r"""library (tiny) {
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  cell (l) {
    latch (IQ, IQN) {
      enable : "WL";
      data_in : "BL";
    }
    pin (Q) { function : "IQ"; }
  }
}
"""


def test_reader_latch_group():
    lib = library.load(libreader.parse_text(LATCH_LIB, "tiny.lib"), Path("tiny.lib"))
    g = lib.cells()["l"].sub("latch")
    assert len(g) == 1 and g[0].args == ("IQ", "IQN")
    assert structure.clean(g[0].attr("enable")) == "WL" and structure.clean(g[0].attr("data_in")) == "BL"


def test_latch_when_states():
    c = LATCH
    assert latch_when_state(c, f"!{c.enable}&{c.data}&!{c.data_bar}&!{c.q}&{c.qb}") == (0, 1, 0)
    assert latch_when_state(c, f"{c.enable} * !{c.data_bar} * {c.q}") == (1, 1, 1), "data_bar stands for data"
    assert latch_when_state(c, f"{c.enable}&{c.data}&{c.data_bar}&{c.q}") is None, "data_bar = data"
    assert latch_when_state(c, f"{c.enable}&{c.data}&{c.q}&{c.qb}") is None, "QB = Q"
    assert latch_when_state(c, f"{c.enable}&{c.data}") is None, "Q not named"
    assert parked_states() == [(0, 0, 0), (0, 0, 1), (0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 1, 1)]


def _cell_span(text, name):
    a = text.index(f"cell ({name})")
    depth, i = 0, text.index("{", a)
    for j in range(i, len(text)):
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        if depth == 0:
            return a, j + 1


def _group(text, head, start=0):
    """(start, end) of the first group matching the regex head from start on."""
    m = re.compile(head).search(text, start)
    a, depth = m.start(), 0
    for j in range(text.index("{", m.end() - 1), len(text)):
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        if depth == 0:
            return a, j + 1


def _dice_sub(pattern, new, pin=None, related=None):
    """An edit of the DICE group: the one match of pattern, in the pin (and its timing
    group whose related_pin is `related`) if given."""
    def edit(text):
        a, b = _cell_span(text, LATCH.name)
        if pin:
            a, b = _group(text, rf"\bpin\s*\(\s*{pin}\s*\)\s*\{{", a)
        if related:
            start = a
            while True:
                ta, tb = _group(text, r"\btiming\s*\(\s*\)\s*\{", start)
                assert tb <= b, f"no timing related to {related} in pin {pin}"
                if re.search(rf'related_pin\s*:\s*"?{related}"?\s*;', text[ta:tb]):
                    a, b = ta, tb
                    break
                start = tb
        part, n = re.subn(pattern, new, text[a:b], count=1)
        assert n == 1, f"{pattern!r} not in the DICE group"
        return text[:a] + part + text[b:]
    return edit


def _latch_structure(tmp_path, edit=lambda t: t, behaviour=OPEN_HIGH):
    path = tmp_path / TYP.name
    path.write_text(edit(TYP.read_text()))
    lib = library.load(libreader.read(path), path)
    corner, found = structure.corner_of_file(path)
    volts = latch_structure.supply_volts(LATCH, corner)
    return found + structure.library_findings(lib, corner, LATCH, volts) + \
        latch_structure.cell_findings(lib.cells()[LATCH.name], LATCH, behaviour)


def test_committed_typ_latch_structure_is_clean(tmp_path):
    assert _latch_structure(tmp_path) == []


L = LATCH
OTHER_POWER = next(p for p in L.powers if p != L.supplies[L.data])


@pytest.mark.parametrize("edit, what", [
    (_dice_sub(rf"related_power_pin\s*:\s*{L.supplies[L.data]}\s*;", f"related_power_pin : {OTHER_POWER};", L.data),
     f"pin {L.data} related_power_pin"),
    (_dice_sub(r"direction\s*:\s*output", "direction : input", L.q), f"pin {L.q} direction"),
    (_dice_sub(r"rising_edge", "falling_edge", L.q, L.enable), f"pin {L.q} timing_type ({L.enable})"),
    (_dice_sub(r"non_unate", "positive_unate", L.qb, L.enable), f"pin {L.qb} timing_sense ({L.enable})"),
    (_dice_sub(r"positive_unate", "negative_unate", L.q, L.data), f"pin {L.q} timing_sense ({L.data})"),
    (_dice_sub(r"negative_unate", "positive_unate", L.qb, L.data), f"pin {L.qb} timing_sense ({L.data})"),
    (_dice_sub(r"combinational", "rising_edge", L.q, L.data), f"pin {L.q} timing_type ({L.data})"),
    (_dice_sub(rf'related_pin\s*:\s*"?{L.data}"?\s*;', 'related_pin : "VSS";', L.q, L.data),
     f"pin {L.q} timing ({L.data})"),
    (_dice_sub(rf'(enable\s*:\s*)"?{L.enable}"?', rf'\g<1>"!{L.enable}"'), "latch enable"),
    (_dice_sub(rf'(data_in\s*:\s*)"?{L.data}"?', rf'\g<1>"{L.data_bar}"'), "latch data_in"),
    (_dice_sub(r"\blatch\s*\(", "latch_x ("), "latch"),
    (_dice_sub(r"hold_falling", "hold_rising", L.data_bar), f"pin {L.data_bar} hold_falling"),
    (_dice_sub(r"setup_falling", "setup_rising", L.data), f"pin {L.data} setup_falling"),
    (_dice_sub(r"clock\s*:\s*true\s*;", "", L.enable), f"pin {L.enable} clock"),
    (_dice_sub(rf"related_pg_pin\s*:\s*{L.supplies[L.q]}\s*;", f"related_pg_pin : {OTHER_POWER};"),
     "leakage_power["),
    (_dice_sub(rf"pg_pin\s*\(\s*{OTHER_POWER}\s*\)", "pg_pin (VX)"), f"pg_pin {OTHER_POWER}"),
    (lambda t: t.replace("voltage_map (VDD, 1.2)", "voltage_map (VDD, 3.3)"), "voltage_map VDD"),
])
def test_latch_structure_catches(tmp_path, edit, what):
    found = _latch_structure(tmp_path, edit=edit)
    assert any(f.what.startswith(what) for f in found), found
    assert all(f.kind == "MISS" and f.check == "structure" for f in found)


def test_latch_structure_swapped_functions(tmp_path):
    edit = lambda t: _dice_sub(r'function\s*:\s*"?IQ"?\s*;', 'function : "IQN";', L.q)(  # noqa: E731
        _dice_sub(r'function\s*:\s*"?IQN"?\s*;', 'function : "IQ";', L.qb)(t))
    found = _latch_structure(tmp_path, edit=edit)
    assert [f.kind for f in found] == ["SWAPPED"] and found[0].what == f"pins {L.q}/{L.qb} function"


def test_latch_structure_follows_the_simulation(tmp_path):
    assert "functional simulation" in _whats(_latch_structure(tmp_path, behaviour=LatchBehaviour(None)))
    inverted = LatchBehaviour("high", q_is_d=False, senses=OPEN_HIGH.senses)
    assert f"pins {L.q}/{L.qb} function" in _whats(_latch_structure(tmp_path, behaviour=inverted))
    flipped = LatchBehaviour("high", senses={L.q: "negative_unate", L.qb: "positive_unate"})
    assert {f"pin {L.q} timing_sense ({L.data})", f"pin {L.qb} timing_sense ({L.data})"} <= \
        _whats(_latch_structure(tmp_path, behaviour=flipped))
    one_way = LatchBehaviour("high", both_ways=False, senses=OPEN_HIGH.senses)
    assert _latch_structure(tmp_path, behaviour=one_way) == [], "non_unate is not wrong for a one-way arc"


def test_model_lines_follow_the_netlist():
    models = ".lib cornerMOSlv.lib mos_tt\n.lib cornerMOShv.lib mos_tt\n"
    hv_only = "X1 a b c d sg13_hv_nmos w=1u l=0.45u\nX2 a b c d sg13_hv_pmos w=1u l=0.45u\n"
    assert needed_models(models, hv_only) == ".lib cornerMOShv.lib mos_tt\n"
    assert needed_models(models, hv_only + "X3 a b c d sg13_lv_nmos w=1u l=0.13u\n") == models
    assert needed_models(models + ".include other.lib\n", "") == ".include other.lib\n", "other lines stay"


def test_latch_supply_volts():
    corner, _ = structure.corner_of_file(TYP)
    assert latch_structure.supply_volts(LATCH, corner) == {L.supplies[L.q]: corner.vddh, OTHER_POWER: corner.vdd}
