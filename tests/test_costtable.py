import pytest

from measure import costtable


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_counts_each_log_under_its_bench(tmp_path, capsys):
    write(tmp_path / "spec" / "dc" / "tt" / "run.log",
          "Accepted timepoints = 1000\nRejected timepoints = 400\nTransient analysis time = 5.0\n")
    write(tmp_path / "spec" / "dc" / "ss" / "run.log",
          "Accepted timepoints = 3000\nTransient analysis time = 15.0\n")
    write(tmp_path / "spec" / "cmfb" / "tt" / "run.log", "No. of Data Rows : 250\n")
    write(tmp_path / "spec" / "cmfb" / "tt" / "post.log", "cm1_cycles = 3\n")
    table = costtable.collect([tmp_path])
    assert table["dc"] == [2, 4000, 20.0, 0]
    assert table["cmfb"] == [1, 250, 0.0, 1]
    costtable.main([str(tmp_path)])
    out = capsys.readouterr().out
    assert "| dc | 2 | 4,000 | 0.3 min | 5.00 |" in out
    assert "(1 untimed) | n/a |" in out


def test_a_folder_without_counts_fails(tmp_path):
    write(tmp_path / "spec" / "dc" / "tt" / "post.log", "density = 0.75\n")
    with pytest.raises(SystemExit):
        costtable.collect([tmp_path])


def test_a_missing_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        costtable.collect([tmp_path / "absent"])
