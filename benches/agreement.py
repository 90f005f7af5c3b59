# ==============================================================================
# agreement.py  loop model held to the stepped transistor runs
# ==============================================================================

import hashlib
import json
import math
import os
import subprocess
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

import loopmeasure
from spicerun import SpiceError, progress
from toplevel import F_REF, F_TARGET, ROOT, T_REF

# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

STEP           = 30e-12
SMALL_STEP     = 5e-12
FREQUENCY_STEP = 5e6
COMPARE_EDGES  = 10


# ------------------------------------------------------------------------------
# Loop model of the model bench
# ------------------------------------------------------------------------------

class ModelFit:
    """model.fit at this corner, the model bench's own decks and code, in a process beside the runs.

    Its runs start in lock and stay there, so the fit leaves out the VCO
    restart and the helper (model.fit --locked), which the model then refuses.
    """

    def __init__(self, header, netlist, folder):
        self.folder = folder / "model"
        self.folder.mkdir(exist_ok=True)
        self.out = self.folder / "params.json"
        self.out.unlink(missing_ok=True)
        self.log = self.folder / "fit.log"
        corner, temp = os.environ.get("SIGNOFF_CORNER", "tt"), os.environ.get("SIGNOFF_TEMP", "27")
        command = [sys.executable, "-m", "model.fit", str(header), str(netlist), str(self.folder),
                   "--out", str(self.out), "--locked",
                   "--generated-by", f"model.fit --locked in benches/loop.py at {corner}, {temp} C, "
                                     f"folder {self.folder}"]
        with open(self.log, "w") as stream:
            self.process = subprocess.Popen(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        progress(f"model fit: running beside the transistor runs, log {self.log}")

    def result(self):
        """The fitted parameters and the CPU seconds of the fit with its ngspice runs."""
        from model.loop import Parameters

        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        if self.process.returncode != 0 or not self.out.exists():
            raise SpiceError(f"the model fit failed (exit {self.process.returncode}), see {self.log}")
        return Parameters.load(self.out), usage.ru_utime + usage.ru_stime


def model_lock_timing(params, band, vtune):
    """The model's stable lock point as sampling edge minus the VCO's rising crossing, in seconds.

    The model's phase leads the fitted tank sine by the held voltage's phase,
    and the timed crossing is where that sine falls through zero.
    """
    points = params.lock_phases(1.0 if params.kvco(band, vtune) >= 0 else -1.0, params.amplitude(band, vtune))
    if not points.size:
        raise SpiceError("the fitted detector has no stable lock point")
    held_phase = float(params.notes.get("held_phase_rad", 0.0)) / (2 * math.pi)
    cycles = (points[0] - held_phase - 0.5 + 0.5) % 1.0 - 0.5
    return cycles / float(params.frequency(band, vtune))


def with_offset(params, offset):
    """The parameters with every tuning curve moved by offset hertz."""
    from model.loop import Parameters

    data = asdict(params)
    data["tuning_freq_hz"] = [[value + offset for value in row] for row in params.tuning_freq_hz]
    return Parameters(**data)


def model_run(params, band, edges, start_error, events):
    """The model through the events of a run, from lock at its first stepped edge.

    The model starts with the run's error at that edge and meets every later
    event as the run did: a reference step as a jump of its VCO phase at the
    first edge after the alter, a frequency step from the period in which it
    was altered, by the share of that period left after the alter. Returns
    the model's timing error at every edge, NaN before the first.
    """
    from model.loop import Controls, Loop

    first = int(np.flatnonzero(edges > events[0][3])[0])
    loop = Loop(params, fref_hz=F_REF)
    loop.start_locked(band, float(start_error))
    controls = Controls(band=band, bias_en=True, vco_en=True, sspd_en=True, fll_en=False, fll_clr=True,
                        div_rst=False, vtmon_en=True, drv_en=True)
    jumps = {int(np.flatnonzero(edges > time)[0]): size for _, kind, size, time in events[1:] if kind == "phase"}
    offsets = {}
    for _, kind, size, time in events:
        if kind == "frequency":
            last = int(np.flatnonzero(edges < time)[-1])
            offsets[last] = size * (edges[last + 1] - time) / T_REF
            offsets[last + 1] = size
    model = np.full(edges.size, np.nan)
    for edge in range(first, edges.size):
        if edge in jumps:
            loop.phase += jumps[edge] * float(params.frequency(band, loop.vtune))
        if edge in offsets:
            loop.params = with_offset(params, offsets[edge])
        model[edge] = loop.cycle(controls).timing_error_s
    return model


def step_windows(edges, errors, model, events):
    """Model against run in the window of each event, in percent, by the event's name.

    Each trajectory is taken from its own error just ahead of the event, so
    that an earlier difference does not count twice. A phase step's window
    is its first stepped edge and COMPARE_EDGES more, whose open-loop error
    is the step. A frequency step's window is the COMPARE_EDGES edges after
    it, whose open-loop error is the phase ramp of the step since the alter.
    """
    found = {}
    for name, kind, size, time in events:
        begin = int(np.flatnonzero(edges > time)[0])
        if kind == "phase":
            window = slice(begin, begin + COMPARE_EDGES + 1)
            run, ahead = errors[window] - (errors[begin] - size), model[window] - (model[begin] - size)
            open_loop = np.full(COMPARE_EDGES + 1, size)
        else:
            window = slice(begin, begin + COMPARE_EDGES)
            run, ahead = errors[window] - errors[begin - 1], model[window] - model[begin - 1]
            open_loop = (edges[window] - time) * size / F_TARGET
        if run.size != open_loop.size:
            raise SpiceError(f"the run ends inside the window of its {name} step")
        found[name] = loopmeasure.model_error_pct(run, ahead, open_loop)
    return found


# ------------------------------------------------------------------------------
# Stepped runs and their record
# ------------------------------------------------------------------------------

@dataclass
class Stepped:
    """A settling run's timing against its own lock, from the edge before its first event on."""
    events: list
    lock_timing: float
    edges: np.ndarray
    errors: np.ndarray

    @classmethod
    def of(cls, top, result):
        crossings = loopmeasure.rising_crossings(*result.columns[top.vco_signal()])
        edges, timing = loopmeasure.timing_series(crossings, top.sampling_edges(result.columns))
        keep = edges > result.events[0][3] - T_REF
        return cls(result.events, result.lock_timing, edges[keep], timing[keep] - result.lock_timing)


def held_to(params, band, vtune, runs):
    """Model against stepped runs: lock error and each event's window, in percent, by name."""
    found = {}
    for run_ in runs:
        first = int(np.flatnonzero(run_.edges > run_.events[0][3])[0])
        model = model_run(params, band, run_.edges, run_.errors[first], run_.events)
        found |= step_windows(run_.edges, run_.errors, model, run_.events)
    found["lock"] = loopmeasure.lock_error_pct(model_lock_timing(params, band, vtune), runs[0].lock_timing,
                                               1 / F_TARGET)
    return found


def record(path, tuning, runs, root=ROOT):
    """The stepped runs from their first event on, with the digest of their sources, for a later model fit."""
    corner, temp = os.environ.get("SIGNOFF_CORNER", "tt"), float(os.environ.get("SIGNOFF_TEMP") or 27)
    sources = source_digests(root)
    path.write_text(json.dumps(
        {"generated_by": f"benches/loop.py (make recorded), settling and step runs at {corner}, {temp:g} C",
         "corner": corner, "temp_c": temp, "band": tuning.band, "vtune_lock_v": tuning.lock_vtune(),
         "digest": digest(sources), "sources": sources,
         "runs": [{"events": run_.events, "lock_timing_s": run_.lock_timing, "edges_s": run_.edges.tolist(),
                   "errors_s": run_.errors.tolist()} for run_ in runs]}, indent=1) + "\n")


def held_to_record(params, path, root=ROOT):
    """Model against recorded stepped runs: lock error and each window, in percent, by name.

    A record made from other sources than those under root is refused, with
    the files that differ.
    """
    try:
        data = json.loads(Path(path).read_text())
        runs = [Stepped([(str(name), str(kind), float(size), float(time)) for name, kind, size, time in run_["events"]],
                        float(run_["lock_timing_s"]), np.array(run_["edges_s"], float),
                        np.array(run_["errors_s"], float)) for run_ in data["runs"]]
        band, vtune = int(data["band"]), float(data["vtune_lock_v"])
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: not a recorded settling run ({error})") from None
    if not runs or any(run_.edges.size != run_.errors.size or not run_.events for run_ in runs):
        raise ValueError(f"{path}: not a recorded settling run (edges, errors or events missing)")
    recorded = data.get("sources")
    if not isinstance(recorded, dict) or not recorded or data.get("digest") != digest(recorded):
        raise ValueError(f"{path}: the record carries no digest of the sources that made it, "
                         f"so it is not read; make it again with make recorded")
    changed = stale_sources(recorded, source_digests(root))
    if changed:
        raise ValueError(f"{path}: the record was made from other sources than these, so it is not read "
                         f"(changed: {', '.join(changed)}); make it again with make recorded")
    return held_to(params, band, vtune, runs)


# ------------------------------------------------------------------------------
# Sources of the recorded runs
# ------------------------------------------------------------------------------
# The circuits, the layout scripts of the drawn cells, the behavioural models
# and the loop bench's own code make the runs. The model fit is what is held
# to them, so model/ is left out.

RECORD_SOURCES = ("xschem/*.sch", "spice/*.spice", "benches/behavioural/*.spice", "benches/loop.py",
                  "benches/loopmeasure.py", "benches/spicerun.py", "benches/toplevel.py",
                  "benches/behavioural_fits.py")


def source_digests(root=ROOT):
    """SHA-256 of each source of the recorded runs by its path in the project, read from the working tree."""
    root = Path(root)
    paths = {path for pattern in RECORD_SOURCES for path in root.glob(pattern) if path.is_file()}
    # a drawn cell has a layout script named after its schematic
    paths |= {root / "layout" / f"{sheet.stem}.py" for sheet in root.glob("xschem/*.sch")
              if (root / "layout" / f"{sheet.stem}.py").is_file()}
    if not any(path.suffix == ".sch" for path in paths):
        raise ValueError(f"no schematic under {root / 'xschem'}, so the sources of a record cannot be read")
    return {path.relative_to(root).as_posix(): hashlib.sha256(path.read_bytes()).hexdigest()
            for path in sorted(paths)}


def digest(sources):
    """One SHA-256 over the paths and digests of the sources."""
    text = "".join(f"{path} {value}\n" for path, value in sorted(sources.items()))
    return hashlib.sha256(text.encode()).hexdigest()


def stale_sources(recorded, present):
    """Paths whose digest differs between two sets of sources, or that only one of them holds."""
    return sorted(path for path in recorded.keys() | present.keys() if recorded.get(path) != present.get(path))
