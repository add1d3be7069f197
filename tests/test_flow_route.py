import json
import re

import pytest

from flow import run


def test_digest_follows_the_sources(tmp_path, monkeypatch):
    first = run.sources_digest()
    assert first == run.sources_digest()
    copy = tmp_path / "flow"
    copy.mkdir()
    for path in run.FLOW_DIR.iterdir():
        if path.is_file():
            (copy / path.name).write_bytes(path.read_bytes())
    monkeypatch.setattr(run, "FLOW_DIR", copy)
    assert run.sources_digest() == first
    (copy / "hutqal.sdc").write_text((copy / "hutqal.sdc").read_text() + "\n# changed\n")
    assert run.sources_digest() != first


def write_record(folder, record):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / run.ROUTED_RECORD).write_text(json.dumps(record))


def test_record_of_the_present_sources_is_taken(tmp_path):
    write_record(tmp_path / "routed", {"sources": run.sources_digest(), "cpu_s": 600.0, "wall_s": 400.0})
    assert run.read_record(tmp_path / "routed")["cpu_s"] == 600.0


@pytest.mark.parametrize("record", [{"sources": "0" * 64, "cpu_s": 1.0, "wall_s": 1.0}, ["not", "a", "record"]])
def test_record_of_other_sources_is_refused(tmp_path, record):
    write_record(tmp_path / "routed", record)
    with pytest.raises(run.FlowError):
        run.read_record(tmp_path / "routed")


def test_missing_or_garbled_record_is_refused(tmp_path):
    with pytest.raises(run.FlowError):
        run.read_record(tmp_path / "routed")
    (tmp_path / "routed").mkdir()
    (tmp_path / "routed" / run.ROUTED_RECORD).write_text("{not json")
    with pytest.raises(run.FlowError):
        run.read_record(tmp_path / "routed")


# CONFIG AND TOOLS
def test_hooks_named_in_the_config_exist():
    hooks = re.findall(r"\{flow_dir\}/(\S+)", run.CONFIG)
    assert "pre_global_route.tcl" in hooks
    for name in hooks:
        assert (run.FLOW_DIR / name).is_file(), name


def test_jemalloc_goes_ahead_of_an_earlier_preload(monkeypatch):
    monkeypatch.setattr(run.ctypes.util, "find_library", lambda name: "libjemalloc.so.2")
    monkeypatch.setenv("LD_PRELOAD", "libearlier.so")
    assert run.flow_environment()["LD_PRELOAD"].split() == ["libjemalloc.so.2", "libearlier.so"]


def test_no_preload_without_jemalloc(monkeypatch):
    monkeypatch.setattr(run.ctypes.util, "find_library", lambda name: None)
    monkeypatch.delenv("LD_PRELOAD", raising=False)
    assert "LD_PRELOAD" not in run.flow_environment()


def test_flow_make_runs_serially_under_a_parallel_make(monkeypatch):
    monkeypatch.setenv("MAKEFLAGS", " -j2 --jobserver-auth=fifo:/tmp/jobs")
    monkeypatch.setenv("MFLAGS", "-j2")
    monkeypatch.setenv("MAKELEVEL", "1")
    monkeypatch.setenv("FLOW_HOME", "/opt/orfs/flow")
    env = run.flow_environment()
    assert not {"MAKEFLAGS", "MFLAGS", "MAKELEVEL"} & set(env)
    assert env["FLOW_HOME"] == "/opt/orfs/flow"
