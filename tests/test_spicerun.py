# Run helper tests
import math
import sys
from pathlib import Path

import pytest

from model import spicerun, waveform

CASES = Path(__file__).resolve().parent / "cases"


def deck(name):
    return (CASES / f"{name}.sp").read_text()


# Real ngspice runs

def test_rc_delay_matches_time_constant(tmp_path):
    log = spicerun.run(deck("run_rc"), tmp_path, "rc")
    figures = spicerun.measures(log, required=["delay_ps"])
    assert figures["delay_ps"] == pytest.approx(1e3 * math.log(2), rel=0.01)
    assert (tmp_path / ".spiceinit").read_text().splitlines()[0] == "set num_threads=1"


def test_a_run_at_either_level_gives_the_same_delay(tmp_path, monkeypatch):
    monkeypatch.setitem(spicerun._LEVEL, "process", spicerun.FIRST)
    log = spicerun.run(deck("run_rc"), tmp_path / "first", "rc")
    assert spicerun.measures(log, required=["delay_ps"])["delay_ps"] == pytest.approx(1e3 * math.log(2), rel=0.01)
    monkeypatch.setitem(spicerun._LEVEL, "process", spicerun.NORMAL)
    log = spicerun.run(deck("run_rc"), tmp_path, "rc")
    assert spicerun.measures(log, required=["delay_ps"])["delay_ps"] == pytest.approx(1e3 * math.log(2), rel=0.01)


@pytest.mark.parametrize("name", ["rc_pairs.txt", "rc_single.txt"])
def test_rc_waveform_agrees_with_measure(tmp_path, name):
    log = spicerun.run(deck("run_rc"), tmp_path, "rc")
    delay_ps = spicerun.measures(log, required=["delay_ps"])["delay_ps"]
    t, (vin, vout) = waveform.read_wrdata(tmp_path / name, 2)
    edges = waveform.crossings(t, vin, 0.5), waveform.crossings(t, vout, 0.5)
    assert 1e12 * (edges[1][0] - edges[0][0]) == pytest.approx(delay_ps, rel=1e-3)


def test_failed_measure_raises(tmp_path):
    with pytest.raises(RuntimeError, match="lost_ns"):
        spicerun.run(deck("run_failed_measure"), tmp_path, "lost")


def test_syntax_error_raises(tmp_path):
    with pytest.raises(RuntimeError, match="exited with"):
        spicerun.run(deck("run_syntax_error"), tmp_path, "broken")


# Log scanning and parsing

@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22",
    "Warning: singular matrix:  check node out",
    "Error: no such vector v(nope)",
    " .meas tran bad trig v(in) val=5 rise=1 targ v(out) val=0.5 rise=1 failed!",
])
def test_offending_lines_are_found(line):
    assert spicerun._offending_line(f"tpd = 1e-9\n{line}\nend\n") == line.strip()


def test_clean_log_passes():
    assert spicerun._offending_line("gain = 3.5\nNo. of Data Rows : 2032\n") is None


def test_measures_parse_first_number(tmp_path):
    log = tmp_path / "sample.log"
    log.write_text("tpd                 =  2.316825e-11 targ=  1.7e-09 trig=  1.0e-09\n"
                   "f_ghz = 4.012\n"
                   "Total analysis time (seconds) = 0.0132\n")
    figures = spicerun.measures(log, required="f_ghz")
    assert figures["tpd"] == 2.316825e-11 and figures["f_ghz"] == 4.012
    assert "Total" not in figures


def test_measures_missing_required(tmp_path):
    log = tmp_path / "sample.log"
    log.write_text("tpd = 1e-9\n")
    with pytest.raises(RuntimeError, match="f_ghz"):
        spicerun.measures(log, required=["tpd", "f_ghz"])


def test_measures_reject_nan_and_missing_log(tmp_path):
    log = tmp_path / "sample.log"
    log.write_text("tpd = nan\n")
    with pytest.raises(RuntimeError, match="finite"):
        spicerun.measures(log)
    with pytest.raises(RuntimeError, match="no such log"):
        spicerun.measures(tmp_path / "absent.log")


# Signoff environment

