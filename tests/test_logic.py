"""Tests of the logic bench's runner (tb/run.py): a figure line missing, repeated or not a count fails,
as do a compile error and a run that stops before $finish."""
import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("logic_run", os.path.join(ROOT, "tb", "run.py"))
logic_run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic_run)


def test_figure_is_read():
    assert logic_run.figure("FAIL 10.000 ns: x\nfailures = 3\n", "failures") == 3


@pytest.mark.parametrize("text", ["checked 3 holds\n", "failures = 1\nfailures = 1\n", "failures = x\n",
                                  "failures = -1\n", "no_failures = 0\n"])
def test_figure_line_missing_repeated_or_not_a_count_fails(text):
    with pytest.raises(logic_run.BenchError):
        logic_run.figure(text, "failures")


def one_bench(monkeypatch, tmp_path, body):
    src = tmp_path / "t.sv"
    src.write_text(body)
    monkeypatch.setattr(logic_run, "BENCHES", [("t", str(src), [], [], "failures")])
    return logic_run.main(["--out", str(tmp_path / "work")])


def test_a_bench_that_prints_its_figure_passes(monkeypatch, tmp_path):
    body = 'module t; initial begin $display("failures = 0"); $finish; end endmodule\n'
    assert one_bench(monkeypatch, tmp_path, body) == 0


@pytest.mark.parametrize("body", [
    'module t; initial begin $display("checked 0 holds"); $finish; end endmodule\n',   # no figure line
    'module t; initial begin $display("failures = 0") $finish; end endmodule\n',       # does not compile
    'module t; initial begin $display("failures = 0"); $fatal(1); end endmodule\n',    # run fails
    'module t; initial $display("failures = 0"); endmodule\n',                        # no $finish
])
def test_a_bench_that_misses_its_figure_or_fails_fails(monkeypatch, tmp_path, body):
    assert one_bench(monkeypatch, tmp_path, body) == 1
