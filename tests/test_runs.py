from pathlib import Path

import numpy as np
import pytest

from herecov.sim import runs

CASES = Path(__file__).parent / "cases" / "runs"
COLUMNS = ["v(pck1)", "i(vpck1)", "v(y1)"]
PERIOD = 1e-9


def read(name, stop=2e-9, cycles=2, columns=COLUMNS):
    return runs.read_wrdata(CASES / name, columns, stop=stop, period=PERIOD, cycles=cycles)


# log

def test_good_log_passes():
    runs.check_log(CASES / "good.out")


@pytest.mark.parametrize(
    "name, reason",
    [
        ("aborted.out", "timestep too small"),
        ("measure_failed.out", "ngspice error"),
        ("error.out", "ngspice error"),
        ("step_limit.out", "step limit"),
    ],
)
def test_bad_log_fails(name, reason):
    with pytest.raises(runs.RunError, match=reason) as failure:
        runs.check_log(CASES / name)
    assert failure.value.folder == CASES


def test_measure_failure_without_error_line_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(" meas tran tdelay trig v(pck1) val=0.6 rise=1 targ v(y1) val=0.6 rise=40 failed!\n")
    with pytest.raises(runs.RunError, match="measure failed"):
        runs.check_log(log)


def test_abort_without_timestep_line_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 2113\ntran simulation(s) aborted\n")
    with pytest.raises(runs.RunError, match="transient aborted"):
        runs.check_log(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(runs.RunError, match="no log"):
        runs.check_log(tmp_path / "run.log")


# wrdata

def test_good_data_reads():
    data = read("good.txt")
    assert list(data) == ["time", *COLUMNS]
    assert len(data["time"]) == 9
    assert data["time"][-1] == pytest.approx(2e-9)
    assert np.max(data["v(pck1)"]) == pytest.approx(1.2)


def test_exact_stop_time_passes():
    read("good.txt", stop=2e-9)


def test_stop_time_within_print_rounding_passes():
    read("good.txt", stop=2e-9 * (1 + 1e-12))


def test_stop_time_just_past_data_fails():
    with pytest.raises(runs.RunError, match="short of the stop time"):
        read("good.txt", stop=2e-9 * (1 + 1e-6))


def test_data_one_step_short_fails():
    with pytest.raises(runs.RunError, match="short of the stop time"):
        read("short.txt")


def test_one_cycle_more_than_asked_fails():
    with pytest.raises(runs.RunError, match="3 whole cycles, expected 2"):
        read("long.txt")


def test_one_cycle_fewer_than_asked_fails():
    with pytest.raises(runs.RunError, match="2 whole cycles, expected 3"):
        read("good.txt", cycles=3)


def test_cycles_as_asked_pass():
    read("long.txt", stop=3e-9, cycles=3)


def test_garbled_number_fails():
    with pytest.raises(runs.RunError, match="line 5 does not parse"):
        read("garbled.txt")


def test_missing_column_fails():
    with pytest.raises(runs.RunError, match=r"no column i\(vpck1\)"):
        read("missing_column.txt")


def test_short_line_fails(tmp_path):
    lines = (CASES / "good.txt").read_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:3])
    data = tmp_path / "chain.txt"
    data.write_text("\n".join(lines) + "\n")
    with pytest.raises(runs.RunError, match="line 4 has 3 fields"):
        runs.read_wrdata(data, COLUMNS, stop=2e-9, period=PERIOD, cycles=2)


def test_not_a_number_fails(tmp_path):
    text = (CASES / "good.txt").read_text().replace("1.190000000000000e+00", "nan", 1)
    data = tmp_path / "chain.txt"
    data.write_text(text)
    with pytest.raises(runs.RunError, match="not finite"):
        runs.read_wrdata(data, COLUMNS, stop=2e-9, period=PERIOD, cycles=2)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(runs.RunError, match="no data file"):
        runs.read_wrdata(tmp_path / "chain.txt", COLUMNS, stop=2e-9, period=PERIOD, cycles=2)


# step limit

RC_DECK = """\
rc step
V1 a 0 pulse(0 1 0 10p 10p 0.49n 1n)
R1 a b 1k
C1 b 0 10f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
stop after 100000
tran 1p 2n
wrdata rc.txt v(a) v(b)
.endc
.end
"""


def deck_without(line):
    assert line in RC_DECK
    return RC_DECK.replace(line, "")


def test_step_limit_before_tran_is_read():
    assert runs.check_step_limit(RC_DECK, "rc") == 100000


def test_step_limit_in_capitals_is_read():
    assert runs.check_step_limit(RC_DECK.replace("stop after", "STOP AFTER").replace("tran", "TRAN"), "rc") == 100000


def test_lower_of_two_step_limits_is_read():
    deck = RC_DECK.replace("stop after 100000", "stop after 100000\nstop after 5000")
    assert runs.check_step_limit(deck, "rc") == 5000


