# Operating-point options of the loop decks on mocked runs

import pytest

import loop
from pllbench import spice


def failing_runs(monkeypatch, messages):
    calls = []

    def run_once(options):
        calls.append(options)
        if len(calls) <= len(messages):
            raise spice.SimulationError(messages[len(calls) - 1])
        return {"time": [0.0], "vint": [0.4]}

    monkeypatch.setattr(loop, "check_preset", lambda data, preset: None)
    return calls, run_once


def test_options_wrap_round_from_the_last_that_worked(monkeypatch):
    stop = "ngspice run loop_free1 failed: doAnalyses: TRAN:  Timestep too small; time = 9.2e-10"
    calls, run_once = failing_runs(monkeypatch, [stop, "Error: Transient op failed, timestep too small"])
    operating = {"preset": 0.4, "options_index": len(loop.OPERATING_POINT_OPTIONS) - 1}
    loop.run_converging(run_once, "free", operating)
    assert calls[0] == loop.OPERATING_POINT_OPTIONS[-1]
    assert calls[1:] == list(loop.OPERATING_POINT_OPTIONS[:2])
    assert operating["options_index"] == 1


def test_other_errors_are_not_retried(monkeypatch):
    calls, run_once = failing_runs(monkeypatch, ["ngspice run loop_free0 failed: no such vector v(fb)"])
    with pytest.raises(spice.SimulationError):
        loop.run_converging(run_once, "free", {"preset": 0.4})
    assert len(calls) == 1


def test_every_option_failing_fails(monkeypatch):
    count = len(loop.OPERATING_POINT_OPTIONS)
    calls, run_once = failing_runs(monkeypatch, ["Error: Transient op failed"] * count)
    with pytest.raises(spice.SimulationError):
        loop.run_converging(run_once, "free", {"preset": 0.4})
    assert sorted(calls) == sorted(loop.OPERATING_POINT_OPTIONS)


def test_transistor_runs_step_through_their_own_options(monkeypatch):
    calls = []

    def run(deck, name):
        calls.append(next(line for line in deck.splitlines() if line.startswith(".options")))
        if len(calls) == 1:
            raise spice.SimulationError("ngspice run loop_free0 failed: Error: Transient op failed")

    monkeypatch.setattr(loop, "loop_deck", lambda *args: f".options {args[4]}\n")
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "read_wrdata", lambda path, names: {"time": [0.0], "vint": [0.4]})
    monkeypatch.setattr(loop, "check_preset", lambda data, preset: None)
    operating = {"preset": 0.4}
    loop.transistor_run(1.2, 1.5, operating, 45e-9, "loop_free0")
    assert calls == [f".options {options}" for options in loop.TRANSISTOR_OPTIONS[:2]]
    assert operating["options_index"] == 1
