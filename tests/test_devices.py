"""Tests of the bias devices' figures on the schematic"""
import subprocess

import pytest

from astavi import devices, optable
from conftest import DESIGN, project_copy


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    return project_copy(tmp_path_factory.mktemp("devices") / "project", DESIGN)


def run(project, corner):
    return devices.run(project / "signoff" / "balun_lna.toml", corner, project / "build" / "netlist",
                       project / "build" / "devices" / corner, project / "benches" / "op.sp")


def test_figures_at_ff_hot_equal_signoffs_run_of_the_same_probes(project):
    # Put the probes into the copy's op bench and let signoff run it as a second simulation
    bench = project / "benches" / "op.sp"
    lines = bench.read_text().splitlines()
    end = lines.index(".endc")
    bench.write_text("\n".join(lines[:end] + devices.control_lines() + lines[end:]) + "\n")
    command = ["signoff", "sim", "signoff/balun_lna.toml", "op", "--corner", "ff_hot", "--schematic", "--samples", "0"]
    print(f"running {' '.join(command)} in {project}")
    result = subprocess.run(command, cwd=project, capture_output=True, text=True, timeout=300)
    by_signoff = optable.parse("ff_hot", result.stdout, required=list(devices.FIGURES))
    ours = run(project, "ff_hot")
    for name in devices.FIGURES:
        print(f"{name}: astavi.devices {ours[name]:.6g}, signoff {by_signoff[name]:.6g}")
        assert ours[name] == pytest.approx(by_signoff[name], rel=1e-4, abs=1e-6)


def test_matched_sinks_have_one_vdsat(project):
    figures = run(project, "tt")
    print(f"tt: {figures}")
    assert figures["vdsat_sink_ce_v"] == pytest.approx(figures["vdsat_sink_cb_v"], rel=1e-3)
    assert 0 < figures["vdsat_sink_ce_v"] < 0.6


def test_unknown_corner_and_missing_netlist_fail(project, tmp_path):
    with pytest.raises(devices.DevicesError, match="no corner nokit_corner"):
        devices.run(project / "signoff" / "balun_lna.toml", "nokit_corner", project / "build" / "netlist", tmp_path)
    with pytest.raises(devices.DevicesError, match="no such netlist"):
        devices.run(project / "signoff" / "balun_lna.toml", "tt", tmp_path / "none", tmp_path / "out")
    print("an unknown corner and a missing netlist are refused")


def test_garbled_bench_fails(project, tmp_path):
    bench = tmp_path / "op.sp"
    bench.write_text("* a bench without a control block\nv1 a 0 1\n.end\n")
    with pytest.raises(devices.DevicesError, match="no .control block"):
        devices.run(project / "signoff" / "balun_lna.toml", "tt", project / "build" / "netlist", tmp_path / "out",
                    bench)
    print("a bench without a control block is refused")
