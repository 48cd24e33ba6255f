import os

import run_times


def run(folder, bench, name, seconds, log="run.log"):
    path = folder / "spec" / bench / name
    path.mkdir(parents=True)
    command, written = path / f"{log}.cmd", path / log
    command.write_text("ngspice\n")
    written.write_text("done\n")
    os.utime(command, (1000, 1000))
    os.utime(written, (1000 + seconds, 1000 + seconds))


def test_times_decks_and_command_benches(tmp_path):
    run(tmp_path, "frame", "tt_rate_0", 600)
    run(tmp_path, "frame", "tt_rate_1", 300)
    run(tmp_path, "model", "tt", 420, log="command.log")
    found = run_times.run_times(tmp_path)
    assert sorted(found["frame"]) == [("tt_rate_0", 600), ("tt_rate_1", 300)]
    assert found["model"] == [("tt", 420)]


def test_table_gives_longest_and_total_in_minutes(tmp_path):
    run(tmp_path, "frame", "a", 120)
    run(tmp_path, "frame", "b", 600)
    text = run_times.table(run_times.run_times(tmp_path))
    assert "|      2 |         10.0 |         12.0 |" in text


def test_a_run_without_its_log_is_named_and_an_empty_folder_fails(tmp_path, capsys):
    run(tmp_path, "frame", "a", 60)
    (tmp_path / "spec" / "frame" / "a" / "run.log").unlink()
    assert run_times.run_times(tmp_path) == {}
    assert "has no run.log" in capsys.readouterr().err
    assert run_times.main(["run_times.py", str(tmp_path)]) == 1
