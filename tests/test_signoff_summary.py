# Sign-off summary line tests

import pytest

from cistern.signoff_summary import SummaryError, main, pending_rows, summary, verdict

PENDING = """# Open items
bandgap:spec:vref             the layout is not built yet
bandgap:spec:tc               the layout is not built yet

unbuilt:lef-view              LEF abstract
checks:emitter-size           tool: lvs compares npn13G2 by Nx only
"""


def test_pass_line_counts_the_open_items():
    print("summary: a passing configuration with no row of its own")
    line = summary("primitives", "PASS  lvs\nSIGNOFF PASS primitives: 6 passed\n", PENDING)
    assert line == "primitives: SIGNOFF PASS, signed off; 0 of its rows pending, 4 open items in signoff/pending in all"


def test_open_line_says_what_is_pending():
    print("summary: an open configuration with two rows of its own")
    line = summary("bandgap", "OPEN  spec\nSIGNOFF OPEN bandgap (not signed off): 0 passed; open: spec\n\n", PENDING)
    assert line.startswith("bandgap: SIGNOFF OPEN, not signed off yet; every failing item is one of its 2 pending rows")


@pytest.mark.parametrize("word", ["FAIL", "ERROR", "PARTIAL"])
def test_other_verdicts_are_not_signed_off(word):
    print(f"summary: SIGNOFF {word}")
    line = summary("bandgap", f"SIGNOFF {word} bandgap\n", PENDING)
    assert line.startswith(f"bandgap: SIGNOFF {word}, not signed off")


def test_pending_rows_belong_to_their_configuration():
    print("summary: rows are counted by the name before the first colon")
    assert pending_rows(PENDING, "bandgap") == (["bandgap:spec:vref", "bandgap:spec:tc"], 4)
    assert pending_rows(PENDING, "band") == ([], 4)
    assert pending_rows("", "bandgap") == ([], 0)


@pytest.mark.parametrize("output", ["", "\n\n", "PASS  lvs\n", "SIGNOFF MAYBE x\n", "signoff pass\n",
                                    "SIGNOFF PASS x\nTraceback (most recent call last):\n"])
def test_output_without_a_verdict_fails(output):
    print(f"summary: {output!r} has no verdict on its last line")
    with pytest.raises(SummaryError):
        verdict(output)


def test_command_line(tmp_path, capsys):
    print("summary: the command prints the line, and fails on a missing or garbled output")
    output, pending = tmp_path / "out.txt", tmp_path / "pending"
    output.write_text("SIGNOFF PASS primitives\n")
    pending.write_text(PENDING)
    assert main(["primitives", str(output), str(pending)]) == 0
    assert capsys.readouterr().out.splitlines()[-1].startswith("primitives: SIGNOFF PASS")
    assert main(["primitives", str(tmp_path / "none.txt"), str(pending)]) == 1
    output.write_text("half a run\n")
    assert main(["primitives", str(output), str(pending)]) == 1
    assert "no summary" in capsys.readouterr().out
    assert main(["primitives"]) == 2
