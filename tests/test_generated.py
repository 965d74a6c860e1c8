# Generated netlists match their generators

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "spice"))
import trim_dac  # noqa: E402


def test_trim_dac_netlist_is_the_scripts_output():
    path = os.path.join(os.path.dirname(__file__), "..", "spice", "trim_dac.spice")
    with open(path) as handle:
        assert handle.read() == trim_dac.write()
