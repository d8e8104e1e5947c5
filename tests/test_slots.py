import threading
import time

import pytest

from eldring import slots


@pytest.fixture(autouse=True)
def own_folder(private_slots):
    private_slots(3)


def test_slots_are_exclusive_across_open_files():
    held = [slots.try_take() for _ in range(3)]
    assert all(held)
    assert slots.try_take() is None
    held[1].close()
    again = slots.try_take()
    assert again is not None
    for handle in held[:1] + held[2:] + [again]:
        handle.close()


def test_map_keeps_order_and_the_count():
    running, peak = [0], [0]
    lock = threading.Lock()

    def work(item):
        with lock:
            running[0] += 1
            peak[0] = max(peak[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        return item * item

    assert slots.map(work, range(10)) == [item * item for item in range(10)]
    assert 1 < peak[0] <= 3


def test_map_runs_alone_when_no_slot_is_free():
    others = [slots.try_take() for _ in range(2)]
    names = set()

    def work(item):
        names.add(threading.current_thread().name)
        time.sleep(0.01)
        return item

    assert slots.map(work, range(6)) == list(range(6))
    assert names == {threading.current_thread().name}
    for handle in others:
        handle.close()


def test_map_raises_the_first_failure_in_order():
    def work(item):
        if item in (2, 5):
            raise ValueError(f"item {item}")
        return item

    with pytest.raises(ValueError, match="item 2"):
        slots.map(work, range(8))


def test_held_inside_held_takes_one_slot():
    with slots.held():
        with slots.held():
            others = [slots.try_take(), slots.try_take()]
            assert all(others)
            assert slots.try_take() is None
    for handle in others:
        handle.close()


def test_together_calls_each_job():
    assert slots.together([lambda: 1, lambda: "two", lambda: [3]]) == [1, "two", [3]]
