import sys
import time

EVERY = 5.0         # seconds before the first line and between lines


class Progress:
    """Lines on stderr while a long run goes on, so that stdout keeps only the result."""

    def __init__(self, label, every=None, clock=time.monotonic):
        self.label = label
        self.every = EVERY if every is None else every
        self.clock = clock
        self.start = clock()
        self.next = self.start + self.every

    def due(self):
        return self.clock() >= self.next

    def say(self, text):
        now = self.clock()
        self.next = now + self.every
        print(f"{self.label}: {text}, {now - self.start:.0f} s", file=sys.stderr, flush=True)
