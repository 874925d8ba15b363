import threading
import time

import pytest

from vilscale.spice import run as runner


@pytest.mark.parametrize("slots", [1, 2])
def test_slots_bound_the_ngspice_processes_at_once(monkeypatch, tmp_path, slots):
    running, most = [0], [0]
    lock = threading.Lock()

    def start(deck_path, folder, log_path):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        return 0

    monkeypatch.setattr(runner, "_start", start)
    monkeypatch.setattr(runner, "SLOTS", None)
    runner.use_slots(threading.BoundedSemaphore(slots))
    threads = [threading.Thread(target=runner._ngspice, args=(None, tmp_path, tmp_path / "log")) for _ in range(5)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert most[0] == slots


def test_without_slots_nothing_waits(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(runner, "_start", lambda *arguments: calls.append(arguments) or 0)
    monkeypatch.setattr(runner, "SLOTS", None)
    assert runner._ngspice(None, tmp_path, tmp_path / "log") == 0 and len(calls) == 1
