import pytest

from elba import logic_bench


def test_figure_read_once():
    assert logic_bench.figure("plants = 40\nfailures = 3\n", "failures", "log") == 3


@pytest.mark.parametrize("text", ["", "failures = \n", "failures = 1\nfailures = 0\n", "logic failures = 0\n"])
def test_figure_missing_or_repeated_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figure(text, "failures", "log")


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb; initial begin $display(\"failures = 0\") end endmodule\n")
    with pytest.raises(logic_bench.BenchError, match="exited"):
        logic_bench.simulate("broken_tb", broken, "failures", tmp_path, sources=[])


def test_run_without_figure_fails(tmp_path):
    silent = tmp_path / "silent_tb.sv"
    silent.write_text("module silent_tb; initial $finish; endmodule\n")
    with pytest.raises(logic_bench.BenchError, match="expected one"):
        logic_bench.simulate("silent_tb", silent, "failures", tmp_path, sources=[])


def test_missing_tool_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="not installed"):
        logic_bench.run(["nosuchsimulator"], tmp_path / "log", 10)
