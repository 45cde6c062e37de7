from pathlib import Path

from scripts import check_op

CASES = Path(__file__).resolve().parent / "cases" / "check_op"


def test_clean_runs_pass(capsys):
    assert check_op.main([str(CASES / "clean")]) == 0
    assert "pass, 0 runs" in capsys.readouterr().out


def test_one_fallback_among_clean_runs_fails(capsys):
    assert check_op.main([str(CASES / "fallback")]) == 1
    out = capsys.readouterr().out
    assert "fail, 1 runs" in out and str(Path("fallback") / "b" / "run.log") in out


def test_folder_without_logs_fails(tmp_path):
    assert check_op.main([str(tmp_path)]) == 1


def test_no_folder_fails():
    assert check_op.main([]) == 1
