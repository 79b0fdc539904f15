# Verdicts and counts read by the logic bench

import pytest

import logic


def test_passing_case_reads_as_pass():
    output = "cold_32: lock after 18.140 us\ncase cold_32 pass (0 failed checks)\n"
    assert logic.case_verdict("cold_32", output) is True


def test_failing_case_reads_as_fail():
    output = "check failed: wrong_modulus: lock declared\ncase wrong_modulus fail (2 failed checks)\n"
    assert logic.case_verdict("wrong_modulus", output) is False


def test_pass_with_failed_checks_reads_as_fail():
    assert logic.case_verdict("x", "case x pass (1 failed checks)\n") is False


@pytest.mark.parametrize("output", ["", "case cold_32 passed\n", "check failed: x\n",
                                    "case cold_32 pass (some failed checks)\n"])
def test_missing_or_garbled_verdict_is_an_error(output):
    with pytest.raises(logic.BenchError):
        logic.case_verdict("cold_32", output)


def test_reset_count_is_read(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "run", lambda command, cwd: (0, "reset_tb: 218 samples\nunknown_outputs = 3\n"))
    assert logic.reset_test(tmp_path) == 3


@pytest.mark.parametrize("result", [(0, "reset_tb: 218 samples\n"), (0, "unknown_outputs = x\n"),
                                    (1, "unknown_outputs = 0\n")])
def test_reset_test_that_cannot_run_fails(tmp_path, monkeypatch, result):
    monkeypatch.setattr(logic, "run", lambda command, cwd: result)
    with pytest.raises(logic.BenchError):
        logic.reset_test(tmp_path)
