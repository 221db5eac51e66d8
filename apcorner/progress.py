"""One status line a cell and arc: the probes done out of the probes planned so far."""

import sys
import threading


class Progress:
    """Rewrites its line on a terminal after every probe; elsewhere prints it once, when the arc ends.

    The plan grows when refinement adds grid points, so the second number can rise
    while a table is measured.
    """

    def __init__(self, stream=None):
        self.stream = stream or sys.stderr
        self.live = hasattr(self.stream, "isatty") and self.stream.isatty()
        self.lock = threading.Lock()
        self.label = None
        self.done = 0
        self.planned = 0

    def start(self, label, planned=0):
        self.label = label
        self.done = 0
        self.planned = planned
        self.show()

    def expect(self, batch):
        """A batch of this many probes is about to run; the plan covers at least that."""
        with self.lock:
            self.planned = max(self.planned, self.done + batch)
            self.show()

    def step(self):
        with self.lock:
            self.done += 1
            self.show()

    def line(self):
        return f"{self.label}: {self.done}/{self.planned} probes"

    def show(self):
        if self.live and self.label is not None:
            self.stream.write(f"\r{self.line()}\033[K")
            self.stream.flush()

    def finish(self):
        if self.live:
            self.stream.write(f"\r{self.line()}\033[K\n")
        else:
            self.stream.write(f"{self.line()}\n")
        self.stream.flush()
        self.label = None
