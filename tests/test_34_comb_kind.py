"""Level 4: the combinational kind tried on the kit's sg13g2_mux4_1.

The kit cell is declared outside the library (tests/cases/char/sg13g2_mux4_1.yaml, a
reference declaration: its schematic is the kit's stdcell CDL, read at run time) and
characterised at typ from that schematic, one run into build/char_mux4/.  Its one-cell
library must read in OpenSTA and Yosys, derive the kit Liberty's arcs (related pins,
senses, `when` conditions) and an equivalent function, and hold positive 4x4 delay and
transition tables.  Beside it, a cross-check of conventions against the kit's typical
Liberty (not a gate: the kit's numbers come from a netlist we do not have): ratios at
our table points, written to build/char_mux4/compare.md, held only to a loose band that
catches a unit error.  Every check is also run on a damaged copy, where it must fail.
Arc derivation is checked on small functions without simulation; bad declarations
fail in one line.
"""
import copy
import math
import subprocess
import types

import pytest
import yaml

from plexbit import kit
from plexbit.cells import declare, logic
from plexbit.cells.cellyaml import Pin
from plexbit.views import liberty
from plexbit.views.char.kinds import comb

from conftest import BUILD, ROOT

CELL = "sg13g2_mux4_1"
DECLARATION = ROOT / "tests" / "cases" / "char" / f"{CELL}.yaml"
RUN = BUILD / "char_mux4"
BAND = (0.2, 5.0)          # ours / kit: anything outside is an edge or unit mistake, not a netlist difference
COMPARED = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def kit_cdl():
    return kit.stdcell("cdl", "sg13g2_stdcell.cdl")


def kit_lib():
    return kit.stdcell("lib", "sg13g2_stdcell_typ_1p20V_25C.lib")


@pytest.fixture(scope="module")
def kit_cell():
    return liberty.read_liberty(kit_lib()).find("cell", CELL)[0]


@pytest.fixture(scope="module")
def mux4(kit_cell):
    """The one characterisation of the module: typ, from the kit's schematic."""
    cfg = declare.reference(DECLARATION, kit_cdl())
    job = liberty.prepare(kit_cdl(), CELL, "typ", root=RUN / "run", cfg=cfg)
    res = liberty.characterise_all([job])[(CELL, "typ")]
    area = float(kit_cell.attr("area"))
    path = liberty.write_atomic(RUN / f"{CELL}_typ.lib",
                                liberty.library_text("typ", [(job, res, area)], order=[CELL]))
    print(f"\n{CELL} typ: {res['counts']['cpu_s']:.1f} CPU s, {res['counts']['transients']} transients")
    return {"path": path, "text": path.read_text(), "cfg": cfg, "counts": res["counts"]}


def ours(text: str):
    return liberty.parse_liberty(text).find("cell", CELL)[0]