def test_header_and_netlist(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert spicerun.header_and_netlist() == (header, netlist)


def test_header_and_netlist_unset_or_missing(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(RuntimeError, match="SIGNOFF_NETLIST is not set"):
        spicerun.header_and_netlist()
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(RuntimeError, match="SIGNOFF_NETLIST names a missing file"):
        spicerun.header_and_netlist()


def test_bench_main_turns_a_failure_into_exit_one(capsys):
    def broken():
        raise ValueError("no lock point")

    assert spicerun.bench_main("spur", broken) == 1
    assert capsys.readouterr().err.strip() == "spur: failed: no lock point"
    assert spicerun.bench_main("spur", lambda: 0) == 0
    with pytest.raises(ZeroDivisionError):
        spicerun.bench_main("spur", lambda: 1 / 0)


def test_side_by_side_keeps_order():
    import time

    def late(value, delay):
        time.sleep(delay)
        return value

    assert spicerun.side_by_side([(late, ("a", 0.05)), (late, ("b", 0.0))]) == ["a", "b"]
    assert spicerun.side_by_side([(late, ("b", 0.0)), (late, ("a", 0.05))]) == ["b", "a"]


# Machine slots shared by every bench process

def test_machine_slot_hands_out_each_slot_once(tmp_path):
    with spicerun.machine_slot(2, tmp_path) as first, spicerun.machine_slot(2, tmp_path) as second:
        assert sorted([first, second]) == [0, 1]


def test_machine_slot_waits_while_every_slot_is_held(tmp_path):
    import threading
    taken = threading.Event()

    def other():
        with spicerun.machine_slot(1, tmp_path):
            taken.set()

    with spicerun.machine_slot(1, tmp_path):
        thread = threading.Thread(target=other)
        thread.start()
        assert not taken.wait(4 * spicerun.SLOT_POLL)
    assert taken.wait(20 * spicerun.SLOT_POLL)
    thread.join()


def test_machine_slot_is_free_again_after_a_failed_run(tmp_path):
    with pytest.raises(RuntimeError):
        with spicerun.machine_slot(1, tmp_path):
            raise RuntimeError("run failed")
    with spicerun.machine_slot(1, tmp_path) as index:
        assert index == 0


@pytest.mark.parametrize("count", [0, -1])
def test_machine_slot_without_slots_fails(tmp_path, count):
    with pytest.raises(ValueError, match="at least one"):
        with spicerun.machine_slot(count, tmp_path):
            pass


def wait_for_marks(folder, count):
    import time
    for _ in range(500):
        if len(list(folder.glob("wait*-*"))) >= count:
            return
        time.sleep(0.01)
    raise AssertionError(f"fewer than {count} runs marked themselves as waiting")


@pytest.mark.parametrize("levels", [(spicerun.FIRST, spicerun.NORMAL), (2, spicerun.NORMAL), (2, spicerun.FIRST)])
@pytest.mark.parametrize("started", ["higher first", "lower first"])
def test_machine_slot_leaves_a_free_slot_to_the_higher_level(tmp_path, levels, started):
    import threading
    import time
    higher, lower = levels
    order = []
    held = spicerun.machine_slot(1, tmp_path)
    held.__enter__()

    def run(level):
        with spicerun.machine_slot(1, tmp_path, level=level):
            order.append(level)

    threads = [threading.Thread(target=run, args=(level,))
               for level in ((higher, lower) if started == "higher first" else (lower, higher))]
    for thread in threads:
        thread.start()
    wait_for_marks(tmp_path, 2)
    time.sleep(4 * spicerun.SLOT_POLL)
    assert order == []
    held.__exit__(None, None, None)
    for thread in threads:
        thread.join()
    assert order == [higher, lower]
    assert not list(tmp_path.glob("wait*-*"))


def test_a_stale_mark_holds_nobody_back(tmp_path):
    (tmp_path / f"wait{spicerun.FIRST}-1-1").write_text("")
    with spicerun.machine_slot(1, tmp_path, level=spicerun.NORMAL) as index:
        assert index == 0
    assert not list(tmp_path.glob("wait*-*"))


# CPU time of the runs

def test_a_busy_child_counts_its_own_cpu_time(tmp_path):
    busy = "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end: pass\nprint('done')"
    code, out, err, user, system = spicerun.run_counted([sys.executable, "-c", busy], tmp_path)
    assert code == 0 and out.strip() == "done" and err == ""
    assert 0.4 <= user + system < 0.6


def test_an_idle_child_counts_no_cpu_time(tmp_path):
    code, *_, user, system = spicerun.run_counted([sys.executable, "-c", "import time; time.sleep(0.4)"], tmp_path)
    assert code == 0 and user + system < 0.2


def test_exit_code_and_error_output_come_back(tmp_path):
    code, out, err, *_ = spicerun.run_counted(
        [sys.executable, "-c", "import sys; sys.stderr.write('bad'); sys.exit(3)"], tmp_path)
    assert code == 3 and err == "bad"


def test_runs_add_to_the_record_and_the_figures(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun, "_CPU", {"runs": 0, "seconds": 0.0})
    spicerun.count_cpu(tmp_path, "first", 1.5, 0.25)
    spicerun.count_cpu(tmp_path, "second", 0.5, 0.0)
    spicerun.add_cpu(3, 10.0)
    assert (tmp_path / spicerun.CPU_RECORD).read_text() == "first,1.500,0.250\nsecond,0.500,0.000\n"
    lines = spicerun.cpu_lines()
    assert lines[:2] == ["ngspice_runs = 5", "ngspice_cpu_s = 12.2"]
    assert lines[2].startswith("cpu_s = ") and spicerun.cpu_lines(ngspice=False) == lines[2:]


def test_an_ngspice_run_is_counted(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun, "_CPU", {"runs": 0, "seconds": 0.0})
    spicerun.run(deck("run_rc"), tmp_path, "rc")
    assert spicerun._CPU["runs"] == 1 and spicerun._CPU["seconds"] > 0
    assert (tmp_path / spicerun.CPU_RECORD).read_text().startswith("rc,")


@pytest.mark.parametrize("runs, seconds", [(-1, 1.0), (1.5, 1.0), (1, float("nan")), (1, -2.0)])
def test_garbled_child_figures_fail(runs, seconds):
    with pytest.raises(ValueError, match="no count"):
        spicerun.add_cpu(runs, seconds)


def test_garbled_run_times_fail(tmp_path):
    with pytest.raises(ValueError, match="not times"):
        spicerun.count_cpu(tmp_path, "rc", float("nan"), 0.0)
