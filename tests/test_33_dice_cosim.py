"""Level 3: the extracted plx_cfg_dice_hv (kpex 2.5D) in ngspice agrees with its Verilog model.

The model (plexbit.views.verilog, from the typical Liberty) is a latch: transparent while
WL is high, holding when it falls, x on an equal bit-line pair while transparent; its
specify delays are the Liberty's middle table point; it compiles in Icarus and reads in
yosys, beside plx_lblc's, as libs.ref/plx/verilog/plx.v.

One fixed-seed sequence (plexbit.sim.cosim_latch: writes, rewrites, holds with BL
moving, transparent phases, retentions) drives ngspice on the extraction and Icarus on
the model; Q and QB must agree after every step at typ and slow.  The layout damages
swap_bl (the bit-line pair swapped: every write stores the complement) and x2_cut (X2's
pull-up cut: a floating storage node, lost in a retention at 125 C), extracted the same
way, must disagree at the corner named.
"""
from __future__ import annotations

import copy
import subprocess
from concurrent.futures import ProcessPoolExecutor

import pytest

from plexbit import tech
from plexbit.signoff import pex
from plexbit.sim import cosim, cosim_latch
from plexbit.views import liberty, verilog

import damages
from conftest import BUILD, DICE, DICE_SCHEMATIC, ROOT, ncpu

CORNERS = ("typ", "slow")
COSIM = damages.by_stem(DICE, "cosim")
DAMAGES = {stem: d.expect for stem, d in COSIM.items()}   # damage: the corner where it bites
OUT = BUILD / "cosim" / DICE
LIBDIR = ROOT / "libs.ref" / "plx" / "lib"
MODEL = ROOT / "libs.ref" / "plx" / "verilog" / "plx.v"
# what the stimulus must exercise, at least this often
MIN_COUNTS = {**{k: 2 for k in cosim_latch.WRITES + cosim_latch.REWRITES + cosim_latch.HOLDS
                 + cosim_latch.FOLLOWS}, **{k: 1 for k in cosim_latch.RETAINS}}
MIN_WRITES_AND_HOLDS = 32    # WL pulses that (re)write, plus BL changes while WL is low


def committed(corner: str):
    return LIBDIR / f"{liberty.lib_name(corner)}.lib"


def typical():
    try:
        return liberty.read_liberty(committed("typ"))
    except liberty.CharError as e:
        pytest.fail(str(e), pytrace=False)


# --- the Verilog model ------------------------------------------------------------------
def test_committed_model_is_generated_from_the_typical_liberty():
    """Both sequential cells, library order; plx_lblc's module as model_text writes it."""
    assert verilog.sequential_cells() == [DICE, "plx_lblc"]
    text = verilog.library_text(typical(), committed("typ").name)
    assert text == MODEL.read_text(), "regenerate libs.ref/plx/verilog/plx.v (python -m plexbit.views.verilog)"
    assert verilog.model_text(typical(), "plx_lblc", committed("typ").name) in text


def test_model_compiles_in_icarus_and_reads_in_yosys(tmp_path):
    r = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "m.vvp"), str(MODEL)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    ys = subprocess.run(["yosys", "-q", "-p", f"read_verilog -specify {MODEL}; hierarchy -check; proc"],
                        capture_output=True, text=True)
    assert ys.returncode == 0, ys.stderr[-1500:]


