# Tests of the inner loop break

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import margins  # noqa: E402
import measure  # noqa: E402

NETLIST = """* two blocks
.subckt first a b vss
XMone x a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends first
.subckt second a b vss
XMone drive inner vss vss sky130_fd_pr__nfet_01v8
+ w=2 l=1
XMtwo b drive inner vss sky130_fd_pr__nfet_01v8 w=2 l=1
.ends second
"""


def test_break_moves_the_named_terminal_only():
    text, driver, load = margins.insert_break(NETLIST, "second", "XMtwo", "g")
    assert (driver, load) == ("drive", "tian_side")
    lines = text.splitlines()
    assert "XMtwo b tian_side inner vss sky130_fd_pr__nfet_01v8 w=2 l=1" in lines
    assert "Vtian tian_side drive dc 0 ac {tian_v}" in lines
    assert "Itian 0 tian_side dc 0 ac {tian_i}" in lines
    # the first block's device of the same name is untouched
    assert "XMone x a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1" in lines


def test_break_at_drain_of_continued_line():
    # a drain drives its node, so the source runs from the device side to the node
    text, driver, load = margins.insert_break(NETLIST, "second", "XMone", "d")
    assert (driver, load) == ("tian_side", "drive")
    lines = text.splitlines()
    assert "XMone tian_side inner vss vss sky130_fd_pr__nfet_01v8 w=2 l=1" in lines
    assert "Vtian drive tian_side dc 0 ac {tian_v}" in lines
    assert "Itian 0 drive dc 0 ac {tian_i}" in lines


CORE = """* core
.subckt vga_core vdd vss in ref gdrv gate
Xfirst in gdrv vss first
Xsecond gate inner_net vss second
.ends vga_core
"""
DECK = "Xcore vdd 0 in ref gate gate vga_core\n"


def test_break_on_a_port_names_the_deck_net():
    text, driver, load = margins.insert_break(NETLIST, "first", "XMone", "g")
    assert (driver, load) == ("a", "tian_side")
    ports = margins.read_ports(NETLIST)["first"]
    assert margins.top_vector(driver, ports, "xfirst", CORE, DECK) == "in"
    assert margins.top_vector(load, ports, "xfirst", CORE, DECK) == "xcore.xfirst.tian_side"


def test_port_on_an_inner_net_of_the_core():
    ports = margins.read_ports(NETLIST)["second"]
    assert margins.top_vector("b", ports, "xsecond", CORE, DECK) == "xcore.inner_net"
    # gdrv and gate are joined in the deck, so both name the deck's gate
    assert margins.top_vector("a", margins.read_ports(NETLIST)["first"], "xfirst",
                              CORE.replace("Xfirst in gdrv", "Xfirst gdrv in"), DECK) == "gate"


def test_port_of_a_missing_instance_fails():
    with pytest.raises(measure.MeasureError, match="no instance"):
        margins.top_vector("a", ["a", "b", "vss"], "xthird", CORE, DECK)


def test_break_fails_on_unknown_device():
    with pytest.raises(measure.MeasureError, match="no device"):
        margins.insert_break(NETLIST, "second", "XMthree", "g")


def test_break_fails_on_unknown_terminal():
    with pytest.raises(measure.MeasureError, match="terminal"):
        margins.insert_break(NETLIST, "second", "XMtwo", "x")


@pytest.mark.parametrize("text", ["dac:trim_dac:xdac:XMr:g:run:8",
                                  "dac:trim_dac:xdac:XMr:g:sleep:8:1e-6",
                                  "dac:trim_dac:xdac:XMr:g:run:eight:1e-6"])
def test_case_fails_on_garbled_text(text):
    with pytest.raises(measure.MeasureError):
        margins.Case(text)


def test_case_reads_its_fields():
    case = margins.Case("hold_loop:hold:xhold:XMout:g:cal:1:8e-5")
    assert (case.loop, case.subckt, case.instance, case.device, case.terminal) == \
        ("hold_loop", "hold", "xhold", "XMout", "g")
    assert (case.mode, case.gain, case.input) == (1, 1, 8e-5)


def test_command_fails_without_signoff_netlist(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert margins.main(["dac:trim_dac:xdac:XMr:g:run:8:1e-6"]) == 1


@pytest.mark.parametrize("order", [(70.0, 55.0), (55.0, 70.0)])
def test_command_prints_worst_of_each_loop(tmp_path, monkeypatch, capsys, order):
    netlist = os.path.join(tmp_path, "cells.spice")
    with open(netlist, "w") as handle:
        handle.write(NETLIST)
    monkeypatch.setenv("SIGNOFF_NETLIST", netlist)
    monkeypatch.setenv("SIGNOFF_HEADER", os.path.join(tmp_path, "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    core = os.path.join(tmp_path, "core.spice")
    with open(core, "w") as handle:
        handle.write(CORE.replace("Xsecond", "xs"))
    values = iter(order + (80.0,))
    monkeypatch.setattr(margins, "run_deck", lambda *arguments: [])
    monkeypatch.setattr(measure, "tian_loop_gain", lambda voltage, current: [])
    monkeypatch.setattr(measure, "margins", lambda points: {
        "crossover_hz": 1e6, "phase_margin_deg": next(values), "gain_margin_db": 20.0})
    assert margins.main(["--core", core, "a:second:xs:XMtwo:g:run:8:1e-6", "a:second:xs:XMtwo:g:run:1:8e-5",
                         "b:second:xs:XMtwo:g:cal:8:1e-6"]) == 0
    printed = capsys.readouterr().out
    assert "a_margin_deg = 55.000" in printed
    assert "b_margin_deg = 80.000" in printed
