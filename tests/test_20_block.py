"""Level 2: the routed block. block/plx_demo (a kit shift chain loading four plx_lblc, which
write a 2 x 2 array of plx_cfg_dice_hv: two frames of two bits, one word-line lblc per frame,
one bit-line lblc per bit; plx fillers) through OpenROAD-flow-scripts, then each sign-off step
of plexbit.block.run_block: the SDC and STA corner against the block's spec.yaml, placement
and VDDH grid, OpenSTA on our Liberty (every DICE's WL->Q/QB paths, BL/BLB setup to WL falling
and hold, WL pulse width), the kit's DRC on the merged GDS, the kit's LVS (deep) against
write_cdl -include_fillers + cell CDLs. The gates of the spec and STA steps are checked on the
run's own SDC and STA output, changed just past each limit.
"""
import re
import subprocess
import sys

import pytest

from plexbit.block import run_block, sdc_spec
from plexbit.cells import declare

from conftest import ROOT

LATCHES = [c for c in declare.sequential().values() if isinstance(c, declare.Latch)]


@pytest.fixture(scope="module")
def block(library):
    r = subprocess.run([sys.executable, "-m", "plexbit.block.run_block"], cwd=ROOT, capture_output=True, text=True)
    out = r.stdout + r.stderr
    print(out)
    steps, details, step = {}, {}, None
    for line in out.splitlines():
        m = re.match(r"^\[\d+/\d+\] (\w+)\s+[\d.]+ s(.*)$", line)
        if m:
            step = m.group(1)
            steps[step], details[step] = m.group(2).strip(), []
        elif step and line.startswith("    "):
            details[step].append(line.strip())
    fail = re.search(r"^run_block: FAIL: (.*)$", out, re.M)
    return {"rc": r.returncode, "steps": steps, "details": details, "fail": fail.group(1) if fail else None, "out": out}


@pytest.mark.parametrize("step", run_block.FLOW_STEPS + run_block.SIGNOFF_STEPS)
def test_block_step(block, step):
    if step not in block["steps"]:
        pytest.fail(f"{step}: not reached; {block['fail'] or block['out'][-800:]}", pytrace=False)


def test_block_signed_off(block):
    assert block["rc"] == 0 and "run_block: PASS" in block["out"], block["fail"] or block["out"][-800:]
    placed = block["steps"]["placement"]
    assert re.match(r"plx: [1-9]\d* instances \(.*\).*; [1-9]\d* plx_fill$", placed)
    for name in declare.sequential():
        assert re.search(rf"\b[1-9]\d* {name}\b", placed), f"no {name} placed: {placed}"
    assert block["steps"]["spec"].startswith("SDC as block/plx_demo/spec.yaml")
    assert block["steps"]["drc"].startswith("0 violations")
    assert block["steps"]["lvs"].startswith("netlists match")


def test_block_latch_timing(block, record_property):
    """Every latch instance has its line in the sta step: WL->Q and WL->QB timed (a path with
    the cell's arc, to an output, with a slack), BL and BLB setup to WL falling and hold met,
    WL's pulse width check met. The lines go to the JUnit report too."""
    if "sta" not in block["steps"]:
        pytest.fail(f"sta: not reached; {block['fail']}", pytrace=False)
    lines = block["details"]["sta"]
    print("\n".join(lines))
    for line in lines:
        record_property(line.split(":")[0], line.split(": ", 1)[1])
    placed = block["steps"]["placement"]
    for c in LATCHES:
        count = int(re.search(rf"(\d+) {c.name}\b", placed).group(1))
        assert re.search(rf"\b{count} {c.name}\b", block["steps"]["sta"])
        num = r"(-?[\d.]+)"
        want = (rf"^(\S+): {c.enable}->{c.q} {num} ns to \S+ slack {num}; {c.enable}->{c.qb} {num} ns to \S+ slack {num}; "
                rf"{c.data} setup to {c.enable} fall margin {num} \(library {num}\), hold slack {num}; "
                rf"{c.data_bar} setup to {c.enable} fall margin {num} \(library {num}\), hold slack {num}; "
                rf"{c.enable} pulse high >= {num} slack {num}$")
        found = [re.match(want, line) for line in lines]
        found = [m for m in found if m]
        assert len(found) == count, f"{c.name}: {len(found)} of {count} instances reported"
        for m in found:
            delay_q, slack_q, delay_qb, slack_qb = map(float, m.group(2, 3, 4, 5))
            assert delay_q > 0 and delay_qb > 0 and min(slack_q, slack_qb) >= 0, m.group(0)
            assert min(map(float, m.group(6, 8, 9, 11, 13))) >= 0, m.group(0)


