"""Cost table of the bench runs from their own logs."""

from scripts import ci_cost


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_table_orders_runs_and_lists_missing(tmp_path):
    write(tmp_path / "tulsyn" / "spec" / "pfd" / "tt" / "run.log", "reset_pulse_ps = 230\ncpu: 12.5 s\n")
    write(tmp_path / "tulsyn" / "spec" / "lock" / "tt" / "command.log",
          "trim: 200.0 s CPU, 210.0 s wall\ncpu: trim 200 s, lock 900 s\ncpu: 1130.0 s\n")
    write(tmp_path / "tulsyn" / "spec" / "loop" / "ss_hot" / "command.log", "loop: crashed\n")
    rows, missing = ci_cost.table(tmp_path)
    assert [(row[2], row[0]) for row in rows] == [("lock", 1130.0), ("pfd", 12.5)]
    assert [log.parent.name for log in missing] == ["ss_hot"]


def test_label_summary_is_not_a_total(tmp_path):
    write(tmp_path / "cp" / "spec" / "cp_dc" / "tt" / "run.log", "cpu: trim 5 s\n")
    rows, missing = ci_cost.table(tmp_path)
    assert rows == [] and len(missing) == 1


def test_missing_folder_fails(tmp_path, capsys):
    assert ci_cost.main([str(tmp_path / "none")]) == 1
    assert "there is no" in capsys.readouterr().out
