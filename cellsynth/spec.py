"""The binding numbers.  The project's own values are spec/library.yaml (override with
$UDPL_SPEC): the main job reads them and needs nothing beside the clone.  The specification
they answer to is ../shared/spec/library.yaml (override with $UDPL_SHARED_SPEC); differences()
lists every value of it that the project's file lacks or holds differently, and the tests
compare the two."""
import os
from functools import lru_cache
from pathlib import Path

import yaml

from . import ROOT


def spec_path():
    env = os.environ.get("UDPL_SPEC")
    if env:
        return Path(env)
    return ROOT / "spec" / "library.yaml"


def shared_spec_path():
    env = os.environ.get("UDPL_SHARED_SPEC")
    if env:
        return Path(env)
    return ROOT.parent / "shared" / "spec" / "library.yaml"


@lru_cache(maxsize=None)
def spec():
    if not spec_path().is_file():
        raise SystemExit(f"spec: {spec_path()} missing (the project's spec/library.yaml, or set $UDPL_SPEC)")
    with open(spec_path()) as f:
        return yaml.safe_load(f)


def shared_spec():
    p = shared_spec_path()
    if not p.is_file():
        raise SystemExit(f"spec: the specification {p} is missing (shared/ beside the checkout, "
                         f"or set $UDPL_SHARED_SPEC)")
    with open(p) as f:
        return yaml.safe_load(f)


def differences(own, ref, path=""):
    """Every value of ref (the specification) that own lacks or holds differently, as
    'key.path: own X, spec Y' lines.  Numbers compare as numbers (2 == 2.0)."""
    out = []
    if isinstance(ref, dict):
        if not isinstance(own, dict):
            return [f"{path or '/'}: own {own!r}, spec a mapping"]
        for k, v in ref.items():
            p = f"{path}.{k}" if path else str(k)
            if k not in own:
                out.append(f"{p}: missing, spec {v!r}")
            else:
                out += differences(own[k], v, p)
        return out
    if isinstance(ref, list):
        if not isinstance(own, list) or len(own) != len(ref):
            return [f"{path}: own {own!r}, spec {ref!r}"]
        for i, (a, b) in enumerate(zip(own, ref)):
            out += differences(a, b, f"{path}[{i}]")
        return out
    num = (int, float)
    same = (own == ref and type(own) is type(ref)) if not (isinstance(own, num) and isinstance(ref, num)) \
        else (not isinstance(own, bool) and not isinstance(ref, bool) and float(own) == float(ref))
    return [] if same else [f"{path}: own {own!r}, spec {ref!r}"]


def corner(name):
    """{'model_lib','section','vdd_v','temp_c','rc'} of a characterisation corner."""
    return dict(spec()["corners"][name])


def gate(name):
    return spec()["gates"][name]
