"""Level 3: the extracted plx_lblc (kpex 2.5D) simulated in ngspice agrees with its Verilog model.

One fixed-seed stimulus (plexbit.sim.cosim) drives ngspice on the extracted netlist and
Icarus on the Verilog model; Q must be the same after every one of the 32 rising edges,
at every corner of tech.CORNERS.  Damaged layouts, extracted the same way, must disagree
at the corner where the damage bites.
Extractions run in parallel, then every simulation (one ngspice thread each).
"""
from concurrent.futures import ProcessPoolExecutor

import pytest

from plexbit import tech
from plexbit.signoff import pex
from plexbit.sim import cosim

import damages
from conftest import BUILD, ncpu

SCHEMATIC = cosim.DECLARED.schematic
# connectivity damages that change what the cell does, and the corner that shows it (the
# damage table's cosim rows). With VBIAS cut the precharge pMOS gates float up to VDDH
# (off): at 25 C the cross-coupled pair still holds OUT/OUTB for 32 cycles; at 125 C the
# nMOS leakage VBIAS is there to match wins.
COSIM = damages.by_stem("plx_lblc", "cosim")
DAMAGES = {stem: d.expect for stem, d in COSIM.items()}
OUT = BUILD / "cosim"


def _extract(args):
    gds, case = args
    # a damaged layout fails kpex's own LVS; kpex still writes the netlist, with the
    # schematic names only on nets that are not labelled (see pex.net_names)
    return pex.extract(gds, SCHEMATIC, "plx_lblc", OUT / "pex" / case)


def _cosim(args):
    try:
        return cosim.cosim(*args)
    except (cosim.CosimError, RuntimeError) as e:   # SpiceError is a RuntimeError
        return f"{type(e).__name__}: {e}"


@pytest.fixture(scope="module")
def runs(library):
    stim = cosim.Stimulus.make()
    try:
        model = cosim.verilog_model(OUT)
    except cosim.CosimError as e:
        pytest.fail(str(e), pytrace=False)
    gds = {"intact": library["gds"] / "plx_lblc.gds"}
    gds.update({k: damages.layout(COSIM[k], "plx_lblc", gds["intact"]) for k in DAMAGES})
    with ProcessPoolExecutor(min(ncpu(), len(gds))) as pool:
        netlists = dict(zip(gds, pool.map(_extract, [(g, case) for case, g in gds.items()])))
    jobs = {("intact", c): (netlists["intact"], model, c, OUT / c, stim) for c in tech.CORNERS}
    jobs.update({(k, c): (netlists[k], model, c, OUT / f"{c}_{k}", stim) for k, c in DAMAGES.items()})
    with ProcessPoolExecutor(min(ncpu(), len(jobs))) as pool:
        results = dict(zip(jobs, pool.map(_cosim, jobs.values())))
    return {"stim": stim, "model": model, "results": results}


def _result(runs, case, corner):
    r = runs["results"][(case, corner)]
    if isinstance(r, str):
        pytest.fail(f"{case} {corner}: co-simulation did not run: {r}", pytrace=False)
    return r


def test_stimulus_toggles(runs):
    stim = runs["stim"]
    assert len(stim.bits) >= 32
    assert 0 < sum(stim.bits) < len(stim.bits), "D (and so Q) must toggle"
    # the Verilog model on its own is a D flop: Q after edge k is D at edge k
    r = _result(runs, "intact", "typ")
    assert r.verilog_q == stim.expected(), r.line()


@pytest.mark.parametrize("corner", list(tech.CORNERS))
def test_extracted_agrees_with_verilog(runs, corner):
    r = _result(runs, "intact", corner)
    assert len(set(r.spice_q)) == 2, f"{corner}: Q never toggles in ngspice\n{r.line()}"
    assert r.ok, f"{corner}: extracted plx_lblc and its Verilog model disagree\n{r.line()}\n" + "\n".join(r.misses[:8])


@pytest.mark.parametrize("kind", DAMAGES)
def test_damage_caught_by_cosim(runs, kind):
    corner = DAMAGES[kind]
    r = _result(runs, kind, corner)
    assert not r.ok, f"{kind}: the damaged layout still agrees with the Verilog model at {corner}\n{r.line()}"
