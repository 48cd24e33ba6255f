import os
from pathlib import Path

import pytest

import compare_runs

LIMITS = str(Path(__file__).parent / "cases" / "cut_limits.toml")


def run(root, bench, case, figures, temp=27, log="run.log", seconds=None, points=None, **parameters):
    folder = root / "spec" / bench / case
    folder.mkdir(parents=True)
    deck = [f"* run at {case}", ".param MC_MM_SWITCH=0", f".temp {temp}"] + [f".param {name}={value}" for name, value in parameters.items()]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    rows = f"\nNo. of Data Rows : {points}\n" if points else "\n"
    (folder / "run.log").write_text(f"Circuit: bench{rows}held                =  5.99e-01\n")
    with (folder / log).open("a") as handle:
        handle.write("".join(f"{name} = {value}\n" for name, value in figures))
    if seconds is not None:
        (folder / "run.log.cmd").write_text("ngspice\n")
        os.utime(folder / "run.log.cmd", (1000, 1000))
        for written in {folder / "run.log", folder / log}:
            os.utime(written, (1000 + seconds, 1000 + seconds))
    return folder


def limits():
    return compare_runs.load_limits([LIMITS])


@pytest.mark.parametrize("figure, limit, expected", [
    (0.15, 1.0, 0.015),  # a tenth of the figure
    (0.9, 1.0, 0.01),  # a tenth of the margin
    (0.014, 1.2, 0.005),  # the 5 uV floor
])
def test_tolerance_of_a_max_row(figure, limit, expected):
    assert compare_runs.tolerance({"max": limit, "unit": "mV"}, figure) == pytest.approx(expected)


def test_tolerance_of_a_min_row_and_units():
    assert compare_runs.tolerance({"min": 60, "unit": "dB"}, 68.9) == pytest.approx(0.89)
    assert compare_runs.tolerance({"max": 0.3e-3, "unit": "V"}, 14e-6) == pytest.approx(5e-6)


@pytest.mark.parametrize("rate, figure, expected", [(0, 0.28, 0.005), (1, 0.28, 0.028)])
def test_droop_rows_are_told_apart_by_rate(tmp_path, rate, figure, expected):
    run(tmp_path / "a", "droop", f"tt_temp_105_rate_{rate}", [("droop_mv", figure)], temp=105, rate=rate)
    run(tmp_path / "b", "droop", f"tt_temp_105_rate_{rate}.0", [("droop_mv", figure)], temp=105, rate=float(rate))
    lines = compare_runs.compare(compare_runs.from_folder(tmp_path / "a", limits()), compare_runs.from_folder(tmp_path / "b", limits()))
    assert [line[4] for line in lines] == [pytest.approx(expected)]


@pytest.mark.parametrize("corner, expected", [("tt", 0.5), ("ss_cold", 1.0)])
def test_tightest_row_of_the_corner(corner, expected):
    rows = limits()[0]["bench.error_mv"]
    for order in (rows, rows[::-1]):
        assert compare_runs.tightest(order, {"corner": corner, "rate": 1.0})["max"] == expected
    assert compare_runs.tightest(rows, {"corner": "tt", "rate": 0.0})["max"] == 1.0


@pytest.mark.parametrize("step", [+1, -1])
def test_a_move_past_the_tolerance_in_either_direction(tmp_path, capsys, step):
    # channel 1 moves by 1.2 tolerances (0.015 mV of 0.15 mV), channel 0 by 0.8
    run(tmp_path / "before", "bench", "tt_rate_0", [("error_mv", 0.15), ("error_mv", 0.15), ("error_mv", 0.0)], rate=0)
    run(tmp_path / "after", "bench", "tt_rate_0", [("error_mv", 0.15 + step * 0.012), ("error_mv", 0.15 + step * 0.018),
                                                   ("error_mv", 0.0)], rate=0)
    assert compare_runs.main([str(tmp_path / "before"), str(tmp_path / "after"), "--limits", LIMITS]) == 1
    out = capsys.readouterr().out
    verdicts = [line.split()[-1] for line in out.splitlines() if line.startswith("bench tt_rate_0 ")]
    assert verdicts == ["within", "MOVED", "within"]
    assert "3 figures compared, 1 moved" in out


def test_figures_from_both_logs_and_the_run_time(tmp_path, capsys):
    run(tmp_path / "before", "bench", "tt_rate_1", [("error_mv", 0.2)] * 3, log="post.log", seconds=600, points=8000, rate=1)
    run(tmp_path / "after", "bench", "tt_rate_1", [("error_mv", 0.2)] * 3, log="post.log", seconds=240, points=2000, rate=1)
    assert compare_runs.main([str(tmp_path / "before"), str(tmp_path / "after"), "--limits", LIMITS]) == 0
    out = capsys.readouterr().out
    assert "wall time 600 s before, 240 s after" in out
    assert "time points 8000 before, 2000 after (25%)" in out
    assert out.count("within") == 3


