"""Shared builds for the tests: the library is built once per session into build/test/ (fresh)."""
import shutil

import pytest

from omtic import BUILD, cells, template, verify

OUT = BUILD / "test"


@pytest.fixture(scope="session")
def tpl():
    return template.load("t336")


@pytest.fixture(scope="session")
def lib():
    return cells.discover()


@pytest.fixture(scope="session")
def gds(tpl, lib):
    shutil.rmtree(OUT, ignore_errors=True)
    path = OUT / "cells.gds"
    cells.build(tpl, list(lib.values()), path)
    return path


@pytest.fixture(scope="session")
def drc_result(tpl, lib, gds):
    return verify.drc(tpl, gds, list(lib), OUT / "drc")


@pytest.fixture(scope="session")
def lvs_result(tpl, lib, gds):
    return verify.lvs(tpl, gds, list(lib.values()), lib, OUT / "lvs")


@pytest.fixture(scope="session")
def netlists(tpl, lib, gds):
    from omtic import extract
    return extract.extract(tpl, gds, list(lib.values()), OUT / "extract")
