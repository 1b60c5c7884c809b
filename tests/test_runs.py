import os
import shutil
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


# ngspice

needs_ngspice = pytest.mark.skipif(
    shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"),
    reason="needs ngspice and PDK_ROOT",
)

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
tran 1p 2n
wrdata rc.txt v(a) v(b)
.endc
.end
"""


@needs_ngspice
def test_run_good_deck(tmp_path):
    folder = runs.run(RC_DECK, tmp_path / "rc")
    assert (folder / ".spiceinit").is_file()
    data = runs.read_wrdata(folder / "rc.txt", ["v(a)", "v(b)"], stop=2e-9, period=PERIOD, cycles=2)
    assert np.max(data["v(b)"]) > 0.9


@needs_ngspice
def test_run_failed_measure_fails(tmp_path):
    deck = RC_DECK.replace("wrdata", "meas tran late find v(b) at=5n\nwrdata")
    with pytest.raises(runs.RunError, match="ngspice error|measure failed") as failure:
        runs.run(deck, tmp_path / "rc")
    assert failure.value.folder == tmp_path / "rc"


@needs_ngspice
def test_run_stopped_by_step_limit_fails(tmp_path):
    deck = RC_DECK.replace("tran 1p 2n", "stop after 100\ntran 1p 2n")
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
