import shutil

import pytest

from icetap import budget

CASES = budget.Path(__file__).resolve().parent / "cases" / "budget"


def ran(tmp_path, deck):
    """Phases of one of the test decks, run through ngspice with an empty start-up file."""
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(CASES / deck, folder / "run.sp")
    (tmp_path / ".spiceinit").write_text("")
    scratch = tmp_path / "scratch"
    scratch.mkdir()
    return budget.phases(budget.run(folder, tmp_path, scratch))


# PHASES OF A LOG
def test_phase_is_the_difference_of_its_rusage_blocks():
    [phase] = budget.phases((CASES / "one_phase.txt").read_text())
    assert phase.command == "tran 5p 16n"
    assert phase.span == pytest.approx(16e-9)
    assert (phase.points, phase.iterations) == (3220, 8333)
    assert phase.seconds == pytest.approx(60.08)
    assert phase.load_seconds == pytest.approx(49.37)


@pytest.mark.parametrize("log, says", [("garbled.txt", "holds no number"), ("no_end.txt", "no end"),
                                       ("no_load.txt", "load_seconds"), ("no_span.txt", "lacks")])
def test_broken_log_fails(log, says):
    with pytest.raises(budget.BudgetError, match=says):
        budget.phases((CASES / log).read_text())


def test_log_without_phases_fails():
    with pytest.raises(budget.BudgetError, match="no costed phase"):
        budget.phases("Total analysis time (seconds) = 3.0\n")


def test_deck_without_analysis_fails():
    with pytest.raises(budget.BudgetError, match="no analysis"):
        budget.instrument((CASES / "no_analysis.sp").read_text())


# NGSPICE
# A resistive divider has nothing for the step control to refine, so ngspice steps at the
# largest step it may take (1 ns): 100 ns take about 100 points.
def test_divider_steps_at_its_largest_step(tmp_path):
    first, second = ran(tmp_path, "divider.sp")
    assert first.command == "tran 1n 100n" and second.command == "tran 1n 50n"
    assert first.span == pytest.approx(100e-9) and second.span == pytest.approx(50e-9)
    assert 100 <= first.points <= 110
    assert 50 <= second.points <= 60
    assert first.iterations >= first.points


def test_halved_or_doubled_point_count_is_caught(tmp_path):
    first, _ = ran(tmp_path, "divider.sp")
    for scaled in (first.points / 2, first.points * 2):
        assert not 100 <= scaled <= 110


def test_dot_analysis_gets_its_own_control_block(tmp_path):
    [phase] = ran(tmp_path, "dot_tran.sp")
    assert phase.command == "run"
    assert phase.span == pytest.approx(20e-9)


def test_missing_run_folder_fails(tmp_path):
    assert budget.main([str(tmp_path / "nothing")]) == 2


def test_deck_that_ngspice_refuses_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="ngspice exited"):
        ran(tmp_path, "broken.sp")


def test_ac_phase_has_no_span(tmp_path):
    [phase] = ran(tmp_path, "divider_ac.sp")
    assert phase.command.startswith("ac ") and phase.span == 0 and phase.points == 0
