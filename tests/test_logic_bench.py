import sys

import pytest

import logic_bench
import phases

BENCH_OUTPUT = "frame 1: test length at 4096 Hz, 160 clocks\nFAIL at 4.053 us: frame 1, feedback is 1\nfailures = 2\n"
RESET_OUTPUT = "UNKNOWN power-up, clock 1: half is x\nunknown_outputs = 1\n"


def test_figure_among_readable_lines():
    assert logic_bench.figure(BENCH_OUTPUT, "failures") == 2
    assert logic_bench.figure(RESET_OUTPUT, "unknown_outputs") == 1
    assert logic_bench.figure("failures = 0\n", "failures") == 0


@pytest.mark.parametrize("text", ["", "failures: 0\n", "failures = 0\nfailures = 0\n", "failures = x\n",
                                  "failures = -1\n", "failures = 2.5\n", "unknown_outputs = 0\n"])
def test_figure_missing_twice_or_garbled(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figure(text, "failures")


def test_execute_fails_on_a_nonzero_exit(tmp_path):
    assert logic_bench.execute([sys.executable, "-c", "print('ok')"], tmp_path / "run.log") == "ok\n"
    with pytest.raises(logic_bench.BenchError):
        logic_bench.execute([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path / "run.log")


def fake_execute(outputs, commands=None):
    def execute(command, log):
        if commands is not None:
            commands.append(command)
        if command[0] == "iverilog":
            return ""
        output = outputs["gotsam_reset_tb" if "gotsam_reset_tb" in command[2] else "gotsam_sequencer_tb"]
        if output is None:
            raise logic_bench.BenchError(f"{command[0]} exited with 1")
        return output
    return execute


def test_main_passes_both_figures_through(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "execute", fake_execute({"gotsam_sequencer_tb": BENCH_OUTPUT, "gotsam_reset_tb": RESET_OUTPUT}))
    assert logic_bench.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line for line in lines if "=" in line] == ["failures = 2", "unknown_outputs = 1"]
    assert "UNKNOWN power-up, clock 1: half is x" in lines
    for mode in phases.MODES:
        assert (tmp_path / f"table_{mode}.txt").read_text() == phases.table(mode)


@pytest.mark.parametrize("channels", [3, 4])
def test_main_builds_both_benches_for_the_channel_count(tmp_path, monkeypatch, capsys, channels):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    commands = []
    outputs = {"gotsam_sequencer_tb": "failures = 0\n", "gotsam_reset_tb": "unknown_outputs = 0\n"}
    monkeypatch.setattr(logic_bench, "execute", fake_execute(outputs, commands))
    assert logic_bench.main(["--channels", str(channels)]) == 0
    assert capsys.readouterr().out.splitlines() == ["", "failures = 0", "", "unknown_outputs = 0"]
    compiled = [command for command in commands if command[0] == "iverilog"]
    assert [command[command.index("-s") + 1] for command in compiled] == ["gotsam_sequencer_tb", "gotsam_reset_tb"]
    for command in compiled:
        top = command[command.index("-s") + 1]
        assert f"-P{top}.CHANNELS={channels}" in command
    for mode in phases.MODES:
        assert (tmp_path / f"table_{mode}.txt").read_text() == phases.table(mode, channels)


def test_main_refuses_another_channel_count(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "execute", fake_execute({}))
    with pytest.raises(SystemExit):
        logic_bench.main(["--channels", "5"])


@pytest.mark.parametrize("outputs", [{"gotsam_sequencer_tb": BENCH_OUTPUT, "gotsam_reset_tb": "UNKNOWN clock 1\n"},
                                     {"gotsam_sequencer_tb": None, "gotsam_reset_tb": RESET_OUTPUT}])
def test_main_fails_on_a_missing_line_or_a_failed_run(tmp_path, monkeypatch, capsys, outputs):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "execute", fake_execute(outputs))
    assert logic_bench.main() == 1
    assert "=" not in capsys.readouterr().out
