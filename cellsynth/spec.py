"""The binding numbers: ../shared/spec/library.yaml (override with $UDPL_SPEC)."""
import os
from functools import lru_cache
from pathlib import Path

import yaml

from . import ROOT


def spec_path():
    env = os.environ.get("UDPL_SPEC")
    if env:
        return Path(env)
    return ROOT.parent / "shared" / "spec" / "library.yaml"


@lru_cache(maxsize=None)
def spec():
    if not spec_path().is_file():
        raise SystemExit(f"spec: {spec_path()} missing (shared/ beside the checkout, or set $UDPL_SPEC)")
    with open(spec_path()) as f:
        return yaml.safe_load(f)


def corner(name):
    """{'model_lib','section','vdd_v','temp_c','rc'} of a characterisation corner."""
    return dict(spec()["corners"][name])


def gate(name):
    return spec()["gates"][name]
