# ----------------------------------------------------------------------------
# conftest.py : needs marker and pytester
# ----------------------------------------------------------------------------

import pytest

from tools import require

pytest_plugins = ["pytester"]


# Runs ahead of fixture setup and of the xfail marks, so a bench fixture never
# starts without its tools and a listed miss cannot hide a missing one.
@pytest.hookimpl(tryfirst=True)
def pytest_runtest_setup(item):
    names = [name for mark in item.iter_markers("needs") for name in mark.args]
    if names:
        require(*names)
