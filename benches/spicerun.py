# ==============================================================================
# spicerun.py  ngspice runs and figures of the loop benches
# ==============================================================================

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import loopmeasure
from model.fit import trouble

# Time steps. The transistor oscillator's frequency depends on the step, so
# every run with it uses T_STEP. Runs on the model tank gain nothing from a
# limit above T_STEP_MODEL, where the truncation error takes over, and their
# lock timing there moves 0.2 ps against a 6 ps limit.
T_STEP         = 3e-12
T_STEP_MODEL   = 10e-12


class SpiceError(Exception):
    pass


# ------------------------------------------------------------------------------
# Progress and figures
# ------------------------------------------------------------------------------

PROGRESS = None


def follow(path):
    """Write progress lines to path, which make loop shows while the run goes on."""
    global PROGRESS
    PROGRESS = Path(path)
    PROGRESS.unlink(missing_ok=True)


def progress(text):
    """A line of progress.log in the run folder, which make loop shows while the run goes on."""
    if PROGRESS is not None:
        with open(PROGRESS, "a") as stream:
            stream.write(text + "\n")


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"{Path(sys.argv[0]).name}: {', '.join(missing)} not set; run it through signoff")
    return tuple(Path(os.environ[name]) for name in names)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def figure(name, value, digits):
    print(f"{name} = {value:.{digits}f}", flush=True)


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def saved_nodes(saves):
    """The node voltages and source currents that a list of vector expressions reads."""
    found = re.findall(r"\b[vi]\([^()]+\)", " ".join(saves))
    return [vector for vector in dict.fromkeys(found) if vector != "v(0)"]


def deck_text(name, header, netlist, body, stop, step, saves, control=""):
    # KLU would run these decks a little faster, but its operating point of the
    # top level can fail or run on without end where Sparse converges.
    return (f"* {name}\n.include {header}\n.include {netlist}\n{body}"
            f".save {' '.join(saved_nodes(saves))}\n"
            f".options method=trap\n.tran {step:.3e} {stop:.6e} 0 {step:.3e}\n{control}.end\n")


def run(folder, name, header, netlist, body, stop, saves, step=T_STEP):
    """One batch run, returning the saved vectors by name as (time, value) pairs."""
    deck, data, log = (folder / f"{name}.{kind}" for kind in ("sp", "data", "log"))
    data.unlink(missing_ok=True)
    control = f".control\nset num_threads=1\nrun\nwrdata {data.name} {' '.join(saves)}\n.endc\n"
    deck.write_text(deck_text(name, header, netlist, body, stop, step, saves, control))
    progress(f"{name}: {stop * 1e9:.2f} ns in one run, log {log}")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    # A transient op in place of the operating point drops the .ic holds.
    failure = trouble(log.read_text(errors="replace"), op_fallback=False)
    if done.returncode != 0 or failure or not data.exists():
        reason = failure or f"exit {done.returncode}"
        raise SpiceError(f"ngspice failed in {name} ({reason}), see {log}")
    return dict(zip(saves, loopmeasure.read_wrdata(data)))


class Session:
    """ngspice in pipe mode, for a run that stops, is looked at, altered and resumed."""

    def __init__(self, folder, name, header, netlist, body, stop, saves, step=T_STEP, settings=()):
        self.folder, self.name, self.count, self.started, self.stop = folder, name, 0, False, stop
        self.cpu = 0.0
        deck = folder / f"{name}.sp"
        deck.write_text(deck_text(name, header, netlist, body, stop, step, saves))
        self.log = open(folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT)
        self.command("set num_threads=1")
        for setting in settings:
            self.command(f"set {setting}")

    def command(self, text):
        self.count += 1
        mark = f"@@{self.count}@@"
        try:
            self.process.stdin.write(f"{text}\necho {mark}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            self.fail("ngspice stopped")
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.rstrip().endswith(mark) and "echo" not in line:
                break
            lines.append(line)
        else:
            self.fail("ngspice stopped")
        failure = trouble("".join(lines), op_fallback=False)
        if failure:
            self.fail(failure)

    def fail(self, reason):
        self.close()
        raise SpiceError(f"ngspice failed in {self.name} ({reason}), see {self.folder / self.name}.log")

    def advance(self, stop):
        """Run on to the first time point after stop."""
        progress(f"{self.name}: on to {stop * 1e9:.2f} of at most {self.stop * 1e9:.2f} ns, "
                 f"log {self.folder / self.name}.log")
        self.command("delete all")
        self.command(f"stop when time > {stop:.6e}")
        self.command("resume" if self.started else "run")
        self.started = True

    def alter(self, text):
        self.command(f"alter {text}")

    def vectors(self, saves):
        data = self.folder / f"{self.name}.data"
        data.unlink(missing_ok=True)
        self.command(f"wrdata {data.name} {' '.join(saves)}")
        return dict(zip(saves, loopmeasure.read_wrdata(data)))

    def close(self):
        """End ngspice and keep the CPU time it took."""
        if self.process.returncode is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.log.write(self.process.stdout.read())
            _, status, usage = os.wait4(self.process.pid, 0)
            self.process.returncode = os.waitstatus_to_exitcode(status)
            self.cpu = usage.ru_utime + usage.ru_stime
        if not self.log.closed:
            self.log.close()