# --- the checks ------------------------------------------------------------------------------
def tool_problems(path, tmp_path) -> list[str]:
    """What OpenSTA and Yosys say against the library (nothing: it reads)."""
    tcl = f"read_liberty {path}\nreport_lib_cell {CELL}\nexit\n"
    sta = subprocess.run([kit.tool("sta"), "-no_init", "-exit"], input=tcl, capture_output=True, text=True,
                         cwd=tmp_path)
    out = sta.stdout + sta.stderr
    problems = [ln for ln in out.splitlines() if "Error" in ln or "Warning" in ln]
    if f"Cell {CELL}\n" not in out:
        problems.append("OpenSTA: no report of the cell")
    ys = subprocess.run([kit.tool("yosys"), "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    if ys.returncode != 0 or "Imported 1 cell types from liberty file" not in ys.stdout:
        problems.append("Yosys: " + (ys.stderr.strip().splitlines() or ["no import"])[-1])
    return problems


def minterms(text: str | None, names) -> frozenset | None:
    """The assignments (bit tuples over names) on which a Liberty expression is true."""
    if text is None:
        return None
    e = logic.parse(text)
    return frozenset(tuple(a.values()) for a in logic.assignments(names) if e.value(a))


def arc_keys(cell, output: str, inputs) -> list[tuple]:
    """(related pin, timing_sense, the states its `when` holds in) of an output's arcs."""
    pin = cell.find("pin", output)[0]
    return sorted(((t.attr("related_pin"), t.attr("timing_sense"), minterms(t.attr("when"), inputs))
                   for t in pin.find("timing")), key=repr)


def function_of(cell, output: str, inputs) -> frozenset:
    return minterms(cell.find("pin", output)[0].attr("function"), inputs)


def table_problems(cell) -> list[str]:
    """Every timing and power table 4x4 on the library's index; delays and transitions > 0."""
    out = []
    for pin in cell.find("pin"):
        for g in pin.find("timing") + pin.find("internal_power"):
            for t in g.groups:
                i1, i2, rows = liberty.table(t)
                where = f"{pin.name} {g.attr('related_pin')} {g.attr('when') or ''} {t.type}"
                if (tuple(i1), tuple(i2)) != (liberty.SLEWS, liberty.LOADS) or [len(r) for r in rows] != [4] * 4:
                    out.append(f"{where}: not 4x4 on the tables' index")
                if g.type == "timing" and not all(v > 0 for r in rows for v in r):
                    out.append(f"{where}: a value <= 0")
    return out


def timing(cell, related: str, output: str = "X"):
    """The arc without `when` of a related pin (the default one of a conditional set)."""
    found = [t for t in cell.find("pin", output)[0].find("timing")
             if t.attr("related_pin") == related and t.attr("when") is None]
    assert len(found) == 1, (related, len(found))
    return found[0]


def bilinear(i1, i2, rows, x: float, y: float) -> float:
    """rows (index_1 x index_2) at (x, y), inside the index."""
    def at(index, v):
        k = max(0, min(len(index) - 2, next((n for n in range(len(index) - 1) if v <= index[n + 1]), len(index) - 2)))
        return k, (v - index[k]) / (index[k + 1] - index[k])
    (a, u), (b, w) = at(i1, x), at(i2, y)
    return ((1 - u) * (1 - w) * rows[a][b] + u * (1 - w) * rows[a + 1][b]
            + (1 - u) * w * rows[a][b + 1] + u * w * rows[a + 1][b + 1])


def comparison(mine, kits) -> list[tuple[str, float, float, list[float]]]:
    """(quantity, ours, kit, ratios ours/kit): the A0 and S0 default arcs' tables at our
    points (the kit's 7x7 interpolated in its own index), leakage mean, A0 capacitance."""
    rows = []
    for rel in ("A0", "S0"):
        a, b = timing(mine, rel), timing(kits, rel)
        for name in COMPARED:
            i1, i2, ours_ = liberty.table(a.find(name)[0])
            k1, k2, theirs = liberty.table(b.find(name)[0])
            pairs = [(ours_[r][c], bilinear(k1, k2, theirs, s, ld))
                     for r, s in enumerate(i1) for c, ld in enumerate(i2)]
            rows.append((f"{rel}->X {name}", _gmean([p for p, _ in pairs]), _gmean([q for _, q in pairs]),
                         [p / q for p, q in pairs]))
    for label, get in (("leakage mean (pW)", lambda c: c.attr("cell_leakage_power")),
                       ("A0 capacitance (pF)", lambda c: c.find("pin", "A0")[0].attr("capacitance"))):
        p, q = float(get(mine)), float(get(kits))
        rows.append((label, p, q, [p / q]))
    return rows


def _gmean(xs) -> float:
    return math.exp(sum(math.log(x) for x in xs) / len(xs)) if all(x > 0 for x in xs) else float("nan")


def band_problems(rows) -> list[str]:
    lo, hi = BAND
    return [f"{q}: ratio {min(r):.3g}..{max(r):.3g} outside {lo:g}..{hi:g}" for q, _, _, r in rows
            if not all(lo <= x <= hi for x in r)]


def default_made_of(cell, related: str) -> str:
    """What a related pin's arc without `when` holds: a copy of one conditional arc's
    cell_rise, the largest of them, or neither."""
    tables = {t.attr("when"): liberty.table(t.find("cell_rise")[0])[2]
              for t in cell.find("pin", "X")[0].find("timing") if t.attr("related_pin") == related}
    default = tables.pop(None)
    same = [w for w, rows in tables.items() if rows == default]
    worst = [[max(rows[r][c] for rows in tables.values()) for c in range(len(default[0]))] for r in range(len(default))]
    if worst == default:
        return "the largest of the conditional arcs" + (f" (here all from when {same[0]})" if same else "")
    return f"a copy of the arc when {same[0]} (not the largest)" if same else "neither a copy nor the largest"


def markdown(rows, mine, kits) -> str:
    out = [f"# {CELL} at typ: ours (kit schematic) / the kit's typical Liberty",
           "", "Delays and transitions at our 16 table points (the kit's 7x7 table interpolated bilinearly "
           "in its own index); geometric means, ratio range.", "",
           "| quantity | ours | kit | ratio (gmean) | ratio min | ratio max |", "|---|---|---|---|---|---|"]
    out += [f"| {q} | {p:.4g} | {k:.4g} | {_gmean(r):.3f} | {min(r):.3f} | {max(r):.3f} |" for q, p, k, r in rows]
    out += ["", f"S0->X without `when`: ours is {default_made_of(mine, 'S0')}; the kit's is "
            f"{default_made_of(kits, 'S0')}."]
    return "\n".join(out) + "\n"


# --- damaged copies of our library -------------------------------------------------------------
def scaled(cell, factor: float):
    """A copy of the cell group with every table value, capacitance and leakage x factor."""
    cp = copy.deepcopy(cell)

    def walk(g):
        for n, (k, v) in enumerate(g.attrs):
            if k == "values":
                g.attrs[n] = (k, [", ".join(f"{float(x) * factor:g}" for x in r.split(",")) for r in v])
            elif k in ("capacitance", "rise_capacitance", "fall_capacitance", "cell_leakage_power", "value"):
                g.attrs[n] = (k, f"{float(v) * factor:g}")
        for sub in g.groups:
            walk(sub)
    walk(cp)
    return cp


def once(text: str, old: str, new: str, after: str = "") -> str:
    i = text.index(after) if after else 0
    assert old in text[i:], old
    return text[:i] + text[i:].replace(old, new, 1)


def first_value(text: str, table: str) -> str:
    """The text with the first value of the first `table` group made negative."""
    i = text.index(f"{table} (")
    j = text.index('"', text.index("values", i)) + 1
    return text[:j] + "-" + text[j:]


# --- the mux4 characterised --------------------------------------------------------------------
def test_library_reads_in_opensta_and_yosys(mux4, tmp_path):
    assert tool_problems(mux4["path"], tmp_path) == []


@pytest.mark.parametrize("damage", ["unknown_pin_in_function", "pin_left_open"])
def test_tool_check_fails_on_a_damaged_library(mux4, tmp_path, damage):
    text = mux4["text"]
    if damage == "unknown_pin_in_function":
        text = once(text, 'function : "(A0*', 'function : "(Q9*')
    else:
        text = once(text, "    }\n", "", after="    pin (A1) {")
    path = tmp_path / "damaged.lib"
    path.write_text(text)
    assert tool_problems(path, tmp_path)


def test_arcs_are_the_kits(mux4, kit_cell):
    inputs = mux4["cfg"].inputs
    assert arc_keys(ours(mux4["text"]), "X", inputs) == arc_keys(kit_cell, "X", inputs)


@pytest.mark.parametrize("damage", ["sense_flipped", "when_changed", "arc_missing"])
def test_arc_check_fails_on_a_damaged_library(mux4, kit_cell, damage):
    text = mux4["text"]
    if damage == "sense_flipped":
        text = once(text, "timing_sense : negative_unate", "timing_sense : positive_unate")
    elif damage == "when_changed":
        text = once(text, 'when : "(!A0 * A1 * !S1)"', 'when : "(!A0 * A1)"', after="    pin (X)")
    else:
        text = once(text, 'related_pin : "A3"', 'related_pin : "A2"', after="    pin (X)")
    inputs = mux4["cfg"].inputs
    assert arc_keys(ours(text), "X", inputs) != arc_keys(kit_cell, "X", inputs)


def test_function_is_the_kits(mux4, kit_cell):
    inputs = mux4["cfg"].inputs
    assert function_of(ours(mux4["text"]), "X", inputs) == function_of(kit_cell, "X", inputs)


def test_function_check_fails_on_a_garbled_function(mux4, kit_cell):
    inputs = mux4["cfg"].inputs
    text = once(mux4["text"], 'function : "(A0*!S0*!S1)+(A1*S0*!S1)', 'function : "(A0*!S0*!S1)+(A1*!S0*S1)')
    assert function_of(ours(text), "X", inputs) != function_of(kit_cell, "X", inputs)


def test_tables_are_4x4_and_positive(mux4):
    cell = ours(mux4["text"])
    assert table_problems(cell) == []
    assert len(cell.find("pin", "X")[0].find("timing")) == 14


@pytest.mark.parametrize("table", ["cell_rise", "fall_transition"])
def test_table_check_fails_on_a_negative_value(mux4, table):
    assert table_problems(ours(first_value(mux4["text"], table)))


def test_table_check_fails_on_a_missing_row(mux4):
    text = mux4["text"]
    i = text.index("cell_fall (")
    j = text.index('", \\\n', i) + len('", \\\n')
    k = text.index("\n", j) + 1                       # the next row's line goes
    assert table_problems(ours(text[:j] + text[k:]))


def test_cross_check_with_the_kit(mux4, kit_cell):
    """Not a gate: the ratios are printed and written; only a loose band is held."""
    mine = ours(mux4["text"])
    rows = comparison(mine, kit_cell)
    text = markdown(rows, mine, kit_cell)
    liberty.write_atomic(RUN / "compare.md", text)
    print("\n" + text + f"\nCPU: {mux4['counts']['cpu_s']:.1f} s")
    assert band_problems(rows) == []


@pytest.mark.parametrize("factor", [10.0, 0.1])
def test_band_check_fails_on_a_scaled_copy(mux4, kit_cell, factor):
    assert band_problems(comparison(scaled(ours(mux4["text"]), factor), kit_cell))


# --- arcs from small functions, no simulation ------------------------------------------------------
def _comb(function: dict, inputs, complements=None) -> declare.Comb:
    outputs = list(function)
    ports = tuple(outputs) + tuple(inputs) + ("VDD", "VSS")
    pins = {p: Pin(p, "output" if p in outputs else "input", "signal", "VDD") for p in ports[:-2]}
    pins |= {"VDD": Pin("VDD", "inout", "power"), "VSS": Pin("VSS", "inout", "ground")}
    return declare.Comb(name="t", ports=ports, pins=pins, function=function, complements=complements or {})


def _summary(cfg) -> list[tuple]:
    return [(a.related, a.sense, a.when and logic.cube_text(a.when), a.group) for a in comb.arcs(cfg)]


def test_and2_has_two_positive_unconditional_arcs():
    assert _summary(_comb({"Y": "A & B"}, "AB")) == [("A", "positive_unate", None, "A_1"),
                                                     ("B", "positive_unate", None, "B_1")]


def test_nand2_is_negative_unate():
    assert _summary(_comb({"Y": "!(A * B)"}, "AB")) == [("A", "negative_unate", None, "A_1"),
                                                        ("B", "negative_unate", None, "B_1")]


def test_xor_has_both_senses_and_a_non_unate_default():
    assert _summary(_comb({"Y": "A ^ B"}, "AB"))[:4] == [
        ("A", "positive_unate", "!B", "A_0"), ("A", "negative_unate", "B", "A_1"), ("A", "non_unate", None, None),
        ("B", "positive_unate", "!A", "B_0")]


MUX2 = {"Y": "(A0 & !S & SB) | (A1 & S & !SB)"}
MUX2_INPUTS = ["A0", "A1", "S", "SB"]


def pair_problems(cfg) -> list[str]:
    """Where the benches do not keep SB = !S: SB a related pin, a state or a move that
    breaks the pair."""
    job = types.SimpleNamespace(cfg=cfg, swing=lambda p: 1.2)
    out = [f"SB related in {a.group}" for a in comb.arcs(cfg) if a.related == "SB"]
    for g in comb.arc_groups(cfg):
        w = comb.arc_scenario(job, g, 0.08).waves
        if w["SB"].v0 != 1.2 - w["S"].v0 or [(t, 1.2 - v) for t, v, _ in w["SB"].moves] != \
                [(t, v) for t, v, _ in w["S"].moves]:
            out.append(f"{g}: SB is not !S")
    out += [f"leakage state {st}" for st in comb.leak_states(cfg) if st["SB"] != 1 - st["S"]]
    _, moves, _ = comb.cap_scenario(job)
    if [(t, 1 - b) for p, b, t in moves if p == "SB"] != [(t, b) for p, b, t in moves if p == "S"]:
        out.append("capacitance: SB does not move with S")
    return out


def test_mux2_with_a_select_pair():
    """SB = !S: never a related pin; it moves with S, opposite, and every state keeps the pair."""
    cfg = _comb(MUX2, MUX2_INPUTS, {"SB": "S"})
    assert _summary(cfg) == [("A0", "positive_unate", None, "A0_00"), ("A1", "positive_unate", None, "A1_01"),
                             ("S", "positive_unate", "(!A0 * A1)", "S_01"),
                             ("S", "negative_unate", "(A0 * !A1)", "S_10"), ("S", "non_unate", None, None)]
    assert pair_problems(cfg) == []
    assert len(comb.leak_states(cfg)) == 8
    sc = comb.arc_scenario(types.SimpleNamespace(cfg=cfg, swing=lambda p: 1.2), "S_01", 0.08)
    assert [(e.tag, e.out_rise, e.t) for e in sc.events] == [("yr", True, comb.T_RISE), ("yf", False, comb.T_FALL)]


def test_pair_check_fails_without_the_complements():
    assert pair_problems(_comb(MUX2, MUX2_INPUTS))


def test_liberty_precedence_and_kit_form():
    """Inversion, then XOR, then AND, then OR; written back with every operand bracketed."""
    e = logic.parse("A ^ B & C | !D")
    assert e.liberty() == "((A^B)*C)+!D" and e.variables == ("A", "B", "C", "D")
    assert e.value(dict(A=1, B=0, C=1, D=1)) == 1 and e.value(dict(A=1, B=1, C=1, D=1)) == 0
    assert logic.parse("!(A + B) * 1").liberty() == "!(A+B)*1"


def test_windows_too_short_for_the_outputs_fail():
    job = types.SimpleNamespace(cell="t", corner="typ")
    fast = {"arcs": {"A_1": {(0.02, 0.001): {"d_yr": 0.1, "s_yr": 0.05, "e_r": 1.0}}}}
    comb.after(job, fast, ("arcs", "A_1"))
    slow = {"arcs": {"A_1": {(0.02, 0.001): {"d_yr": comb.SETTLED * comb.SPAN + 0.01, "e_r": 1.0}}}}
    with pytest.raises(liberty.CharError, match="too long for"):
        comb.after(job, slow, ("arcs", "A_1"))


def test_kind_refuses_a_cell_without_inputs():
    comb.check(_comb({"Y": "A"}, "A"))
    with pytest.raises(liberty.CharError, match="not a combinational cell with inputs and outputs"):
        comb.check(_comb({"Y": "1"}, []))


def test_derived_arcs_on_the_mux4_declaration():
    cfg = declare.reference(DECLARATION, kit_cdl())
    s0 = [(a.sense, a.when and logic.cube_text(a.when)) for a in comb.arcs(cfg) if a.related == "S0"]
    assert s0 == [("positive_unate", "(!A0 * A1 * !S1)"), ("positive_unate", "(!A2 * A3 * S1)"),
                  ("negative_unate", "(A0 * !A1 * !S1)"), ("negative_unate", "(A2 * !A3 * S1)"), ("non_unate", None)]


# --- declarations -----------------------------------------------------------------------------------
def _mutated(tmp_path, mutate, name: str = "ref.yaml"):
    d = yaml.safe_load(DECLARATION.read_text())
    mutate(d)
    path = tmp_path / name
    path.write_text(yaml.safe_dump(d, sort_keys=False))
    return path


def _set_function(text):
    def mutate(d):
        d["function"]["X"] = text
    return mutate


def _swap_ports(d):
    d["ports"][1], d["ports"][2] = d["ports"][2], d["ports"][1]


BAD = [
    ("unknown_name", _set_function("(A0 & !S0 & !S1) | (A4 & S0)"), "function of X: A4 is not a signal input pin"),
    ("output_in_function", _set_function("A0 & X"), "function of X: X is not a signal input pin"),
    ("malformed", _set_function("(A0 & !S0 | A1"), "function of X: malformed expression"),
    ("juxtaposed", _set_function("A0 S0"), "function of X: malformed expression"),
    ("no_function", lambda d: d.__setitem__("function", {}), "function: expected a mapping"),
    ("function_of_a_non_output", lambda d: d.__setitem__("function", {"X": "A0", "Y": "A0"}),
     "function: Y is not a signal output pin"),
    ("complement_of_output", lambda d: d.__setitem__("complements", {"S0": "X"}),
     "complements: X is not a signal input pin"),
    ("complement_unknown", lambda d: d.__setitem__("complements", {"S9": "S0"}),
     "complements: S9 is not a signal input pin"),
    ("complement_chain", lambda d: d.__setitem__("complements", {"S1": "S0", "A0": "S1"}),
     "complements: S1 is a complement itself"),
    ("port_order", _swap_ports, "are not the schematic's .SUBCKT sg13g2_mux4_1 order"),
    ("generator_given", lambda d: d.__setitem__("generator", "plexbit.cells.plx_fill:plx_fill"),
     "generator: a reference declaration has none"),
]


def test_reference_declaration_loads():
    cfg = declare.reference(DECLARATION, kit_cdl())
    assert isinstance(cfg, declare.Comb) and cfg.kind == "combinational"
    assert cfg.inputs == ("A0", "A1", "A2", "A3", "S0", "S1") and cfg.outputs == ("X",)
    assert cfg.generator == "" and cfg.schematic == kit_cdl()


@pytest.mark.parametrize("case,mutate,expect", BAD, ids=[c for c, _, _ in BAD])
def test_bad_reference_declaration_fails_in_one_line(tmp_path, case, mutate, expect):
    path = _mutated(tmp_path, mutate)
    with pytest.raises(ValueError) as e:
        declare.reference(path, kit_cdl())
    msg = str(e.value)
    assert "\n" not in msg and msg.startswith(str(path)) and expect in msg, msg


def test_output_without_function_fails(tmp_path):
    """A cell with a second output that has no function (its schematic: X's, renamed)."""
    sch = tmp_path / "two.cdl"
    sch.write_text(f".SUBCKT {CELL} X Y A0 A1 A2 A3 S0 S1 VDD VSS\nMN0 Y A0 VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                   ".ENDS\n")

    def two_outputs(d):
        d["ports"].insert(1, "Y")
        d["pins"]["Y"] = {"direction": "output", "use": "signal", "supply": "VDD"}
    with pytest.raises(ValueError, match=r"^\S+ref\.yaml: function: output Y has none$"):
        declare.reference(_mutated(tmp_path, two_outputs), sch)
    d = yaml.safe_load(DECLARATION.read_text())
    two_outputs(d)
    d["function"]["Y"] = "!A0"
    (tmp_path / "ok.yaml").write_text(yaml.safe_dump(d, sort_keys=False))
    assert declare.reference(tmp_path / "ok.yaml", sch).outputs == ("X", "Y")


def _subckt(name: str) -> str:
    """One .SUBCKT of the kit's CDL, read at run time (for copies in tmp_path only)."""
    text = kit_cdl().read_text()
    start = text.index(f".SUBCKT {name} ")
    return text[start:text.index(".ENDS", start) + len(".ENDS")] + "\n"


def test_library_combinational_cell_needs_generator_and_schematic(tmp_path):
    folder = tmp_path / "cells" / CELL
    folder.mkdir(parents=True)
    (folder / f"{CELL}.cdl").write_text(_subckt(CELL))
    d = yaml.safe_load(DECLARATION.read_text())
    (folder / "cell.yaml").write_text(yaml.safe_dump(d, sort_keys=False))
    with pytest.raises(ValueError, match="missing key 'generator'"):
        declare.discover(tmp_path / "cells")
    d["generator"] = "plexbit.cells.plx_fill:plx_fill"
    (folder / "cell.yaml").write_text(yaml.safe_dump(d, sort_keys=False))
    with pytest.raises(ValueError, match="missing key 'schematic'"):
        declare.discover(tmp_path / "cells")
    d["schematic"] = f"{CELL}.cdl"
    (folder / "cell.yaml").write_text(yaml.safe_dump(d, sort_keys=False))
    found = declare.discover(tmp_path / "cells")[CELL]
    assert isinstance(found, declare.Comb) and found.schematic == folder / f"{CELL}.cdl"