@pytest.mark.parametrize(
    "deck",
    [
        deck_without("stop after 100000\n"),
        RC_DECK.replace("stop after 100000\ntran 1p 2n", "tran 1p 2n\nstop after 100000"),
        RC_DECK.replace("stop after 100000", "* stop after 100000"),
        RC_DECK.replace("stop after 100000", "stop when time > 2n"),
        RC_DECK.replace("stop after 100000", "stop after 1e5"),
        RC_DECK.replace("stop after 100000", "stop after 0"),
        RC_DECK.replace("stop after 100000", "stop after 100000\ndelete all"),
    ],
    ids=["none", "after tran", "commented out", "in seconds", "not a whole count", "zero", "deleted"],
)
def test_transient_without_step_limit_is_refused(deck):
    with pytest.raises(runs.RunError, match="no 'stop after N' step limit in .control before 'tran 1p 2n'"):
        runs.check_step_limit(deck, "rc")


def test_tran_card_without_control_block_is_refused():
    deck = RC_DECK[: RC_DECK.index(".control")] + ".tran 1p 2n\n.end\n"
    with pytest.raises(runs.RunError, match="a .tran card and no .control block"):
        runs.check_step_limit(deck, "rc")


def test_tran_card_run_needs_step_limit():
    deck = RC_DECK.replace("C1 b 0 10f", "C1 b 0 10f\n.tran 1p 2n").replace("tran 1p 2n\nwrdata", "run\nwrdata")
    assert runs.check_step_limit(deck, "rc") == 100000
    with pytest.raises(runs.RunError, match="step limit in .control before 'run'"):
        runs.check_step_limit(deck.replace("stop after 100000\n", ""), "rc")


@pytest.mark.parametrize("analysis", ["op", "dc V1 0 1 0.1"])
def test_deck_without_transient_needs_no_step_limit(analysis):
    deck = deck_without("stop after 100000\n").replace("tran 1p 2n", analysis)
    assert runs.check_step_limit(deck, "rc") is None


def test_run_refuses_a_deck_without_step_limit_before_ngspice(tmp_path, monkeypatch):
    started = []
    monkeypatch.setattr(runs.subprocess, "run", lambda *args, **kwargs: started.append(args))
    with pytest.raises(runs.RunError, match="no 'stop after N' step limit") as failure:
        runs.run(deck_without("stop after 100000\n"), tmp_path / "rc")
    assert failure.value.folder == tmp_path / "rc"
    assert started == []
    assert not (tmp_path / "rc").exists()


# ngspice

needs_ngspice = pytest.mark.usefixtures("ngspice")


@needs_ngspice
def test_run_good_deck(tmp_path):
    folder = runs.run(RC_DECK, tmp_path / "rc")
    assert (folder / ".spiceinit").is_file()
    data = runs.read_wrdata(folder / "rc.txt", ["v(a)", "v(b)"], stop=2e-9, period=PERIOD, cycles=2)
    assert np.max(data["v(b)"]) > 0.9


@needs_ngspice
def test_run_of_operating_point_without_step_limit(tmp_path):
    deck = deck_without("stop after 100000\n").replace("tran 1p 2n\nwrdata rc.txt v(a) v(b)", "op\nprint v(b)")
    folder = runs.run(deck, tmp_path / "rc")
    assert "v(b) = 0" in (folder / runs.LOG_NAME).read_text()


@needs_ngspice
def test_run_with_clean_log_and_nonzero_exit_fails(tmp_path):
    deck = RC_DECK.replace("wrdata rc.txt v(a) v(b)", "wrdata rc.txt v(a) v(b)\nquit 3")
    with pytest.raises(runs.RunError, match="ngspice exited with 3") as failure:
        runs.run(deck, tmp_path / "rc")
    assert failure.value.folder == tmp_path / "rc"
    runs.check_log(tmp_path / "rc" / runs.LOG_NAME)


@needs_ngspice
def test_run_failed_measure_fails(tmp_path):
    deck = RC_DECK.replace("wrdata", "meas tran late find v(b) at=5n\nwrdata")
    with pytest.raises(runs.RunError, match="ngspice error|measure failed") as failure:
        runs.run(deck, tmp_path / "rc")
    assert failure.value.folder == tmp_path / "rc"


@needs_ngspice
def test_run_stopped_by_step_limit_fails(tmp_path):
    deck = RC_DECK.replace("stop after 100000", "stop after 100")
    with pytest.raises(runs.RunError, match="step limit"):
        runs.run(deck, tmp_path / "rc")


@needs_ngspice
def test_run_aborted_transient_fails(tmp_path):
    deck = RC_DECK.replace("R1 a b 1k", "B1 b 0 I = v(b) > 0.5 ? -1e3*v(b) : 1e3*(v(b)-v(a))")
    with pytest.raises(runs.RunError, match="timestep too small"):
        runs.run(deck, tmp_path / "rc")


def test_run_refuses_a_folder_in_use(tmp_path):
    (tmp_path / "notes.txt").write_text("keep\n")
    with pytest.raises(runs.RunError, match="not a run folder"):
        runs.run(RC_DECK, tmp_path)
    assert (tmp_path / "notes.txt").is_file()


BENCHES = sorted((Path(__file__).parents[1] / "herecov" / "sim" / "benches").glob("*.sp"))


@pytest.mark.parametrize("deck", BENCHES, ids=[deck.name for deck in BENCHES])
def test_every_committed_bench_bounds_its_transient(deck):
    assert runs.check_step_limit(deck.read_text(), deck.parent) is not None
