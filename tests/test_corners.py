import csv
import os
import shutil

import pytest

from gielink import corners

ARGS = ["--config", "gielink.toml"]
TABLE = ARGS + ["--out", "out", "--pick", "gain_high,gain_low", "--mismatch", "mismatch", "--samples", "3",
                "runs"]


@pytest.fixture
def folder(case, monkeypatch):
    path = case("corners")
    monkeypatch.chdir(path)
    return path


def rows(path):
    with open(path, newline="") as stream:
        return list(csv.DictReader(stream))


def value(table, **keys):
    found = [row["value"] for row in table if all(row[key] == wanted for key, wanted in keys.items())]
    assert len(found) == 1, keys
    return float(found[0])


def test_list(folder, capsys):
    assert corners.main(ARGS + ["--list"]) == 0
    assert capsys.readouterr().out.strip() == "typical,slow,hot"


def test_pick_least_high_gain_and_low_gain_nearest_an_end(folder, capsys):
    assert corners.main(ARGS + ["--pick", "gain_high,gain_low", "runs"]) == 0
    captured = capsys.readouterr()
    assert captured.out.strip() == "slow,hot"
    assert "gain_low: hot, low range, 5.5" in captured.err


def test_table(folder, capsys):
    assert corners.main(TABLE) == 0
    text = capsys.readouterr().out
    assert text == open("out/corners.md").read()
    assert "| s21_1g_db | high | 11.5 | 10.5 | 11 |" in text
    assert "| out_swing | low | 0.226 | 0.22 | 0.23 |" in text
    assert "| sparams | slow | high | 3 | 10 | 11.5 | 10.667 | 0.76376 |" in text
    assert "| gain_low | low | hot | 5.5 |" in text

    table = rows("out/corners.csv")
    assert len(table) == 6 * 2 + 6 * 3 + 4 * 5
    assert value(table, bench="headroom", figure="vce_max_v", range="low", corner="hot") == 1.39
    assert value(table, bench="sparams", figure="bw_3db_ghz", range="low", corner="slow") == 24.5
    assert value(table, bench="sparams", range="low", corner="hot", statistic="mean") == pytest.approx(5.6667, abs=1e-4)
    assert value(table, bench="sparams", range="low", corner="slow", statistic="sigma") == pytest.approx(0.2)


def test_missing_corner_fails(folder, capsys):
    shutil.rmtree("runs/spec/headroom/hot_range_high_0")
    assert corners.main(TABLE) == 1
    assert "no run at corner hot, range low" in capsys.readouterr().err
    assert not os.path.exists("out/corners.md")


def test_missing_sample_corner_fails(folder, capsys):
    for number in (1, 2, 3):
        shutil.rmtree(f"mismatch/spec/sparams/hot_range_high_1_sample_{number}")
    assert corners.main(TABLE) == 1
    assert "no samples at corner hot, range high" in capsys.readouterr().err


def test_wrong_sample_count_fails(folder, capsys):
    assert corners.main(TABLE[:-2] + ["4", "runs"]) == 1
    assert "[3] samples a corner and range, 4 asked for" in capsys.readouterr().err


def test_missing_post_log_fails(folder, capsys):
    os.remove("runs/spec/sparams/slow_range_high_1/post.log")
    assert corners.main(TABLE) == 1
    assert "slow_range_high_1/post.log: file not found" in capsys.readouterr().err


def test_garbled_figure_fails(folder, capsys):
    with open("runs/spec/headroom/typical_range_high_1/run.log", "a") as stream:
        stream.write("vcb_total_v = 0.1.7\n")
    assert corners.main(TABLE) == 1
    assert "run.log:14: vcb_total_v is not followed by a number" in capsys.readouterr().err


def test_figure_missing_from_one_run_fails(folder, capsys):
    path = "runs/spec/sparams/hot_range_high_1/post.log"
    with open(path, "w") as stream:
        stream.write("s21_1g_db = 11.0\n")
    assert corners.main(TABLE) == 1
    assert "lacks ['bw_3db_ghz']" in capsys.readouterr().err


def test_figure_printed_twice_fails(folder, capsys):
    with open("runs/spec/sparams/hot_range_high_1/post.log", "a") as stream:
        stream.write("s21_1g_db = 11.1\n")
    assert corners.main(TABLE) == 1
    assert "s21_1g_db is printed twice" in capsys.readouterr().err


def test_unknown_corner_fails(folder, capsys):
    os.rename("runs/spec/headroom/hot_range_high_0", "runs/spec/headroom/warm_range_high_0")
    assert corners.main(TABLE) == 1
    assert "run folder warm_range_high_0: no corner of the configuration" in capsys.readouterr().err
