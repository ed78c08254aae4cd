# ------------------------------------------------------------------------------
# spicewatch.py : stop an ngspice run that falls back on its transient op
# ------------------------------------------------------------------------------
# When gmin and source stepping fail, ngspice looks for the operating point
# with a pseudo-transient. With a ring held by its .ic under the whole divider
# that ran for over an hour at ff_n40C_1v89 (design failure 75), so a bench
# that cannot use such a start stops the run as soon as the log shows it.

import threading

TRANSIENT_OP = "Transient op started"
EVERY = 2.0                 # s between looks at the log


class TransientOpWatch:
    """Kills process once log_path holds TRANSIENT_OP; refused tells whether
    it did. Use as a context manager around the wait for the process."""

    def __init__(self, log_path, process, every=EVERY):
        self.log_path, self.process, self.every = log_path, process, every
        self.ended, self.refused = threading.Event(), threading.Event()
        self.thread = threading.Thread(target=self.watch, daemon=True)

    def watch(self):
        while not self.ended.wait(self.every):
            if TRANSIENT_OP in self.log_path.read_text(errors="replace"):
                self.refused.set()
                self.process.kill()
                return

    def __enter__(self):
        self.thread.start()
        return self

    def __exit__(self, *exc):
        self.ended.set()
        self.thread.join()
        return False
