"""Skip marks for tests that read kit files or run a machine tool."""
from __future__ import annotations

import shutil

import pytest

from olra.errors import OlraError


def found(*getters) -> bool:
    try:
        for get in getters:
            get()
        return True
    except OlraError:
        return False


def needs(*getters, tools=(), reason="the kit, $FLOW_HOME or a tool is missing"):
    ready = found(*getters) and all(shutil.which(t) for t in tools)
    return pytest.mark.skipif(not ready, reason=reason)
