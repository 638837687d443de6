import importlib.util
from pathlib import Path

import pytest

from sylrx import search

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("logic_reset", ROOT / "benches" / "logic_reset.py")
logic_reset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_reset)

RESET_BRANCH_DONE = "      trim_done   <= 1'b0;\n    end else if (start) begin"


# KNOWN ANSWERS
def test_trim_done_without_reset_is_counted(tmp_path):
    source = (ROOT / "rtl" / "trim_ctrl.sv").read_text()
    assert source.count(RESET_BRANCH_DONE) == 1
    broken = tmp_path / "trim_ctrl.sv"
    broken.write_text(source.replace(RESET_BRANCH_DONE, "    end else if (start) begin"))

    figures = logic_reset.run(tmp_path / "run", broken)
    # trim_done stays unknown from release until the start pulse, three rising edges
    assert figures["unknown_outputs"] == 3
    assert figures["search_done"] == 1


def test_clean_copy_counts_nothing(tmp_path):
    # two edges to the start pulse, seven steps of VOTES + 3 clocks, one to done and eight after it
    figures = logic_reset.run(tmp_path)
    votes = search.production_votes()
    assert figures == {"unknown_outputs": 0, "edges_checked": 7 * (votes + 3) + 11, "search_done": 1}


def test_reset_test_follows_the_rtl_default(tmp_path):
    source = (ROOT / "rtl" / "trim_ctrl.sv").read_text()
    default = f"parameter int unsigned VOTES = {search.production_votes()}"
    assert source.count(default) == 1
    copy = tmp_path / "trim_ctrl.sv"
    copy.write_text(source.replace(default, "parameter int unsigned VOTES = 5"))
    figures = logic_reset.run(tmp_path / "run", copy)
    assert figures == {"unknown_outputs": 0, "edges_checked": 7 * (5 + 3) + 11, "search_done": 1}


# PARSER
def test_parse_known_answer():
    text = "VCD info\nunknown_outputs = 4\nedges_checked = 1817\nsearch_done = 1\ncode_out_after = 18\n"
    assert logic_reset.parse(text) == {"unknown_outputs": 4, "edges_checked": 1817, "search_done": 1}


@pytest.mark.parametrize("text", [
    "",
    "edges_checked = 1817\nsearch_done = 1\n",
    "unknown_outputs = x\nedges_checked = 1817\nsearch_done = 1\n",
    "unknown_outputs = -2\nedges_checked = 1817\nsearch_done = 1\n",
    "unknown_outputs = 3.5\nedges_checked = 1817\nsearch_done = 1\n",
    "unknown_outputs =\nedges_checked = 1817\nsearch_done = 1\n",
    "unknown_outputs = 0\nunknown_outputs = 0\nedges_checked = 1817\nsearch_done = 1\n",
])
def test_parse_rejects_missing_or_garbled(text):
    with pytest.raises(logic_reset.ResetTestError):
        logic_reset.parse(text)


def test_failed_compile_is_an_error(tmp_path):
    broken = tmp_path / "trim_ctrl.sv"
    broken.write_text("module trim_ctrl(input logic clk; endmodule\n")
    with pytest.raises(logic_reset.ResetTestError):
        logic_reset.run(tmp_path / "run", broken)
