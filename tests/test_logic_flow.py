import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("logic_bench", "benches/logic.py")
flow = load("flow_run", "flow/run.py")

VIOLATION = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 21.5, 30.1 ) - ( 21.7, 30.3 ) on Layer met1
"""


# bench figures
def test_figure_reads_its_line():
    text = "checks = 55545\nmodel_count_zero = 513\nfailures = 3\n"
    assert logic.figure(text, "failures", "bench") == 3
    assert logic.figure(text, "model_count_zero", "bench") == 513


@pytest.mark.parametrize("text", ["checks = 10\n", "failures = 0\nfailures = 0\n", "failures = none\n",
                                  "total_failures = 0\n"])
def test_figure_missing_or_garbled(text):
    with pytest.raises(logic.BenchError):
        logic.figure(text, "failures", "bench")


# router violations
def test_route_violations_counts_the_report(tmp_path):
    (tmp_path / "5_route_drc.rpt").write_text(VIOLATION * 2)
    log = "Number of violations = 60.\nNumber of violations = 2.\n"
    assert flow.route_violations(tmp_path, log) == 2


def test_route_violations_clean(tmp_path):
    (tmp_path / "5_route_drc.rpt").write_text("")
    assert flow.route_violations(tmp_path, "Number of violations = 7.\nNumber of violations = 0.\n") == 0


def test_route_violations_disagree(tmp_path):
    (tmp_path / "5_route_drc.rpt").write_text(VIOLATION)
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path, "Number of violations = 0.\n")


def test_route_violations_missing(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path, "Number of violations = 0.\n")
    (tmp_path / "5_route_drc.rpt").write_text("")
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path, "detailed_route finished\n")


# antenna check
def test_antenna_takes_the_last_check():
    log = ("[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 4 pin violations.\n"
           "[INFO ANT-0002] Found 1 net violations.\n[INFO ANT-0001] Found 1 pin violations.\n")
    assert flow.antenna_violations(log) == 1


def test_antenna_missing():
    with pytest.raises(flow.FlowError):
        flow.antenna_violations("check_antennas\n")


# corner libraries from config.mk
def test_corner_libraries(tmp_path):
    for name in ("slow.lib", "fast.lib"):
        (tmp_path / name).write_text("library () {}\n")
    config = tmp_path / "config.mk"
    config.write_text("export CORNERS = slow fast\nexport SLOW_LIB_FILES = $(PDK_ROOT)/slow.lib\n"
                      "export FAST_LIB_FILES = $(PDK_ROOT)/fast.lib\n")
    assert flow.corner_libraries(config, tmp_path) == {"slow": tmp_path / "slow.lib", "fast": tmp_path / "fast.lib"}


def test_corner_libraries_missing(tmp_path):
    (tmp_path / "slow.lib").write_text("library () {}\n")
    config = tmp_path / "config.mk"
    config.write_text("export CORNERS = slow fast\nexport SLOW_LIB_FILES = $(PDK_ROOT)/slow.lib\n")
    with pytest.raises(flow.FlowError):
        flow.corner_libraries(config, tmp_path)
    config.write_text("export CORNERS = slow fast\nexport SLOW_LIB_FILES = $(PDK_ROOT)/slow.lib\n"
                      "export FAST_LIB_FILES = $(PDK_ROOT)/fast.lib\n")
    with pytest.raises(flow.FlowError):
        flow.corner_libraries(config, tmp_path)
