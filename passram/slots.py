"""The extra slots that the macro and model commands of one signoff run share.

signoff runs one job a slot on six slots (SLOTS in the Makefile). A command that starts more than
one ngspice process at a time runs its first in its own slot and each further one only while it
holds one of the two extra slots, so that no more than eight ngspice processes run at once
(doc/ci_cost.rst). An extra slot is an flock on a file in the run's spec folder, the parent of
every bench's corner folders ($SIGNOFF_DIR is OUT/spec/BENCH/CORNER), so the commands of one
signoff run share them and a planted fault's own run, in its own folder, has its own.
"""
import fcntl
import threading
from pathlib import Path

EXTRA_SLOTS = 2


def pool_folder(signoff_dir):
    """The folder of the extra slots for a command run in signoff_dir (OUT/spec/BENCH/CORNER)."""
    return Path(signoff_dir).resolve().parents[1]


class ExtraSlots:
    """count extra slots, each an flock on a file in folder."""

    def __init__(self, folder, count=EXTRA_SLOTS):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        self.paths = [folder / f"extra_slot{k}.lock" for k in range(count)]

    def take(self):
        """An open, locked slot file, or None when every slot is held."""
        for path in self.paths:
            handle = open(path, "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                return handle
            except BlockingIOError:
                handle.close()
        return None

    @staticmethod
    def give(handle):
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()


def side_by_side(own, beside, pool, count=EXTRA_SLOTS):
    """own() in this thread, and the functions of beside in a thread of their own for each extra
    slot of pool that is free at the start: such a lane runs the next waiting function of beside
    until none waits, then gives its slot back. Whatever still waits once own has ended runs in
    this thread, which asks for a slot again for the ones behind it. Returns own's result and the
    list of beside's results in their order. Every started function ends before the first error
    is raised, and no function starts after an error."""
    slots = ExtraSlots(pool, count)
    results = [None] * len(beside)
    waiting = list(range(len(beside)))
    errors, threads = [], []
    lock = threading.Lock()

    def next_one():
        with lock:
            return waiting.pop(0) if waiting and not errors else None

    def call(k):
        try:
            results[k] = beside[k]()
        except Exception as error:  # raised in the calling thread once every lane has ended
            with lock:
                errors.append(error)

    def lane(handle):
        try:
            while (k := next_one()) is not None:
                call(k)
        finally:
            ExtraSlots.give(handle)

    def start_lanes():
        """A lane for each waiting function, while free slots last."""
        with lock:
            wanted = len(waiting)
        for _ in range(wanted):
            handle = slots.take()
            if handle is None:
                return
            thread = threading.Thread(target=lane, args=(handle,))
            threads.append(thread)
            thread.start()

    try:
        start_lanes()
        result = own()
        while (k := next_one()) is not None:
            start_lanes()
            call(k)
    finally:
        for thread in threads:
            thread.join()
    if errors:
        raise errors[0]
    return result, results