def _mid(pin, related, ttype, table):
    for t in pin.find("timing"):
        if t.attr("related_pin") == related and t.attr("timing_type") == ttype:
            i1, i2, rows = liberty.table(t.find(table)[0])
            return round(rows[len(i1) // 2][len(i2) // 2] * 1000)
    raise AssertionError(f"{pin.name}: no {ttype} to {related}")


# (time ps, BL, WL) changes; the bit-line pair moves together unless `pair` says otherwise
TB_STEPS = [(0, "1", "1"), (20000, "0", "1"), (40000, "0", "0"), (60000, "1", "0"), (80000, "1", "1"),
            (100000, "1", "0")]


def _simulate(tmp_path, body: str, monitor: str) -> str:
    """vvp's output for a testbench around the model: `body` in its initial block,
    `monitor` (what prints and ends the run) beside it."""
    tb = tmp_path / "tb.v"
    tb.write_text(f"""`timescale 1ps/1ps
module tb;
  reg BL, BLB, WL;
  wire Q, QB;
  {DICE} dut (.BL(BL), .BLB(BLB), .WL(WL), .Q(Q), .QB(QB));
  initial begin
{body}
  end
{monitor}
endmodule
""")
    vvp = tmp_path / "tb.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(vvp), str(tb), str(MODEL)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=tmp_path).stdout


def _run_tb(tmp_path, body: str, samples: list[int]) -> list[str]:
    """Q and QB (as "QQB" bits) at each sample time (ps)."""
    shows = "\n".join(f'    #{t - p} $display("%0d %b%b", $time, Q, QB);' for p, t in zip([0] + samples, samples))
    out = _simulate(tmp_path, body, f"  initial begin\n{shows}\n    $finish;\n  end")
    return [ln.split()[1] for ln in out.splitlines() if ln[:1].isdigit()]


def test_dice_model_is_a_transparent_high_latch(tmp_path):
    """Transparent while WL = 1, holds when it falls (BL moving while WL = 0), QB = !Q."""
    body = "\n".join(f"    #{t - p} {{BL, BLB}} = 2'b{bl}{1 - int(bl)}; WL = 1'b{wl};"
                     for (p, _, _), (t, bl, wl) in zip([(0, 0, 0)] + TB_STEPS, TB_STEPS))
    got = _run_tb(tmp_path, body, [t + 15000 for t, _, _ in TB_STEPS])
    #      BL=1 WL=1, BL=0 WL=1, WL=0 (holds 0), BL=1 WL=0 (holds 0), WL=1 (writes 1), WL=0 holds 1
    assert got == ["10", "01", "01", "01", "10", "10"]


def test_dice_model_x_on_an_equal_pair_while_transparent(tmp_path):
    body = """    {BL, BLB} = 2'b10; WL = 1'b1;
    #10000 WL = 1'b0;
    #10000 {BL, BLB} = 2'b11;
    #10000 WL = 1'b1;
    #10000 {BL, BLB} = 2'b01;
    #10000 {BL, BLB} = 2'b00;
    #10000 WL = 1'b0;"""
    got = _run_tb(tmp_path, body, [9000, 29000, 39000, 49000, 59000, 69000])
    # written 1; an equal pair while WL = 0 holds it; while WL = 1 it is x; a legal pair
    # writes again; an equal pair while transparent is x again, and x is what WL's fall keeps
    assert got == ["10", "10", "xx", "01", "xx", "xx"]


def test_dice_model_delays_are_the_liberty_middle_point(tmp_path):
    """WL rising writes a 1 at 30 ns (WL => Q / QB), then BL falls (40 ns) and rises (50 ns)
    while WL = 1 (BL => Q / QB): each output change comes its path's delay later."""
    cell = typical().find("cell", DICE)
    assert cell, f"{DICE} not in {committed('typ').name}"
    pins = {p.name: p for p in cell[0].find("pin")}
    body = """    {BL, BLB} = 2'b01; WL = 1'b0;
    #1000 WL = 1'b1;
    #9000 WL = 1'b0;
    #10000 {BL, BLB} = 2'b10;
    #10000 WL = 1'b1;
    #10000 {BL, BLB} = 2'b01;
    #10000 {BL, BLB} = 2'b10;
    #10000 WL = 1'b0;"""
    out = _simulate(tmp_path, body + "\n    #10000 $finish;",
                    '  always @(Q) $display("Q %0d %b", $time, Q);\n'
                    '  always @(QB) $display("QB %0d %b", $time, QB);').splitlines()
    got = [(w, v, int(t)) for w, t, v in (ln.split() for ln in out if ln[:1] == "Q") if int(t) > 20000]
    mid = lambda out, rel, table: _mid(pins[out], rel, *table)  # noqa: E731
    edge, comb = ("rising_edge", "cell_rise"), ("combinational", "cell_rise")
    fall = lambda t: (t[0], "cell_fall")  # noqa: E731
    want = [("Q", "1", 30000 + mid("Q", "WL", edge)), ("QB", "0", 30000 + mid("QB", "WL", fall(edge))),
            ("Q", "0", 40000 + mid("Q", "BL", fall(comb))), ("QB", "1", 40000 + mid("QB", "BL", comb)),
            ("Q", "1", 50000 + mid("Q", "BL", comb)), ("QB", "0", 50000 + mid("QB", "BL", fall(comb)))]
    assert sorted(got, key=lambda e: e[2]) == sorted(want, key=lambda e: e[2]), out


def _without(library, cell: str, what) -> liberty.Group:
    lib = copy.deepcopy(library)
    c = lib.find("cell", cell)[0]
    what(lib, c)
    return lib


@pytest.mark.parametrize("damage,message", [
    (lambda lib, c: lib.groups.remove(c), f"cell '{DICE}' not in library"),
    (lambda lib, c: c.groups.remove(c.find("pin", "BLB")[0]), f"{DICE}: pin BLB missing"),
    (lambda lib, c: c.find("pin", "BL")[0].groups.remove(
        [t for t in c.find("pin", "BL")[0].find("timing") if t.attr("timing_type") == "setup_falling"][0]),
     "pin BL: no setup_falling timing to WL"),
    (lambda lib, c: c.find("pin", "Q")[0].groups.remove(
        [t for t in c.find("pin", "Q")[0].find("timing") if t.attr("related_pin") == "BL"][0]),
     "pin Q: no combinational timing to BL"),
    (lambda lib, c: c.find("pin", "WL")[0].attrs.remove(
        ("min_pulse_width_high", c.find("pin", "WL")[0].attr("min_pulse_width_high"))),
     f"{DICE}: pin WL has no min_pulse_width_high"),
])
def test_missing_cell_pin_or_timing_is_a_one_line_error(damage, message):
    lib = _without(typical(), DICE, damage)
    with pytest.raises(liberty.CharError) as e:
        verilog.library_text(lib, "x.lib")
    assert message in str(e.value) and "\n" not in str(e.value)


def test_command_line_error_is_one_line_and_writes_nothing(tmp_path, capsys):
    """A Liberty without the DICE: exit 1, one line on stderr, no file."""
    bad = tmp_path / "bad.lib"
    bad.write_text(committed("typ").read_text().replace(f"cell ({DICE})", "cell (plx_not_the_dice)"))
    out = tmp_path / "plx.v"
    assert verilog.main(["--lib", str(bad), "--out", str(out)]) == 1
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and f"cell '{DICE}' not in library" in err and not out.exists()


# --- the stimulus -------------------------------------------------------------------------
def coverage_misses(counts: dict[str, int]) -> list[str]:
    misses = [f"{k}: {counts.get(k, 0)} < {n}" for k, n in MIN_COUNTS.items() if counts.get(k, 0) < n]
    kinds = cosim_latch.WRITES + cosim_latch.REWRITES + cosim_latch.HOLDS + cosim_latch.RETAINS
    total = sum(counts.get(k, 0) for k in kinds)
    if total < MIN_WRITES_AND_HOLDS:
        misses.append(f"writes and holds: {total} < {MIN_WRITES_AND_HOLDS}")
    return misses


def test_stimulus_exercises_each_case():
    stim = cosim_latch.Stimulus.make()
    assert not coverage_misses(stim.counts()), (coverage_misses(stim.counts()), stim.counts())
    exp = stim.expected()
    assert {0, 1} <= set(exp), "Q must take both values"
    assert len(stim.steps) == len(stim.samples()) == len(stim.labels())


def test_coverage_gate_limits():
    at = dict(MIN_COUNTS)                      # every kind at its minimum, and the
    counted = [k for k in at if not k.startswith("follow")]     # writes and holds total
    at["hold_rise"] += MIN_WRITES_AND_HOLDS - sum(at[k] for k in counted)   # just met
    assert sum(at[k] for k in counted) == MIN_WRITES_AND_HOLDS and not coverage_misses(at)
    for k in MIN_COUNTS:                       # one short of any kind (or of the total) fails
        assert coverage_misses(dict(at, **{k: at[k] - 1})), k
    assert coverage_misses(dict(at, hold_rise=at["hold_rise"] - 1)) == [
        f"writes and holds: {MIN_WRITES_AND_HOLDS - 1} < {MIN_WRITES_AND_HOLDS}"]


@pytest.mark.parametrize("corner", CORNERS)
def test_stimulus_respects_liberty_timing_with_margin(corner):
    """BL changes STEP_NS from every WL fall and WL stays high STEP_NS: each at least
    TIMING_MARGIN_NS beyond the Liberty's largest setup, hold and min_pulse_width_high."""
    stim = cosim_latch.Stimulus.make()
    try:
        limits = cosim_latch.liberty_limits(liberty.read_liberty(committed(corner)))
    except (cosim.CosimError, liberty.CharError) as e:
        pytest.fail(str(e), pytrace=False)
    assert not cosim_latch.timing_misses(stim, limits), (stim.spacings(), limits)


@pytest.mark.parametrize("check", ["setup", "hold", "width"])
def test_timing_margin_gate_limits(check):
    stim = cosim_latch.Stimulus.make()
    room = stim.spacings()[check] - cosim_latch.TIMING_MARGIN_NS
    base = {"setup": -1.0, "hold": -1.0, "width": 0.0}
    assert not cosim_latch.timing_misses(stim, dict(base, **{check: room - 0.001}))
    assert not cosim_latch.timing_misses(stim, dict(base, **{check: room}))
    assert cosim_latch.timing_misses(stim, dict(base, **{check: room + 0.001}))


@pytest.mark.parametrize("v,clean", [(0.0999, True), (0.1001, False), (0.8999, False), (0.9001, True)])
def test_clean_level_gate_limits(v, clean):
    """An analog sample is a clean level within 10 % of VDDH of a rail (cosim.compare)."""
    vddh = 3.3
    hi = v > 0.5
    analog = {"vddh": vddh, "q": [int(hi)], "qb": [int(not hi)], "vq": [v * vddh], "vqb": [(1 - hi) * vddh]}
    misses = cosim.compare([(int(hi), int(not hi))], analog, ["step 1"])
    assert (not misses) == clean, misses


# --- the co-simulation --------------------------------------------------------------------
def _extract(args):
    gds, case = args
    # a damaged layout fails kpex's own LVS; kpex still writes the netlist
    return pex.extract(gds, DICE_SCHEMATIC, DICE, OUT / "pex" / case)


def _cosim(args):
    try:
        return cosim_latch.cosim(*args)
    except (cosim.CosimError, RuntimeError) as e:   # SpiceError is a RuntimeError
        return f"{type(e).__name__}: {e}"


@pytest.fixture(scope="module")
def runs(extracted_dice):
    stim = cosim_latch.Stimulus.make()
    try:
        model = cosim.verilog_model(OUT, cell=DICE)
    except cosim.CosimError as e:
        pytest.fail(str(e), pytrace=False)
    gds = {k: damages.layout(COSIM[k], DICE, BUILD / "cells" / "gds" / f"{DICE}.gds") for k in DAMAGES}
    with ProcessPoolExecutor(min(ncpu(), len(gds))) as pool:
        netlists = dict(zip(gds, pool.map(_extract, [(g, case) for case, g in gds.items()])))
    netlists["intact"] = extracted_dice
    jobs = {("intact", c): (netlists["intact"], model, c, OUT / c, stim) for c in CORNERS}
    jobs.update({(k, c): (netlists[k], model, c, OUT / f"{c}_{k}", stim) for k, c in DAMAGES.items()})
    with ProcessPoolExecutor(min(ncpu(), len(jobs))) as pool:
        results = dict(zip(jobs, pool.map(_cosim, jobs.values())))
    return {"stim": stim, "results": results}


def _result(runs, case, corner):
    r = runs["results"][(case, corner)]
    if isinstance(r, str):
        pytest.fail(f"{case} {corner}: co-simulation did not run: {r}", pytrace=False)
    return r


def test_model_alone_follows_the_declaration(runs):
    """Icarus's Q after each step is what the step does to a high-level latch."""
    r = _result(runs, "intact", "typ")
    assert r.verilog_q == runs["stim"].expected(), r.line()


@pytest.mark.parametrize("corner", CORNERS)
def test_extracted_dice_agrees_with_verilog(runs, corner):
    r = _result(runs, "intact", corner)
    assert len(set(r.spice_q)) == 2, f"{corner}: Q never toggles in ngspice\n{r.line()}"
    assert r.ok, f"{corner}: extracted {DICE} and its Verilog model disagree\n{r.line()}\n" + "\n".join(r.misses[:8])


@pytest.mark.parametrize("kind", DAMAGES)
def test_damage_caught_by_cosim(runs, kind):
    corner = DAMAGES[kind]
    r = _result(runs, kind, corner)
    assert not r.ok, f"{kind}: the damaged layout still agrees with the Verilog model at {corner}\n{r.line()}"
    if kind == "x2_cut":     # the floating X2 is lost while the cell holds a 0
        assert any("(retain0)" in m for m in r.misses), r.misses[:5]
