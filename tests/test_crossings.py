# Tests of the crossings record

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import crossings  # noqa: E402


def write_log(folder, bench, corner, text):
    with open(os.path.join(folder, f"{bench}.{corner}.log"), "w") as handle:
        handle.write(text)


def test_record_keeps_figures_and_misses(tmp_path):
    write_log(tmp_path, "startup", "ss_rc_low",
              "startup ss_rc_low: settle_us=0.4\nrow startup, met on the schematic: 0.4 us\n")
    write_log(tmp_path, "dac_wake", "ss_rc_low",
              "dac_wake ss_rc_low: dac_wake_us=1.2\nrow dac_wake, missed on the schematic: 1.2 us\n")
    output = os.path.join(tmp_path, "crossings.md")
    assert crossings.main(["--folder", str(tmp_path), "--output", output,
                           "--benches", "startup", "dac_wake", "--corners", "ss_rc_low"]) == 0
    text = open(output).read()
    assert "| `startup` | settle_us=0.4 | startup, met on the schematic: 0.4 us |" in text
    assert "dac_wake, missed on the schematic: 1.2 us" in text


def test_missing_log_fails(tmp_path):
    assert crossings.main(["--folder", str(tmp_path), "--output", os.path.join(tmp_path, "x.md"),
                           "--benches", "startup", "--corners", "ss_rc_low"]) == 1


def test_log_without_verdicts_fails(tmp_path):
    write_log(tmp_path, "startup", "ss_rc_low", "startup ss_rc_low: the command exited with 1\n")
    assert crossings.main(["--folder", str(tmp_path), "--output", os.path.join(tmp_path, "x.md"),
                           "--benches", "startup", "--corners", "ss_rc_low"]) == 1


def test_unknown_corner_fails(tmp_path):
    assert crossings.main(["--folder", str(tmp_path), "--benches", "startup", "--corners", "nocorner"]) == 1
