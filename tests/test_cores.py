import threading
import time

import pytest

from coilpa import cores


def test_runnable_reads_the_fourth_field():
    assert cores.runnable("2.10 1.50 0.90 7/512 12345\n") == 7
    assert cores.runnable("0.00 0.00 0.00 1/80 99") == 1


@pytest.mark.parametrize("text", ["", "2.10 1.50 0.90", "2.10 1.50 0.90 seven/512 1", "a b c 7 1"])
def test_runnable_refuses_garbled_text(text):
    assert cores.runnable(text) is None


def test_busy_leaves_out_the_reader_and_takes_the_most(tmp_path):
    path = tmp_path / "loadavg"
    path.write_text("1.0 1.0 1.0 5/100 1\n")
    assert cores.busy(path, samples=2, gap=0) == 4


def test_busy_of_a_missing_or_garbled_file(tmp_path):
    assert cores.busy(tmp_path / "none", samples=1, gap=0) is None
    (tmp_path / "loadavg").write_text("nothing here\n")
    assert cores.busy(tmp_path / "loadavg", samples=1, gap=0) is None


def crowd(gate, jobs=4, length=0.2):
    """Largest number of jobs inside the gate at once."""
    inside, most, lock = [0], [0], threading.Lock()

    def job():
        with gate:
            with lock:
                inside[0] += 1
                most[0] = max(most[0], inside[0])
            time.sleep(length)
            with lock:
                inside[0] -= 1

    threads = [threading.Thread(target=job) for _ in range(jobs)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return most[0]


def test_full_machine_runs_one_at_a_time():
    assert crowd(cores.Gate(4, cores=8, load=lambda: 8, poll=0.01)) == 1


def test_idle_machine_runs_up_to_the_limit():
    assert crowd(cores.Gate(3, cores=8, load=lambda: 0, poll=0.01), jobs=6) == 3


def test_unreadable_load_counts_as_full():
    assert crowd(cores.Gate(4, cores=8, load=lambda: None, poll=0.01)) == 1


def test_stopped_gate_turns_waiting_runs_away():
    gate = cores.Gate(2, cores=8, load=lambda: 8, poll=0.01)
    with gate:
        failures = []

        def waiting():
            try:
                with gate:
                    pass
            except cores.Stopped:
                failures.append(True)

        thread = threading.Thread(target=waiting)
        thread.start()
        time.sleep(0.05)
        gate.stop()
        thread.join(1)
    assert failures == [True]
