"""The common-mode and supply benches read each tail through a meter on its well and sources;
these runs read the tail cascodes' own drain current beside it, at the corner where the loss
is largest."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "design", "cfdda"))
import sizing  # noqa: E402

BENCHES = os.path.join(ROOT, "benches", "cfdda")
CORNER = "ss_m40_3v0_rclow"
CASCODE = {"a": "@m.xfe.xmptac.msky130_fd_pr__pfet_g5v0d10v5[id]",
           "b": "@m.xfe.xmptbc.msky130_fd_pr__pfet_g5v0d10v5[id]"}


def deck(bench, edits):
    """the bench on the schematic at CORNER, with each edit (old, new) made exactly once"""
    with open(os.path.join(BENCHES, f"{bench}.sp")) as handle:
        body = handle.read().split("\n", 1)[1]
    for old, new in edits:
        assert body.count(old) >= 1, f"{bench}.sp no longer holds {old!r}"
        body = body.replace(old, new)
    corner = dict(sizing.load_corners()[CORNER], name=CORNER)
    return (f"* {bench} with the cascodes read\n" + sizing.model_header(corner)
            + f".include {sizing.NETLIST}\n" + body)


def test_common_mode_meter_reads_the_cascodes_current():
    device = (f"let cas_a_ua = abs({CASCODE['a']})*1e6\n"
              f"let cas_b_ua = abs({CASCODE['b']})*1e6\n"
              "print cas_a_ua cas_b_ua\n")
    loss = ("let cas_loss_a = 100*(op1.cas_a_ua - cas_a_ua)/op1.cas_a_ua\n"
            "let cas_loss_b = 100*(op1.cas_b_ua - cas_b_ua)/op1.cas_b_ua\n"
            "let cas_loss_pct = max(cas_loss_a, cas_loss_b)\n"
            "print cas_loss_pct\n.endc")
    out = sizing.ngspice(deck("common_mode", [("print ita_ua itb_ua\n",
                                               "print ita_ua itb_ua\n" + device),
                                              (".endc", loss)]))
    meter = sizing.parse_values(out, ["tail_loss_pct", "cas_loss_pct"])
    assert meter["cas_loss_pct"] > 0.1, "the corner no longer shows a loss to compare"
    assert meter["tail_loss_pct"] == pytest.approx(meter["cas_loss_pct"], rel=0.05)


def test_supply_working_minimum_from_the_cascodes():
    read = ("let cas_a = abs(" + CASCODE["a"] + ")\nlet cas_b = abs(" + CASCODE["b"] + ")\n")
    minimum = ("let cas_loss_a = 100*(1 - cas_a/tran2.cas_a)\n"
               "let cas_loss_b = 100*(1 - cas_b/tran2.cas_b)\n"
               "let cas_loss = (cas_loss_a + cas_loss_b + abs(cas_loss_a - cas_loss_b))/2\n"
               "meas tran cas_min_v FIND v(VDD) WHEN cas_loss=1 RISE=1\n.endc")
    out = sizing.ngspice(deck("supply", [
        (".save v(VDD)", f".save {CASCODE['a']} {CASCODE['b']}\n.save v(VDD)"),
        ("let itb = abs(i(Vtb))\n", "let itb = abs(i(Vtb))\n" + read),
        ("linearize ita itb\n", "linearize ita itb cas_a cas_b\n"),
        ("linearize v(VDD) v(OK) ita itb source\n",
         "linearize v(VDD) v(OK) ita itb source cas_a cas_b\n"),
        (".endc", minimum)]))
    values = sizing.parse_values(out, ["working_min_v", "cas_min_v"])
    assert values["working_min_v"] == pytest.approx(values["cas_min_v"], abs=0.005)