def test_after_may_hold_fewer_runs_and_before_unfinished_ones(tmp_path, capsys):
    for case, rate in (("tt_rate_0", 0), ("ss_cold_rate_1", 1)):
        run(tmp_path / "before", "bench", case, [("error_mv", 0.3)], rate=rate)
    run(tmp_path / "before", "bench", "tt_rate_1", [], rate=1)
    run(tmp_path / "after", "bench", "ss_cold_rate_1", [("error_mv", 0.31)], rate=1)
    assert compare_runs.main([str(tmp_path / "before"), str(tmp_path / "after"), "--limits", LIMITS]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("bench ")]
    assert len(lines) == 1 and lines[0].startswith("bench ss_cold_rate_1") and lines[0].endswith("within")


def test_bench_picks_runs_and_leaves_other_benches_unread(tmp_path, capsys):
    for root in ("before", "after"):
        run(tmp_path / root, "bench", "tt_rate_0", [("error_mv", 0.15)], rate=0)
        # a command bench's folder holds no deck, which fails unless the bench is left out
        (tmp_path / root / "spec" / "command" / "tt").mkdir(parents=True)
    arguments = [str(tmp_path / "before"), str(tmp_path / "after"), "--limits", LIMITS]
    assert compare_runs.main(arguments) == 2
    capsys.readouterr()
    assert compare_runs.main(arguments + ["--bench", "bench"]) == 0
    assert "1 figures compared, 0 moved" in capsys.readouterr().out
    assert compare_runs.main(arguments + ["--bench", "bench", "--bench", "other"]) == 2
    assert "no run of other" in capsys.readouterr().err


def test_values_files_take_the_worst_of_each_case(tmp_path, capsys):
    (tmp_path / "before.csv").write_text("row,where,value,unit,netlist\nerror,tt rate=0,0.15,mV,schematic\n"
                                         "error,tt rate=0,1e-05,mV,schematic\npsrr,tt rate=0,70,dB,schematic\n")
    (tmp_path / "after.csv").write_text("row,where,value,unit,netlist\nerror,tt rate=0.0,2e-05,mV,schematic\n"
                                        "error,tt rate=0.0,0.17,mV,schematic\npsrr,tt rate=0.0,69.5,dB,schematic\n")
    assert compare_runs.main([str(tmp_path / "before.csv"), str(tmp_path / "after.csv"), "--limits", LIMITS]) == 1
    out = capsys.readouterr().out
    assert "error tt rate_0" in out and "MOVED" in out.split("error tt rate_0")[1].splitlines()[0]
    assert "within" in out.split("psrr tt rate_0")[1].splitlines()[0]


@pytest.mark.parametrize("fault", ["missing", "garbled", "no_figure", "no_deck", "not_run_before", "fewer_figures", "bad_csv"])
def test_a_missing_or_garbled_input_fails(tmp_path, capsys, fault):
    before = run(tmp_path / "before", "bench", "tt_rate_0", [("error_mv", 0.15)] * 2, rate=0)
    figures = [("error_mv", 0.15)] * 2
    if fault == "garbled":
        figures = [("error_mv", 0.15), ("error_mv", "0.1x5")]
    elif fault == "no_figure":
        figures = []
    elif fault == "fewer_figures":
        figures = figures[:1]
    after = run(tmp_path / "after", "bench", "ss_cold_rate_0" if fault == "not_run_before" else "tt_rate_0", figures, rate=0)
    arguments = [str(tmp_path / "before"), str(tmp_path / "after")]
    if fault == "missing":
        arguments[1] = str(tmp_path / "elsewhere")
    elif fault == "no_deck":
        (after / "run.sp").unlink()
    elif fault == "bad_csv":
        (tmp_path / "before.csv").write_text("row,where,value\nerror,tt rate=0,0.1.5\n")
        (tmp_path / "after.csv").write_text("row,where,value\nerror,tt rate=0,0.15\n")
        arguments = [str(tmp_path / "before.csv"), str(tmp_path / "after.csv")]
    assert before.is_dir()
    assert compare_runs.main(arguments + ["--limits", LIMITS]) == 2
    assert capsys.readouterr().err.startswith("compare_runs: ")


def test_a_missing_limits_file_fails(tmp_path, capsys):
    run(tmp_path / "before", "bench", "tt_rate_0", [("error_mv", 0.15)], rate=0)
    assert compare_runs.main([str(tmp_path / "before"), str(tmp_path / "before"), "--limits", str(tmp_path / "none.toml")]) == 2
