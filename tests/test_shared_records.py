import pathlib
import threading

import numpy as np
import pytest

from benches import model, shared
from benches.ngspice import SimulationError


LIBRARY = """* The cells of bench detector
.subckt lane a b
xhold a b hold w=2
.ends lane
.subckt hold p n
r1 p n 1k
.ends hold
.subckt unused p
r1 p 0 1
.ends unused
.subckt hold p n
r1 p n 2k
.ends hold
"""


def test_instance_cell_skips_parameters_and_other_devices():
    assert shared.instance_cell("xdac a b c thr_dac w=1 l=2") == "thr_dac"
    assert shared.instance_cell("XHOLD a b Hold") == "hold"
    assert shared.instance_cell("rload a b 1k") is None


def test_used_subcircuits_follow_instances_and_keep_the_first_definition():
    library = shared.wiring._statements(LIBRARY)
    used = shared.used_subcircuits(["xtop in out lane"], library)
    assert used == [".subckt hold p n", "r1 p n 1k", ".ends hold", ".subckt lane a b", "xhold a b hold w=2", ".ends lane"]
    assert shared.used_subcircuits(["rload a b 1k"], library) == []
    with pytest.raises(ValueError, match="no .ends"):
        shared.used_subcircuits([], [".subckt hold p n", "r1 p n 1k"])


def shared_env(tmp_path, bench, point, header_extra="", library=LIBRARY, out="out"):
    run = tmp_path / out / "spec" / bench / point
    run.mkdir(parents=True)
    (run / "header.spice").write_text(f"* tt {point}\n.option seed=1\n.param vdd=1.8\n{header_extra}")
    (run / "cells.spice").write_text(library.replace("detector", bench))
    return {"SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(run / "header.spice"),
            "SIGNOFF_NETLIST": str(run / "cells.spice")}


def key_deck(env, line="xtop in out lane"):
    return f"* title\n.include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n{line}\nvs in 0 {{vdd}}\n"


