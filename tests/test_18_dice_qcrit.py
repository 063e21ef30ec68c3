"""Level 1: no single-node strike up to 1 pC changes the bit of the extracted plx_cfg_dice_hv
(X1..X4, Q, QB, both bits), the X1+X3 and X2+X4 pair strikes are measured, and the kit's
sg13g2_dfrbp_1 stands beside it (plexbit.sim.qcrit_dice; the critical-charge section of
reports/dice_hardening.md, whose every number the fresh run must give again). The gate
is shown to fail on synthetic rows and on a DICE text-edited into a plain latch."""
import math

import pytest

from plexbit.sim import qcrit_dice as qd

from conftest import BUILD, ROOT
from report_rows import differences, table_rows


def test_extracted_dice_holds_every_single_node_strike(extracted_dice):
    text, ok = qd.study(extracted_dice, BUILD / "qcrit_dice")
    nets = qd.struck_nets(qd.load(extracted_dice))
    for bit in (0, 1):
        for net in nets:
            assert text.count(f"| node | {bit} | {net} |") == 1, (bit, net)
        for pair in qd.PAIRS:
            assert text.count(f"| pair | {bit} | {'+'.join(pair)} |") == 1, (bit, pair)
    lines = text.splitlines()
    assert sum(ln.startswith("| node |") for ln in lines) == 2 * len(nets)
    assert sum(ln.startswith("| pair |") for ln in lines) == 4
    assert sum(" | net" in ln for ln in lines) == 16      # the kit flop: CLK x bit x 4 storage nodes
    assert ok, "\n".join(text.splitlines()[-6:])
    # the committed report states these numbers: each within one bisection step
    committed = (ROOT / "reports" / "dice_hardening.md").read_text()
    step = qd.Q_MAX / 2 ** qd.BISECT_STEPS
    for first in ("node", "pair"):
        assert not differences(table_rows(text, first), table_rows(committed, first), {3: step}), \
            differences(table_rows(text, first), table_rows(committed, first), {3: step})
    kit = lambda t: {k: v for k, v in table_rows(t, "").items() if k[0] in ("0", "1") and k[2].startswith("net")}  # noqa: E731
    assert not differences(kit(text), kit(committed), {1: 200 / 2 ** 12}), "kit flop rows"


# --- the gate on synthetic rows ---------------------------------------------------------
def passing_rows() -> list[dict]:
    """Every node and pair at both bits, as a healthy DICE gives them: no single node flips
    up to Q_MAX, every strike swung its node past VDDH/2, every cell recovered in 1 ns."""
    rows = []
    for bit in (0, 1):
        for net in qd.WATCHED:
            high = qd.HOLDS_BIT[net] == bool(bit)
            rows.append({"kind": "node", "bit": bit, "node": net, "level": "high" if high else "low",
                         "qcrit": None, "extreme": -5.0 if high else 8.0, "recovery": 1.0})
        for pair in qd.PAIRS:
            high = qd.HOLDS_BIT[pair[0]] == bool(bit)
            rows.append({"kind": "pair", "bit": bit, "node": "+".join(pair), "level": "high" if high else "low",
                         "qcrit": 35.0, "extreme": -5.0 if high else 8.0, "recovery": None})
    return rows


def edited(rows: list[dict], node: str, bit: int, **change) -> list[dict]:
    hit = [r for r in rows if r["node"] == node and r["bit"] == bit]
    assert len(hit) == 1
    hit[0].update(change)
    return rows


def test_gate_passes_when_nothing_flips_up_to_the_limit():
    ok, reasons = qd.judge(passing_rows())
    assert ok and reasons == []


def test_gate_fails_a_single_node_flip_just_below_the_limit():
    ok, reasons = qd.judge(edited(passing_rows(), "X3", 0, qcrit=999.9, recovery=None))
    assert not ok and reasons == ["X3 (bit 0): a single-node strike of 999.90 fC flips the bit"]


@pytest.mark.parametrize("damage", [{"qcrit": math.nan}, {"qcrit": "?"}, {"qcrit": 1500.0}, {"qcrit": 0.0}])
def test_gate_fails_a_missing_number(damage):
    ok, reasons = qd.judge(edited(passing_rows(), "X2", 1, **damage))
    assert not ok and len(reasons) == 1 and "no critical charge found" in reasons[0]


