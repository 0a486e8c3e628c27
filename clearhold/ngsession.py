"""Interactive ngspice session through a pipe"""
import os
import re
import subprocess

# echoed after every command, so that each reply is read whole
MARK = "@@clearhold-done@@"
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SessionError(RuntimeError):
    """ngspice failed, or replied with something that cannot be read."""


class Session:
    def __init__(self, deck, cwd=None, log=None):
        self.log = open(log, "w") if log else None
        # Read signoff's start-up file where it is set, since it sets the
        # kit's compatibility mode; elsewhere read none.
        args = ["ngspice", "-p"]
        if not os.environ.get("SPICE_USERINIT_DIR"):
            args.append("-n")
        self.proc = subprocess.Popen(
            args + [os.path.basename(deck)],
            cwd=cwd or os.path.dirname(os.path.abspath(deck)),
            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.cmd("set num_threads=1")

    def cmd(self, text):
        """Send commands; return ngspice's reply up to the marker."""
        if self.proc.poll() is not None:
            raise SessionError(f"ngspice has exited (code {self.proc.returncode})")
        self.proc.stdin.write(text.rstrip("\n") + f"\necho {MARK}\n")
        self.proc.stdin.flush()
        lines = []
        for line in self.proc.stdout:
            if self.log:
                self.log.write(line)
            if line.strip() == MARK:
                break
            lines.append(line)
        else:
            raise SessionError("ngspice ended before replying to: " + text.strip())
        reply = "".join(lines)
        for bad in ("Error", "error:", "singular matrix", "Timestep too small",
                    "simulation(s) aborted"):
            if bad in reply:
                raise SessionError(f"ngspice: {bad!r} after {text.strip()!r}:\n{reply[-2000:]}")
        return reply

    def value(self, expr):
        """The value of a scalar expression (e.g. the last point of a vector)."""
        reply = self.cmd(f"print {expr}")
        found = re.findall(r"^" + re.escape(expr) + r"\s*=\s*(" + _NUM + r")\s*$",
                           reply, flags=re.M | re.I)
        if len(found) != 1:
            raise SessionError(f"cannot read a number for {expr!r} in {reply!r}")
        return float(found[0])

    def last(self, vector):
        """The last point of a vector of the current plot."""
        return self.value(f"{vector}[length({vector})-1]")

    def run_to(self, t, first=False):
        """Run (first) or resume the transient until time passes t (seconds)."""
        self.cmd("delete all")
        self.cmd(f"stop when time > {t:.6e}")
        self.cmd("run" if first else "resume")
        now = self.last("time")
        if now < t:
            raise SessionError(f"transient stopped at {now:.4e} s before {t:.4e} s")
        return now

    def close(self):
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.flush()
            except BrokenPipeError:
                pass
            self.proc.wait(timeout=60)
        if self.log:
            self.log.close()
