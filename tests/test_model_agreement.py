# ==============================================================================
# test_model_agreement.py  loop bench's model check on known loops
# ==============================================================================

import json
import shutil
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import agreement as bench  # noqa: E402
from behavioural_fits import Tuning  # noqa: E402
from model.loop import Parameters  # noqa: E402
from toplevel import T_REF  # noqa: E402

BAND = 6
F_VCO = 24 * 400e6
PS = 1e-12

# cycles between the large step and the small one, as in a settling run that takes its longest wait
POST_STEP = 120


def changed(params, held=1.0, kvco=1.0):
    """The parameters with the held gain scaled, or the tuning slope about 24 fref scaled."""
    data = asdict(params)
    data["held_gain_v"] = params.held_gain_v * held
    data["tuning_freq_hz"] = [[F_VCO + kvco * (f - F_VCO) for f in row] for row in params.tuning_freq_hz]
    return Parameters(**data)


def schedule(cycles=160):
    """Reference edges and the settling run's three events, each a quarter period after an edge.

    The small step follows the large one by POST_STEP cycles, as in a run that
    takes all of them to settle.
    """
    edges = np.arange(cycles) * T_REF
    quarter = T_REF / 4
    events = [("step", "phase", bench.STEP, edges[5] + quarter),
              ("small", "phase", bench.SMALL_STEP, edges[5 + POST_STEP] + quarter),
              ("frequency", "frequency", bench.FREQUENCY_STEP,
               edges[5 + POST_STEP + bench.COMPARE_EDGES + 2] + quarter)]
    return edges, events


def agreement(reference, model):
    """The bench's model_error_pct by window, with the reference loop standing in for the transistors."""
    edges, events = schedule()
    vtune = reference.lock_vtune(BAND, F_VCO)
    runs = [bench.Stepped([event], bench.model_lock_timing(reference, BAND, vtune), edges,
                          bench.model_run(reference, BAND, edges, event[2], [event])) for event in events[:1]]
    second = events[1:]
    runs.append(bench.Stepped(second, runs[0].lock_timing, edges,
                              bench.model_run(reference, BAND, edges, second[0][2], second)))
    for run_ in runs:
        keep = ~np.isnan(run_.errors)
        run_.edges, run_.errors = run_.edges[keep], run_.errors[keep]
    found = bench.held_to(model, BAND, vtune, runs)
    lock = found.pop("lock")
    return found, lock


@pytest.fixture(scope="module")
def nominal():
    return Parameters.nominal()


def test_the_same_loop_agrees(nominal):
    windows, lock = agreement(nominal, nominal)
    assert max(windows.values()) == pytest.approx(0, abs=1e-6)
    assert lock == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("held, kvco", [(0.7, 1.0), (1.3, 1.0), (1.0, 0.7), (1.0, 1.3)])
def test_a_gain_error_reads_over_the_limit(nominal, held, kvco):
    windows, lock = agreement(nominal, changed(nominal, held, kvco))
    assert max(*windows.values(), lock) > 20
    assert windows["small"] > 20


def test_a_kvco_of_the_wrong_sign_reads_over_the_limit(nominal):
    windows, lock = agreement(nominal, changed(nominal, kvco=-1.0))
    assert lock > 150
    assert max(*windows.values(), lock) > 20


def test_the_frequency_step_ramps_from_the_alter(nominal):
    edges, events = schedule()
    run = bench.model_run(nominal, BAND, edges, bench.SMALL_STEP, events[1:])
    begin = int(np.flatnonzero(edges > events[2][3])[0])
    ramp = bench.FREQUENCY_STEP / F_VCO * T_REF
    # the first stepped edge sees three quarters of a period of the offset, less what the loop took out
    assert 0 < run[begin] - run[begin - 1] <= 0.75 * ramp * 1.001


