"""1b. The project's own binding numbers (spec/library.yaml, read by the main job) against the
specification (../shared/spec/library.yaml): every value there present and equal here; a
copy nudged just past each kind of difference must fail; a clone with nothing beside it reads
its own file."""
import copy

import pytest
import yaml

from cellsynth import spec
from conftest import ROOT, run_py


def test_project_values_are_the_specification():
    assert spec.spec_path() == ROOT / "spec" / "library.yaml"
    assert spec.differences(spec.spec(), spec.shared_spec()) == []


def _leaves(d, path=()):
    if isinstance(d, dict):
        for k, v in d.items():
            yield from _leaves(v, path + (k,))
    elif isinstance(d, list):
        for i, v in enumerate(d):
            yield from _leaves(v, path + (i,))
    else:
        yield path, d


def _set(d, path, value):
    for k in path[:-1]:
        d = d[k]
    d[path[-1]] = value


def _nudged(v):
    if isinstance(v, bool):
        return not v
    if isinstance(v, (int, float)):
        return v + (abs(v) * 1e-6 or 1e-9)          # the smallest change still differs
    return f"{v}x"


@pytest.mark.parametrize("path", [p for p, _ in _leaves(spec.shared_spec())], ids=str)
def test_each_value_nudged_is_found(path):
    own = copy.deepcopy(spec.spec())
    ref = spec.shared_spec()
    v = dict(_leaves(ref))[path]
    _set(own, path, _nudged(v))
    bad = spec.differences(own, ref)
    assert len(bad) == 1 and bad[0].startswith(".".join(map(str, path)).split(".")[0]), bad


def test_missing_key_and_extra_key():
    own = copy.deepcopy(spec.spec())
    del own["ddpl"]["delta_ps"]
    assert spec.differences(own, spec.shared_spec()) == ["ddpl.delta_ps: missing, spec 500"]
    own = copy.deepcopy(spec.spec())
    own["ddpl"]["extra_of_ours"] = 1            # the project may hold more than the spec
    assert spec.differences(own, spec.shared_spec()) == []


def test_numbers_compare_as_numbers():
    assert spec.differences({"a": 2}, {"a": 2.0}) == []
    assert spec.differences({"a": True}, {"a": 1}) != []
    assert spec.differences({"a": [1, 2]}, {"a": [1, 2, 3]}) != []


def test_lone_clone_reads_its_own_file(tmp_path):
    """No shared/ beside: the main job's reader still has every value; the comparison says
    what is missing and stops."""
    env = {"UDPL_SHARED_SPEC": str(tmp_path / "nowhere.yaml"), "UDPL_SPEC": ""}
    r = run_py(["-c", "from cellsynth import spec; print(spec.spec()['ddpl']['delta_ps'])"], env=env)
    assert r.returncode == 0 and r.stdout.strip() == "500", r.stderr
    r = run_py(["-c", "from cellsynth import spec; spec.shared_spec()"], env=env)
    assert r.returncode != 0 and "specification" in r.stderr and "missing" in r.stderr
    assert yaml.safe_load((ROOT / "spec" / "library.yaml").read_text()) == spec.spec()