def test_deck_key_ignores_paths_comments_unused_cells_and_an_unread_swept_parameter(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CABLE_DB", "16")
    model_env = shared_env(tmp_path, "model", "tt")
    detector_env = shared_env(tmp_path, "detector", "tt_cable_db_16", ".param cable_db=16\n",
                              LIBRARY.replace("r1 p 0 1", "r1 p 0 5"))
    key = shared.deck_key(model_env, [key_deck(model_env)], "recipe")
    assert shared.deck_key(detector_env, [key_deck(detector_env)], "recipe") == key
    assert shared.deck_key(model_env, [key_deck(model_env)], "other recipe") != key


@pytest.mark.parametrize("change", [
    lambda env: pathlib.Path(env["SIGNOFF_NETLIST"]).write_text(LIBRARY.replace("1k", "3k")),
    lambda env: pathlib.Path(env["SIGNOFF_HEADER"]).write_text(".option seed=2\n.param vdd=1.8\n"),
    lambda env: pathlib.Path(env["SIGNOFF_HEADER"]).write_text(".option seed=1\n.param vdd=1.71\n"),
])
def test_deck_key_follows_what_the_deck_simulates(tmp_path, change):
    env = shared_env(tmp_path, "model", "tt")
    key = shared.deck_key(env, [key_deck(env)], "recipe")
    change(env)
    assert shared.deck_key(env, [key_deck(env)], "recipe") != key


def test_deck_key_keeps_a_swept_parameter_that_the_deck_reads(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CABLE_DB", "16")
    plain = shared_env(tmp_path, "model", "tt")
    swept = shared_env(tmp_path, "detector", "tt_cable_db_16", ".param cable_db=16\n")
    line = "xtop in out lane\nrc in 0 {cable_db}"
    assert shared.deck_key(plain, [key_deck(plain, line)], "r") != shared.deck_key(swept, [key_deck(swept, line)], "r")


def test_deck_key_leaves_out_the_start_up_source_path(tmp_path, monkeypatch):
    env = shared_env(tmp_path, "model", "tt")
    start_up = tmp_path / "spice"
    start_up.mkdir()
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(start_up))
    (start_up / ".spiceinit").write_text("set ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '/a/main' )\n")
    key = shared.deck_key(env, [key_deck(env)], "recipe")
    (start_up / ".spiceinit").write_text("set ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '/b/main' )\n")
    assert shared.deck_key(env, [key_deck(env)], "recipe") == key
    (start_up / ".spiceinit").write_text("set ngbehavior=ps\nsetcs sourcepath = ( $sourcepath '/b/main' )\n")
    assert shared.deck_key(env, [key_deck(env)], "recipe") != key


@pytest.fixture
def plain_keys(monkeypatch):
    monkeypatch.setattr(shared, "deck_key", lambda env, texts, recipe: texts[0])


def make_files(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("a.raw", "a.log"):
        (folder / name).write_text(f"{text} {name}")


def test_shared_files_made_once_and_copied(tmp_path, plain_keys):
    first, second = shared_env(tmp_path, "detector", "tt_cable_db_16"), shared_env(tmp_path, "model", "tt")
    with shared.shared_files(first, ["k1"], "", tmp_path / "first", ("a.raw", "a.log")) as copied:
        assert not copied
        make_files(tmp_path / "first", "made")
    with shared.shared_files(second, ["k1"], "", tmp_path / "second", ("a.raw", "a.log")) as copied:
        assert copied
    assert (tmp_path / "second" / "a.raw").read_text() == "made a.raw"
    assert (tmp_path / "second" / shared.ORIGIN_FILE).read_text().strip() == str((tmp_path / "first").resolve())
    with shared.shared_files(second, ["k2"], "", tmp_path / "third", ("a.raw",)) as copied:
        assert not copied
        make_files(tmp_path / "third", "other")


def test_shared_files_share_nothing_after_a_failure(tmp_path, plain_keys):
    env = shared_env(tmp_path, "detector", "tt_cable_db_16")
    with pytest.raises(SimulationError):
        with shared.shared_files(env, ["k1"], "", tmp_path / "first", ("a.raw",)) as copied:
            make_files(tmp_path / "first", "half")
            raise SimulationError("settle: no convergence")
    with shared.shared_files(env, ["k1"], "", tmp_path / "again", ("a.raw",)) as copied:
        assert not copied
        make_files(tmp_path / "again", "made")


def test_shared_files_wait_for_the_run_that_makes_them(tmp_path, plain_keys):
    env = shared_env(tmp_path, "detector", "tt_cable_db_16")
    entered, results = threading.Event(), []

    def other():
        entered.wait()
        with shared.shared_files(env, ["k1"], "", tmp_path / "other", ("a.raw",)) as copied:
            results.append(copied)

    thread = threading.Thread(target=other)
    thread.start()
    with shared.shared_files(env, ["k1"], "", tmp_path / "maker", ("a.raw",)) as copied:
        entered.set()
        thread.join(0.3)
        assert thread.is_alive(), "the other run did not wait"
        make_files(tmp_path / "maker", "made")
    thread.join(5)
    assert results == [True]
    assert (tmp_path / "other" / "a.raw").read_text() == "made a.raw"


def test_shared_files_outside_signoff_layout(tmp_path, plain_keys):
    env = {"SIGNOFF_DIR": str(tmp_path / "run")}
    with shared.shared_files(env, ["k1"], "", tmp_path / "run", ("a.raw",)) as copied:
        assert not copied
    assert shared.shared_root(env) is None
    assert not (tmp_path / shared.SHARED_FOLDER).exists()


def write_raw(path, raw):
    names = list(raw)
    header = ["Title: fake", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(raw['time'])}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.column_stack([raw[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())


def test_settle_runs_once_for_two_benches(tmp_path, monkeypatch):
    calls = []

    def fake_record(env, cable_db, folder, amplitude, cable_form):
        calls.append(("settle", folder.name))
        folder.mkdir(parents=True)
        t = np.linspace(0, 4e-6, 401)
        raw = {"time": t, "v(vctrl)": 0.9 + 0.1 * np.exp(-t / 0.5e-6), "v(xclock.vbh)": np.full(t.size, 1.25),
               "v(xclock.vref)": np.full(t.size, 1.2), "v(ck_present)": np.full(t.size, 1.8)}
        for name in ("settle.sp", "settle.log"):
            (folder / name).write_text(name)
        write_raw(folder / "settle.raw", raw)
        return raw, 0.2e-6

    def fake_drift(env, folder, vbh):
        calls.append(("drift", folder.name))
        t = np.linspace(0, 200e-9, 201)
        for name in ("drift.sp", "drift.log"):
            (folder / name).write_text(name)
        write_raw(folder / "drift.raw", {"time": t, "v(xclock.vbh)": vbh - 2e3 * t})

    monkeypatch.setattr(model, "settled_record", fake_record)
    monkeypatch.setattr(model, "hold_drift", fake_drift)
    detector_env = shared_env(tmp_path, "detector", "tt_cable_db_16")
    model_env = shared_env(tmp_path, "model", "tt")
    first = model.settle(detector_env, 16.0, tmp_path / "detector")
    second = model.settle(model_env, 16.0, tmp_path / "model")
    assert calls == [("settle", "detector"), ("drift", "detector")]
    assert second["hold_drift_v_per_s"] == pytest.approx(-2e3)
    assert second["vbh"] == pytest.approx(1.25)
    for name in ("vctrl", "vbh", "vref", "release", "hold_drift_v_per_s"):
        assert second[name] == first[name]
    assert np.array_equal(second["record"]["v(vctrl)"], first["record"]["v(vctrl)"])
    model.settle(model_env, 4.0, tmp_path / "model_4db")
    assert calls[-2:] == [("settle", "model_4db"), ("drift", "model_4db")]


def test_fault_rerun_copies_the_whole_runs_record_and_makes_the_rest(tmp_path, plain_keys):
    whole = shared_env(tmp_path, "detector", "ss_cable_db_16")
    with shared.shared_files(whole, ["k1"], "", tmp_path / "whole", ("a.raw", "a.log")) as copied:
        make_files(tmp_path / "whole", "made")
    rerun = shared_env(tmp_path, "model_eye", "ss", out="out/faults/ctle_fault/run")
    assert shared.parent_root(shared.shared_root(rerun)) == tmp_path / "out" / shared.SHARED_FOLDER
    with shared.shared_files(rerun, ["k1"], "", tmp_path / "rerun", ("a.raw", "a.log")) as copied:
        assert copied
    assert (tmp_path / "rerun" / "a.raw").read_text() == "made a.raw"
    with shared.shared_files(rerun, ["k2"], "", tmp_path / "patched", ("a.raw",)) as copied:
        assert not copied
        make_files(tmp_path / "patched", "patched")
    assert not (tmp_path / "out" / shared.SHARED_FOLDER / "k2").exists()
    assert (tmp_path / "out" / "faults" / "ctle_fault" / "run" / shared.SHARED_FOLDER / "k2").is_dir()


def test_only_a_fault_rerun_has_a_parent_root(tmp_path):
    assert shared.parent_root(shared.shared_root(shared_env(tmp_path, "model", "tt"))) is None
    other = shared_env(tmp_path, "model", "tt", out="out/runs/first/run")
    assert shared.parent_root(shared.shared_root(other)) is None