def recorded(tmp_path, params):
    """Stepped runs recorded from a known loop, in the loop bench's own file format."""
    edges, events = schedule()
    tuning = Tuning(band=BAND, table=[(0.2, 9.0e9), (1.0, 10.2e9)])
    lock = bench.model_lock_timing(params, BAND, tuning.lock_vtune())
    runs = []
    for chosen in (events[:1], events[1:]):
        errors = bench.model_run(params, BAND, edges, chosen[0][2], chosen)
        keep = ~np.isnan(errors)
        runs.append(bench.Stepped(chosen, lock, edges[keep], errors[keep]))
    path = tmp_path / "settling_tt.json"
    bench.record(path, tuning, runs)
    return path


def test_a_fit_is_held_to_a_recorded_run(tmp_path, nominal):
    path = recorded(tmp_path, nominal)
    assert max(bench.held_to_record(nominal, path).values()) == pytest.approx(0, abs=1e-6)
    assert max(bench.held_to_record(changed(nominal, held=2.0), path).values()) > 20


@pytest.mark.parametrize("text", ["{ not json", "{}", '{"band": 6, "vtune_lock_v": 0.4, "runs": []}',
                                  '{"band": 6, "vtune_lock_v": 0.4, "runs": [{"events": [], "lock_timing_s": 0,'
                                  ' "edges_s": [1, 2], "errors_s": [0]}]}'])
def test_a_garbled_record_fails(tmp_path, nominal, text):
    path = tmp_path / "settling_tt.json"
    path.write_text(text)
    with pytest.raises(ValueError, match="recorded settling run"):
        bench.held_to_record(nominal, path)


# ------------------------------------------------------------------------------
# Digest of the record's sources
# ------------------------------------------------------------------------------

def copy_sources(folder):
    """The sources of a record copied under folder, as in a clone at another path."""
    for path in bench.source_digests():
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / path, folder / path)
    return folder


def test_the_digest_covers_circuits_layout_and_bench():
    sources = bench.source_digests()
    assert "xschem/sspd.sch" in sources and "spice/pinsampler_analog.spice" in sources
    assert "layout/sspd.py" in sources and "layout/plot.py" not in sources
    assert "benches/loop.py" in sources and "benches/behavioural/loop_models.spice" in sources
    assert "benches/behavioural/README.md" not in sources
    assert not any(path.startswith(("model/", "build/")) for path in sources)


def test_two_clones_at_other_paths_give_one_digest(tmp_path):
    first = copy_sources(tmp_path / "a")
    second = copy_sources(tmp_path / "deeper" / "b")
    assert bench.source_digests(first) == bench.source_digests(second) == bench.source_digests()
    assert bench.digest(bench.source_digests(first)) == bench.digest(bench.source_digests(second))


def test_a_changed_source_refuses_the_record(tmp_path, nominal):
    clone = copy_sources(tmp_path / "clone")
    path = recorded(tmp_path, nominal)
    data = json.loads(path.read_text())
    sources = bench.source_digests(clone)
    assert data["sources"] == sources
    assert max(bench.held_to_record(nominal, path, clone).values()) == pytest.approx(0, abs=1e-6)

    sheet = clone / "xschem" / "sspd.sch"
    sheet.write_text(sheet.read_text().replace("w=9u", "w=18u", 1))
    with pytest.raises(ValueError, match=r"changed: xschem/sspd\.sch\)"):
        bench.held_to_record(nominal, path, clone)
    (clone / "layout" / "sspd.py").unlink()
    with pytest.raises(ValueError, match=r"changed: layout/sspd\.py, xschem/sspd\.sch\)"):
        bench.held_to_record(nominal, path, clone)


@pytest.mark.parametrize("drop", ["digest", "sources"])
def test_a_record_without_its_digest_is_refused(tmp_path, nominal, drop):
    path = recorded(tmp_path, nominal)
    data = json.loads(path.read_text())
    del data[drop]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="no digest of the sources"):
        bench.held_to_record(nominal, path)


def test_a_digest_that_does_not_match_its_sources_is_refused(tmp_path, nominal):
    path = recorded(tmp_path, nominal)
    data = json.loads(path.read_text())
    data["sources"]["xschem/sspd.sch"] = "0" * 64
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="no digest of the sources"):
        bench.held_to_record(nominal, path)


def test_a_tree_without_schematics_has_no_digest(tmp_path):
    with pytest.raises(ValueError, match="no schematic"):
        bench.source_digests(tmp_path)