# --- the spec step's gates, on the run's own 6_final.sdc -------------------------------------

@pytest.fixture(scope="module")
def final_sdc(block):
    path = run_block.results() / "6_final.sdc"
    if not path.exists():
        pytest.fail(f"no 6_final.sdc: {block['fail']}", pytrace=False)
    return path.read_text()


@pytest.fixture(scope="module")
def spec():
    return sdc_spec.load(run_block.SPEC)


def test_spec_matches(final_sdc, spec):
    assert sdc_spec.sdc_mismatches(final_sdc, spec) == []
    assert sdc_spec.corner_mismatches([("typ", "rcx_patterns.rules")], spec) == []


@pytest.mark.parametrize("old, new, ok", [
    ("-period 30.0000", "-period 30.0001", False),
    ("-period 30.0000", "-period 29.9999", False),
    ("-period 30.0000", "-period 30.00004", True),      # prints as the spec's 30.0000
    ("-period 30.0000", "-period 30.0000 -waveform {0.0000 15.0001}", False),
    ("-edges {1 3 5}", "-edges {2 4 6}", False),
    ("set_input_delay 6.0000", "set_input_delay 6.0001", False),
    ("set_output_delay 6.0000", "set_output_delay 5.9999", False),
    ("set_load -pin_load 0.0100", "set_load -pin_load 0.0101", False),
])
def test_spec_gate_values(final_sdc, spec, old, new, ok):
    assert old in final_sdc
    changed = final_sdc.replace(old, new, 1)
    assert (sdc_spec.sdc_mismatches(changed, spec) == []) is ok


@pytest.mark.parametrize("extra", [
    "set_timing_derate -late 1.0500",
    "set_max_transition 0.5000 [current_design]",
    "set_max_capacitance 0.0200 [current_design]",
    "create_clock -name other -period 10.0000 [get_ports {din}]",
    "set_false_path -from [get_ports {din}]",
])
def test_spec_gate_extra_line(final_sdc, spec, extra):
    """A derate, a limit, a clock or an exception the spec does not name is a mismatch."""
    assert sdc_spec.sdc_mismatches(final_sdc + extra + "\n", spec)


def test_spec_gate_missing_clock(final_sdc, spec):
    name = next(iter(spec["generated_clocks"]))
    without = "\n".join(l for l in final_sdc.splitlines() if f"-name {name} " not in l)
    assert any(name in w for w in sdc_spec.sdc_mismatches(without, spec))


def test_spec_gate_corner(spec):
    assert sdc_spec.corner_mismatches([("slow", "rcx_patterns.rules")], spec)
    assert sdc_spec.corner_mismatches([("typ", "other.rules")], spec)
    assert sdc_spec.corner_mismatches([("typ", "rcx_patterns.rules"), ("slow", "rcx_patterns.rules")], spec)


# --- the sta step's gates, on the run's own OpenSTA output -----------------------------------

@pytest.fixture(scope="module")
def sta_log(block):
    path = run_block.WORK / "sta.log"
    if "sta" not in block["steps"]:
        pytest.fail(f"sta: not reached; {block['fail']}", pytrace=False)
    return path.read_text()


def _first_latch(sta_log):
    c = LATCHES[0]
    return c, re.search(rf"^PLXINST {c.name} (\S+)$", sta_log, re.M).group(1)


def _edit_section(text: str, tag: str, pattern: str, repl) -> str:
    """text with one substitution of pattern inside the PLXBEGIN tag ... PLXEND section."""
    m = re.search(rf"^PLXBEGIN {re.escape(tag)}\n(.*?)^PLXEND$", text, re.M | re.S)
    body, n = re.subn(pattern, repl, m.group(1), count=1, flags=re.M)
    assert n == 1, f"{pattern} not in section {tag}"
    return text[:m.start(1)] + body + text[m.end(1):]


def _slack_to(value: str):
    return lambda m: f"{value:>{len(m.group(1))}}   slack ({'VIOLATED' if value.startswith('-') else 'MET'})"


