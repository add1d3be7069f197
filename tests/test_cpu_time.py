import pytest

from benches import cpu_time


def make_run(root, relative, text):
    folder = root / relative
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "command.log").write_text(text)
    return folder


@pytest.fixture
def run(tmp_path):
    out = tmp_path / "hutqal"
    make_run(out, "spec/lane/tt", "errors = 0\ncpu_s = 600\n")
    make_run(out, "spec/lane/ss", "cpu_s = 720.0\n")
    make_run(out, "spec/detector/tt_cable_db_4.0", "cpu_s = 30\ncpu_s = 60\n")
    make_run(out, "spec/slicer_tran/tt", None)
    make_run(out, "faults/ctle_r1_return/spec/model/ss", "cpu_s = 240\n")
    (tmp_path / "hutqal.time").write_text("610.5 s wall, 1800.00 s user, 60.00 s system\n")
    return out, tmp_path / "hutqal.time"


def test_groups_by_bench_and_fault(run):
    groups = cpu_time.bench_runs(run[0])
    assert sorted(groups["lane"]) == [600.0, 720.0]
    assert groups["detector"] == [60.0]  # the last cpu_s of a run
    assert groups["slicer_tran"] == [None]
    assert groups["fault ctle_r1_return"] == [240.0]


def test_table_sums_and_rest(run):
    lines, total = cpu_time.table(*run)
    assert total == pytest.approx(1860.0)
    text = "\n".join(lines)
    assert "lane" in lines[1] and lines[1].split()[-1] == "22.0"
    rest = next(line for line in lines if line.startswith("rest"))
    assert rest.split()[1] == f"{(1860 - 1620) / 60:.1f}"
    assert "slicer_tran (1)" in rest
    assert "10.2 minutes of wall time" in text


def test_runs_printing_more_than_the_whole_fail(run, tmp_path):
    (tmp_path / "hutqal.time").write_text("10 s wall, 100 s user, 0 s system\n")
    with pytest.raises(cpu_time.RecordError):
        cpu_time.table(*run)


def test_command_log_without_a_cpu_time_is_listed(tmp_path):
    out = make_run(tmp_path, "run/spec/model/ss", "model: the eye is closed\n").parents[2]
    assert cpu_time.bench_runs(out) == {"model": [None]}


@pytest.mark.parametrize("text", ["cpu_s = many\n", "cpu_s = nan\n", "cpu_s = -3\n"])
def test_command_log_with_a_garbled_cpu_time_fails(tmp_path, text):
    out = tmp_path / "run"
    make_run(out, "spec/lane/tt", text)
    with pytest.raises(cpu_time.RecordError):
        cpu_time.bench_runs(out)


@pytest.mark.parametrize("text", ["", "1 s wall\n", "1 s wall, 2 s user, 3 s system\n4 s wall, 5 s user, 6 s system\n"])
def test_garbled_time_file_fails(tmp_path, text):
    (tmp_path / "run.time").write_text(text)
    with pytest.raises(cpu_time.RecordError):
        cpu_time.total_cpu(tmp_path / "run.time")


def test_missing_run_fails(tmp_path):
    with pytest.raises(cpu_time.RecordError):
        cpu_time.bench_runs(tmp_path / "none")
    with pytest.raises(cpu_time.RecordError):
        cpu_time.total_cpu(tmp_path / "none.time")


def test_main_adds_builds(run, tmp_path, capsys, monkeypatch):
    (tmp_path / "route.time").write_text("300 s wall, 500 s user, 20 s system\n")
    monkeypatch.setattr("sys.argv", ["cpu_time", str(run[0]), str(run[1]), "--build", f"route={tmp_path / 'route.time'}"])
    cpu_time.main()
    out = capsys.readouterr().out
    assert "== route: 8.7 CPU minutes, 5.0 minutes of wall time" in out
    assert "all runs: 39.7 CPU minutes" in out


def test_main_refuses_a_build_without_a_label(run, monkeypatch):
    monkeypatch.setattr("sys.argv", ["cpu_time", str(run[0]), str(run[1]), "--build", "route.time"])
    with pytest.raises(cpu_time.RecordError):
        cpu_time.main()
