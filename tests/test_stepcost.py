import numpy as np

from measure import stepcost


def record(tmp_path):
    time = np.linspace(0, 4e-6, 4001)
    # a logic net that rises at 1 us and falls at 3 us, and a denser stretch of steps after the rise
    logic = np.where((time > 1e-6) & (time < 3e-6), 1.8, 0.0)
    path = tmp_path / "cost.txt"
    with path.open("w") as handle:
        handle.write("time v(xdut.xphase.done1)\n")
        for t, v in zip(time, logic):
            handle.write(f"{t:.9e} {v:.3f}\n")
    return path


def test_each_step_goes_to_the_latest_crossing(tmp_path):
    names, data = stepcost.read_wrdata(record(tmp_path))
    events = stepcost.events(names, data, 1.8)
    assert [label for _, label in events] == ["done1 rise", "done1 fall"]
    counts, quiet, total = stepcost.attribute(data[:, 0], events, 0.0, 4e-6, maxstep=0.5e-6)
    assert total == 4000
    assert quiet == 0
    assert counts["start"] == 1000
    assert counts["done1 rise"] == 2000
    assert counts["done1 fall"] == 1000


def test_close_events_merge_into_the_first(tmp_path):
    events = [(1e-6, "tr1 fall"), (1.02e-6, "tr2 rise"), (2e-6, "tr2 fall")]
    assert stepcost.clusters(events, 60e-9) == [(1e-6, "tr1 fall"), (2e-6, "tr2 fall")]


def test_steps_at_the_maximum_step_count_as_quiet(tmp_path):
    time = np.arange(0, 5e-6, 0.5e-6)
    counts, quiet, total = stepcost.attribute(time, [], 0.0, 5e-6, maxstep=0.5e-6)
    assert quiet == total == len(time) - 1
