import re
import subprocess
from pathlib import Path

from measure.checks import ngspice_environment, require_mode
from measure.waves import MeasureError

# lines of ngspice's output that end a bench
ERRORS = re.compile(r"\berror\b|fatal|aborted|no such vector|timestep too small|singular matrix", re.I)


class Pipe:
    """One interactive ngspice process on a deck, so the kit is parsed once for every run of the deck.
    Each batch of commands ends with an echoed marker, and its output is read up to that marker."""

    def __init__(self, deck, log, cwd=None):
        self.name = log
        self.log = open(log, "w")
        self.marker = 0
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p", str(deck)], cwd=cwd or Path(deck).parent, stdin=subprocess.PIPE,
                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=ngspice_environment())
        except OSError as error:
            self.log.close()
            raise MeasureError(f"cannot start ngspice: {error}") from error
        try:
            text = self.read("set num_threads=1", "set nomoremode", "set wr_singlescale", "set wr_vecnames")
            require_mode("".join(text), self.name)
            self.judge(text)
        except MeasureError:
            self.close()
            raise

    def run(self, *commands):
        text = self.read(*commands)
        self.judge(text)
        return "".join(text)

    def read(self, *commands):
        self.marker += 1
        tag = f"@@done{self.marker}"
        try:
            self.process.stdin.write("\n".join(commands) + f"\necho {tag}\n")
            self.process.stdin.flush()
        except OSError as error:
            raise MeasureError(f"ngspice went away: {error}") from error
        text = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(text))
                self.log.flush()
                raise MeasureError(f"ngspice stopped before finishing its commands (exit {self.process.poll()})")
            if line.strip() == tag:
                break
            text.append(line)
        self.log.write("".join(text))
        self.log.flush()
        return text

    @staticmethod
    def judge(text):
        for line in text:
            if ERRORS.search(line):
                raise MeasureError(f"ngspice: {line.strip()}")

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.log.close()

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except OSError:
                pass
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()