def test_sta_reads_run(sta_log):
    lines = run_block.read_sta(sta_log).splitlines()
    assert len(lines) == 1 + sum(len(re.findall(rf"^PLXINST {c.name} ", sta_log, re.M)) for c in LATCHES)


@pytest.mark.parametrize("what", ["path Q", "path QB", "hold BL", "hold BLB", "setup BLB"])
@pytest.mark.parametrize("value, ok", [("-0.001", False), ("0.000", True)])
def test_sta_gate_slack(sta_log, what, value, ok):
    c, inst = _first_latch(sta_log)
    kind, pin = what.split()
    pin = {"Q": c.q, "QB": c.qb, "BL": c.data, "BLB": c.data_bar}[pin]
    text = _edit_section(sta_log, f"{inst} {kind} {pin}", r"^\s*(-?[\d.]+)\s+slack \((?:MET|VIOLATED)\)", _slack_to(value))
    if ok:
        run_block.read_sta(text)
    else:
        with pytest.raises(run_block.SignoffError, match=inst):
            run_block.read_sta(text)


@pytest.mark.parametrize("delta, ok", [(0.001, False), (0.0, True)])
def test_sta_gate_borrow(sta_log, delta, ok):
    """A latch taking BL while open: its setup to WL falling holds while the borrow stays
    within the maximum."""
    c, inst = _first_latch(sta_log)
    tag = f"{inst} setup {c.data}"
    body = re.search(rf"^PLXBEGIN {re.escape(tag)}\n(.*?)^PLXEND$", sta_log, re.M | re.S).group(1)
    most = float(re.search(r"max time borrow\s+(-?[\d.]+)", body).group(1))
    text = _edit_section(sta_log, tag, r"(actual time borrow\s+)-?[\d.]+", lambda m: f"{m.group(1)}{most + delta:.3f}")
    if ok:
        run_block.read_sta(text)
    else:
        with pytest.raises(run_block.SignoffError, match="setup"):
            run_block.read_sta(text)


@pytest.mark.parametrize("value, ok", [("-0.001", False), ("0.000", True)])
def test_sta_gate_pulse_width(sta_log, value, ok):
    c, inst = _first_latch(sta_log)
    tag = f"{inst} pulse {c.enable}"
    m = re.search(rf"^PLXBEGIN {re.escape(tag)}\n(.*?)^PLXEND$", sta_log, re.M | re.S)
    pin = re.search(rf"^Pin: {re.escape(inst)}/{c.enable}\n.*?slack \((?:MET|VIOLATED)\)", m.group(1), re.M | re.S)
    block = re.sub(r"^\s*(-?[\d.]+)\s+slack \((?:MET|VIOLATED)\)", _slack_to(value), pin.group(0), flags=re.M)
    text = sta_log.replace(pin.group(0), block, 1)
    if ok:
        run_block.read_sta(text)
    else:
        with pytest.raises(run_block.SignoffError, match="pulse"):
            run_block.read_sta(text)


@pytest.mark.parametrize("tag, body, reason", [
    ("path Q", "No paths found.\n", "no timed path"),
    ("setup BL", "No paths found.\n", "no setup check"),
    ("hold BLB", "No paths found.\n", "no hold check"),
    ("pulse WL", "\n", "no pulse width check"),
])
def test_sta_gate_missing_check(sta_log, tag, body, reason):
    c, inst = _first_latch(sta_log)
    kind, pin = tag.split()
    pin = {"Q": c.q, "BL": c.data, "BLB": c.data_bar, "WL": c.enable}[pin]
    text = _edit_section(sta_log, f"{inst} {kind} {pin}", r"(?s)\A.*\Z", body.replace("\\", "\\\\"))
    with pytest.raises(run_block.SignoffError, match=reason):
        run_block.read_sta(text)


def test_sta_gate_unconstrained(sta_log):
    c, inst = _first_latch(sta_log)
    text = _edit_section(sta_log, f"{inst} path {c.q}", r"^\s*-?[\d.]+\s+slack \((?:MET|VIOLATED)\)",
                         "(Path is unconstrained)")
    with pytest.raises(run_block.SignoffError, match="no timed path"):
        run_block.read_sta(text)


def test_sta_gate_limits(sta_log):
    text = _edit_section(sta_log, "limits", r"\A", "Slack             -0.0001 (VIOLATED)\n")
    with pytest.raises(run_block.SignoffError, match="max capacitance"):
        run_block.read_sta(text)