def test_gate_fails_a_row_without_qcrit_and_a_missing_row():
    rows = passing_rows()
    del next(r for r in rows if r["node"] == "Q" and r["bit"] == 1)["qcrit"]
    assert qd.judge(rows) == (False, ["Q (bit 1): no critical charge found ('missing')"])
    rows = [r for r in passing_rows() if not (r["node"] == "X1+X3" and r["bit"] == 0)]
    assert qd.judge(rows) == (False, ["no row for pair X1+X3, bit 0"])


def test_pair_that_never_flips_passes_and_is_reported_as_such():
    # The gate is single-node immunity; a pair that needs more than 1 pC is only harder
    # than the DICE has to be. The report says so in words, not as a number.
    rows = edited(passing_rows(), "X2+X4", 1, qcrit=None, recovery=1.5)
    ok, reasons = qd.judge(rows)
    assert ok and reasons == []
    text, ok = qd.report(rows, [], "synthetic", [])
    assert ok and "| pair | 1 | X2+X4 | low | 8.00 | 1.50 | > 1000 |" in text
    assert "X2+X4 bit 1: > 1000 fC (never flips)" in text


def test_gate_fails_a_strike_that_did_not_land_or_a_cell_slow_to_recover():
    ok, reasons = qd.judge(edited(passing_rows(), "X4", 1, extreme=1.0))     # low node, never past 1.65 V
    assert not ok and reasons[0].startswith("X4 (bit 1): a 1000 fC strike never took it past VDDH/2")
    ok, reasons = qd.judge(edited(passing_rows(), "QB", 0, recovery=3.0))    # read at 5 ns: margin 2
    assert not ok and reasons[0].startswith("QB (bit 0): recovery from 1000 fC 3.0 ns")


# --- a DICE that is not a DICE ----------------------------------------------------------
def as_plain_latch(netlist: str) -> str:
    """X1 and X2 made a plain cross-coupled pair: X1's pull-up gated by X2 (not X4), so X1
    is an inverter of X2, and X2's pull-down gated by X1 (not X3), so X2 one of X1."""
    edits = {(frozenset({"X1", "VDDH"}), "X4", "sg13_hv_pmos"): "X2",
             (frozenset({"X2", "VSS"}), "X3", "sg13_hv_nmos"): "X1"}
    done, out = [], []
    for line in netlist.splitlines():
        t = line.split()
        if len(t) >= 6 and t[0][0] in "Xx":
            key = (frozenset({t[1].upper(), t[3].upper()}), t[2].upper(), t[5].lower())
            if key in edits:
                t[2] = edits[key]
                done.append(key)
                line = " ".join(t)
        out.append(line)
    # compared as sets of keys: a frozenset's printed order depends on the hash seed
    assert len(done) == len(edits) and set(done) == set(edits), f"devices to edit not found once each: {done}"
    return "\n".join(out) + "\n"


def test_plain_latch_flips_on_a_single_node_and_fails_the_gate(extracted_dice, tmp_path):
    damaged = tmp_path / "plx_cfg_dice_hv_latch.spice"
    damaged.write_text(as_plain_latch(extracted_dice.read_text()))
    rows = qd.dice_rows(damaged, BUILD / "qcrit_dice" / "plain_latch")
    ok, reasons = qd.judge(rows)
    flips = [r for r in rows if r["kind"] == "node" and r["qcrit"] is not None]
    assert not ok and flips and all(r["qcrit"] < qd.Q_MAX for r in flips)
    assert any("single-node strike" in why for why in reasons), reasons
    assert not any("no critical charge" in why or "no row" in why for why in reasons), reasons


def test_bad_netlist_is_a_clear_error(tmp_path):
    assert qd.main(["--netlist", str(tmp_path / "none.spice"), "--report", str(tmp_path / "r.md")]) == 2
    bad = tmp_path / "nodice.spice"
    bad.write_text(f".SUBCKT {qd.CELL} {' '.join(qd.PORTS)}\nX1 Q A VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ENDS\n")
    with pytest.raises(qd.QcritError, match="storage net"):
        qd.struck_nets(qd.load(bad))
