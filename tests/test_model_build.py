import os

import pytest

from scripts import model_run, sv_build
from scripts.measure import MeasurementError

VERSION = "Verilator 5.046"


def sources(folder, body="module top; endmodule\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "a.sv").write_text("module a; endmodule\n")
    (folder / "top.sv").write_text(body)
    return [str(folder / "a.sv"), str(folder / "top.sv")]


def key(paths, **options):
    return sv_build.build_key("top", paths, version=VERSION, **options)


def test_same_sources_in_another_folder_give_the_same_key(tmp_path):
    print("keying equal sources in two folders")
    assert key(sources(tmp_path / "project")) == key(sources(tmp_path / "copy"))


def test_a_changed_source_changes_the_key(tmp_path):
    first = key(sources(tmp_path / "project"))
    second = key(sources(tmp_path / "copy", "module top; wire w; endmodule\n"))
    assert first != second


def test_order_command_and_version_change_the_key(tmp_path):
    paths = sources(tmp_path)
    first = key(paths)
    assert key(paths[::-1]) != first
    assert key(paths, defines={"SLOW": 1}) != first
    assert key(paths, timing=False) != first
    assert sv_build.build_key("top", paths, version="Verilator 5.030") != first


def test_the_compiler_optimisation_changes_the_key(tmp_path, monkeypatch):
    paths = sources(tmp_path)
    first = key(paths)
    monkeypatch.setattr(sv_build, "COMPILER_OPTIMISATION", [])
    assert key(paths) != first


def test_missing_source_fails(tmp_path):
    with pytest.raises(sv_build.BuildError, match="missing source"):
        key([str(tmp_path / "none.sv")])


def test_unknown_simulator_fails():
    with pytest.raises(sv_build.BuildError, match="unknown simulator"):
        sv_build.tool_version("nokit")


@pytest.fixture
def fake_compiler(monkeypatch):
    """A build that writes a binary and the objects that build_once must not keep; counts its builds."""
    made = []

    def build(top, paths, build_dir, simulator="verilator", defines=None, includes=None, jobs=1, timing=True,
              extra=None, log=print):
        os.makedirs(build_dir, exist_ok=True)
        binary = os.path.join(build_dir, top)
        with open(binary, "w") as handle:
            handle.write("#!/bin/sh\n")
        os.chmod(binary, 0o755)
        with open(os.path.join(build_dir, "objects.o"), "w") as handle:
            handle.write("object\n")
        made.append(build_dir)
        return binary

    monkeypatch.setattr(sv_build, "build", build)
    monkeypatch.setattr(sv_build, "tool_version", lambda simulator: VERSION)
    return made


def test_build_once_keeps_the_binary_and_its_key(tmp_path, fake_compiler):
    paths = sources(tmp_path / "project")
    binary = sv_build.build_once("top", paths, str(tmp_path / "model"))
    folder = os.path.dirname(binary)
    assert os.path.basename(folder) == key(paths)
    assert sorted(os.listdir(folder)) == ["key", "top"]
    assert sv_build.built("top", paths, str(tmp_path / "model")) == (binary, key(paths))
    assert sv_build.build_once("top", paths, str(tmp_path / "model")) == binary
    assert len(fake_compiler) == 1


def test_changed_source_finds_no_binary(tmp_path, fake_compiler):
    paths = sources(tmp_path / "project")
    sv_build.build_once("top", paths, str(tmp_path / "model"))
    (tmp_path / "project" / "top.sv").write_text("module top; wire w; endmodule\n")
    binary, new_key = sv_build.built("top", paths, str(tmp_path / "model"))
    assert binary is None and new_key == key(paths)


def test_folder_without_its_key_file_or_binary_is_not_taken(tmp_path, fake_compiler):
    paths = sources(tmp_path / "project")
    binary = sv_build.build_once("top", paths, str(tmp_path / "model"))
    os.remove(os.path.join(os.path.dirname(binary), "key"))
    assert sv_build.built("top", paths, str(tmp_path / "model"))[0] is None
    sv_build.build_once("top", paths, str(tmp_path / "model"))
    os.remove(binary)
    assert sv_build.built("top", paths, str(tmp_path / "model"))[0] is None


def test_bench_takes_the_prebuilt_binary(tmp_path, fake_compiler):
    print("model bench with a binary of its sources in the prebuilt folder")
    binary = model_run.build_once(folder=str(tmp_path / "model"))
    assert model_run.bench_binary(str(tmp_path / "run"), prebuilt=str(tmp_path / "model")) == binary
    assert len(fake_compiler) == 1


def test_bench_builds_its_own_without_the_prebuilt_binary(tmp_path, fake_compiler):
    print("model bench with an empty prebuilt folder")
    binary = model_run.bench_binary(str(tmp_path / "run"), prebuilt=str(tmp_path / "model"))
    assert binary == os.path.join(str(tmp_path / "run"), "build_verilator", "model_bench")
    assert len(fake_compiler) == 1


def test_failed_build_fails_the_bench(tmp_path, monkeypatch):
    def failed(*args, **options):
        raise sv_build.BuildError("verilator failed on model_bench (exit 1)")

    monkeypatch.setattr(sv_build, "build", failed)
    monkeypatch.setattr(sv_build, "tool_version", lambda simulator: VERSION)
    with pytest.raises(MeasurementError, match="verilator failed"):
        model_run.bench_binary(str(tmp_path / "run"), prebuilt=str(tmp_path / "model"))
    with pytest.raises(MeasurementError, match="verilator failed"):
        model_run.build_once(folder=str(tmp_path / "model"))
    assert not os.path.exists(tmp_path / "model" / model_run.sv_build.build_key(
        model_run.TOP, model_run.sources(), version=VERSION) / "key")


def test_icarus_build_once_runs(tmp_path):
    print("building the model bench once with Icarus")
    binary = model_run.build_once("icarus", folder=str(tmp_path / "model"))
    assert binary.endswith("model_bench.vvp") and os.path.isfile(binary)
    assert model_run.bench_binary(str(tmp_path / "run"), "icarus", prebuilt=str(tmp_path / "model")) == binary
