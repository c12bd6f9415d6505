"""Side runs of a command bench, started only on cores that nothing else is using.

signoff gives each bench run one core. A bench with independent simulations always runs one of them, and runs
more beside it only while fewer tasks are runnable than the machine has cores. Under a full sign-off every core
is taken, so a bench's simulations follow one another; in a fault run, which leaves cores idle, they go side by
side. Crowding more simulations than cores onto the machine made each of them slower by half.
"""

import os
import threading
import time
from pathlib import Path

LOADAVG = Path("/proc/loadavg")
SAMPLES = 5
SAMPLE_GAP = 0.1
POLL = 1.0


def runnable(text):
    """Tasks runnable now, from the text of /proc/loadavg, or None if it can't be read."""
    fields = text.split()
    if len(fields) < 4 or "/" not in fields[3]:
        return None
    count = fields[3].split("/")[0]
    return int(count) if count.isdigit() else None


def busy(path=LOADAVG, samples=SAMPLES, gap=SAMPLE_GAP):
    """Most tasks runnable beside the caller over a few samples; None if /proc/loadavg can't be read."""
    found = []
    for number in range(samples):
        try:
            count = runnable(path.read_text())
        except OSError:
            return None
        if count is None:
            return None
        found.append(count - 1)
        if number < samples - 1:
            time.sleep(gap)
    return max(found)


class Stopped(Exception):
    """A simulation that was waiting for a core when its bench gave up."""


class Gate:
    """Lets one simulation of a bench run at any time, and up to limit while the machine has idle cores.

    A load that can't be read counts as a full machine, so the simulations then follow one another.
    """

    def __init__(self, limit, cores=None, load=busy, poll=POLL):
        self.limit = limit
        self.cores = cores or os.cpu_count() or 1
        self.load = load
        self.poll = poll
        self.running = 0
        self.stopped = False
        self.lock = threading.Lock()

    def stop(self):
        """Turns away every simulation that still waits."""
        self.stopped = True

    def __enter__(self):
        while True:
            with self.lock:
                if self.stopped:
                    raise Stopped("the bench stopped before this simulation found a core")
                if self.running == 0:
                    self.running += 1
                    return self
                if self.running < self.limit:
                    others = self.load()
                    if others is not None and others < self.cores:
                        self.running += 1
                        return self
            time.sleep(self.poll)

    def __exit__(self, *failure):
        with self.lock:
            self.running -= 1
        return False
