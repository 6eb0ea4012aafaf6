import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import cpu_table  # noqa: E402


def write_log(folder, relative, text):
    path = folder / relative / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_totals_by_group(tmp_path):
    write_log(tmp_path, "spec/loop/tt", "lock_error_ppm = 6.3\ncpu_s = 1200.5\n")
    write_log(tmp_path, "spec/ring/ss_cwire_3e-16", "cpu_s = 300\n")
    write_log(tmp_path, "faults/pump_mirror/spec/model/ss", "bw_mhz = 4.1\ncpu_s = 60\n")
    runs = cpu_table.bench_runs(tmp_path)
    assert ("spec", "ring", "ss_cwire_3e-16", 300.0) in runs
    lines, totals, missing = cpu_table.table(runs)
    assert totals == {"spec": pytest.approx(1500.5), "faults/pump_mirror/spec": pytest.approx(60.0)}
    assert missing == []
    assert lines[-1].startswith("total of every bench run: 1560 CPU-seconds")


def test_a_run_without_its_cpu_line_is_named(tmp_path, capsys):
    write_log(tmp_path, "spec/loop/tt", "cpu_s = 10\n")
    write_log(tmp_path, "spec/sequence/ff", "Traceback (most recent call last):\n")
    assert cpu_table.main([str(tmp_path)]) == 1
    assert "spec sequence ff" in capsys.readouterr().out


def test_a_fault_run_without_its_cpu_line_does_not_fail(tmp_path):
    write_log(tmp_path, "spec/loop/tt", "cpu_s = 10\n")
    write_log(tmp_path, "faults/x/spec/pump/tt", "no figures\n")
    assert cpu_table.main([str(tmp_path)]) == 0


def test_garbled_cpu_line_counts_as_missing(tmp_path):
    write_log(tmp_path, "spec/loop/tt", "cpu_s = fast\n")
    assert cpu_table.bench_runs(tmp_path)[0][3] is None


def test_no_logs_fail(tmp_path):
    with pytest.raises(SystemExit):
        cpu_table.main([str(tmp_path)])
