"""Simulation slots shared by every bench process on the machine.

signoff runs benches and corners side by side, and some benches run simulations in parallel, so the
count of simulations at once is kept here. A slot is an exclusive lock on one of COUNT files, which
the system releases when its holder exits. A bench process holds one slot for its whole life and
takes more only while they are free, so it never waits on another bench's extra workers.
"""

import fcntl
import os
import tempfile
import threading
import time
from contextlib import contextmanager
from pathlib import Path

COUNT = 8
FOLDER = Path(os.environ.get("ELDRING_SLOTS", Path(tempfile.gettempdir()) / "eldring-slots"))
POLL = 0.2

_local = threading.local()
_process = None


def try_take():
    """An open, locked slot file, or None when every slot is held."""
    FOLDER.mkdir(parents=True, exist_ok=True)
    for index in range(COUNT):
        handle = open(FOLDER / f"slot{index}", "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            return handle
        except BlockingIOError:
            handle.close()
    return None


def take():
    while (handle := try_take()) is None:
        time.sleep(POLL)
    return handle


def holding():
    return getattr(_local, "handle", None) is not None


@contextmanager
def held():
    """A slot for the calling thread over the block, unless it holds one already."""
    if holding():
        yield
        return
    handle = take()
    _local.handle = handle
    try:
        yield
    finally:
        _local.handle = None
        handle.close()


def hold_process():
    """One slot for this process until it exits, held by the calling (main) thread."""
    global _process
    if _process is None:
        _process = take()
    _local.handle = _process


def map(function, items):
    """[function(item) for item in items], with extra threads on slots that are free at once.

    The calling thread works through the items too, on its own slot, and the first exception in item
    order is raised after every thread has stopped.
    """
    items = list(items)
    results = [None] * len(items)
    errors = {}
    queue = list(range(len(items)))
    lock = threading.Lock()

    def next_index():
        with lock:
            return queue.pop(0) if queue else None

    def run_one(index):
        try:
            results[index] = function(items[index])
        except Exception as error:  # noqa: BLE001 - raised again by the caller
            errors[index] = error

    def work():
        while (index := next_index()) is not None:
            run_one(index)

    def extra(handle):
        _local.handle = handle
        try:
            work()
        finally:
            _local.handle = None
            handle.close()

    def spread():
        while len(queue) > 1 + sum(thread.is_alive() for thread in threads) and (handle := try_take()) is not None:
            thread = threading.Thread(target=extra, args=(handle,), daemon=True)
            thread.start()
            threads.append(thread)

    threads = []
    with held():
        spread()
        while (index := next_index()) is not None:
            run_one(index)
            spread()
    for thread in threads:
        thread.join()
    if errors:
        raise errors[min(errors)]
    return results


def together(jobs):
    """Results of the callables in jobs, run as map runs its items."""
    return map(lambda job: job(), jobs)
