# ----------------------------------------------------------------------------
# test_cores.py: the command benches' shared core pool
# ----------------------------------------------------------------------------
"""benches/macro.py Cores: a bench's runs hold its own core or a pool token, never more at once."""
import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import macro  # noqa: E402


def _peak(cores, n_jobs, hold=0.05):
    """Most runs inside cores.core() at once, over n_jobs threads."""
    now, peak, lock = [0], [0], threading.Lock()

    def job():
        with cores.core():
            with lock:
                now[0] += 1
                peak[0] = max(peak[0], now[0])
            time.sleep(hold)
            with lock:
                now[0] -= 1

    threads = [threading.Thread(target=job) for _ in range(n_jobs)]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    return peak[0]


def test_pool_bounds_runs(tmp_path):
    (tmp_path / "core_1").touch()
    (tmp_path / "core_2").touch()
    assert _peak(macro.Cores(tmp_path), 6) == 3      # own core + two tokens


def test_empty_pool_runs_one_at_a_time(tmp_path):
    assert _peak(macro.Cores(tmp_path), 4) == 1


def test_token_taken_by_another_bench(tmp_path):
    (tmp_path / "core_1").touch()
    other = macro.Cores(tmp_path)
    fd = other._token()                              # a second bench holds the only token
    try:
        assert _peak(macro.Cores(tmp_path), 4) == 1
    finally:
        import os
        os.close(fd)
    assert _peak(macro.Cores(tmp_path), 4) == 2


def test_missing_pool_fails(tmp_path):
    with pytest.raises(RuntimeError):
        with macro.Cores(tmp_path / "nowhere").core():
            pass
